nildrop-tia range change final values
* ----------------------------------------------------------------------------
* range_final.sp : settled output of each range change case
* ----------------------------------------------------------------------------

vdd      vdds     0        {vdd}
xhigh0   in_h0    out_h0   vssl_h0  vdds  0  tia_bench range=1 code=16
xhigh1   in_h1    out_h1   vssl_h1  vdds  0  tia_bench range=1 code=16
xhigh2   in_h2    out_h2   vssl_h2  vdds  0  tia_bench range=1 code=16
xlow0    in_l0    out_l0   vssl_l0  vdds  0  tia_bench range=0 code=16
xlow1    in_l1    out_l1   vssl_l1  vdds  0  tia_bench range=0 code=16
xlow2    in_l2    out_l2   vssl_l2  vdds  0  tia_bench range=0 code=16
iph_h0   in_h0    vssl_h0  0
iph_h1   in_h1    vssl_h1  0.5u
iph_h2   in_h2    vssl_h2  5u
iph_l0   in_l0    vssl_l0  0
iph_l1   in_l1    vssl_l1  0.5u
iph_l2   in_l2    vssl_l2  5u

.option klu

.control
set num_threads=1
op
foreach level 0 1 2
  let high = v(out_h$level)
  let low = v(out_l$level)
  echo "final_high_$level = $&high"
  echo "final_low_$level = $&low"
end
.endc
.end
