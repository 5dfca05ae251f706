==========================
nildrop-tia design notes
==========================

Each design failure met while building the channel is kept here with its
cause and its fix. Figures name the run that showed them. All are schematic
simulations with ngspice 45 and the SKY130 models.

1. Range switches
=================

1.1 Force gate dead zone at slow, cold corners
----------------------------------------------

The first force gates were regular-Vt devices, an NMOS 8 um wide and a PMOS
24 um wide. At ss, 1.62 V and -40 C both devices have little overdrive with
OTA_OUT near mid-rail. The switch bench with regular-Vt gates of 8/0.15 and
24/0.15 put in a copy of fb_net gives 48 kOhm near mid-rail at
ss_cold_rclow, so the loop would see a large resistance in series with Cf
during mid-scale steps. The force gates are
low-Vt devices, an NMOS of 20/0.15 and a PMOS of 40/0.35. The switch bench
gives 147 Ohm at 1.4 V and 622 Ohm worst over the sweep at ss_cold_rclow.

1.2 Switch bench pulled IN below ground
---------------------------------------

The first switch bench drew 20 uA through both ranges. Across the 200 kOhm
chain that asks for 4 V, so IN was pulled below ground and the current found
other paths. The bench read 6.3 kOhm for the sense gates at ss_cold_rclow,
and they were widened from 4/0.15 and 12/0.35 on that reading. The bench now
draws 2 uA through the high range and 20 uA through the low range, and counts
the 1 uA of the sense path in the force current. It gives 2.5 kOhm for the
original sense gates at ss_cold_rclow, inside the 5 kOhm budget, so they are
back at 4/0.15 and 12/0.35.

1.3 High-range bandwidth below 1 MHz at hot, high passives
-----------------------------------------------------------

With the high-range Cf at 0.85 pF, the first whole ``signoff run`` gave
0.915 MHz at ff_hot_rchigh and 0.926 MHz at ss_hot_rchigh for the bw_high
stretch row, while the worst overshoot was only 2.5% (ss_hot_rclow). A Cf of
0.77 pF (MIM of 19.5 x 19.5 um) gave 1.04 MHz and 1.06 MHz, but 5.0% and then
4.6% of overshoot, which is a loop Q of 0.71, above the 0.7 that the loop is
sized for. A Cf of 0.70 pF gave 1.19 MHz and 8.3% (``signoff sim`` at the
same corners). Cf is now 0.79 pF (19.7 x 19.7 um), which gives 4.0% at
ss_hot_rclow (Q of 0.69) and 1.00 MHz at ff_hot_rchigh, so the stretch row
is met with almost no margin.

2. OTA
======

2.1 Input pair n-well on the common source
------------------------------------------

The pair was first drawn with its n-well tied to the tail node. At tt the OTA
bench gave gm1 = 158 uS, 64.8 dB of gain and 18.7 MHz GBW, against 187 uS,
71.7 dB and 22.4 MHz with the n-well on VDD. With the well on the source the
pair ran at a lower gm/ID for the same tail current, and the gain fell below
the 70 dB mid-scale budget. The n-well of M1 and M2 is on VDD.

2.2 Offset drift of the low-Vt pair at fast, hot, low supply
------------------------------------------------------------

With a regular-Vt NMOS load (VGS near 0.77 V at tt), the trim bench gave a
raw offset of -1.4 mV at tt, most of it systematic because the load VGS sat
well above that of M5. The crossing run (``tclsh benches/crossings.tcl``) at
ff, 85 C, 1.62 V then gave -3.3 mV at 27 C and -7.9 mV at 85 C at the best
code, and the start-up bench read 12.6 mV away from the expected level. The
low-Vt pair has little drain-source voltage there, because its source sits
only one low threshold above the 0.3 V input while the drain sits at the load
VGS. A regular-Vt pair kept the tail out of saturation at ss_cold_rclow
(21 uA of 40 uA in the bias bench), so the pair stays low-Vt and the load is
now a low-Vt NMOS of the same 17/6. The load VGS falls to 0.67 V, close to
that of M5, and the offset at code 16 (which holds half a 0.6 mV step) is
0.18 mV at tt. The worst of
30 samples at the best code is now 0.90 mV over temperature, against
2.31 mV before (``signoff run``).

