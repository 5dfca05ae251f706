nildrop-tia core testbench
* ----------------------------------------------------------------------------
* core.sp : range ratio of the drawn core alone
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Core with the channel's sources, loads and trim DAC
* ============================================================================
.subckt core_bench IN OUT VSSL VDDS GREF params: range=1
xcore    VDDS VSSL ibias vref IN OUT fhi flo shi slo ib_dac trim_a trim_b
+        tia_core
xdac     VDDS VSSL ib_dac trim4 trim3 trim2 trim1 trim0 trim_a trim_b
+        trim_dac
xsrc     ibias vref fhi flo shi slo trim4 trim3 trim2 trim1 trim0 VSSL VDDS GREF
+        tia_sources range={range} code=16 shift=0
cdet     IN       VSSL     5p
cadc     OUT      VSSL     2p
.ends core_bench

vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  core_bench range=1
xlow     in_l     out_l    vssl_l   vdds  0  core_bench range=0
iph_h    in_h     vssl_h   dc 0
iph_l    in_l     vssl_l   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10% and 50% of the nominal full scale set the slope, which
* measure/figures.tcl takes from these two points
alter iph_h dc = 0.1/200e3
alter iph_l dc = 0.1/20e3
op
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata core_tenth.dat output_h output_l input_h input_l
alter iph_h dc = 0.5/200e3
alter iph_l dc = 0.5/20e3
op
let output_h = v(out_h)
let output_l = v(out_l)
let input_h = @iph_h[dc]
let input_l = @iph_l[dc]
wrdata core_half.dat output_h output_l input_h input_l
.endc
.end
