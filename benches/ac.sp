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
set wr_singlescale
set wr_vecnames
set levels = ( h0 h50 h90 l0 l50 l90 )
ac dec 100 1e3 200e6

* Transimpedance per level; measure/figures.tcl reads the first fall 3 dB
* below the gain at 1 kHz
foreach level $levels
  let z_$level = v(out_{$level})
end
wrdata ac.dat z_h0 z_h50 z_h90 z_l0 z_l50 z_l90

* Point count, the figure the command benches wait for
let ac_points = length(frequency)
echo "ac_points = $&ac_points"
.endc
.end
