# nildrop-tia

nildrop-tia is a two-range photodiode transimpedance channel in SKY130. The
photocurrent leaves the summing node IN and the output OUT rises from VREF
(0.30 V) by I·Rf, up to VREF + 1.0 V. The high range has Rf = 200 kΩ and the
low range Rf = 20 kΩ, both built from one 20 kΩ res_high_po unit, so that
their ratio holds at 10 within 1% at every corner and mismatch sample.

The channel takes its bias as a 10 µA current from a reference elsewhere on
the die and re-mirrors it on its own ground tap. A ground offset between the
reference and the channel then appears as common mode on the local mirror
and not as a gate-voltage error. The range switches are in force-and-sense
form: the force gate closes the loop through the selected resistor, and OUT
is taken from that resistor's far end through a sense gate that carries no
DC current, so neither switch resistance enters the gain.

```
 IBIAS ──► bias_rx ──ib_ota──► tia_ota ◄──trim_a/trim_b── trim_dac ◄── TRIM[4:0]
             │ (local VSS tap)   ▲  │                         ▲
             └────────ib_dac─────┼──┼─────────────────────────┘
                                 │  │ ota_out
 VREF ───────────────── inp ─────┘  ▼
 IN ───────────────── inn ──► fb_net ──► OUT (2 pF ADC load)
                               ▲
                  FHI FLO SHI SLO
```

## 1. Results

The table below gives every row of the specification with its typical
figure and its worst corner, on the schematic and on the extracted layout.
The extracted figures come from `signoff run signoff/tia.toml`, in which
the drawn core (tia_core, with the wiring between its leaves) and its three
leaves are simulated as Magic extracted them (capacitance only), and the
trim DAC as its schematic. The schematic figures come from
`signoff sim signoff/tia.toml BENCH --schematic`, one run for each bench.
The mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | Schematic tt | Schematic worst (corner) | Extracted tt | Extracted worst (corner) |
|---|---|---|---|---|---|
| ratio | 9.9 to 10.1 | 10.001 | 10.002 (ss_hot_rclow) | 10.001 | 10.002 (ss_hot_rclow) |
| ratio, mismatch | 9.9 to 10.1 | | 9.980 to 10.025 | | 9.978 to 10.020 |
| bw_low | ≥ 2 MHz | 4.34 MHz | 3.14 MHz (ff_hot_rchigh) | 4.13 MHz | 3.01 MHz (ff_hot_rchigh) |
| bw_high (stretch) | ≥ 1 MHz | 1.84 MHz | 1.33 MHz (ff_hot_rchigh) | 1.72 MHz | 1.25 MHz (ff_hot_rchigh) |
| overshoot_high | ≤ 10% | 0.49% | 3.70% (ss_hot_rclow) | 0.22% | 2.86% (ss_hot_rclow) |
| overshoot_low | ≤ 10% | 0.0005% | 0.57% (ss_hot_rclow) | 0% | 0.32% (ss_hot_rclow) |
| offset_trimmed | ≤ 1 mV | 0.007 mV | 0.165 mV (30 samples) | 0.0002 mV | 0.142 mV (30 samples) |
| offset_trimmed_temp | ≤ 3 mV | 0.29 mV | 0.77 mV (30 samples) | 0.28 mV | 0.73 mV (30 samples) |
| offset_sigma (stretch) | ≤ 2 mV | | 1.05 mV (sigma of 30) | | 0.94 mV (sigma of 30) |
| bias_shift | ≤ 0.5% | 0.022% | 0.024% (ss_cold_rclow) | 0.022% | 0.024% (ss_cold_rclow) |
| noise_high | ≤ 1 pA/√Hz | 0.30 pA/√Hz | 0.35 pA/√Hz (ss_hot_rclow) | 0.30 pA/√Hz | 0.35 pA/√Hz (ss_hot_rclow) |
| supply_current | ≤ 500 µA at tt | 256 µA | | 256 µA | |
| z_high_tt | 196 to 204 kΩ | 199.97 kΩ | | 199.97 kΩ | |
| z_low_tt | 19.6 to 20.4 kΩ | 19.99 kΩ | | 19.99 kΩ | |
| fullscale_high | ≤ 0.5% | 0.0005% | 0.0005% (ss_hot_rclow) | 0.0004% | 0.0006% (ss_hot_rchigh) |
| fullscale_low | ≤ 0.5% | 0.0006% | 0.0017% (ss_hot_rclow) | 0.0006% | 0.0017% (ss_hot_rclow) |
| pm_high | ≥ 45° | 73.5° | 63.8° (ss_hot_rclow) | 74.0° | 64.5° (ss_hot_rclow) |
| pm_low | ≥ 45° | 73.1° | 59.2° (ss_hot_rclow) | 72.2° | 58.5° (ss_hot_rclow) |
| startup | ≤ 10 µs | 0 µs | 0 µs (every corner) | 0 µs | 0 µs (every corner) |
| model_bw_high, model_bw_low | ≤ 10% | | | | not built |
| logic and flow rows | | | | | not built |

