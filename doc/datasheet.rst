========================
nildrop-tia datasheet
========================

1. Design
=========

nildrop-tia is a two-range transimpedance channel in SKY130 for the readout
of a photodiode. The photodiode cathode is connected to IN and its anode to
the substrate, so the photocurrent leaves IN and OUT rises from VREF by
I·Rf. The high range has Rf = 200 kΩ and the low range Rf = 20 kΩ. Both are
built from one 20 kΩ res_high_po unit (W = 1.41 µm), ten in series for the
high range and four in two series pairs in parallel for the low range, so
that the ratio of the two ranges holds at 10 within 1% at every corner and
in every mismatch sample.

The channel takes its 10 µA bias as a current from a reference elsewhere on
the die. A local diode and wide-swing cascode mirror on the channel's own
ground tap receive it, so a ground offset between the reference and the
channel appears as common mode on the local mirror and not as a VGS error.
A 10 mV shift of the local ground moves the bias currents by 0.024% at worst
(ss_cold_rclow, bias bench on the extracted leaves in the sign-off run).
The same shift applied to a gate voltage sent from the reference moves them
by 18.7% at tt, from a copy of the mirror fed that way in the same bench
(``signoff sim signoff/tia.toml bias --corner tt``, extracted).

The range switches are transmission gates in force-and-sense form. The force
gate of the selected range joins the far end of its resistor to the OTA
output inside the loop. The sense gate takes OUT from the same far end and
carries only the charge of the ADC sampling capacitor, so neither switch
resistance enters the DC gain. A range-control sequencer (range_ctrl) drives
the four enables make-before-break and raises READY once OUT has settled in
the new range.

.. code-block:: text

    IBIAS ──► bias_rx ──ib_ota──► tia_ota ◄──trim_a/trim_b── trim_dac ◄── TRIM[4:0]
                │ (local VSS tap)   ▲  │                         ▲
                └────────ib_dac─────┼──┼─────────────────────────┘
                                    │  │ ota_out
    VREF ───────────────── inp ─────┘  ▼
    IN ───────────────── inn ──► fb_net ──► OUT (2 pF ADC load)
                                  ▲
           CLK RST_N RANGE ──► range_ctrl ──► FHI FLO SHI SLO, READY

The blocks are listed below with their main devices.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - bias_rx
     - NMOS diode and wide-swing cascode re-mirror on the local VSS tap,
       with a decoupling capacitor on the bottom gate line. Sinks IB_OTA
       (10 µA) and IB_DAC.
   * - tia_ota
     - Two-stage Miller OTA. PMOS input pair (pfet_01v8, 200/0.5) in its own
       n-well on the tail, low-Vt NMOS mirror load, NMOS second stage
       (200/0.5) with a 200 µA PMOS source, Miller capacitor of 1.2 pF
       (cap_mim_m3_1) with a nulling resistor that puts a left-half-plane
       zero near 24 MHz. GBW of 39.0 MHz at tt (OTA block run of the model
       bench, extracted).
   * - fb_net
     - The resistor array of both ranges, Cf of 2.2 pF (low range) and
       0.59 pF (high range), low-Vt force gates and sense gates, and the
       inverters that drive them.
   * - trim_dac
     - 5-bit binary PMOS current DAC fed from IB_DAC, steering between the
       two first-stage load nodes so that the total stays constant.
   * - range_ctrl
     - Make-before-break sequencer in sky130hd standard cells, described
       in section 6.

2. Pins
=======

The channel pins are listed below. Digital inputs are 1.8 V CMOS levels
referred to VSS.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - supply
     - local ground, one tap for the whole channel
   * - IBIAS
     - input
     - 10 µA bias current from the remote reference, into the channel
   * - VREF
     - input
     - input common-mode reference, 0.30 V, no DC current
   * - IN
     - input
     - summing node, photodiode cathode
   * - OUT
     - output
     - VREF to VREF + 1.0 V, drives a 2 pF ADC sampling capacitor
   * - FHI, FLO
     - input
     - force gate enables, high and low range
   * - SHI, SLO
     - input
     - sense gate enables, high and low range
   * - TRIM4 to TRIM0
     - input
     - offset trim code, binary, code 16 (mid-scale) before trimming

range_ctrl adds the pins below and drives FHI, FLO, SHI and SLO.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz clock
   * - RST_N
     - input
     - asynchronous reset, active low, applies the low range
   * - RANGE
     - input
     - 1 selects the high range
   * - READY
     - output
     - high once OUT has settled in the range that RANGE selects

