===========================
nildrop-tia design review
===========================

1. First review of the plan
===========================

The plan was reviewed before any circuit was drawn, by hand calculation
against the specification and the locked limits. The table below gives each
fault found, its severity, the change made and the test or run that covers
it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - GBW 15 MHz with Cf of 1.7 pF and 0.6 pF gives a loop Q near 0.9 and
       about 11% overshoot at tt, up to 23% at slow or fast transistors with
       low passives. The phase-margin rows still pass.
     - blocks overshoot rows
     - GBW 20 to 25 MHz (Cc 1.2 pF), second stage 170 uA, Cf 2.8 pF and
       0.79 pF. The high-range Cf was cut from 0.85 pF for the bw_high
       stretch row and keeps Q at 0.69 (4.0% overshoot) at ss_hot_rclow.
     - step bench at every corner, with the overshoot of each step level
       printed (os_pct_*)
   * - R2
     - Slow transistors were paired only with high passives, so the worst
       overshoot corner (slow, 85 C, low passives) was never run.
     - blocks overshoot rows
     - Corners tt, ss_cold_rclow, ss_hot_rchigh, ss_hot_rclow and
       ff_hot_rchigh.
     - every row run at every corner by ``signoff run``
   * - R3
     - The bandwidth budget took f3dB as fn, left out the resistor
       temperature coefficient and the MIM corner on Cc. With GBW 15 MHz the
       low range falls to 2.07 to 2.35 MHz at ss_hot_rchigh.
     - degrades bw_low margin
     - GBW 20 to 25 MHz. The high-range stretch row is expected to stay
       unmet at ss_hot_rchigh.
     - ac bench at every corner
   * - R4
     - At ss_cold, 1.62 V, 45 to 61 uA of full-scale current through a
       2 kOhm force gate leaves 0.2 V for the second-stage PMOS.
     - degrades fullscale_low
     - Low-Vt force gates of at most 500 Ohm at 1.4 V, OTA gain of at least
       60 dB with OUT at 1.40 V.
     - switch bench (row force_switch), ota bench (row ota_gain_high), dc
       bench (fullscale_low), step at 90% of full scale
   * - R5
     - With the core extracted as one flat cell, the IB_OTA link and the OTA
       currents cannot be read, so the bias row would come from the
       schematic.
     - blocks bias_shift as extracted
     - bias_rx, tia_ota and trim_dac are separate leaves in the bias bench,
       with ammeters in the IB_OTA and IB_DAC links and tia_ota on its own
       supply source.
     - bias bench at every corner (schematic so far)
   * - R6
     - READY rises one clock after the old force switch opens, when OUT has
       covered 27% of a low-to-high range step.
     - degrades the first sample after a range change
     - The settling count starts when the old force switch opens and lasts
       at least 30 cycles at 10 MHz.
     - logic bench (READY exactly 30 edges after an opening) and the range
       bench, in which the synthesised range_ctrl in the kit's standard
       cells drives the extracted channel at every corner (row
       range_settle)
   * - R7
     - At ss_cold the load near 0.75 V VGS runs at gm/ID of 12 to 14, so its
       gm is 1.2 to 1.4 times gm1 and the offset budget is optimistic.
     - degrades offset_sigma and gain at ss_cold
     - Load of 102 um2 per device in moderate inversion, second-stage VDsat
       at most 0.15 V, offset sigma restated near 1.3 mV. The load is now a
       low-Vt NMOS with VGS near 0.67 V, so the low-Vt pair stays saturated.
     - trim bench (offset_raw_mv sigma over 30 samples), ota bench at
       every corner (row ota_gain_high), crossing run
   * - R8
     - OTA noise term and trim range slips: 0.19 pA/rtHz at 30 nV/rtHz, and
       a 0.5 mV step spans only +-7.75 mV.
     - cosmetic
     - OTA noise ceiling about 130 nV/rtHz. Trim step near 0.6 mV, and
       0.33 mV (+-5.3 mV) since the OTA's gm1 rose to 340 uS. The steering
       DAC has no zero code, so offset_raw_mv at code 16 holds half a step.
     - noise bench at every corner, trim bench

2. Second review of the plan
============================