The trimmed offsets at tt are taken at the best code of the nominal
channel, code 16 (`signoff sim signoff/tia.toml trim --corner tt`, with and
without `--schematic`). The trim step is 0.33 mV at the input, and the raw
offset at code 16 spans -1.66 to 2.10 mV over the 30 schematic samples. The
start-up row reads 0 µs because OUT reaches its expected level before the
10 µs supply ramp ends. The phase-margin rows are the worst of zero, 50% and
90% of full scale.

The bias bench also prints the shift that a gate voltage sent from the
reference would give for the same 10 mV ground offset, from a copy of the
mirror fed that way in the same deck. At tt it is 18.7%, against 0.022% for
the current-mode receiver (extracted, `signoff sim signoff/tia.toml bias
--corner tt`).

The project adds rows of its own, which hold at every corner in the same
runs:

| Row | Limit | Schematic worst (corner) | Extracted worst (corner) |
|---|---|---|---|
| psrr_1m, \|OUT/VDD\| at 1 MHz, worse range | ≤ -30 dB | -34.2 dB (ss_cold_rclow) | -32.8 dB (ss_cold_rclow) |
| pair_margin, input pair VSD above VSDsat | ≥ 50 mV | 383 mV (ss_hot_rclow) | 380 mV (ss_hot_rclow) |
| tail_margin, tail VSD above VSDsat | ≥ 50 mV | 129 mV (ss_cold_rclow) | 131 mV (ss_cold_rclow) |
| ota_gain_high, OTA gain with its output at 1.40 V | ≥ 60 dB | 62.0 dB (ss_hot_rclow) | 62.0 dB (ss_hot_rclow) |
| in_coupling, IN to nets other than its own devices | ≤ 5 fF | | 2.50 fF |
| startup_level, output after start-up against VREF + I·Z of a replica | ≤ 10 mV | 0.45 mV (ss_hot_rchigh) | 0.46 mV (ss_hot_rchigh) |
| force_switch, force gate at OTA_OUT = 1.4 V | ≤ 500 Ω | 175 Ω (ss_hot_rchigh) | 164 Ω (ss_hot_rchigh) |
| sense_switch, sense gate from VREF to 1.4 V | ≤ 5 kΩ | 2.56 kΩ (ss_cold_rclow) | 2.56 kΩ (ss_cold_rclow) |
| trim_monotonic, smallest trim DAC step | ≥ 0.5 LSB | 0.964 LSB (ss_cold_rclow) | schematic DAC |
| trim_monotonic_mismatch, the same over 30 samples | ≥ 0.5 LSB | 0.585 LSB | schematic DAC |

The drawn core passes `signoff run signoff/core.toml` (SIGNOFF PASS): zero
DRC errors in Magic and KLayout for tia_core and each leaf, an LVS match for
each, and a range ratio of 10.001 to 10.002 on tia_core alone at the five
corners. tia_core is 301 by 208 µm (62,608 µm²). The layout below is drawn
from the built GDS by `make plots`.

![Core layout](doc/plots/tia_core_layout.png)

The block and channel benches were also run once at four crossings outside
the locked corners on the extracted netlists (`make crossings`): ff at 85 C
and 1.62 V with high and with low passives, ff at -40 C and 1.98 V with low
passives, and ss at -40 C and 1.62 V with high passives. No row is missed
there. The cases worse than the five corners are the OTA gain with OUT at
1.40 V (60.4 dB at ff, 85 C, 1.62 V, low passives), where the second-stage
PMOS has about 50 mV above its VSDsat, the high-range overshoot (3.02% at
ff, 85 C, 1.62 V, high passives), the full-scale error (0.031% there, with
OUT at 1.47 V on a 1.62 V supply) and the supply rejection at ss, -40 C,
high passives (-31.8 dB), where the tail has the least margin.

The plots below show the typical response of both ranges. They come from
the wave bench at tt on the extracted core, drawn by `make plots` (which
needs gnuplot, Debian package gnuplot-nox).

![Step response at tt](doc/plots/step_tt.png)

![Transimpedance at tt](doc/plots/ac_tt.png)

Items not built yet are listed in `signoff/pending`, which CI prints.

## 2. Setting up and testing

`signoff` is a required tool. It must be on the PATH, together with xschem,
ngspice, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a
run of `signoff run` whose last line is `SIGNOFF PASS` is signed off, for
each of `signoff/core.toml` (the drawn core) and `signoff/tia.toml` (the
channel). `SIGNOFF OPEN` means that every failure is on the pending list.

