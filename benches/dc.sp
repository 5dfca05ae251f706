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
set wr_singlescale
set wr_vecnames

* Full-scale currents of the nominal ranges, 1 V over 200 kOhm and 20 kOhm
let fs_h = 1/200e3
let fs_l = 1/20e3
set fs_h = $&fs_h
set fs_l = $&fs_l

* Each point is written with its input currents for measure/figures.tcl

* Zero input
op
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata dc_zero.dat output_h output_l input_h input_l

* 10% and 50% of full scale set the slope
alter iph_h dc = $fs_h*0.1
alter iph_l dc = $fs_l*0.1
op
set out1_h = $&v(out_h)
set out1_l = $&v(out_l)
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata dc_tenth.dat output_h output_l input_h input_l
alter iph_h dc = $fs_h*0.5
alter iph_l dc = $fs_l*0.5
op
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata dc_half.dat output_h output_l input_h input_l

* Full scale from this slope; the figures refuse a point driven at any
* current other than 1 V over their own slope
let z_h = (v(out_h) - $out1_h)/(0.4*$fs_h)
let z_l = (v(out_l) - $out1_l)/(0.4*$fs_l)
set z_h = $&z_h
set z_l = $&z_l
alter iph_h dc = 1/$z_h
alter iph_l dc = 1/$z_l
op
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata dc_full.dat output_h output_l input_h input_l
.endc
.end