A second reading of the plan found five more cases. None had been
simulated when they were raised. Each was checked against the channel as
built, with the result in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The core's three leaves are extracted one by one and joined by the
       hand-written tia_core.spice. IN left open between tia_ota and fb_net,
       or shorted to OTA_OUT, passes every leaf LVS, and the IN to OTA_OUT
       coupling (50 fF is 6% of the 0.85 pF high-range Cf) is in no netlist.
     - blocks every extracted row
     - tia_core is the drawn block for DRC, LVS and extraction, and the
       channel rows run on it. Separate leaf extractions serve the block
       benches.
     - core configuration (DRC, LVS and ratio on the drawn core), every
       channel row of the channel configuration on the extracted core
   * - S2
     - The error figures have only a max. A signed full-scale error of -10%
       or a trimmed offset of -4 mV would pass, while a magnitude breaks the
       sigma of the raw offset.
     - blocks fullscale and offset rows
     - fs_error_*, offset_trimmed_mv, offset_temp_mv and shift_pct are
       printed as magnitudes, offset_raw_mv is signed. The bench table of
       the README says so. The model's bw_err figures will be magnitudes.
     - dc, trim and bias benches
   * - S3
     - A channel whose bias never starts rests at a fixed level, and a
       bench that settles OUT to its own final value reads 0 us.
     - blocks the start-up proof
     - OUT is referred to VREF plus the mid-scale photocurrent times a
       replica of the feedback units. A channel that never gets there
       reads 30 us.
     - startup bench (rows startup and startup_level)
   * - S4
     - One supply ammeter on tia_ota reads the sum of 220 uA, so a 1% tail
       change reads 0.18%, and opposite changes cancel.
     - blocks bias_shift
     - The bias bench reads the tail (xmt) and second-stage (xm6) drain
       currents by name from each operating point and takes the worst
       relative change. A missing device ends the run with an error. The
       extracted netlist renumbers devices, so its form is still to come.
     - bias bench on the extracted leaves, which finds the tail and
       second-stage sources through their nets (tests/bias.test)
   * - S5
     - READY stays high after RANGE changes, so a sample taken at the next
       edge is converted with the wrong range, and a change during the
       settling count can raise READY for the old range.
     - degrades every sample after a range change
     - READY is registered and compares the RANGE pin and both
       synchroniser stages with the applied range at every edge, so it
       falls at the first edge after RANGE changes. A change during the
       sequence restarts it.
     - logic bench: cycle model of READY, a property that READY is low
       from the first edge at which the pin differs, and a change back at
       every step of a sequence

3. Review of the first built channel
====================================

The first channel built was read and simulated outside CI at its corners
and at cases beyond them. The table below gives each finding with the change
made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With the input pair's n-well on VDD, supply ripple reaches IN, and
       the high range gives -13.4 dB of |OUT/VDD| at 1 MHz at tt.
     - degrades every figure on a noisy supply
     - The pair sits in its own n-well tied to TAIL. The supply bench is
       a row of the project (psrr_1m, at most -30 dB at every corner).
     - psrr bench at every corner, row psrr_1m
   * - R10
     - The loop bench read phase margin at zero input only, while gm2 falls
       by about 30% at low-range full scale.
     - degrades pm_low margin unseen
     - The loop bench runs at 0%, 50% and 90% of full scale and prints the
       worst of the three for each range.
     - loop bench at every corner (rows pm_high, pm_low)
   * - R11
     - RZ was 9 to 15 times 1/gm2, so the zero was not where its reason
       said and RZ formed a third pole with TRIM_B.
     - cosmetic, degrades margin after layout
     - RZ of L=24 (5.8 kOhm at tt) places a left-half-plane zero near
       24 MHz, about 1.8 times the low-range crossover, and says so.
     - ota bench (second pole), loop rows on the extracted leaves
   * - R12
     - Capacitance from IN to OTA_OUT or a range node adds to Cf, and
       bw_high had no margin left (1.0006 MHz at ff_hot_rchigh).
     - degrades bw_high
     - GBW near 40 MHz (pair 200/0.5, second stage 200/0.5), Cf of 2.2 pF
       and 0.59 pF. IN is kept away from OTA_OUT in the core, and its
       coupling is a row of the project (in_coupling, at most 5 fF).
     - ac bench on the extracted core at every corner, coupling bench
   * - R13
     - The trim monotonicity row was run at nominal only, where every step
       is about 1 LSB.
     - degrades offset_trimmed unseen
     - The row is also run over 30 samples. The first run found a smallest
       step of 0.21 LSB, and the DAC units grew from 1/8 to 2/16.
     - dac bench over 30 samples (row trim_monotonic_mismatch)
   * - R14
     - The crossings were worse than the five corners in OTA gain and
       high-range overshoot.
     - degrades margin unseen
     - The crossings are run again after each change to the core, and the
       cases worse than the corners are listed in signoff/pending with
       their cause.
     - ``make crossings``, recorded in doc/design_notes.rst
   * - R15
     - The single low-range unit dominated the ratio mismatch (sigma
       0.215%, worst of 30 samples 0.51%).
     - degrades ratio_mismatch margin
     - The low range is four units, two in series in each of two parallel
       branches, placed at the centre of the resistor array.
     - ratio_mismatch on the extracted core
   * - R16
     - The wiring between the core's leaves was in no LVS or extraction,
       so IN left open or shorted to OTA_OUT passed every check.
     - blocks every extracted row
     - tia_core is drawn, checked and extracted as one block. A planted
       fault leaves IN open between the OTA and the feedback network.
     - core configuration (LVS of tia_core, fault in_open)

