nildrop-tia ac testbench
* ----------------------------------------------------------------------------
* ac.sp : closed-loop -3 dB bandwidth at three input levels
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges at 0%, 50% and 90% of full scale
* ============================================================================
* The second-stage gm falls by about 30% toward low-range full scale, and the
* force gate is weakest near mid-rail, so the bandwidth is read at each level.
.param fs_h = {1/200e3}
.param fs_l = {1/20e3}

vdd      vdds     0        {vdd}
xh0      in_h0    out_h0   vssl_h0  vdds  0  tia_bench range=1 code=16
xh50     in_h50   out_h50  vssl_h50 vdds  0  tia_bench range=1 code=16
xh90     in_h90   out_h90  vssl_h90 vdds  0  tia_bench range=1 code=16
xl0      in_l0    out_l0   vssl_l0  vdds  0  tia_bench range=0 code=16
xl50     in_l50   out_l50  vssl_l50 vdds  0  tia_bench range=0 code=16
xl90     in_l90   out_l90  vssl_l90 vdds  0  tia_bench range=0 code=16
iph_h0   in_h0    vssl_h0  dc 0            ac 1
iph_h50  in_h50   vssl_h50 dc {0.5*fs_h}   ac 1
iph_h90  in_h90   vssl_h90 dc {0.9*fs_h}   ac 1
iph_l0   in_l0    vssl_l0  dc 0            ac 1
iph_l50  in_l50   vssl_l50 dc {0.5*fs_l}   ac 1
iph_l90  in_l90   vssl_l90 dc {0.9*fs_l}   ac 1

.control
set num_threads=1
set levels = ( h0 h50 h90 l0 l50 l90 )
ac dec 100 1e3 200e6

* Reference gain at 1 kHz, then the first fall through 3 dB below it
foreach level $levels
  let ref = vdb(out_{$level})[0] - 3
  meas ac f3_$level when vdb(out_{$level})=$&ref fall=1
  let bw_$level = f3_$level/1e6
  let peak_$level = vecmax(vdb(out_{$level})) - vdb(out_{$level})[0]
end

echo "bw_high_0_mhz = $&bw_h0"
echo "bw_high_50_mhz = $&bw_h50"
echo "bw_high_90_mhz = $&bw_h90"
echo "bw_low_0_mhz = $&bw_l0"
echo "bw_low_50_mhz = $&bw_l50"
echo "bw_low_90_mhz = $&bw_l90"
let peak_h = max(max(peak_h0, peak_h50), peak_h90)
let peak_l = max(max(peak_l0, peak_l50), peak_l90)
echo "peaking_high_db = $&peak_h"
echo "peaking_low_db = $&peak_l"

* Worst of the three levels per range
let bw_h = min(min(bw_h0, bw_h50), bw_h90)
let bw_l = min(min(bw_l0, bw_l50), bw_l90)
echo "bw_high_mhz = $&bw_h"
echo "bw_low_mhz = $&bw_l"
.endc
.end
