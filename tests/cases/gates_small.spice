.subckt small VDD VSS CLK RST_N A Y Q
x_1_ A Q VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1
x_2_ CLK _0_ RST_N VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1
x_3_ Q VDD VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
.ends small
