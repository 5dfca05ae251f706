* Flat channel netlist with wiring between MIM plates, values chosen by hand
.subckt tia_channel VDD VSS IN OUT
X2 xcore_xota_zero xcore_ota_out sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
X5 IN xcore_xfb_rng_hi sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X6 IN xcore_xfb_rng_lo sky130_fd_pr__cap_mim_m3_1 l=33 w=33
C0 xcore_ota_out xcore_xota_zero 54.0f
C1 IN xcore_xfb_rng_hi 26.0f
C2 xcore_xfb_rng_hi IN 1.5f
C3 IN xcore_xfb_rng_lo 96.0f
C4 IN VSS 3.0f
C5 xcore_ota_out VSS 25.0f
.ends
