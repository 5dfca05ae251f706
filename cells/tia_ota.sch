v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 tia_ota.sch : two-stage Miller OTA, PMOS input
------------------------------------------------------------} -700 -620 0 0 0.3 0.3 {}
N -700 -400 -480 -400 {lab=VDD}
N -480 -400 20 -400 {lab=VDD}
N 20 -400 520 -400 {lab=VDD}
N -700 500 -100 500 {lab=VSS}
N -100 500 140 500 {lab=VSS}
N 140 500 520 500 {lab=VSS}
N -480 -330 -480 -400 {lab=VDD}
N -480 -270 -480 -220 {lab=IB}
N -520 -300 -540 -300 {lab=IB}
N -540 -300 -540 -220 {lab=IB}
N -540 -220 -480 -220 {lab=IB}
N -700 -220 -540 -220 {lab=IB}
N 20 -330 20 -400 {lab=VDD}
N 20 -270 20 -200 {lab=TAIL}
N 20 -200 20 -160 {lab=TAIL}
N -100 -160 -70 -160 {lab=TAIL}
N -70 -160 20 -160 {lab=TAIL}
N 20 -160 110 -160 {lab=TAIL}
N 110 -160 140 -160 {lab=TAIL}
N -100 -130 -100 -160 {lab=TAIL}
N 140 -130 140 -160 {lab=TAIL}
N -100 -100 -70 -100 {lab=TAIL}
N -70 -100 -70 -160 {lab=TAIL}
N 140 -100 110 -100 {lab=TAIL}
N 110 -100 110 -160 {lab=TAIL}
N -300 -100 -140 -100 {lab=INN}
N 180 -100 300 -100 {lab=INP}
N -100 -70 -100 60 {lab=TRIM_A}
N -100 60 -100 120 {lab=TRIM_A}
N -100 120 -100 170 {lab=TRIM_A}
N -300 60 -100 60 {lab=TRIM_A}
N -100 120 20 120 {lab=TRIM_A}
N 20 120 20 200 {lab=TRIM_A}
N -60 200 20 200 {lab=TRIM_A}
N 20 200 100 200 {lab=TRIM_A}
N 140 -70 140 60 {lab=TRIM_B}
N 140 60 140 170 {lab=TRIM_B}
N 140 60 260 60 {lab=TRIM_B}
N 260 60 380 60 {lab=TRIM_B}
N 260 60 260 120 {lab=TRIM_B}
N 380 60 380 200 {lab=TRIM_B}
N 380 200 480 200 {lab=TRIM_B}
N 380 0 380 -15 {lab=ZERO}
N 380 -15 380 -30 {lab=ZERO}
N 380 -90 380 -120 {lab=OUT}
N 380 -120 520 -120 {lab=OUT}
N 520 -330 520 -400 {lab=VDD}
N 520 -270 520 -120 {lab=OUT}
N 520 -120 520 0 {lab=OUT}
N 520 0 520 170 {lab=OUT}
N 520 0 640 0 {lab=OUT}
N -100 230 -100 500 {lab=VSS}
N 140 230 140 500 {lab=VSS}
N 520 230 520 500 {lab=VSS}
C {devices/iopin.sym} -700 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 300 -100 0 1 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -100 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 640 0 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -700 -220 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -300 60 0 1 {name=p7 lab=TRIM_A}
C {devices/iopin.sym} 260 120 0 0 {name=p8 lab=TRIM_B}
T {Bias copies of one unit} -700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=MB W=80 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l1 lab=VDD}
T {unit diode, 10 uA,
L=4 so that the copies match} -690 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MT W=320 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=TAIL}
T {4 units: 40 uA tail,
0.13 V above VSDsat at ss, -40 C} -330 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M6 W=1600 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l6 lab=VDD}
T {20 units: 200 uA,
gain into the 20 kOhm feedback load} 560 -240 0 0 0.2 0.2 {}
T {Input pair and mirror load} -700 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -100 0 0 {name=M1 W=200 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regular Vt, own n-well on TAIL:
VDD kept off IN, 0.38 V of VSD margin hot} -390 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 1 {name=M2 W=200 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M1,
same n-well} 200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 200 0 1 {name=M3 W=17 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -100 200 0 0 {name=l7 lab=VSS}
T {17/6 low Vt: 102 um2,
VGS near 0.67 V} -330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=M4 W=17 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 1 {name=l8 lab=VSS}
T {matched to M3,
VGS close to that of M5} 170 250 0 0 0.2 0.2 {}
T {Second stage and compensation} 380 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 W=200 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 200 0 1 {name=l9 lab=VSS}
T {200/0.5: gm2 for 60 dB at 1.40 V from 1.62 V,
short L keeps TRIM_B light for a high second pole} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 380 30 0 0 {name=RZ L=24 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 380 -15 0 1 {name=l11 lab=ZERO}
T {L=24, 5.8 kOhm: LHP zero near 24 MHz,
1.8 times the low-range crossover at tt} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -60 2 0 {name=CC model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
T {1.2 pF: GBW near 40 MHz
with gm1 340 uS, bottom plate on OUT} 560 -80 0 0 0.2 0.2 {}
