nildrop-tia dc testbench
* ----------------------------------------------------------------------------
* dc.sp : transimpedance, range ratio and full-scale error
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges side by side
* ============================================================================
vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
iph_h    in_h     vssl_h   dc 0
iph_l    in_l     vssl_l   dc 0

.control
set num_threads=1

* Full-scale currents of the nominal ranges, 1 V over 200 kOhm and 20 kOhm
let fs_h = 1/200e3
let fs_l = 1/20e3
set fs_h = $&fs_h
set fs_l = $&fs_l

* Zero input
op
set out0_h = $&v(out_h)
set out0_l = $&v(out_l)

* 10% and 50% of full scale set the slope
alter iph_h dc = $fs_h*0.1
alter iph_l dc = $fs_l*0.1
op
set out1_h = $&v(out_h)
set out1_l = $&v(out_l)
alter iph_h dc = $fs_h*0.5
alter iph_l dc = $fs_l*0.5
op
let z_h = (v(out_h) - $out1_h)/(0.4*$fs_h)
let z_l = (v(out_l) - $out1_l)/(0.4*$fs_l)
set z_h = $&z_h
set z_l = $&z_l

* Full scale from the measured transimpedance
alter iph_h dc = 1/$z_h
alter iph_l dc = 1/$z_l
op

* Errors are magnitudes: a clipped output must not pass by its sign
let err_h = 100*abs(v(out_h) - $out0_h - 1)
let err_l = 100*abs(v(out_l) - $out0_l - 1)
let zk_h = $z_h/1e3
let zk_l = $z_l/1e3
let ratio = $z_h/$z_l
echo "z_high_kohm = $&zk_h"
echo "z_low_kohm = $&zk_l"
echo "ratio = $&ratio"
echo "fs_error_high_pct = $&err_h"
echo "fs_error_low_pct = $&err_l"
echo "out_zero_high_v = $out0_h"
echo "out_zero_low_v = $out0_l"
.endc
.end
