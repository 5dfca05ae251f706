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
set wr_singlescale
set wr_vecnames
set probes = ( h0 h50 h90 l0 l50 l90 )

* Voltage injection, both sides of the break
ac dec 50 1e3 1e9
foreach probe $probes
  let a_$probe = v(x{$probe}.a)
  let b_$probe = v(x{$probe}.b)
end
wrdata loop_voltage.dat a_h0 b_h0 a_h50 b_h50 a_h90 b_h90 a_l0 b_l0 a_l50 b_l50 a_l90 b_l90

* Current injection, current through the series source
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
foreach probe $probes
  let i_$probe = i(v.x{$probe}.vinj)
end
wrdata loop_current.dat i_h0 i_h50 i_h90 i_l0 i_l50 i_l90

* Loop gain, crossover and margin per level come from measure/figures.tcl
let loop_points = length(frequency)
echo "loop_points = $&loop_points"
.endc
.end
