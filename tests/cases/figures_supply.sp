* ----------------------------------------------------------------------------
* figures_supply.sp : four supplies with known mean loads
* ----------------------------------------------------------------------------
* Each load is its mean plus a 1 MHz ripple of 20 uA, which averages to
* nothing over the 10 us window.

vdd_h0   vdds_h0  0        1.8
vdd_hf   vdds_hf  0        1.8
vdd_l0   vdds_l0  0        1.8
vdd_lf   vdds_lf  0        1.8
iload_h0 vdds_h0  0        sin(@i_h0@ 20u 1meg)
iload_hf vdds_hf  0        sin(@i_hf@ 20u 1meg)
iload_l0 vdds_l0  0        sin(@i_l0@ 20u 1meg)
iload_lf vdds_lf  0        sin(@i_lf@ 20u 1meg)
rout_hf  vdds_hf  out_hf   1meg
rout_lf  vdds_lf  out_lf   1meg