2.3 Gain into the feedback load
-------------------------------

The low-Vt load lowered the first-stage gain slightly, and the OTA gain with
OUT at 1.40 V fell to 59.8 dB at ss_hot_rclow, below the 60 dB kept as a row
of the project. At that level the second stage drives the 20 kOhm low-range
feedback load, so its gain is set by gm2 and not by its output resistance.
The second stage now has 20 source units (200 uA) instead of 17, which gives
60.4 dB there and raises the second pole from 56 to 67 MHz at ss_hot_rclow.
The supply current at tt rises from 226 to 257 uA.

At ff, 85 C, 1.62 V the gain with OUT at 1.40 V stays at 54 to 55 dB, where
the pair drain-source voltage is lowest. The full-scale errors there are
0.03% and 0.005%, so no row of the specification moves. The case is listed
in signoff/pending.

3. Trim DAC
===========

3.1 Trim range short of the offset spread
-----------------------------------------

The first DAC split IB_DAC into 48 unit fingers. The trim bench gave a step
of 0.44 mV at the input at tt, so the 31 steps spanned only +-6.9 mV against
a raw offset of -1.5 mV systematic plus 1.2 mV sigma. The diode now has 35
fingers, and the step is 0.61 mV for +-9.4 mV.

3.2 Non-monotonic steps over mismatch
-------------------------------------

With units of W=1, L=8 the dac bench over 30 samples at tt
(``signoff sim signoff/tia.toml dac --corner tt --samples 30``) gave a
smallest step of 0.21 LSB and a worst DNL of 0.79 LSB, although every step
is about 1 LSB at nominal. One unit's current spreads by about 5.7% (one
sigma), and the 15 to 16 carry sets 16 units against 15. The units are now
W=2, L=16 (four times the area), and the same run gives 0.58 LSB at worst.

4. Benches
==========

4.1 Start-up judged against its own final value
-----------------------------------------------

The start-up bench first measured the time for OUT to stay within 10 mV of
its own final value. A channel whose bias branch never starts rests at a
fixed wrong level and reads 0 us. The bench now refers OUT to VREF plus the
photocurrent times a replica of the feedback units at the same corner, and a
channel that never gets there reads the whole 30 us after the ramp. It also
prints the distance of the final value from that level (final_error_mv),
which the project holds to 10 mV.

4.2 Trim log garbled by ngspice notes
-------------------------------------

The trim command sent both output streams of ngspice to one log. At
ff, 85 C, 1.62 V the operating point needed gmin stepping, and its note was
written into the middle of a printed figure ("trim_out = 2.8915Note: ..."),
so the trim search refused the log and the run failed in the crossing run.
The notes now go to a file of their own (trim.stderr), and the same crossing
gives its figures. The search still fails on any line it cannot read.

4.3 OTA and bias benches on extracted leaves
--------------------------------------------

Extraction renumbers devices, so the ota deck's reads of the pair, load,
second-stage and tail operating points (``@m.xdut.xm1...``) and the bias
deck's tail and second-stage currents gave "no such device" on the extracted
tia_ota. Both are now commands (benches/ota.tcl, benches/bias.tcl) that find
those devices through their nets in the netlist given to the bench, and the
bias command puts an ammeter in the drains of each group in a copy of
tia_ota. On the schematic the bias figures are unchanged (0.0220% at tt).

4.4 Start-up row that could not fail short of the ramp
------------------------------------------------------

