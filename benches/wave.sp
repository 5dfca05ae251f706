nildrop-tia waveform testbench
* ----------------------------------------------------------------------------
* wave.sp : response curves of both ranges for the datasheet plots
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges, a 10% full-scale step from 45% and back, AC source on top
* ============================================================================
.param fs_h = {1/200e3}
.param fs_l = {1/20e3}

vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
iph_h    in_h     vssl_h   dc {0.45*fs_h} ac 1
+        pwl(0 {0.45*fs_h}  2u {0.45*fs_h}  2.01u {0.55*fs_h}  6u {0.55*fs_h}  6.01u {0.45*fs_h})
iph_l    in_l     vssl_l   dc {0.45*fs_l} ac 1
+        pwl(0 {0.45*fs_l}  2u {0.45*fs_l}  2.01u {0.55*fs_l}  6u {0.55*fs_l}  6.01u {0.45*fs_l})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step, output referred to its level before the edge
save v(out_h) v(out_l)
tran 2n 10u 0 5n
let step_h = (v(out_h) - v(out_h)[0]) / 0.1
let step_l = (v(out_l) - v(out_l)[0]) / 0.1
wrdata wave_step.dat step_h step_l
let step_points = length(time)
echo "step_points = $&step_points"

* Transimpedance against frequency
ac dec 50 1e3 100e6
let z_high_kohm = mag(v(out_h)) / 1e3
let z_low_kohm = mag(v(out_l)) / 1e3
wrdata wave_ac.dat z_high_kohm z_low_kohm
let ac_points = length(frequency)
echo "ac_points = $&ac_points"

* Supply rejection, OUT against the local ground
alter @iph_h[acmag] = 0
alter @iph_l[acmag] = 0
alter @vdd[acmag] = 1
save v(out_h) v(out_l) v(vssl_h) v(vssl_l)
ac dec 20 1e3 10e6
let psrr_high_db = vdb(out_h, vssl_h)
let psrr_low_db = vdb(out_l, vssl_l)
wrdata wave_psrr.dat psrr_high_db psrr_low_db
let psrr_points = length(frequency)
echo "psrr_points = $&psrr_points"

* Input current noise, referred to each detector source
alter @vdd[acmag] = 0
delete all
* Each noise run leaves its spectrum one plot before the integrated one
noise v(out_h, vssl_h) iph_h dec 10 1e3 10e6
setplot previous
let in_high_pa = inoise_spectrum*1e12
set high_plot = $curplot
noise v(out_l, vssl_l) iph_l dec 10 1e3 10e6
setplot previous
let in_low_pa = inoise_spectrum*1e12
let in_high_pa = {$high_plot}.in_high_pa
wrdata wave_noise.dat in_high_pa in_low_pa
let noise_points = length(frequency)
echo "noise_points = $&noise_points"
.endc
.end
