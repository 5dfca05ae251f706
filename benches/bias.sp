nildrop-tia bias testbench
* ----------------------------------------------------------------------------
* bias.sp : bias currents under a 10 mV local ground shift
* ----------------------------------------------------------------------------
* Deck body of the bias command (benches/bias.tcl), which writes the probed
* copy tia_ota_probed with an ammeter in the tail and second-stage drains.

* ============================================================================
* Supplies, all from the reference ground
* ============================================================================
vdd      vdd      0        {vdd}
vdd_dac  vdd_dac  0        {vdd}
vdd_ota  vdd_ota  0        {vdd}

* ============================================================================
* Local ground tap and shared rail
* ============================================================================
vshift   vss      rail     0
rrail    rail     0        2

* ============================================================================
* Remote 10 uA reference and its wire
* ============================================================================
iref     0        ref_out  10u
rref     ref_out  0        5meg
rwire    ref_out  ibias    1k
cwire    ibias    0        0.5p

* ============================================================================
* Bias receiver and its links
* ============================================================================
xrx      vdd vss ibias ib_ota_rx ib_dac_rx bias_rx
vlink_ota  ib_ota  ib_ota_rx  0
vlink_dac  ib_dac  ib_dac_rx  0

* ============================================================================
* OTA in unity gain at the input common mode
* ============================================================================
vvref    vref     0        0.3
rvref    vref     inp      1k
xrfb     out inn vss sky130_fd_pr__res_high_po_1p41 L=82 mult=1 m=1
xota     vdd_ota vss inp inn out ib_ota trim_a trim_b tia_ota_probed

* ============================================================================
* Trim DAC at code 16, bits referred to local VSS
* ============================================================================
vtrim4   drive4   vss      {vdd}
vtrim3   drive3   vss      0
vtrim2   drive2   vss      0
vtrim1   drive1   vss      0
vtrim0   drive0   vss      0
rtrim4   drive4   trim4    1k
rtrim3   drive3   trim3    1k
rtrim2   drive2   trim2    1k
rtrim1   drive1   trim1    1k
rtrim0   drive0   trim0    1k
xdac     vdd_dac vss ib_dac trim4 trim3 trim2 trim1 trim0 trim_a trim_b trim_dac

* ============================================================================
* Comparison: gate voltage sent from the reference ground
* ============================================================================
* An NMOS diode at the reference ground drives a 4x copy whose source sits
* on the local tap, as a tail mirror would if it were fed a gate voltage.
igate    vdd      gate_ref 10u
xmgate_diode  gate_ref gate_ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmgate_copy   gate_copy gate_ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 mult=1 m=1
vgate_copy    vdd_copy gate_copy 0
egate_drain   vdd_copy vss vdd 0 0.5

.control
set num_threads=1

op
setplot new
set results = $curplot
let shifts = vector(3)
let shifts[1] = 0.01
let shifts[2] = -0.01
let ib_ota = vector(3)
let ib_dac = vector(3)
let tail = vector(3)
let stage2 = vector(3)
let gate_copy = vector(3)
let ibias_v = 0
let ibias_ua = 0
let idd_dac = 0
let idd_ota = 0

* three ground shifts
let index = 0
while index < 3
  let level = shifts[index]
  alter vshift dc = $&level
  op

  let point_tail = abs(i(v.xota.vprobe_tail))
  let point_stage2 = abs(i(v.xota.vprobe_stage2))
  let point_ota = i(vlink_ota)
  let point_dac = i(vlink_dac)
  let point_gate = i(vgate_copy)
  let point_pin = v(ibias) - v(vss)
  let point_in = (v(ref_out) - v(ibias)) / 1k
  let point_idd_dac = -i(vdd_dac)
  let point_idd_ota = -i(vdd_ota)
  set value_tail = $&point_tail
  set value_stage2 = $&point_stage2
  set value_ota = $&point_ota
  set value_dac = $&point_dac
  set value_gate = $&point_gate
  set value_pin = $&point_pin
  set value_in = $&point_in
  set value_idd_dac = $&point_idd_dac
  set value_idd_ota = $&point_idd_ota
  set point_plot = $curplot
  setplot $results
  destroy $point_plot

  let tail[index] = $value_tail
  let stage2[index] = $value_stage2
  let ib_ota[index] = $value_ota
  let ib_dac[index] = $value_dac
  let gate_copy[index] = $value_gate
  if index = 0
    let ibias_v = $value_pin
    let ibias_ua = $value_in * 1e6
    let idd_dac = $value_idd_dac * 1e6
    let idd_ota = $value_idd_ota * 1e6
  end
  let index = index + 1
end

* worst relative change
let shift_ota = vecmax(abs(ib_ota - ib_ota[0])) / ib_ota[0] * 100
let shift_dac = vecmax(abs(ib_dac - ib_dac[0])) / ib_dac[0] * 100
let shift_tail = vecmax(abs(tail - tail[0])) / tail[0] * 100
let shift_stage2 = vecmax(abs(stage2 - stage2[0])) / stage2[0] * 100

let shift_pct = shift_ota
if shift_dac > shift_pct
  let shift_pct = shift_dac
end
if shift_tail > shift_pct
  let shift_pct = shift_tail
end
if shift_stage2 > shift_pct
  let shift_pct = shift_stage2
end
let gate_shift_pct = vecmax(abs(gate_copy - gate_copy[0])) / gate_copy[0] * 100

let ib_ota_ua = ib_ota[0] * 1e6
let ib_dac_ua = ib_dac[0] * 1e6
let tail_ua = tail[0] * 1e6
let stage2_ua = stage2[0] * 1e6
let headroom_v = $&op1.v(vdd) - ibias_v
echo "shift_pct = $&shift_pct"
echo "gate_shift_pct = $&gate_shift_pct"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "tail_ua = $&tail_ua"
echo "stage2_ua = $&stage2_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_v"
echo "idd_dac_ua = $&idd_dac"
echo "idd_ota_ua = $&idd_ota"
.endc

.end