The start-up bench ramped VDD over 10 µs and timed OUT from the end of the
ramp. OUT reaches its level inside that ramp at every corner, so the row
read 0 µs everywhere, and a start-up of 9 µs would have read the same as one
of 0.1 µs. The bench now ramps a second pair of channels over 1 µs and times
each pair from the end of its own ramp, and the row takes the worse of the
two. After the 1 µs ramp OUT is within 10 mV at 0.96 µs at tt and 1.19 µs at
worst (ss_cold_rclow), while the 10 µs ramp still reads 0 µs (``signoff sim
signoff/tia.toml startup``, extracted channel). The entry into the band is
interpolated between time points, so the step limit went from 10 ns to
100 ns, which cut the run from 68 to 21 CPU-seconds at tt and moved the
figure by 0.7%.

4.5 Trim search cost and the unread notes file
----------------------------------------------

The trim bench re-parsed the channel before each of its 34 operating
points, and each point started from nothing and went through gmin stepping
after a failed plain Newton attempt (about 580 iterations a point). The
deck now parses the channel once and sets the code by altering the trim
drivers, with KLU and noopiter, and it solves only codes 0, 31 and 16, a
successive-approximation search over the five bits and both neighbours of
the code found, 9 or 10 points in all. A dc sweep, whose points start from
the last solution, was tried and fell back to gmin stepping at every point,
so each op still starts from nothing. Because the DAC is monotonic, the best
solved code is the best of all 32, and the reader fails a run whose solved
offsets are out of order. Over the five corners and 30 samples every figure
and best code equals that of the old search, and the bench's own CPU time
fell from 726 s to 116 s (``signoff sim signoff/tia.toml trim`` at the
corners and with ``--samples 30``).

The old bench sent ngspice's notes to trim.stderr but never read it. With
the input left open every op fell back to a transient one, which ngspice
reports only there, and the bench still printed figures. It now reads both
files for fatal lines, and a test case with that fault fails.

4.6 CPU time of the benches
---------------------------

Each bench was timed once over its corners and samples with ``signoff sim
signoff/tia.toml BENCH`` (user and system time of the command, two to five
runs at a time on 8 cores), after the changes of 4.4, 4.5 and 7.3. The
whole of CI from a clean clone then took 44.3 CPU-minutes and 8 min 17 s on
8 cores, against 74.7 CPU-minutes for the tia configuration alone before
the changes on the same machine (``signoff run signoff/tia.toml``).

========== ====== ========
Bench      Runs   CPU (s)
========== ====== ========
range      5      978
dc         35     209
model      5      204
step       5      155
loop       5      137
trim       35     126
ac         5      95
flow       1      73
startup    5      59
mim        1      52
dac        35     25
supply     1      25
psrr       5      16
logic      1      16
bias       5      12
ota        5      12
noise      5      9
switch     5      4
coupling   1      4
========== ====== ========

The range bench is the only one above a tenth of the total. Its cost is the
7,400 timepoints of its transient at reltol 1e-4, most of them at the
clock edges (7.3). The per-run netlist setup is small, because signoff's
ngspice start-up selects the hsa compatibility mode, with which the
expansion of the extracted devices grows linearly with their number.
Without that mode it grows with the square (2.2 s for one channel and 21 s
for four, on decks of one to four channels built from the dc run's
netlist and run outside signoff).

5. OTA for supply rejection
===========================

5.1 Low-Vt pair in its own well
-------------------------------

With the pair's n-well on TAIL the low-Vt pair lost its body effect, and at
ff_hot_rchigh its drain-source margin fell to -59 mV with 48 dB of gain
(``signoff sim signoff/tia.toml ota``). A regular-Vt pair of 50/3 had a VSG
of 1.21 V at tt and left the tail with 52 mV of VSD against 109 mV of VSDsat
at ss_cold_rclow. A 200/1 pair kept its headroom, but the supply bench gave
-26.3 dB at ss_cold_rclow, because the tail with 74 mV of margin lets supply
ripple move TAIL, which reaches IN through the pair's gate capacitance. The
pair is now 200/0.5, whose tail keeps 129 mV of margin there (-31.3 dB), and
the lost first-stage gain is taken back with a second-stage NMOS of 200/0.5.