4. Review of the revised plan
=============================

One fresh reading of the specification and the revised plan gave the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With the n-well on TAIL the low-Vt pair loses its body effect and
       its drain-source margin falls below zero at ff, 85 C.
     - blocks fullscale rows at ff_hot_rchigh
     - The pair is a regular-Vt pfet_01v8 of 200/0.5. Its margin and the
       tail's are rows of the project (pair_margin, tail_margin, at least
       50 mV at every corner).
     - ota bench at every corner, crossing run
   * - R18
     - The force gate is weakest near mid-rail at ss_cold_rclow, which the
       loop bench never reached.
     - degrades pm_low margin unseen
     - The loop runs at 50% of full scale too, and the switch bench prints
       the force gate's worst resistance over the whole OTA_OUT range
       (force_max_ohm).
     - loop and switch benches at every corner
   * - R19
     - A leaf port labelled only in tia_core passes the flat LVS of the
       core while the leaf's own extraction, which the block benches
       simulate, is unchecked.
     - blocks pm rows and bias_shift as written
     - The core configuration lists bias_rx, tia_ota and fb_net too, and
       each labels its own ports and ties its own wells.
     - DRC and LVS of each leaf in the core configuration
   * - R20
     - The stock sky130hd flow times only the typical Liberty corner.
     - blocks flow_slack_slow and flow_slack_fast
     - flow/config.mk sets CORNERS to slow and fast with the ss_100C_1v60
       and ff_n40C_1v95 files, and flow/constraint.sdc sets a 5% early and
       late derate.
     - flow bench (rows flow_violations, flow_slack_slow and
       flow_slack_fast), each corner timed in a session of its own

5. Review of the drawn and signed-off channel
=============================================

