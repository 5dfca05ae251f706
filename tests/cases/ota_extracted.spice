* OTA netlist in the form of an extraction: split fingers, dummies, sides swapped
.subckt tia_ota VDD VSS INP INN OUT IB TRIM_A TRIM_B
X0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X1 VDD IB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X3 VDD IB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X5 VDD IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
X7 TRIM_A INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=10 l=3
X8 OUT TRIM_B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
X9 TAIL INP TRIM_B TAIL sky130_fd_pr__pfet_01v8 w=10 l=3
X10 VSS TRIM_A TRIM_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=6
C0 OUT VSS 1f
.ends
