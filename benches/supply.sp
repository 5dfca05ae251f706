nildrop-tia supply testbench
* ----------------------------------------------------------------------------
* supply.sp : channel supply current, both ranges, zero and full scale
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Four channels, each on its own supply source
* ============================================================================
vdd_h0   vdds_h0  0        {vdd}
vdd_hf   vdds_hf  0        {vdd}
vdd_l0   vdds_l0  0        {vdd}
vdd_lf   vdds_lf  0        {vdd}
xhigh0   in_h0    out_h0   vssl_h0  vdds_h0  0  tia_bench range=1 code=16
xhighf   in_hf    out_hf   vssl_hf  vdds_hf  0  tia_bench range=1 code=16
xlow0    in_l0    out_l0   vssl_l0  vdds_l0  0  tia_bench range=0 code=16
xlowf    in_lf    out_lf   vssl_lf  vdds_lf  0  tia_bench range=0 code=16

* Full scale of the nominal ranges, reached with a 10 ns edge after 1 us
iph_hf   in_hf    vssl_hf  pwl(0 0 1u 0 1.01u {1/200e3})
iph_lf   in_lf    vssl_lf  pwl(0 0 1u 0 1.01u {1/20e3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd_h0) i(vdd_hf) i(vdd_l0) i(vdd_lf) v(out_hf) v(out_lf)
tran 5n 20u 0 20n

* Supply currents; measure/figures.tcl averages the settled second half
let i_h0 = i(vdd_h0)
let i_hf = i(vdd_hf)
let i_l0 = i(vdd_l0)
let i_lf = i(vdd_lf)
wrdata supply.dat i_h0 i_hf i_l0 i_lf
.endc
.end