5.2 Phase margin after the GBW doubled
--------------------------------------

With the faster OTA, a second-stage NMOS of 200/1 and RZ of L=16, pm_low at
90% of full scale was 47.8 degrees at ss_hot_rclow. RZ of L=40 put the zero
below the crossover (31.6 degrees at ss_cold_rchigh), and L=55 gave 45.8
degrees at ss_cold_rclow. The smaller M5 gate and RZ of L=24 give 59.2
degrees. A Miller capacitor of 1.46 pF gave 7.5% high-range overshoot at
ss_hot_rclow, and the high-range Cf is steep: 17 um to 18 um of side took
bw_high from 1.32 to 1.13 MHz.

5.3 Trim step after the gm1 change
----------------------------------

gm1 rose from 190 to 340 uS, so the same trim current now moves the input
by 0.33 to 0.35 mV a step, for a range of about +-5.3 mV against an offset
sigma near 1.0 mV (trim bench, 30 samples at tt).

6. Layout
=========

6.1 Resistor marker lost on a second GDS write
----------------------------------------------

The first core script drew the three leaves and the core in one Magic
session and wrote each leaf's GDS and then the core's. KLayout's DRC found 15
rpm.1a errors in tia_core at the resistor strips, while fb_net alone was
clean. Magic wrote no rpm layer into the generated resistor cell in any GDS
after the first one of the session. The leaves are now written each in a
session of its own, and the core session writes only tia_core.

6.2 Rules met while drawing the leaves
--------------------------------------

Abutting generated gates of unequal height put their tap contacts out of
step (licon.2), so the switch gates are grouped by height. Two PMOS wells
0.07 um apart (nwell.2a) were merged with a 0.48 um gap. Metal3 landing pads
for the MIM top plates were too close to the capacitors (capm.11) and were
moved 1.5 um away. PMOS rows of 20 um fingers reached 20 um from a tap
(LU.3), and NMOS rows of 15 um fingers needed p-taps above them (LU.2). In
tia_ota the TRIM_A and TRIM_B buses shorted across load fingers of 5 um,
which LVS reported, so the buses run at the finger ends and the script stops
on fingers too narrow for them. The MIM generator clamps a side to 30 um
unless its wmax and lmax are given, which would have drawn C1 of bias_rx and
C0 of fb_net too small.

6.3 Capacitance onto the floating range node
--------------------------------------------

On the first extracted core the supply bench gave -29.8 dB at tt and
-28.6 dB at ss_hot_rchigh against -32.5 dB on the schematic. Taking the
extracted capacitors out one at a time at tt showed 1.3 dB from 4.25 fF
between VDD and RNG_LO. In the high range RNG_LO floats with both its gates
off, and its 2.2 pF Cf passes what reaches it straight to IN. A further
0.5 dB came from 165 fF between the OTA bias gate line and OTA_OUT.

The four PMOS range gates are now folded into two fingers each with the
range node on the middle strip, so that it no longer faces the VDD well or
its ring and its junction to the well is halved, and the range-node tracks
run between VSS shields. VDD to each range node fell from 4.25 fF and
4.69 fF to 0.47 fF. In tia_ota the drains of the bias array leave through a
channel of their own under each row, which took the bias gate line to
OTA_OUT from 165 fF to 78 fF. The rest is the coupling of each second-stage
drain strip to its own gate, about 0.05 fF per um of width. The supply row
now gives -34.5 dB at tt and -32.8 dB at worst (ss_cold_rclow) on the
extracted core (``signoff run signoff/tia.toml``). The schematic of fb_net
gives the folded gates two fingers, so its junction areas follow the layout,
and its supply figure moved from -32.5 dB to -36.3 dB at tt. The junction of
the off PMOS gate on the floating range node was the main path in the
schematic as well.

6.4 Crossings on the extracted core
-----------------------------------