3. Operating conditions
=======================

Every figure in this datasheet comes from the benches of the project with
the parts below around the channel.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Detector
     - 5 pF with a current source from IN to the local VSS
   * - Load
     - 2 pF ADC sampling capacitor on OUT
   * - Bias
     - 10 µA source of 5 MΩ output resistance, through a 1 kΩ, 0.5 pF wire
   * - VREF
     - 0.30 V from a source of 1 kΩ
   * - Ground
     - local VSS returned to the reference ground through a shared 2 Ω rail
   * - Full scale
     - 1.0 V above VREF at OUT, 5 µA (high range) and 50 µA (low range)
       at tt, other corners in the table below

The benches use a 5 pF detector. A detector of up to 8 pF keeps the
high-range overshoot within the 10% row at its worst corner: 8.86% with
8 pF and 10.77% with 9 pF at ss_hot_rclow (``signoff sim signoff/tia.toml
step --corner ss_hot_rclow --at cdet=8p``, and ``cdet=9p``, extracted
channel). The supply current figure idd_ua is the VDD current alone and
leaves out the 10 µA that IBIAS brings in.

The rows are held at the five corners below. Mismatch rows use 30 samples
of fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14 36

   * - Corner
     - Transistors
     - VDD (V)
     - Temp (C)
     - Passives
     - Bounds
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical figures
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
     - headroom
   * - ss_hot_rchigh
     - ss
     - 1.62
     - 85
     - high
     - bandwidth
   * - ss_hot_rclow
     - ss
     - 1.62
     - 85
     - low
     - overshoot, phase margin, noise
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
     - leakage, mirror compliance

The transimpedance follows the sheet resistance of the poly resistors and
its temperature coefficient, so the input current that brings OUT to full
scale changes with the corner. The ADC's range and any gain calibration
must allow for it. The table below gives both transimpedances and the
full-scale input currents (1 V over Z) at each corner, from the dc bench in
the sign-off run on the extracted channel.

.. include:: results_dc.rst

The high-range full-scale current spans 4.22 µA (ff_hot_rchigh) to
6.08 µA (ss_cold_rclow), 16% below and 22% above the 5 µA at tt, and the
low range moves with it, because the ratio holds at 10.

4. Results
==========

The table below is generated by ``make datasheet`` (datasheet/datasheet.tcl)
from three runs. The Extracted column and the Status come from
``signoff run signoff/tia.toml``, in which the channel benches simulate the
whole drawn channel as Magic extracted it (capacitance only) and the block
benches take each drawn leaf extracted on its own. The Schematic column
comes from ``make
schematic-results``, which runs every bench with a row through ``signoff
sim signoff/tia.toml ... --schematic``. The Model column gives the lowest
-3 dB bandwidth of the Verilog-A model over the corners, fitted at each
corner from block runs on the extracted leaves in the same sign-off run.
Each figure is the worst over the corners, with the corner or sample where
it falls.

.. include:: results.rst

Rows whose limit has two sides give the least and greatest figure over the
corners or samples. The mismatch rows use 30 fixed-seed samples at tt, and
the offset rows take each sample at its own best trim code. The start-up
row is the worse of two supply ramps, 10 µs and 1 µs, each timed from the
end of its ramp. OUT reaches its level inside the 10 µs ramp, so that ramp
reads 0 µs, and the 1 µs ramp gives the channel's own start-up time. The bandwidth and phase-margin rows are the worst of
zero, 50% and 90% of full scale. The loop bench breaks the loop inside the
extracted channel's OTA_OUT net, between the second stage and the force
gates. The rows marked "without the wiring between MIM plates" rerun the
step and loop benches at ss_hot_rclow on the extracted channel with every
wire capacitor between the plates of a MIM dropped (292 fF at tt), because
Magic counts metal4 over metal3 inside a MIM as wiring although the top
plate screens it.

The drawn core alone is held to the ratio row in the core configuration
(``signoff run signoff/core.toml``), with the drawn trim DAC in the bench.

.. include:: results_core.rst