```
make typical
make test
```

`make typical` netlists the leaf schematics, draws the core in Magic, and
runs every channel bench at tt, printing one line of figures per bench.
`make test` runs the tests of the project's own measurement code (trim
search, netlist reader, bias source finder). `make signoff` runs both
sign-off configurations whole. CI runs `.ci/run`.

## 3. Pins

The channel pins are listed below. Digital inputs are 1.8 V CMOS levels
referred to VSS.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | local ground, one tap for the whole channel |
| IBIAS | input | 10 µA bias current from the remote reference, into the channel |
| VREF | input | input common-mode reference, 0.30 V, no DC current |
| IN | input | summing node, photodiode cathode |
| OUT | output | VREF to VREF + 1.0 V, drives a 2 pF ADC sampling capacitor |
| FHI, FLO | input | force gate enables, high and low range |
| SHI, SLO | input | sense gate enables, high and low range |
| TRIM4 to TRIM0 | input | offset trim code, binary, code 16 at power-on |

## 4. Files

The leaf cells are xschem schematics in `cells/`. `bias_rx.sch` and
`trim_dac.sch` are typed out by `cells/leaves.tcl`, which carries the
reason for each size. `tia_ota.sch`, `fb_net.sch`, `tia_core.spice` and
`tia_channel.spice` are hand-written. The schematics of the drawn cells and
tia_core.spice hold no estimated wire loads, because they are the LVS
references; the loads between the core and the trim DAC stay in
tia_channel.spice.

The layout is drawn by Magic in batch from `layout/`: one script for each
leaf (`bias_rx.tcl`, `tia_ota.tcl`, `fb_net.tcl`), each with its size table
at the top, and `tia_core.tcl`, which places the three leaves in a row and
draws the wiring and ports between them. All devices come from the kit's
generators. `make layout` writes the GDS files into `build/gds/`, and
`layout/plot.py` draws the layout plot. The benches in `benches/` are plain
ngspice decks around `benches/fixture.spice`, and the commands in
`benches/*.tcl` write and run their own decks around the netlist that
signoff gives them.

## 5. Benches

Each bench prints its figures as `name = value` in the units of the limits
file. The error figures are magnitudes: fs_error_high_pct, fs_error_low_pct,
offset_trimmed_mv, offset_temp_mv and shift_pct can never pass a one-sided
row by their sign. offset_raw_mv is signed, so that its sigma over the
samples is the true sigma. The channel benches instantiate tia_channel, so
they run on the extracted core; the block benches (ota, switch, loop, bias)
take the leaves extracted on their own.

| Bench | Figures | Method |
|---|---|---|
| dc | z_high_kohm, z_low_kohm, ratio, fs_error_*_pct | operating points at 10% and 50% of full scale, then 1 V over the measured Z |
| core | ratio | as dc, on tia_core alone with the trim DAC's currents from two equal sources (core configuration) |
| ac | bw_high_mhz, bw_low_mhz | AC current into IN, gain at OUT against 1 kHz |
| step | overshoot_*_pct, os_pct_* per edge | 10% steps up and down from 0%, 45% and 90% of full scale, 10 ns edges |
| loop | pm_high_deg, pm_low_deg | double injection at OTA_OUT at 0%, 50% and 90% of full scale, worst of the three |
| noise | in_high_pa | .noise referred to the detector source at 100 kHz |
| psrr | psrr_1m_db and each range at 100 kHz and 1 MHz | AC on VDD, OUT against the local VSS, zero input |
| supply | idd_ua | VDD current in a transient, worst of both ranges at zero and full scale |
| bias (command) | shift_pct, gate_shift_pct | separate leaves, ammeters in IB_OTA and IB_DAC, and in the drains of the OTA's tail and second-stage sources, found through their nets; ground shift of 0 and ±10 mV |
| startup | settle_us, final_error_mv | 10 µs VDD ramp at half of full scale, OUT against VREF plus I times a replica of the feedback units |
| trim (command) | offset_raw_mv, offset_trimmed_mv, offset_temp_mv, best_code | all 32 codes at 27 C in the high range at zero input, then the best code at −40 C and 85 C |
| coupling (command) | in_coupling_ff | extracted tia_core, capacitance from IN to every net that is no terminal of a device on IN |
| ota (command) | gain_hi_db, pair_margin_mv, tail_margin_mv and block figures | OTA alone with a servo loop, operating points of devices found through their nets |
| switch | force_1v4_ohm, force_max_ohm, sense_max_ohm | fb_net alone, OTA_OUT swept from 0.3 V to 1.4 V, 2 µA and 20 µA through the high and low range |
| dac | min_step_lsb and block figures | trim DAC alone, every code |
