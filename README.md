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
figure and its worst corner. All figures are from schematic netlists
(xschem, with junction areas and estimated wire loads) simulated by
`signoff run signoff/tia.toml`, except where the run column names
`signoff sim`. The mismatch rows use 30 fixed-seed samples at tt. No row is
yet from an extracted layout.

| Row | Limit | tt | Worst (corner) | Run |
|---|---|---|---|---|
| ratio | 9.9 to 10.1 | 10.002 | 10.003 (ss_hot_rclow) | signoff run, schematic |
| ratio, mismatch | 9.9 to 10.1 | | 9.966 to 10.051 (30 samples) | signoff run, schematic |
| bw_low | ≥ 2 MHz | 3.58 MHz | 2.58 MHz (ff_hot_rchigh) | signoff run, schematic |
| bw_high (stretch) | ≥ 1 MHz | 1.38 MHz | 1.00 MHz (ff_hot_rchigh) | signoff run, schematic |
| overshoot_high | ≤ 10% | 0.49% | 4.01% (ss_hot_rclow) | signoff run, schematic |
| overshoot_low | ≤ 10% | 0.010% | 1.75% (ss_hot_rclow) | signoff run, schematic |
| offset_trimmed | ≤ 1 mV | 0.18 mV | 0.32 mV (30 samples) | signoff sim trim at tt; signoff run, schematic |
| offset_trimmed_temp | ≤ 3 mV | 0.42 mV | 0.90 mV (30 samples) | signoff sim trim at tt; signoff run, schematic |
| offset_sigma (stretch) | ≤ 2 mV | | 1.27 mV (sigma of 30) | signoff run, schematic |
| bias_shift | ≤ 0.5% | 0.022% | 0.024% (ss_hot_rclow) | signoff run, schematic |
| noise_high | ≤ 1 pA/√Hz | 0.32 pA/√Hz | 0.38 pA/√Hz (ss_hot_rclow) | signoff run, schematic |
| supply_current | ≤ 500 µA at tt | 257 µA | | signoff run, schematic |
| z_high_tt | 196 to 204 kΩ | 199.97 kΩ | | signoff run, schematic |
| z_low_tt | 19.6 to 20.4 kΩ | 19.99 kΩ | | signoff run, schematic |
| fullscale_high | ≤ 0.5% | 0.0004% | 0.0009% (ss_hot_rchigh) | signoff run, schematic |
| fullscale_low | ≤ 0.5% | 0.0005% | 0.0018% (ss_hot_rclow) | signoff run, schematic |
| pm_high | ≥ 45° | 69.8° | 61.7° (ss_hot_rclow) | signoff run, schematic |
| pm_low | ≥ 45° | 66.7° | 56.9° (ss_hot_rclow) | signoff run, schematic |
| startup | ≤ 10 µs | 0 µs | 0 µs (every corner) | signoff run, schematic |
| model_bw_high, model_bw_low | ≤ 10% | | | not built |
| logic and flow rows | | | | not built |

At tt the offset at code 16 is 0.18 mV, which includes half of the 0.60 mV
trim step, and the best code is 16
(`signoff sim signoff/tia.toml trim --corner tt`). The start-up row reads
0 µs because OUT reaches its expected level 6.4 µs into the 10 µs supply
ramp at tt, before the ramp ends.

The bias bench also prints the shift that a gate voltage sent from the
reference would give for the same 10 mV ground offset, from a copy of the
mirror fed that way in the same deck. At tt it is 18.7%, against 0.022% for
the current-mode receiver (`signoff sim signoff/tia.toml bias --corner tt`).

The project adds rows of its own, which hold at every corner in the same
run:

| Row | Limit | Worst (corner) |
|---|---|---|
| startup_level, output after start-up against VREF + I·Z of a replica | ≤ 10 mV | 0.48 mV (ff_hot_rchigh) |
| ota_gain_high, OTA gain with its output at 1.40 V | ≥ 60 dB | 60.4 dB (ss_hot_rclow) |
| force_switch, force gate at OTA_OUT = 1.4 V | ≤ 500 Ω | 175 Ω (ss_hot_rclow) |
| sense_switch, sense gate from VREF to 1.4 V | ≤ 5 kΩ | 2.55 kΩ (ss_cold_rclow) |
| trim_monotonic, smallest trim DAC step | ≥ 0.5 LSB | 0.979 LSB (ss_cold_rclow) |

The block and channel benches were also run once at four crossings outside
the locked corners (`make crossings`): ff at 85 C and 1.62 V with high and
with low passives, ff at −40 C and 1.98 V with low passives, and ss at
−40 C and 1.62 V with high passives. Every row holds there except the OTA
gain with OUT at 1.40 V, which is 54 to 55 dB at ff, 85 C, 1.62 V. That
case is listed in `signoff/pending`.

The plots below show the typical response of both ranges. They come from
the wave bench at tt on the schematic netlists, drawn by `make plots`
(which needs gnuplot, Debian package gnuplot-nox).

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

The leaf cells are xschem schematics in `cells/`. `bias_rx.sch`,
`tia_ota.sch` and `trim_dac.sch` are typed out by `cells/leaves.tcl`, which
carries the reason for each size. `fb_net.sch`, `tia_core.spice` and
`tia_channel.spice` are hand-written. The benches in `benches/` are plain
ngspice decks around `benches/fixture.spice`, and the trim search is a Tcl
command bench (`benches/trim.tcl`).

## 5. Benches

Each bench prints its figures as `name = value` in the units of the limits
file. The error figures are magnitudes: fs_error_high_pct, fs_error_low_pct,
offset_trimmed_mv, offset_temp_mv and shift_pct can never pass a one-sided
row by their sign. offset_raw_mv is signed, so that its sigma over the
samples is the true sigma.

| Bench | Figures | Method |
|---|---|---|
| dc | z_high_kohm, z_low_kohm, ratio, fs_error_*_pct | operating points at 10% and 50% of full scale, then 1 V over the measured Z |
| ac | bw_high_mhz, bw_low_mhz | AC current into IN, gain at OUT against 1 kHz |
| step | overshoot_*_pct, os_pct_* per edge | 10% steps up and down from 0%, 45% and 90% of full scale, 10 ns edges |
| loop | pm_high_deg, pm_low_deg | Tian probe at OTA_OUT |
| noise | in_high_pa | .noise referred to the detector source at 100 kHz |
| supply | idd_ua | VDD current in a transient, worst of both ranges at zero and full scale |
| bias | shift_pct, gate_shift_pct | separate leaves, ammeters in IB_OTA and IB_DAC, tail and second-stage drain currents read by device name, ground shift of 0 and ±10 mV |
| startup | settle_us, final_error_mv | 10 µs VDD ramp at half of full scale, OUT against VREF plus I times a replica of the feedback units |
| trim (command) | offset_raw_mv, offset_trimmed_mv, offset_temp_mv, best_code | all 32 codes at 27 C in the high range at zero input, then the best code at −40 C and 85 C |
| ota | gain_hi_db and block figures | OTA alone with a servo loop |
| switch | force_1v4_ohm, sense_max_ohm | fb_net alone, OTA_OUT swept from 0.3 V to 1.4 V, 2 µA and 20 µA through the high and low range |
| dac | min_step_lsb and block figures | trim DAC alone, every code |
