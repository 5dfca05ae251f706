nildrop-tia ota testbench
* ----------------------------------------------------------------------------
* ota.sp : OTA open-loop gain, bandwidth, noise and swing
* ----------------------------------------------------------------------------
* Deck body of the ota command (benches/ota.tcl), which fills in the device
* paths of the control block from the netlist.

* ============================================================================
* Supplies, bias and trim currents
* ============================================================================
.param vref = 0.3

vdd      vdd      0        {vdd}
vss      vss      0        0
vtrim    vtrim    0        {vdd}
vref     ref      0        {vref}

ibias    ib       vss      10u
ita      vtrim    trim_a   0.75u
itb      vtrim    trim_b   0.75u

* ============================================================================
* OTA in a slow servo loop, loaded by fb_net in the low range
* ============================================================================
* The servo sets the DC level of OUT through vshift and opens the loop above
* a fraction of a hertz, so the AC gain is the open-loop gain. The feedback
* network's summing node sits on VREF, an AC ground, so it loads OUT as the
* closed loop does.
vinp     inp      ref      dc 0 ac 1
vshift   out      servo    dc 0.5
rservo   servo    inn      1g
cservo   inn      0        1
cdet     inn      0        5p

xfb      vdd vss ref out adc fhi flo shi slo fb_net
rfhi     fhi      vss      1k
rshi     shi      vss      1k
rflo     flo      vdd      1k
rslo     slo      vdd      1k
cadc     adc      0        2p

xdut     vdd vss inp inn out ib trim_a trim_b tia_ota

* ============================================================================
* Second copy for gm1, with TRIM_B held at its operating point
* ============================================================================
vdd2     vdd2     0        {vdd}
ibias2   ib2      vss      10u
ita2     vtrim    trim_a2  0.75u
vhold    trim_b2  0        0.7
rout2    out2     ref      20k
xgm      vdd2 vss inp ref out2 ib2 trim_a2 trim_b2 tia_ota

.control
set num_threads=1
set pair_a = {pair_a}
set pair_b = {pair_b}
set load = {load}
set stage2 = {stage2}
set tail = {tail}

* Operating point
op
let idd = -i(vdd)*1e6
let out_mid = v(out)
let vtb = v(trim_b)
let load_vgs = @{$load}[vgs]
let stage2_vdsat = @{$stage2}[vdsat]
let tail_vsd = v(vdd) - v(xdut.tail)
let tail_vdsat = abs(@{$tail}[vdsat])
echo "idd_ua = $&idd"
echo "out_mid_v = $&out_mid"
echo "load_vgs_v = $&load_vgs"
echo "stage2_vdsat_v = $&stage2_vdsat"
echo "tail_vsd_v = $&tail_vsd"
let tail_margin = 1e3*(tail_vsd - tail_vdsat)
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin"

* Pair drain-source margin, VSD less VSDsat of the worse device
let margin_a = abs(@{$pair_a}[vds]) - abs(@{$pair_a}[vdsat])
let margin_b = abs(@{$pair_b}[vds]) - abs(@{$pair_b}[vdsat])
let margin_mid = 1e3*min(margin_a, margin_b)
echo "pair_margin_mid_mv = $&margin_mid"
set margin_mid = $&margin_mid
alter vhold dc = vtb

* Open-loop response at mid-scale
ac dec 20 1 1g
let gain = vdb(out)
let phase = 180/pi*cph(v(out))
meas ac gain_db find gain at=10
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let pm = 180 + phase_ugf
* Second pole taken where the open-loop phase first passes -135 deg
meas ac p2_hz when phase=-135
let p2_mhz = p2_hz/1e6
echo "p2_mhz = $&p2_mhz"
let gbw = mag(v(out))*frequency/1e6
meas ac gbw_mhz find gbw at=1e6
let gmv = mag(i(vhold))*1e6
meas ac gm1_us find gmv at=1e3
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"

* Input noise at 100 kHz
noise v(out) vinp lin 1 100k 100k
setplot noise1
let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"

* Gain with OUT at 1.40 V
alter vshift dc = 1.1
op
let out_hi = v(out)
echo "out_hi_v = $&out_hi"
let margin_a = abs(@{$pair_a}[vds]) - abs(@{$pair_a}[vdsat])
let margin_b = abs(@{$pair_b}[vds]) - abs(@{$pair_b}[vdsat])
let margin_hi = 1e3*min(margin_a, margin_b)
let pair_margin = min($margin_mid, margin_hi)
echo "pair_margin_hi_mv = $&margin_hi"
echo "pair_margin_mv = $&pair_margin"
ac dec 10 1 100
let gain = vdb(out)
meas ac gain_hi_db find gain at=10
.endc
.end
