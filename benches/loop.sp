nildrop-tia loop testbench
* ----------------------------------------------------------------------------
* loop.sp : loop gain and phase margin at three input levels
* ----------------------------------------------------------------------------

* Deck body of the loop command (benches/loop.tcl), which writes
* tia_channel_probed, the extracted channel with OTA_OUT split into the
* OTA side and the far side, and includes the fixture.

* ============================================================================
* Channel with a probe in OTA_OUT
* ============================================================================
* Middlebrook double injection: a series voltage and a shunt current at the
* break, one AC run each. The photocurrent sets the operating point, because
* the second-stage current and the force gate resistance both move with the
* output level.
.subckt tia_probed IN OUT VSSL VDDS GREF params: range=1 photo=0
xch      VDDS VSSL ibias vref IN OUT fhi flo shi slo
+        trim4 trim3 trim2 trim1 trim0 a b
+        tia_channel_probed
xsrc     ibias vref fhi flo shi slo trim4 trim3 trim2 trim1 trim0 VSSL VDDS GREF
+        tia_sources range={range} code=16 shift=0
vinj     b        a        dc 0 ac 1
iinj     0        b        dc 0 ac 0
iph      IN       VSSL     dc {photo}
cdet     IN       VSSL     5p
cadc     OUT      VSSL     2p
.ends tia_probed

* ============================================================================
* Both ranges at 0%, 50% and 90% of full scale
* ============================================================================
.param fs_h = {1/200e3}
.param fs_l = {1/20e3}

vdd      vdds     0        {vdd}
xh0      in_h0    out_h0   vssl_h0  vdds  0  tia_probed range=1 photo=0
xh50     in_h50   out_h50  vssl_h50 vdds  0  tia_probed range=1 photo={0.5*fs_h}
xh90     in_h90   out_h90  vssl_h90 vdds  0  tia_probed range=1 photo={0.9*fs_h}
xl0      in_l0    out_l0   vssl_l0  vdds  0  tia_probed range=0 photo=0
xl50     in_l50   out_l50  vssl_l50 vdds  0  tia_probed range=0 photo={0.5*fs_l}
xl90     in_l90   out_l90  vssl_l90 vdds  0  tia_probed range=0 photo={0.9*fs_l}

.control
set num_threads=1
set probes = ( h0 h50 h90 l0 l50 l90 )

* Voltage injection
ac dec 50 1e3 1e9
foreach probe $probes
  let tv_$probe = -v(x{$probe}.a)/v(x{$probe}.b)
end

* Current injection
alter @v.xh0.vinj[acmag] = 0
alter @i.xh0.iinj[acmag] = 1
alter @v.xh50.vinj[acmag] = 0
alter @i.xh50.iinj[acmag] = 1
alter @v.xh90.vinj[acmag] = 0
alter @i.xh90.iinj[acmag] = 1
alter @v.xl0.vinj[acmag] = 0
alter @i.xl0.iinj[acmag] = 1
alter @v.xl50.vinj[acmag] = 0
alter @i.xl50.iinj[acmag] = 1
alter @v.xl90.vinj[acmag] = 0
alter @i.xl90.iinj[acmag] = 1
ac dec 50 1e3 1e9

* Loop gain from both injections, then crossover and margin per level
foreach probe $probes
  let ti = i(v.x{$probe}.vinj)/(1 - i(v.x{$probe}.vinj))
  let tv = ac1.tv_$probe
  let t_$probe = (tv*ti - 1)/(tv + ti + 2)
  let mag_$probe = db(t_$probe)
  let ph_$probe = 180/pi*cph(t_$probe)
  meas ac fc_$probe when mag_$probe=0 fall=1
  meas ac phc_$probe find ph_$probe at=fc_$probe
  let pm_$probe = 180 + phc_$probe
  let fcm_$probe = fc_$probe/1e6
  let t0_$probe = mag_{$probe}[0]
end

* Each level under its own name, then the worst of the three per range
echo "pm_high_0_deg = $&pm_h0"
echo "pm_high_50_deg = $&pm_h50"
echo "pm_high_90_deg = $&pm_h90"
echo "pm_low_0_deg = $&pm_l0"
echo "pm_low_50_deg = $&pm_l50"
echo "pm_low_90_deg = $&pm_l90"
echo "crossover_high_0_mhz = $&fcm_h0"
echo "crossover_high_50_mhz = $&fcm_h50"
echo "crossover_high_90_mhz = $&fcm_h90"
echo "crossover_low_0_mhz = $&fcm_l0"
echo "crossover_low_50_mhz = $&fcm_l50"
echo "crossover_low_90_mhz = $&fcm_l90"
echo "loop_gain_high_db = $&t0_h0"
echo "loop_gain_low_db = $&t0_l0"
let pm_h = min(min(pm_h0, pm_h50), pm_h90)
let pm_l = min(min(pm_l0, pm_l50), pm_l90)
echo "pm_high_deg = $&pm_h"
echo "pm_low_deg = $&pm_l"
.endc
.end
