nildrop-tia step testbench
* ----------------------------------------------------------------------------
* step.sp : overshoot on 10% full-scale current steps, both ranges
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Step pattern, in shares of full scale, 10 ns edges
* ============================================================================
* Up and down steps of 10% from 0%, 45% and 90%. Each measured step has 3 us
* to settle and each jump between levels 4 us.
.param fs_h = {1/200e3}
.param fs_l = {1/20e3}
.param e = 10n
.param cdet = 5p

vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16 cdet={cdet}
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16 cdet={cdet}
iph_h    in_h     vssl_h   pwl(0 0  5u 0  {5u+e} {0.10*fs_h}  8u {0.10*fs_h}  {8u+e} 0
+        11u 0  {11u+e} {0.45*fs_h}  15u {0.45*fs_h}  {15u+e} {0.55*fs_h}
+        18u {0.55*fs_h}  {18u+e} {0.45*fs_h}  21u {0.45*fs_h}  {21u+e} {0.90*fs_h}
+        25u {0.90*fs_h}  {25u+e} {1.00*fs_h}  28u {1.00*fs_h}  {28u+e} {0.90*fs_h})
iph_l    in_l     vssl_l   pwl(0 0  5u 0  {5u+e} {0.10*fs_l}  8u {0.10*fs_l}  {8u+e} 0
+        11u 0  {11u+e} {0.45*fs_l}  15u {0.45*fs_l}  {15u+e} {0.55*fs_l}
+        18u {0.55*fs_l}  {18u+e} {0.45*fs_l}  21u {0.45*fs_l}  {21u+e} {0.90*fs_l}
+        25u {0.90*fs_l}  {25u+e} {1.00*fs_l}  28u {1.00*fs_l}  {28u+e} {0.90*fs_l})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_h) v(out_l)
tran 2n 31u 0 5n

* Outputs for measure/figures.tcl, which reads each edge from its start to
* the end of its 3 us plateau
let output_h = v(out_h)
let output_l = v(out_l)
wrdata step.dat output_h output_l

* Point count, the figure the command benches wait for
let step_points = length(time)
echo "step_points = $&step_points"
.endc
.end