``make crossings`` on the extracted netlists misses no row. Four figures are
worse there than at the five corners. The OTA gain with OUT at 1.40 V is
60.4 dB at ff, 85 C, 1.62 V with low passives (62.0 dB at the corners),
because the second-stage PMOS keeps only about 50 mV above its VSDsat. The
high-range overshoot is 3.02% at ff, 85 C, 1.62 V with high passives
(2.86%). The full-scale error is 0.031% there, with OUT at 1.47 V on a
1.62 V supply (0.0017%). The supply rejection is -31.8 dB at ss, -40 C,
1.62 V with high passives (-32.8 dB), where the tail has the least margin.

The model and range benches, run at the same crossings once they were
built (``tclsh benches/crossings.tcl range model``), miss no row. The worst
model bandwidth error there is 1.83% and the worst OUT error when READY
rises is 0.067% of full scale.

7. Range control and model
==========================

7.1 READY one edge late on a new request
----------------------------------------

In the first RTL, READY fell only at the edge that accepted a new request
from the second synchroniser stage. The self-checking testbench found READY
high for one more edge while the request was already on its way (6,118
failed checks over its cases). READY is now a register of its own, decided
again at every edge, and high only when the sequence is done and the RANGE
pin and both synchroniser stages equal the applied range. It falls at the
first edge after RANGE changes. A property of the testbench checks that
READY is low from the first edge at which the pin differs, and a copy of
the RTL without the pin term fails it (5,838 failed checks).

7.2 Model bandwidth without the mirror pole
-------------------------------------------

The first model had a single first-stage node. Its bandwidth errors against
the extracted channel at tt were 3.4% in the high range and 5.7% in the low
range. Half of the pair current reaches the first-stage node through the
load mirror, whose pole (18.8 MHz at tt) lies below the OTA's GBW. With
that pole in the model the errors are 0.95% and 0.83% at tt, and at most
1.06% and 1.97% over the corners (model bench).

7.3 Flip-flops miscounting in the range run
-------------------------------------------

The kit's cell netlists carry no junction areas and no wire loads, so the
inner nodes of its flip-flops hold only gate capacitance. In the range run
they skipped or repeated a value of the settling count at the default
reltol of 1e-3, and the deck ran at 1e-5 at every corner, 843 CPU-seconds at
tt (``signoff sim signoff/tia.toml range --corner tt``).

range_ctrl is now written on the cells that ``signoff extract`` draws from
the kit's Magic views with their junctions and wiring (``make logic``), and
the bench compares the count of every case with that of the gate netlist in
Icarus under the deck's own stimulus. On the extracted cells the count still
slipped at 1e-3 with the former step limit of 20 ns, and with one of 10 ns.
With steps of at most 5 ns and device bypass it holds at every corner at
1e-3 and slips at 1e-2, so the deck runs one decade tighter, at 1e-4. Gear
in place of the trapezoidal rule slips at 1e-2 as well, at ff_hot_rchigh.

The table gives, with 5 ns steps and bypass, whether the count held, the
CPU time and settle_error_pct at each tolerance. Each entry is ngspice on
the deck of ``signoff sim signoff/tia.toml range --corner CORNER`` with its
reltol changed, and the 1e-4 column is that command itself, the whole bench.

============= ==================== ==================== ==================== ====================
Corner        1e-2                 1e-3                 1e-4                 1e-5
============= ==================== ==================== ==================== ====================
tt            slips, 69 s          held, 103 s, 0.085%  held, 184 s, 0.023%  held, 352 s, 0.023%
ss_cold_rclow slips, 81 s          held, 96 s, 0.025%   held, 148 s, 0.002%  held, 348 s, 0.004%
ss_hot_rchigh held, 80 s, 0.116%   held, 85 s, 0.022%   held, 148 s, 0.004%  held, 327 s, 0.004%
ss_hot_rclow  held, 80 s, 0.146%   held, 89 s, 0.068%   held, 168 s, 0.005%  held, 342 s, 0.006%
ff_hot_rchigh slips, 75 s          held, 86 s, 0.126%   held, 180 s, 0.091%  held, 327 s, 0.085%
============= ==================== ==================== ==================== ====================

