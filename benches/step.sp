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

vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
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
save v(out_h) v(out_l)
tran 2n 31u 0 5n

* Each edge is measured from its start to the end of its 3 us plateau.
* Up edges start at 5, 15 and 25 us and down edges 3 us later.
let os = vector(12)
let k = 0
foreach ts 5e-6 8e-6 15e-6 18e-6 25e-6 28e-6
  let before0 = $ts - 200e-9
  let before1 = $ts - 10e-9
  let after0 = $ts + 2.8e-6
  let after1 = $ts + 2.99e-6
  set b0 = $&before0
  set b1 = $&before1
  set a0 = $&after0
  set a1 = $&after1
  meas tran i_h avg v(out_h) from=$b0 to=$b1
  meas tran i_l avg v(out_l) from=$b0 to=$b1
  meas tran f_h avg v(out_h) from=$a0 to=$a1
  meas tran f_l avg v(out_l) from=$a0 to=$a1
  meas tran hi_h max v(out_h) from=$ts to=$a1
  meas tran hi_l max v(out_l) from=$ts to=$a1
  meas tran lo_h min v(out_h) from=$ts to=$a1
  meas tran lo_l min v(out_l) from=$ts to=$a1
  if f_h > i_h
    let os[k] = 100*(hi_h - f_h)/(f_h - i_h)
  else
    let os[k] = 100*(f_h - lo_h)/(i_h - f_h)
  end
  if f_l > i_l
    let os[k+6] = 100*(hi_l - f_l)/(f_l - i_l)
  else
    let os[k+6] = 100*(f_l - lo_l)/(i_l - f_l)
  end
  let k = k + 1
end

* Overshoot per edge, then the worst of all six in each range
let k = 0
foreach name high_up_0 high_down_10 high_up_45 high_down_55 high_up_90 high_down_100 low_up_0 low_down_10 low_up_45 low_down_55 low_up_90 low_down_100
  let value = os[k]
  echo "os_pct_$name = $&value"
  let k = k + 1
end
let worst_h = vecmax(os[0,5])
let worst_l = vecmax(os[6,11])
echo "overshoot_high_pct = $&worst_h"
echo "overshoot_low_pct = $&worst_l"
.endc
.end
