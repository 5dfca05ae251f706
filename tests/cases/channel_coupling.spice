* Flat channel netlist in the form of an extraction, values chosen by hand
.subckt tia_channel VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO IB_DAC TRIM_A TRIM_B
X0 TRIM_A IN TAIL TAIL sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=10 l=2
X1 IN RNG_HI sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 IN HI1 VSS sky130_fd_pr__res_high_po_1p41 l=85.63
X3 OTA_OUT RNG_HI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
+ ad=5.8 as=5.8
C0 IN RNG_HI 5.0f
C1 OTA_OUT IN 2.0f
C2 IN VDD 1.5f
C3 OTA_OUT VDD 10f
C4 IN VSS 20f
C5 FHI IN 0.25f
C6 IN FHI 0.25e-15
C7 HI1 IN 0.0009p
.ends