The block and channel benches were also run once on the drawn channel at
four crossings beyond the locked corners (``tclsh measure/crossings.tcl``
with every bench, on the extracted netlists): ff at 85 C and 1.62 V with
high and with low passives, ff at -40 C and 1.98 V with low passives, and
ss at -40 C and 1.62 V with high passives. No row is missed there. The
cases worse than the five corners are the OTA gain with OUT at 1.40 V
(60.24 dB at ff, 85 C, 1.62 V, low passives), the high-range overshoot
(2.99% at ff, 85 C, 1.62 V, high passives), the full-scale error (0.031%
there, with OUT at 1.47 V on a 1.62 V supply) and the supply rejection at
ss, -40 C, high passives (-31.4 dB). At the crossings the worst bandwidth
error of the model is 2.11% (low range, ff, 85 C, 1.62 V, low passives),
the worst OUT error when READY rises is 0.070% of full scale (ff, -40 C,
1.98 V, low passives), and OUT is within 1% of full scale at most 0.545 µs
after the opening (ss, -40 C, 1.62 V, high passives), against the 3 µs
count. These range figures and the start-up after the 1 µs supply ramp
come from a later run of the range, start-up and trim benches at the same
crossings (``tclsh measure/crossings.tcl startup trim range``). Start-up
takes 1.35 µs at ss, -40 C, 1.62 V, high passives, which is longer than at
any of the five corners (1.19 µs at ss_cold_rclow) and within the 10 µs
row.

5. Offset and trim
==================

The trim DAC steers its 5-bit current between the two first-stage load
nodes. One step moves the input by 0.33 mV at tt, and the range is about
±5.3 mV. The channel holds no trim register, so the code is whatever the
TRIM pins carry. Code 16 is the mid-scale code to apply before trimming,
and because the steering has no zero code it adds half a step. The trim
bench finds the best code of each sample at 27 C in the high range at zero
input by a successive-approximation search over the five bits, with both
neighbours of the code found and the end codes also simulated. Because the
DAC is monotonic, the best of these is the best of all 32 codes. It then
reads the offset at that code at -40 C and 85 C. It also prints the mean step between neighbouring codes,
0.331 to 0.336 mV over the corners against the 0.22 to 0.5 mV of the
trim_step row, and the margin by which the end codes bracket zero offset,
at least 3.86 mV in each of the 30 samples against the 1 mV of the
trim_range_mismatch row (sign-off run). The DAC's units and diode are
drawn as one common-centroid array, and its smallest step over the 30
samples is 0.764 LSB on the extracted DAC.

The offsets of the 30 samples before and after trim are given below, from
the trim bench in the sign-off run on the extracted channel. The offset at
code 16 is signed, and its sigma is taken over the signed values. The
offsets at the best code are magnitudes.

.. include:: results_offset.rst

The plot below shows each sample. It is drawn by ``make datasheet`` from
the same runs.

.. image:: plots/offset_trim.png

6. Range control
================

range_ctrl is synthesisable SystemVerilog (rtl/range_ctrl.sv) clocked at
10 MHz. Its outputs are all registered. RANGE passes a two-stage
synchroniser, and a change of the synchronised request starts the
make-before-break sequence below. Edges are counted from the one that
accepts the request, which is the third rising clock edge after RANGE
changes, or the fourth when the change falls in the first stage's setup
window, so READY rises about 35.5 clock periods (3.55 µs) after RANGE.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Edge
     - Phase
     - Action
   * - 0
     - accept
     - the request becomes the applied range
   * - 1
     - close
     - the force gate of the new range closes, so both are closed
   * - 2
     - sense
     - the sense gates swap, with both force gates still closed
   * - 3
     - open
     - the force gate of the old range opens and the settling count starts
   * - 33
     - done
     - READY rises, 30 edges (3 µs) after the opening

While both force gates are closed the two resistors are in parallel, so OUT
moves toward its new value only once the old force gate opens. The count
therefore starts at that opening. READY is decided from the synchronised
request and the sequence alone, never from the RANGE pin or the first
synchroniser stage, whose value may be metastable. It falls at the edge
that accepts a new request, and no gate moves before the edge after that.
A sample taken before the fourth rising edge after a RANGE change therefore
belongs to the old range, and a controller must treat a sample taken
between that edge and READY rising as belonging to neither range. A change
of the request during a sequence restarts it at the close step. At least
one force gate is closed at every edge. RST_N is asynchronous and applies
the low range with FLO and SLO closed, and READY rises 30 edges after its
release. The SDC declares a false path from RANGE to the first
synchroniser stage alone, whose output is sampled a whole period later.

