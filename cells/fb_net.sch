v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 fb_net.sch : two-range feedback network, force and sense
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -860 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -820 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -780 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -400 -740 0 0 {name=p4 lab=OTA_OUT}
C {devices/opin.sym} -400 -700 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -660 0 0 {name=p6 lab=FHI}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=FLO}
C {devices/ipin.sym} -400 -580 0 0 {name=p8 lab=SHI}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=SLO}

T {------------------------------------------------------------
 Low range: four 20 kOhm units, two in series, two in parallel, and Cf
------------------------------------------------------------} 0 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -20 -860 0 0 {name=R11 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -890 0 1 {name=l_r11p lab=IN}
C {devices/lab_pin.sym} -20 -830 0 1 {name=l_r11m lab=lo_a}
C {devices/lab_pin.sym} -40 -860 0 0 {name=l_r11b lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 -860 0 0 {name=R12 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -890 0 1 {name=l_r12p lab=lo_a}
C {devices/lab_pin.sym} 60 -830 0 1 {name=l_r12m lab=RNG_LO}
C {devices/lab_pin.sym} 40 -860 0 0 {name=l_r12b lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 -860 0 0 {name=R13 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -890 0 1 {name=l_r13p lab=IN}
C {devices/lab_pin.sym} 140 -830 0 1 {name=l_r13m lab=lo_b}
C {devices/lab_pin.sym} 120 -860 0 0 {name=l_r13b lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -860 0 0 {name=R14 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -890 0 1 {name=l_r14p lab=lo_b}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l_r14m lab=RNG_LO}
C {devices/lab_pin.sym} 200 -860 0 0 {name=l_r14b lab=VSS}
T {L=85.63 gives 20.0 kOhm a unit at tt, as the high range} -20 -810 0 0 0.2 0.2 {}
T {two pairs in parallel halve the spread of one unit} -20 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -860 0 0 {name=C0 W=33 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -890 0 1 {name=l_c0t lab=IN}
C {devices/lab_pin.sym} 400 -830 0 1 {name=l_c0b lab=RNG_LO}
T {2.2 pF: bw_low above 3 MHz, PM 59 deg worst, at 90% scale} 420 -870 0 0 0.2 0.2 {}

T {------------------------------------------------------------
 High range: ten 20 kOhm units in series and Cf
------------------------------------------------------------} 0 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -640 0 0 {name=R1 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -670 0 1 {name=l_r1p lab=IN}
C {devices/lab_pin.sym} 100 -610 0 1 {name=l_r1m lab=hi1}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l_r1b lab=VSS}
T {same unit as the low range, each its own draw} 120 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -520 0 0 {name=R2 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -550 0 1 {name=l_r2p lab=hi1}
C {devices/lab_pin.sym} 100 -490 0 1 {name=l_r2m lab=hi2}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l_r2b lab=VSS}
T {unit 2 of 10} 120 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -400 0 0 {name=R3 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l_r3p lab=hi2}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l_r3m lab=hi3}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l_r3b lab=VSS}
T {unit 3 of 10} 120 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -280 0 0 {name=R4 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -310 0 1 {name=l_r4p lab=hi3}
C {devices/lab_pin.sym} 100 -250 0 1 {name=l_r4m lab=hi4}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l_r4b lab=VSS}
T {unit 4 of 10} 120 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -160 0 0 {name=R5 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -190 0 1 {name=l_r5p lab=hi4}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l_r5m lab=hi5}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l_r5b lab=VSS}
T {unit 5 of 10} 120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -640 0 0 {name=R6 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l_r6p lab=hi5}
C {devices/lab_pin.sym} 300 -610 0 1 {name=l_r6m lab=hi6}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l_r6b lab=VSS}
T {unit 6 of 10} 320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -520 0 0 {name=R7 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l_r7p lab=hi6}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l_r7m lab=hi7}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l_r7b lab=VSS}
T {unit 7 of 10} 320 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -400 0 0 {name=R8 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l_r8p lab=hi7}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l_r8m lab=hi8}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l_r8b lab=VSS}
T {unit 8 of 10} 320 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -280 0 0 {name=R9 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l_r9p lab=hi8}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l_r9m lab=hi9}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l_r9b lab=VSS}
T {unit 9 of 10} 320 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -160 0 0 {name=R10 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l_r10p lab=hi9}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l_r10m lab=RNG_HI}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l_r10b lab=VSS}
T {unit 10 of 10} 320 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -640 0 0 {name=C1 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l_c1t lab=IN}
C {devices/lab_pin.sym} 600 -610 0 1 {name=l_c1b lab=RNG_HI}
T {0.59 pF: bw_high 1.3 MHz at high passives, overshoot 3.6% at slow, low} 620 -650 0 0 0.2 0.2 {}