The bench therefore takes 148 to 184 CPU-seconds a corner, above the budget
of 150 s at tt, ss_hot_rclow and ff_hot_rchigh. The transient at 1e-4 takes
about 7,400 timepoints, most of them at the clock edges, and the three
channels are solved with the logic at each of them. Three decks of one
channel each with its own range_ctrl cost more (580 and 603 CPU-seconds for
the first two at tt, 18,450 timepoints each), so the three channels stay in
one deck.

Against the kit's cells at 1e-5, the enable edges are 1% to 2% slower and
READY rises 0.3 ns later, because the drivers now carry their drain
junctions and wiring. settle_error_pct at ff_hot_rchigh falls from 0.110%
to 0.091%. There OUT of the full-scale channel lies within 0.04 mV of its
final value just before the sampling edge, and the error is the kick of the
logic's switching current through that channel's ground tap at the edge
itself, 0.63 mV on the extracted cells against 0.79 mV on the kit's. The
clock source drives the flip-flops directly, because a kit clkbuf_4 in
between raised the error at READY at tt from 0.022% to 0.079% on the kit's
cells.

7.4 READY sampled the asynchronous RANGE pin
--------------------------------------------

The fix of 7.1 made READY compare the RANGE pin and the first synchroniser
stage, range_meta, with the applied range. A RANGE edge inside the setup
window of READY's flop, or a metastable range_meta, could then leave READY
itself metastable, and READY leaves the chip. The SDC timed RANGE as an
ordinary input, and the benches kept RANGE edges at least 20 ns from the
clock with a reference model that copied the rule, so nothing reported it.

READY is now decided from range_sync and the sequence alone. It falls at
the restart, the third rising edge after a RANGE change, or the fourth when
the change meets the first stage's setup window, and still rises 3.55 µs
after RANGE (range bench at tt). The SDC cuts the path from RANGE to
range_meta/D alone. The logic bench moves RANGE at every phase of the clock
and in 50 ps steps within 1.5 ns of the edge, its model keeps both outcomes
of a change near an edge, and a structural check on the gate netlist holds
READY's fan-in clear of RANGE and of every register that samples it. A
copy with the old RTL fails the new bench with 10,725 failed checks (logic
bench on that copy).

8. Drawn channel
================

8.1 Channel drawn at the column pitch
-------------------------------------