The logic bench (``signoff sim signoff/tia.toml logic``) runs two Icarus
testbenches on the RTL and again on the Yosys netlist with the kit's
functional cell models. The self-checking testbench holds every output at
every edge against a cycle model of the sequence written apart from the
RTL, and checks properties on their own: a force gate is closed at every
edge, READY is low once a change is two edges old and never falls before a
change reaches the second synchroniser stage, READY rises exactly 30 edges
after an opening, and the sense gates move only while both force gates are
closed. RANGE moves at every phase of the clock, 1 ns apart, and in 50 ps
steps through 1.5 ns either side of the edge. For a change near an edge
the model keeps both legal outcomes, taken at that edge or the next, and
drops those that the outputs rule out. The cases cover every transition, a
change back at every step of a sequence, pulses shorter than the
synchroniser, reset at every step, and a seeded random run that puts half
of its RANGE moves inside the setup and hold window. On the gate netlist a
structural check holds READY's fan-in clear of RANGE and of every register
that samples it. The reset testbench starts six copies from unknown state
with RANGE at 0, 1 and unknown during reset and fails on any unknown output
after reset.

In the sign-off run both testbenches pass on the RTL and on the netlist.
The self-checking testbench makes 954,607 checks on the RTL and 954,713 on
the netlist over its 391 cases with none failed (logic.failures = 0), and
the reset testbench finds no unknown output in 4,080 checks
(logic.reset_unknowns = 0). READY's register reads only RST_N, the
sequence state, range_sync and the applied range.

The stock OpenROAD flow of the kit takes range_ctrl to a routed sky130hd
block through flow/run.tcl. The flow configuration sets the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and the
SDC a 5% early and late derate, and the script times each corner in a
session of its own. It fails on any warning of the setup check, an
unconstrained endpoint above all.

The results of the flow in the sign-off run are given below. The worst
slack at each corner is the hold slack, since the 100 ns clock leaves more
than 77 ns of setup slack.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells, after placement and repair
     - 84
   * - Cell area
     - 889.60 µm²
   * - Die
     - 63.7 by 63.7 µm (4,058 µm²)
   * - Routing and antenna violations
     - 0
   * - Slow corner, setup and hold slack
     - 77.967 ns, 0.636 ns
   * - Fast corner, setup and hold slack
     - 79.179 ns, 0.160 ns
   * - Wall time of the flow
     - 64 s on 3 cores

7. Dynamic behaviour
====================

7.1 Sampled load
----------------

The closed loop settles in hundreds of nanoseconds, so an ADC whose 2 pF
sampling capacitor is reset to VSS before each sample must track for the
time below. The track bench (benches/track.sp) holds each range at its
full-scale current (OUT at 1.30 V at tt), opens the reset switch of the
sampling capacitor and closes its sampling transmission gate (kit devices,
NMOS 4/0.15 and PMOS 8/0.15) 5 ns later. It prints the last time at which the sampled
voltage is more than 0.5 LSB of 10 bits (0.49 mV) from OUT's level before
the sample. Full scale gives the largest charge step. The table comes from
a run of the track bench at the five corners on the extracted channel.

.. include:: results_track.rst

The longest track time is 548 ns in the high range and 291 ns in the low
range, both at ss_hot_rchigh (``make track-results``, which runs
``signoff sim signoff/tia.toml track`` at the five corners, because a
sign-off run leaves out a bench with no row). A sampled load therefore
needs a track phase of at least 550 ns in the high range, and the ADC's
sample rate must allow for it.

7.2 Range change
----------------

The range bench (benches/range.tcl) drives three extracted channels, at 0,
10% and 100% of high-range full scale (0, 0.5 and 5 µA), from one
range_ctrl built from the Yosys netlist on the kit's sky130hd cells,
extracted from their layouts with junctions and wiring. The cells drive FHI, FLO, SHI and SLO directly, and are
powered from the bench supply and the local VSS of the full-scale channel.
CLK (10 MHz), RST_N and RANGE come from sources with 1 ns edges through
1 kΩ. Reset is released at 0.2 µs, RANGE rises at 0.3 µs, during the count
that follows reset, and falls at 4.2 µs. At the clock edge where READY
rises, OUT is compared with its DC value in the new range. The bench also
prints the time from the old force gate opening until OUT stays within 1%
of full scale of its final value. The table comes from the sign-off run.

.. include:: results_range.rst

The worst case in every corner is the full-scale channel. OUT settles well
ahead of READY, and the error left at READY is a kick of less than 1 ns on
OUT at the clock edge, from the logic's current in the shared ground rail,
not unfinished settling. The plot shows both changes at 5 µA at tt
(``make range-plot``).

.. image:: plots/range_change_tt.png