T {------------------------------------------------------------
 Force gates: range node to OTA_OUT, inside the loop
------------------------------------------------------------} 1000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -860 0 0 {name=M1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -860 0 0 {name=l_m1g lab=flo_on}
C {devices/lab_pin.sym} 1120 -890 0 1 {name=l_m1d lab=OTA_OUT}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l_m1s lab=RNG_LO}
C {devices/lab_pin.sym} 1120 -860 0 1 {name=l_m1b lab=VSS}
T {low Vt, 20/0.15: below 600 Ohm mid-rail at 1.62 V, -40 C} 1140 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -740 0 0 {name=M2 W=40 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l_m2g lab=flo_off}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l_m2s lab=OTA_OUT}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l_m2d lab=RNG_LO}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l_m2b lab=VDD}
T {low Vt, 40/0.35: 135 Ohm at 1.4 V, slow, cold; two fingers, range node on the middle strip} 1140 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -600 0 0 {name=M3 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l_m3g lab=fhi_on}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l_m3d lab=OTA_OUT}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l_m3s lab=RNG_HI}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l_m3b lab=VSS}
T {same as low range force gate} 1140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -480 0 0 {name=M4 W=40 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l_m4g lab=fhi_off}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l_m4s lab=OTA_OUT}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l_m4d lab=RNG_HI}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l_m4b lab=VDD}
T {same as low range force gate} 1140 -490 0 0 0.2 0.2 {}

T {------------------------------------------------------------
 Sense gates: range node to OUT, no DC current
------------------------------------------------------------} 1000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l_m5g lab=slo_on}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l_m5d lab=OUT}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l_m5s lab=RNG_LO}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l_m5b lab=VSS}
T {4/0.15: 2.6 kOhm worst with the PMOS, 2 pF pole above 25 MHz} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -180 0 0 {name=M6 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l_m6g lab=slo_off}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l_m6s lab=OUT}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l_m6d lab=RNG_LO}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l_m6b lab=VDD}
T {12/0.35: carries the upper half of the range; two fingers as M2} 1140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -60 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l_m7g lab=shi_on}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l_m7d lab=OUT}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l_m7s lab=RNG_HI}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l_m7b lab=VSS}
T {same as low range sense gate} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 60 0 0 {name=M8 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l_m8g lab=shi_off}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l_m8s lab=OUT}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l_m8d lab=RNG_HI}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l_m8b lab=VDD}
T {same as low range sense gate} 1140 50 0 0 0.2 0.2 {}