The signed-off channel was rebuilt from a clean clone and read as a
designer would: its benches, logic, constraints and layout, and its
extracted netlist net by net. The table below gives the findings and what
now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - RANGE changes inside the setup window of READY's flop. READY's next
       state read the RANGE pin and the first synchroniser stage, so READY
       could go metastable, and the SDC timed RANGE as an ordinary input.
     - serious (logic)
     - READY is decided from synchronised state only. The SDC cuts the
       path from RANGE to the first synchroniser stage alone. A sample
       within three clock edges of a RANGE change belongs to the old range
       (datasheet, range control).
     - logic bench with RANGE edges at every phase of the clock, inside the
       setup and hold window too, on the RTL and the gate netlist, and a
       structural check of READY's fan-in; flow bench
   * - R22
     - A swapped edge in the overshoot, a margin read at the wrong
       crossing, a -3 dB search that returns the start frequency, or a
       failed measure that keeps its old value would all sign off, because
       the figures were computed inside the decks.
     - serious
     - The decks write their waveforms, and measure/figures.tcl computes
       every figure. A missing, stale or garbled table, or a crossing that
       never comes, fails the run.
     - tests/figures.test on second-order steps with unequal damping on
       the two edges, two-pole loops of known margin, RC and RLC corners, a
       non-monotonic DAC table and failing inputs, with each worst taken in
       both orders
   * - R23
     - Magic counts metal4 over metal3 inside each MIM as wire capacitance
       between its plates, so every extracted Cf and Cc is about 4.4% too
       large and the extracted step and loop rows are optimistic.
     - serious
     - The sign-off extraction is kept. The mim bench drops every wire
       capacitor between the plates of each MIM in the extracted channel
       and runs step and loop again.
     - rows overshoot_high_unscreened, overshoot_low_unscreened,
       pm_high_unscreened and pm_low_unscreened at ss_hot_rclow
   * - R24
     - The core was 301 by 208 um with its leaves in one row and 70% of it
       empty, so it could not be tiled into a column.
     - serious (column)
     - The channel is drawn as one block 120 um wide, the column pitch,
       with the OTA over fb_net over the bias receiver, and the trim DAC
       under the core.
     - channel configuration (DRC, LVS, row pitch on tia_channel.width_um),
       coupling bench on the extracted channel
   * - R25
     - The sense gates tapped the range node's track about 35 um past the
       resistor's end, so about 13 Ohm of force path lay inside the sensed
       loop, which a capacitance extraction cannot see.
     - serious (technique)
     - Each range node's last contact carries separate force and sense
       vias, and the sense track runs on its own to the sense gate.
     - dc bench on the channel extracted with wire resistance
       (``make rc-dc``), recorded in the design notes
   * - R26
     - The core bench replaced the trim DAC with two ideal 0.9 uA sources.
     - moderate
     - trim_dac is instantiated in the core bench.
     - core configuration, row ratio
   * - R27
     - The loop bench rebuilt the core from its leaves with estimated wire
       loads, so the drawn coupling between OTA_OUT, the range nodes and IN
       never entered the loop.
     - serious
     - The loop command splits the OTA_OUT net of the extracted channel:
       the force gates move to the far side of the probe, the second stage,
       Cc and the wiring stay on the OTA side.
     - loop bench at 0%, 50% and 90% of full scale (rows pm_high, pm_low);
       split tests in tests/netlist.test
   * - R28
     - Bandwidth was read at zero input only, while the second-stage gm
       falls by about 30% near low-range full scale.
     - moderate
     - The ac bench runs at 0%, 50% and 90% of full scale and takes the
       worst in each range.
     - rows bw_low and bw_high
   * - R29
     - A DAC whose step halves or doubles still passed the step row in
       LSB, and the trim range was never held against the raw offset.
     - moderate
     - Rows on the input-referred step at every corner and on the margin
       by which the end codes bracket zero in each of 30 samples. The DAC
       units are drawn common-centroid.
     - rows trim_step and trim_range_mismatch (trim bench), rows
       trim_monotonic and trim_monotonic_mismatch on the drawn DAC
   * - R30
     - The ota bench loaded the OTA with ideal switch stand-ins. The flow
       report passed unconstrained endpoints. An 8 pF detector was not
       stated. The supply figure leaves out IBIAS. The model left out the
       TRIM_A wire load. The ring around the resistor array was contacted
       on two legs.
     - minor
     - The ota bench is loaded by fb_net in the low range. The flow report
       fails on any unconstrained endpoint. The datasheet states the
       detector range and that idd_ua excludes IBIAS. The model fit puts the
       drawn channel's wiring on both trim nodes. The ring is contacted on
       all four legs.
     - ota bench, flow bench and tests/flow.test, model bench, datasheet,
       DRC and LVS of fb_net

6. Review of the column plan and of the drawn channel
=====================================================