The first drawn core was 301 by 208 µm with its leaves in one row, and 70%
of it held no device. The channel is now 120 by 385.2 µm (46,218 µm², the
channel configuration's sign-off run): the OTA (113.5 by 194 µm) over
fb_net (118 by 89 µm) over the bias receiver (99.5 by 39 µm) form tia_core
(120 by 332.2 µm, 39,858 µm²), and the trim DAC (103 by 47 µm) sits under
the core. The floorplan estimate was near 35,000 µm². The empty room left
is in the OTA's lower tier to the right of the load pair and in fb_net's
gate row, and the area is printed against 36,000 µm² as a stretch row of
the channel configuration.

The bias receiver's 82 µm resistor is drawn as three series pieces of
27.335 µm, which LVS merges into the one resistor of the schematic, and its
decoupling capacitor sits beside the unit array, so the receiver is 39 µm
tall in place of 92 µm. The OTA's unit array keeps its 25 units of 80/4 and
ends each row in a one-finger dummy, which brings it under 120 µm.

IN leaves the gap above fb_net and runs up the right edge of the OTA to the
channel's upper edge, the detector edge, between two VSS shields on metal2
that a metal3 jumper joins at the top. The IN coupling row (5 fF) counts
every net that is no terminal of a device on IN, and VSS is one, as the
body of the resistor units, so the shields keep the OTA's nets off IN
without counting against the row. The coupling rose from 3.28 fF to 3.69 fF
with the route (coupling bench), most of it to VREF across the input pair
(2.03 fF) and to VDD where IN crosses the upper rail (0.52 fF).

8.2 Wide supply bands beside the leaves
---------------------------------------

The first cut filled the gaps between the leaves' facing rails with metal1,
which made bands more than 3 µm wide, and the spacing of 0.28 µm that the
kit asks beside wide metal1 failed against the OTA's own metal next to its
rail (met1.3b, Magic and KLayout). The facing rails are now joined by
straps 1 µm wide every 12 µm.

8.3 VSS strap through fb_net's capacitors
-----------------------------------------

The VSS strap that joins the bias receiver's rail to the band above fb_net
was first drawn on metal3 down the right edge, with a via stack landing in
fb_net's upper rail. LVS of tia_core found both range nodes on VSS: fb_net's
capacitors reach its right edge on metal3 and metal4, and the landing's
pads sat on the range nodes' tracks at the right end of the resistor array.
The strap is now on metal5 and lands in the gap above fb_net.

8.4 Estimated wire loads in the trim DAC schematic
--------------------------------------------------

Once the trim DAC was drawn, LVS refused its schematic for the three ideal
capacitors of estimated wire load that cells/leaves.tcl still typed into it.
They are gone, as are those of cells/tia_channel.spice, because every block
is now drawn and the channel benches run on the extracted channel.

8.5 Coupling between the range enables
--------------------------------------

In the first range run on the drawn channel, FHI dipped to 1.607 V for about
0.5 ns when FLO fell, and the range bench stopped on an edge of FHI that
did not cross from 10% to 90%. The enables and OUT ran side by side down the
right channel 1.7 µm apart, with 6.85 fF from FHI to FLO and 6.19 fF from
FHI to OUT in the extracted channel. VSS shields between the lines bring
these to 4.51 fF and 3.85 fF, and the dip to 0.180 V below VDD (range
bench at tt).
The rest of the coupling is inside fb_net, where the enables run together
under the capacitors. The range bench now reports such a dip or runt as
enable_glitch_v instead of taking it for an edge, and a dip of 0.18 V on a
1.8 V enable is far from the drivers' thresholds.

On the extracted cells at the crossing of ff, -40 C, 1.98 V and low
passives, the operating point left all four enables near 1.17 V, and they
reached their reset levels within the first nanosecond, while reset was
still asserted. enable_glitch_v read 0.99 V there. The figure now leaves out
the record before reset is released, and reads 0.189 V at that crossing
(``tclsh measure/crossings.tcl range``, figure recomputed from its
waveform).

8.6 Sense taps with wire resistance
-----------------------------------

The sign-off extracts capacitance only. The channel extracted once with
wire resistance (``make rc-dc``, parasitics "rc" on tia_channel, 7 to 12
minutes of Magic) gives at tt a ratio of 9.997, Z of 200.19 kΩ and
20.025 kΩ, and full-scale errors of 0.00050% (high range) and 0.00047% (low
range). The same dc bench on the capacitance-only extraction gives 10.001,
199.96 kΩ, 19.994 kΩ, 0.00043% and 0.00057% (``signoff sim
signoff/tia.toml dc --corner tt``). Each sense gate taps its range node on
a track of its own, so the force current flows through no part of the
sensed loop. Both transimpedances rise with wire resistance (0.11% and
0.16%), because the metal between the resistor units and the IN wiring
inside fb_net carry the feedback current inside Rf. This run does not
split the rise between those two.

8.7 Photocurrent through the OTA's input tap
--------------------------------------------

When IN was first taken to the detector edge, the route ran from the
OTA's INN pin both up to the edge and down to fb_net, so the photocurrent
passed through about 66 µm of metal2 between the OTA's input and the
resistors. The channel extracted with wire resistance then gave a low-range
Z of 20.049 kΩ and a ratio of 9.9863, against 20.025 kΩ and 9.9967 before
the route was added. The OTA's input now joins IN on a metal3 track of its
own just above fb_net's IN port, and the figures of 8.6 come from that
layout.