8. Model
========

model/tia_channel.va is a continuous-time Verilog-A model of the channel
for OpenVAF, built by ``make model``. Its pins are IN, OUT, VREF and VSS,
and its range is a parameter. It is written as the circuit's equations.

* The differential input is vd = V(VREF) + en − V(IN), where en is the
  OTA's input voltage noise, white with a 1/f corner.
* Half of gm1·vd reaches the first-stage node directly and half through
  the load mirror, with its pole at fmirror. That node has ro1, c1 and the
  trim current.
* The Miller capacitor cc in series with rz joins the first-stage node to
  the OTA output.
* The second stage is gm2 into ro2 and c2. ro2 is referred to VREF, so that
  with no input the only offset is that of the trim current, itrim/gm1.
* The output swing is held between vol and voh by a conductance of
  1/rlimit that turns on smoothly beyond them.
* The feedback path of the selected range is rforce, then rf in parallel
  with cf, then rsense to OUT. cin is on IN and cout on OUT. rf, rforce and
  rsense have thermal noise at the simulation temperature.

The model bench (benches/model.tcl) fits the parameters at each corner from
block runs on the extracted leaves: the OTA open loop with its own bias_rx
and trim_dac at code 16 (gm1, ro1, c1, fmirror, cc, rz, gm2, ro2, c2, the
swing limits, en and its corner, itrim), and fb_net in each range (rf, cf,
rforce, rsense and the capacitance at IN). The OTA block run carries the
drawn channel's wiring on both trim nodes, taken from the extracted channel
less what the OTA and the DAC extracted on their own hold (35.4 fF on
TRIM_A and 50.5 fF on TRIM_B at tt), and cout is the extracted wiring on
OUT. The detector and ADC loads come from the bench fixture. It then
runs the model and the extracted channel in AC at the same corner and
prints the bandwidth errors as magnitudes. The fitted parameters at tt are
given below (``signoff sim signoff/tia.toml model --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Parameter
     - Value
     - Parameter
     - Value
   * - gm1
     - 335.1 µS
     - rf_high
     - 199.99 kΩ
   * - ro1
     - 0.291 MΩ
     - cf_high
     - 0.610 pF
   * - c1
     - 0.743 pF
     - rf_low
     - 19.999 kΩ
   * - fmirror
     - 18.2 MHz
     - cf_low
     - 2.305 pF
   * - cc
     - 1.308 pF
     - rforce (either range)
     - 43.6 Ω
   * - rz
     - 5.30 kΩ
     - rsense (either range)
     - 219 Ω
   * - gm2
     - 3885 µS
     - cin_high
     - 0.473 pF
   * - ro2
     - 15.35 kΩ
     - cin_low
     - 0.490 pF
   * - c2
     - 0.697 pF
     - cout
     - 47 fF
   * - vol, voh
     - 0.004 V, 1.765 V
     - en
     - 11.9 nV/√Hz
   * - itrim
     - -55.0 nA
     - fcorner
     - 35.6 kHz

The open-loop gain of the OTA is 75.28 dB in the block run and in the
model. Its GBW is 39.0 MHz in the block run, against 40.8 MHz for
gm1/(2π·cc). cin includes 0.262 pF of OTA input capacitance. The model's
offset with no input is 0.164 mV. The mirror pole is part of the model
because without it the bandwidth errors at tt were 3.4% (high range) and
5.7% (low range), and with it they are about 1%.

The bandwidths of the model and the extracted channel at each corner are
given below, from the model bench in the sign-off run. The specification
holds each error to 10%.

.. include:: results_model.rst

Two records too long for CI run on the model, with parameters fitted at tt
by the model bench.

* ``make linearity`` sweeps the input from zero to full scale in both
  ranges. The worst deviation from a least-squares straight line is
  2e-8% of full scale in both. The model holds gm and ro constant and its
  swing limits lie beyond the output range, so this is the model's own
  linearity and says nothing of the transistors'. The transistor
  full-scale error rows (fullscale_high and fullscale_low) bound the
  channel's gain error at full scale.
* ``make model-noise`` takes the high range's input current noise from
  1 kHz to 10 MHz into build/model/noise.dat and doc/plots/noise_model.png.
  It is 0.46 pA/√Hz at 1 kHz, 0.30 pA/√Hz at 100 kHz, 0.55 pA/√Hz at
  1 MHz and 4.6 pA/√Hz at 10 MHz. Rf alone gives 0.29 pA/√Hz. The
  transistor .noise of the same range at 100 kHz and tt is 0.30 pA/√Hz
  (section 10).

9. Layout
=========

The channel is drawn in Magic as one cell, tia_channel, 120 µm wide, the
pitch of the column it is made for, and 385.2 µm tall (46,218 µm²). Its
blocks are stacked from the top: the OTA (113.5 by 194 µm) with its PMOS
current-source array under the VDD rail, then its input pair, Miller
capacitor and NMOS row; fb_net (118 by 89 µm) with its resistor array along
the width over a row holding the feedback capacitors, the range gates and
their drivers; the bias receiver (99.5 by 39 µm); and the trim DAC (103 by
47 µm). The first three form tia_core (120 by 332.2 µm, 39,858 µm²), which
stays a cell of its own. Neighbouring leaves share their facing supply
rails. A routing channel at the left edge carries IB up and VREF, TRIM_A
and TRIM_B down, and one at the right edge carries OUT, the range enables
and IBIAS down to the lower edge, with VSS shields between them. IN runs
from the gap between the OTA and fb_net up the right edge, between two VSS
shields, to the upper edge, which faces the detectors. The bias, VREF,
OUT, range enable and trim pins are on the lower edge.

The input pair is a common-centroid cross-quad with dummies in its own
n-well inside a guard ring. The resistor units are parallel strips in one
array with the high-range and low-range units placed symmetrically about
its centre and a dummy at each end, in a substrate ring contacted on all
four sides. Each range node's last contact carries separate force and sense
vias, so that the sense gate taps the resistor's far end on a track of its
own. The trim DAC's units and its diode are one array of W = 2, L = 16
fingers, placed point-symmetric about its centre row with dummy rows and
row-end dummies.

The capacitance from IN to nets other than the terminals of its own devices
is 3.69 fF, and the extracted wiring of the channel holds 4,227 fF in all
(coupling bench and channel configuration, sign-off runs). A region of 116
by 131 µm over the OTA's PMOS array holds no metal3, metal4, metal5 or MIM,
for the VREF filter capacitor of the column. ``signoff run
signoff/channel.toml`` holds tia_channel and the trim DAC, and ``signoff run
signoff/core.toml`` holds tia_core and its leaves, to zero DRC errors in
Magic and KLayout and to an LVS match.

.. image:: plots/tia_channel_layout.png
   :width: 300

10. Curves
==========

The curves below are drawn by ``make plots`` from the wave bench at tt on
the extracted channel.

.. image:: plots/step_tt.png

.. image:: plots/ac_tt.png

.. image:: plots/noise_tt.png

.. image:: plots/psrr_tt.png

The input current noise of the high range from the model
(``make model-noise``) is shown below for comparison with the transistor
curve above.

.. image:: plots/noise_model.png

11. Open items
==============

Every row of the specification and of the project is met at every corner
in the sign-off run. The items below stay open or were not run.

* The planted fault nine_unit_chain changes only the fb_net schematic. The
  channel benches run on the extracted channel, so spec:ratio cannot see it,
  and it stays in signoff/pending as a listed miss. LVS of fb_net in the
  core configuration catches it, and short_high_chain makes the same slip
  in the schematic and the layout alike, which spec:ratio catches.
* The channel is 46,218 µm², against about 35,000 µm² in the floorplan
  estimate. The channel configuration prints the area as a stretch row
  (at most 36,000 µm²), which it misses.
* The column of channels on one current-steered bias line is not built.
* A range change dips the high enable by 0.18 V for about 0.5 ns through
  the coupling between the enables inside fb_net (enable_glitch_v, range
  bench at tt). The shields of the routing channel brought the coupling
  from FHI to FLO from 6.85 fF to 4.51 fF and the dip from 0.196 V to
  0.180 V (design notes, 8.5).
* ``make linearity`` measures the model alone, whose gm and ro are
  constant. The full-scale error rows bound the transistors' gain error at
  full scale, but no transistor run covers the whole input range point by
  point.
* Noise comes from .noise only. ngspice has no periodic noise analysis and
  its devices are silent in transient, so the noise of the clocked range
  change is not simulated.
* The range run has three channels on one range_ctrl, which loads each
  enable with about 70 fF. range_ctrl runs on the kit's cells extracted
  with their junctions and wiring, at reltol 1e-4, one decade tighter than
  the loosest tolerance at which the count holds at every corner, and each
  case's count is checked against the gate netlist's in Icarus (design
  notes, 7.3).