T {------------------------------------------------------------
 Gate drivers: two inverters per enable
------------------------------------------------------------} 1800 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -880 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -880 0 0 {name=l_m9g lab=FLO}
C {devices/lab_pin.sym} 1920 -910 0 1 {name=l_m9s lab=VDD}
C {devices/lab_pin.sym} 1920 -850 0 1 {name=l_m9d lab=flo_off}
C {devices/lab_pin.sym} 1920 -880 0 1 {name=l_m9b lab=VDD}
T {2/0.15: 1 ns edges into 60 fF of gate} 1940 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -780 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l_m10g lab=FLO}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l_m10d lab=flo_off}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l_m10s lab=VSS}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l_m10b lab=VSS}
T {1/0.15: half the PMOS for equal edges} 1940 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -880 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -880 0 0 {name=l_m11g lab=flo_off}
C {devices/lab_pin.sym} 2320 -910 0 1 {name=l_m11s lab=VDD}
C {devices/lab_pin.sym} 2320 -850 0 1 {name=l_m11d lab=flo_on}
C {devices/lab_pin.sym} 2320 -880 0 1 {name=l_m11b lab=VDD}
T {same as first stage} 2340 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -780 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -780 0 0 {name=l_m12g lab=flo_off}
C {devices/lab_pin.sym} 2320 -810 0 1 {name=l_m12d lab=flo_on}
C {devices/lab_pin.sym} 2320 -750 0 1 {name=l_m12s lab=VSS}
C {devices/lab_pin.sym} 2320 -780 0 1 {name=l_m12b lab=VSS}
T {same as first stage} 2340 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -680 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l_m13g lab=FHI}
C {devices/lab_pin.sym} 1920 -710 0 1 {name=l_m13s lab=VDD}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l_m13d lab=fhi_off}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l_m13b lab=VDD}
T {as the low range driver} 1940 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -580 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -580 0 0 {name=l_m14g lab=FHI}
C {devices/lab_pin.sym} 1920 -610 0 1 {name=l_m14d lab=fhi_off}
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l_m14s lab=VSS}
C {devices/lab_pin.sym} 1920 -580 0 1 {name=l_m14b lab=VSS}
T {as the low range driver} 1940 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -680 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -680 0 0 {name=l_m15g lab=fhi_off}
C {devices/lab_pin.sym} 2320 -710 0 1 {name=l_m15s lab=VDD}
C {devices/lab_pin.sym} 2320 -650 0 1 {name=l_m15d lab=fhi_on}
C {devices/lab_pin.sym} 2320 -680 0 1 {name=l_m15b lab=VDD}
T {as the low range driver} 2340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -580 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -580 0 0 {name=l_m16g lab=fhi_off}
C {devices/lab_pin.sym} 2320 -610 0 1 {name=l_m16d lab=fhi_on}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l_m16s lab=VSS}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l_m16b lab=VSS}
T {as the low range driver} 2340 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -480 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -480 0 0 {name=l_m17g lab=SLO}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l_m17s lab=VDD}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l_m17d lab=slo_off}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l_m17b lab=VDD}
T {1/0.15: sense gates are small} 1940 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=l_m18g lab=SLO}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l_m18d lab=slo_off}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l_m18s lab=VSS}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=l_m18b lab=VSS}
T {0.5/0.15: half the PMOS} 1940 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -480 0 0 {name=l_m19g lab=slo_off}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=l_m19s lab=VDD}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l_m19d lab=slo_on}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l_m19b lab=VDD}
T {same as first stage} 2340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -380 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l_m20g lab=slo_off}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l_m20d lab=slo_on}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l_m20s lab=VSS}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=l_m20b lab=VSS}
T {same as first stage} 2340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -280 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l_m21g lab=SHI}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l_m21s lab=VDD}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l_m21d lab=shi_off}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l_m21b lab=VDD}
T {as the low range sense driver} 1940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -180 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l_m22g lab=SHI}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l_m22d lab=shi_off}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l_m22s lab=VSS}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l_m22b lab=VSS}
T {as the low range sense driver} 1940 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -280 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l_m23g lab=shi_off}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l_m23s lab=VDD}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l_m23d lab=shi_on}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l_m23b lab=VDD}
T {same as first stage} 2340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=l_m24g lab=shi_off}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l_m24d lab=shi_on}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l_m24s lab=VSS}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l_m24b lab=VSS}
T {same as first stage} 2340 -190 0 0 0.2 0.2 {}