The plan of the column was reviewed before any column circuit was drawn,
and the drawn channel was then rebuilt from a clean clone, read as built
and run through benches beyond the project's own. The column findings
(R31 to R34, R39, R40, R42 and R43) are repairs of the plan, which now
holds their fixes, and they stay open here until the column is built and
drawn. The drawn channel's findings on cost and benches (R35 to R38, R41)
are closed below. R44 to R47 are repairs to make when the channel is
drawn again for the column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - With N = 4, enabling channel 4 steps channel 3's ground tap, and its
       detector, returned to that tap while VREF is referred to the
       reference ground, puts 1.2 to 1.7 mV on its high-range OUT.
     - blocks the column kick row
     - The VREF filter's capacitor returns to the channel's own VSS tap,
       the steered current ramps, and the rails are 0.25 Ohm per pitch.
     - open until the column is built: column transient bench
   * - R32
     - A 50 ns VREF filter leaves 2.2 mV on a high-range neighbour when a
       disabled channel's tail rises on enable.
     - blocks the column kick row
     - A filter time constant of at least 0.5 us.
     - open until the column is built: column transient and noise benches
   * - R33
     - A 50 um2 tap unit gives a worst copy error near 3% over 4 taps and
       30 samples at ss_cold_rclow.
     - blocks the column copy row
     - The head diode and each tap unit at least 180 um2.
     - open until the column is built: column bias bench, 30 samples
   * - R34
     - The column transients as first listed cost about 320 CPU-minutes.
     - blocks the CI aim
     - Short transients of their own per event, operating points for the
       bias rows, the column of 16 as a make target, one event timed first.
     - open until the column is built: CI time
   * - R35
     - CI took 29 min 42 s and 176 CPU-minutes before any column bench,
       about 90 minutes on 2 cores. The range bench cost about 750 s per
       corner and the trim bench simulated all 32 codes.
     - serious (budget)
     - The range cells carry their drawn parasitics and the deck the
       loosest tolerance at which the count holds, the trim search
       simulates only the codes it needs, and every bench is timed.
     - CPU time of each bench and of the whole CI run, recorded with the
       change (design notes 4.5 and 7.3)
   * - R36
     - The start-up row read 0 us at every corner, because OUT settles
       inside the 10 us supply ramp and the figure was clamped at its end.
     - moderate
     - A 1 us ramp beside the 10 us one, each timed from its own end, the
       row the worse of the two.
     - row startup at every corner (startup bench), tests of the figure
       in tests/figures.test
   * - R37
     - The datasheet gave the transimpedance at tt only, while the high
       range is near 164 kOhm at ss_cold_rclow, and called code 16 the
       power-on default of a channel with no trim register.
     - minor
     - Both transimpedances and the full-scale input currents at each
       corner, from the dc bench, and code 16 named as the mid-scale code
       to apply before trimming.
     - datasheet section 3 (generated table), tests/datasheet.test
   * - R38
     - benches/range.tcl kept its own waveform reader and benches/trim.tcl
       its own file and environment helpers beside the shared ones.
     - minor
     - Both use the shared reader and helpers of measure/.
     - tests/figures.test and tests/deck.test of the shared code
   * - R39
     - In the drawn column with a missing strap, the channels' metal1
       bands joined by abutment carry the current, and LVS still matches.
     - serious (drawn column)
     - Bands stop short of the side edges, rails simulated as the kit's
       metal resistor, a missing VSS strap as the planted layout fault.
     - open until the column is drawn: its LVS and that fault
   * - R40
     - The coupling row admits 0.2 fF from a neighbour's enable to IN,
       which puts 0.62 mV on a high-range OUT.
     - serious (drawn column)
     - A row on the sum of capacitance to IN times swing over every net of
       another channel, at most 0.15 fF V.
     - open until the column is drawn: its coupling row
   * - R41
     - Even a free range bench left about 113 CPU-minutes, and chained
       column events would make one run near an hour.
     - serious (budget)
     - Every bench timed before cutting, the flip-flops' tolerance one
       step tighter than the loosest that holds, column events as short
       runs of their own.
     - CPU time of each bench (closing figures of the change); the column
       part stays open until the column is built
   * - R42
     - A 1 us linear ramp of the steered current pushes the wake with
       full-scale current held to 4.5 to 5.2 us against 5 us.
     - serious (wake row)
     - A ramp of about 0.5 us.
     - open until the column is built: wake row at every corner
   * - R43
     - A column of 16 with 14 um rails misses the kick row at hot, high
       passives.
     - serious (column of 16)
     - Rails sized for N = 16 at the worst corner, simulated as the kit's
       metal resistor, and the column of 16 run at tt and ss_hot_rchigh.
     - open until the column is built: the N = 16 make target
   * - R44
     - The metal2 and single via between the OTA's input joint and each
       range's resistor end carry the feedback current, about -0.045% on
       the ratio.
     - minor
     - The OTA's input taken to the low range's resistor end on its own
       track, or several cuts and wide metal on both taps.
     - open until the channel is drawn again: dc run with wire
       resistance (make rc-dc)
   * - R45
     - The resistor order matches the first moment but not the second, so
       a bow in sheet resistance reaches the ratio.
     - minor
     - The low range at units 2, 6, 9 and 13, two dummy strips at each
       end.
     - open until the channel is drawn again: ratio rows
   * - R46
     - The DAC's row-end dummies do not give the end fingers the inner
       fingers' well surroundings, as the layout script says they do.
     - minor
     - The well edge moved out by 2 um or more, or the comment corrected.
     - open until the channel is drawn again: DRC and LVS of trim_dac
   * - R47
     - The input pair's dummies are off the finger pitch, with no dummy
       poly in the centre gap, and the ring is an n+ tie on TAIL.
     - minor
     - Dummies at the finger pitch, dummy poly in the centre gap, a p+
       ring on VSS around the well.
     - open until the channel is drawn again: DRC and LVS of tia_ota
