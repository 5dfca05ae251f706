* Flat channel netlist around OTA_OUT, values chosen by hand
.subckt tia_channel VDD VSS IN OUT
X0 VDD ib xcore_ota_out VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X1 xcore_ota_out trim_b VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 xcore_xota_zero xcore_ota_out sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
X3 xcore_xfb_rng_hi xcore_xfb_fhi_off xcore_ota_out VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29
+ as=5.8 ps=40.58 w=20 l=0.35
X4 xcore_ota_out xcore_xfb_fhi_on xcore_xfb_rng_hi VSS sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.15
X5 IN xcore_xfb_rng_hi sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C0 xcore_ota_out VSS 25.0f
C1 xcore_ota_out IN 0.4f
.ends
