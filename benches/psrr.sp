nildrop-tia psrr testbench
* ----------------------------------------------------------------------------
* psrr.sp : supply rejection at OUT, both ranges
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges at zero input, AC on the supply
* ============================================================================
vdd      vdds     0        dc {vdd} ac 1
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
iph_h    in_h     vssl_h   dc 0
iph_l    in_l     vssl_l   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e3 10e6

* OUT is read against the local ground, as the ADC sees it
let gain_h = v(out_h) - v(vssl_h)
let gain_l = v(out_l) - v(vssl_l)
wrdata psrr.dat gain_h gain_l
.endc
.end
