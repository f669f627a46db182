# timber-twostep

timber-twostep is a 10-bit, 5 MS/s two-step SAR ADC for the I/Q baseband of a
narrowband receiver, on IHP SG13G2 with 1.2 V sg13_lv devices. A 5-bit coarse
SAR on a bottom-plate-sampled cap_cmim DAC resolves the input, a gain-boosted
folded-cascode residue amplifier multiplies the residue by 16, and a 6-bit fine SAR with a
half-step seventh decision converts it. The two stages overlap by one bit, so a
coarse decision error of up to 12.5 mV is corrected in the output code, and the
real inter-stage gain is measured at power-up and corrected digitally. The
differential full scale is 1.6 V peak-to-peak. The supply and both references
carry on-chip decoupling (`decap`), damped against their bond wires. The
residue amplifier's 20 uA bias passes an RC filter on chip, 50 kohm and 2 pF,
which the controller's `preset` line bypasses while it holds the converter in
reset.

```
 vinp, vinn ─►┌────────────┐ topp, topn ┌─────────────┐ outp, outn ┌───────────┐
   (50 ohm)   │ coarse_dac ├───────────►│ residue_amp ├───────────►│ fine_dac  │
 vrefp, vrefn►│ 5 b + dummy│            │ gain 16, Cf │◄──┐        │ 6 b + half│
 vcm ────────►│ TG sampling│            └─────────────┘   │        │ + dither  │
              └─────┬──────┘                  ▲ ibias ┌───┴──┐     └─────┬─────┘
                    │ coarse pair             └───────┤ cmfb │◄─ vocm    │ fine pair
                    └─────────────►┌────────────┐     └──────┘           │
                                   │ comparator │◄───────────────────────┘
                                   └─────┬──────┘
                                decision │  ▲ control lines
                                         ▼  │
                               ┌────────────┴─────┐
             clk 100 MHz ─────►│  adc_controller  ├─► data[9:0], valid, cal_done,
             rst_n, preload ──►│ (SystemVerilog)  │   gain_word[9:0], over_range
                               └──────────────────┘
```

## Results

The figures below come from the CI run R32, a whole `.ci/run` on a clean clone
of d270f41 with an empty HOME, on the amplifier with its bias filter. The residue amplifier and the CMFB are drawn
(`layout/`), DRC clean and LVS matched, and every bench of
`signoff/timber_twostep.toml` simulates their extracted netlists (capacitance
only), so a figure of a bench that contains them is marked extracted. The other
blocks, the decoupling block among them, are schematics with junction areas and
estimated wire loads. The model does not exist yet. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V,
85 C). `amp_psrr_37mhz` is judged at tt; its other columns are the worst of
the same 10 seeds in `amp_psrr`'s runs at those corners. The offset rows come
from a search that halves its step after each decision (`doc/design_notes.rst`,
"Offset bench CPU time"); the attenuation of the 20 seeds lies between 0.683
and 0.685. The sine fit of `convert_sine`'s 16 codes leaves 0.574 LSB rms at
tt (R19).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run | State |
|---|---|---|---|---|---|---|---|---|
| calibration_conversions | at most 8 conversions | 6.876 | 6.876 | 6.876 | 6.876 | extracted | R32 | met |
| R33 | `signoff run signoff/residue_amp.toml` with the 10 Gohm shunt in `amp_stability`: SIGNOFF OPEN, the schematic's operating point found at every corner | 2eed6b0 |
| dc_accuracy (eight inputs) | at most 2 LSB | 1 | 1 | 1 | 1 | extracted | R32 | met |
| coarse_misses (DR14) | none | 0 | 0 | 0 | 0 | extracted | R32 | met |
| analog_power | at most 2.1 mW at tt | 1.618 |  |  |  | extracted | R32 | met |
| ref_spread (DR26) | at most 0.1 mV | 0.0040 | 0.0024 | 0.0046 | 0.0045 | extracted | R32 | met |
| convert_typical | at most 2 LSB at tt | 0.997 |  |  |  | extracted | R32 | met |
| ripple_spread | at most 2 LSB | 0 | 0 | 0 | 0 | extracted | R32 | met |
| core_ripple (DR21) | at least 29.7 mV | 30.01 | 30.02 | 29.99 | 30.00 | extracted | R32 | met |
| core_ripple_edge (DR21) | at most 1.1 ns | 0.73 | 0.72 | 0.74 | 0.75 | extracted | R32 | met |
| amp_phase_margin | at least 60 deg | 89.00 | 92.47 | 89.79 | 88.76 | extracted | R32 | met |
| amp_settling (to a 0.6 V final from the cycle-12 state) | at most 40 ns | 26.34 | 33.40 | 38.80 | 7.97 | extracted | R32 | met |
| cmfb_phase_margin | at least 55 deg | 85.59 | 87.07 | 86.61 | 83.73 | extracted | R32 | met |
| amp_psrr (worst of 10 seeds; bias source 20 uA with 1 Mohm and 1 pF to vdd) | at least 40 dB | 46.42 | 47.95 | 45.94 | 45.03 | extracted | R32 | met |
| amp_loop_gain (DR15) | at least 40 dB | 49.29 | 53.74 | 42.51 | 41.50 | extracted | R32 | met |
| amp_booster_margin (DR15) | at least 60 deg | 65.51 | 65.04 | 68.33 | 64.78 | extracted | R32 | met |
| amp_gain_droop (DR3) | at most 2 % | 0.081 | 0.066 | 0.302 | 0.453 | extracted | R32 | met |
| amp_psrr_37mhz (DR4, worst of 10 seeds, judged at tt; same bias source) | at least 46 dB | 42.49 | 43.77 | 41.26 | 41.33 | extracted | R32 | missed, pending |
| cmfb_first_preload (DR16) | at most 20 mV | 9.705 | 8.862 | 11.82 | 10.12 | extracted | R32 | met |
| cmfb_first_calibration (DR16) | at most 20 mV | 11.34 | 8.053 | 12.81 | 12.80 | extracted | R32 | met |
| cmfb_settled (DR16) | at most 5 mV | 3.076 | 2.634 | 4.265 | 1.382 | extracted | R32 | met |
| tg_ron_spread (DR2) | at most 100 ohm | 23.09 | 96.73 | 52.13 | 11.98 | schematic | R32 | met |
| comparator_decision | at most 5 ns | 1.368 | 1.986 | 2.203 | 1.114 | schematic | R32 | met |
| comparator_isolation (DR14, 3 seeds) | at most 0.5 mV | 0.18 | 0.00 | 0.00 | 0.00 | schematic | R32 | met |
| comparator_offset_sigma (DR5, 20 seeds) | at most 1.4 mV | 1.056 | | | | schematic comparator, extracted amplifier and CMFB load | R32 | met |
| comparator_offset_input_sigma (DR17, 20 seeds) | at most 1.45 mV | 1.550 | | | | schematic comparator, extracted amplifier and CMFB load | R32 | missed, pending |

The model rows (`model_sndr`, `model_agreement`) and the logic rows
(`logic_bench`, `logic_reset`, slack and routing) have no bench yet and are
pending.

The drawn blocks (R19):

| Cell | DRC | LVS | Area | Extracted wiring |
|---|---|---|---|---|
| residue_amp | 0 errors | match (118 devices, 12 ports) | 39,524 um2 (493.5 um by 80.1 um) | 1670 fF |
| cmfb | 0 errors | match (41 devices) | 6,996 um2 (148.5 um by 47.1 um) | 306 fF |

The
planted faults `mim_bottom_via` (the Via4 under the feedback capacitors'
bottom plates left out, caught by LVS) and `comparator_select_phase` (a fine
select switch driven from the wrong phase, caught by `comparator_isolation`)
are run by `signoff run` on a copy. R32 caught both. `signoff/residue_amp.toml` and
`signoff/cmfb.toml` cannot judge their own rows, because their benches load
the block with the undrawn DACs and comparator; both rows are met on the
extracted blocks in `signoff/timber_twostep.toml` above.

The gain words that calibration measures are 270 (tt), 263 (ss_cold), 267
(ss_hot) and 271 (ff_hot) in eighth fine steps (R27 and R32, `calibrate_dc`).
On the amplifier before its bias filter the ss_cold word was 265 (R21), and 270
at ff, 1.08 V, 85 C with best-case passives, where the eight DC inputs convert
within 1 LSB as well (R23, outside CI). The tt word is the controller's reset
value, and `supply_ripple` preloads each corner's word from
`benches/ripple_words.inc`. On the earlier frame, `reltol=1e-4`, alone or with
`chgtol=1e-13`, gave words one count higher at tt, ss_cold and ff_hot with every
code the same (R12 and R16, `doc/design_notes.rst`); that setting took the CI
past its CPU bound (R18), so the decks keep `reltol=1e-3 chgtol=1e-13`. Two
mismatch seeds at tt gave dc_error 1 and 2 LSB, no coarse miss and words 297
and 300 on the circuit of cdc4a79 (R13, `doc/crossings.rst`), also on the
earlier frame. The residue amplifier's PMOS boosters have their compensation
capacitors on vdd since R18, which raised the worst `amp_psrr_37mhz` from 39.8
to 44.66 dB at tt. `signoff/pending` lists every open item with its reason.

| Run | Command | Circuits at |
|---|---|---|
| R5 | `.ci/run` on a clean clone, stopped before its end | cdf5e98 |
| R6 | `make crossings` (`doc/crossings.rst`) | cdf5e98 |
| R7 | `signoff sim` of `calibrate_dc` at ss_cold with four sets of simulator options (`doc/design_notes.rst`) | fed7c1f |
| R8 | `signoff sim` of the comparator benches at every corner, with the first amplifier in the offset bench's load, and the comparator fault on a copy | 6216486 |
| R9 | `signoff run --only faults` on a copy of `signoff/residue_amp.toml` with the layout fault | 4d8a09f |
| R10 | `.ci/run` on a clean clone, 8 cores; SIGNOFF FAIL on `comparator_isolation` at ss_cold and on `comparator_offset_input_sigma`, both then mended or listed | 768b545 |
| R11 | `.ci/run` on a clean clone, 8 cores | f1016ab |
| R12 | `make solver-check` (`doc/solver_check_table.rst`) | cdc4a79 |
| R13 | `make mismatch` | cdc4a79 |
| R14 | `signoff run signoff/timber_twostep.toml` beside other work, 8 cores: 20.6 minutes, 133 CPU minutes, SIGNOFF OPEN | e4f50fc |
| R15 | `make crossings` (`doc/crossings.rst`) | 712a523 |
| R16 | `make solver-check` with the decks at `reltol=1e-4 chgtol=1e-13` (`doc/solver_check_table.rst`) | abeda52 |
| R17 | `make ripple-words` with the decks at `reltol=1e-4 chgtol=1e-13` (299, 299, 321, 300) | abeda52 |
| R18 | `.ci/run` on a clean clone, 8 cores: passed, SIGNOFF OPEN, but 220.5 CPU minutes | 201f92b |
| R19 | `.ci/run` on a clean clone, 8 cores: passed, SIGNOFF OPEN | 0011a12 |
| R20 | `signoff sim` of `calibrate_dc` at ss_hot with the eight DC inputs, on the earlier frame: W = 321, dc_error 2 LSB | 2c6bd15 |
| R21 | `make ripple-words` on the repaired frame (270, 265, 267, 271) | 4976664 |
| R22 | `calibrate_dc` of R20 at ff, 1.08 V, 85 C, best-case passives, outside CI: W = 372, dc_error 4 LSB | 2c6bd15 |
| R23 | the same on the repaired frame: W = 270, dc_error 1 LSB | 4976664 |
| R24 | `signoff sim` of `amp_psrr` at ff_hot and tt, 10 seeds, with the bias source on vdd: 33.6 and 36.2 dB | b3bdfb3 |
| R25 | a copy of `calibrate_dc` at tt with the amplifier output saved and inputs at codes 511 and 512, outside CI | 4976664 |
| R26 | `signoff sim --schematic` of `calibrate_dc` at ss_cold, outside CI: without the bias filter W = 279 and 1 LSB, with the filter alone 244 and 3 LSB, with the filter and an ideal bypass until reset release 279 and 1 LSB | 64639ed and its working tree |
| R27 | `make ripple-words` on the amplifier with the bias filter and its 8 um bypass switch (270, 263, 267, 271) | d270f41 |
| R28 | `signoff sim` of `amp_psrr` at every corner, 10 seeds, extracted, with the 2 um bypass switch: 45.5 dB worst | 453f485 |
| R29 | `signoff sim` of `amp_step`, `amp_stability`, `amp_boosters`, `cmfb_stability`, `cmfb_startup` and `amp_range` at every corner, extracted | 453f485 |
| R30 | `cmfb_startup` at ss_cold: 76.6 and 77.4 mV with the 2 um switch (R29), -11.7 mV at the calibration read-out with an ideal bypass from time zero (a copy, outside CI), and at every corner with the 8 um switch, 12.8 mV at most | 453f485 and its working tree |
| R31 | `calibrate_dc` and `supply_ripple` at ss_cold with the 8 um switch: too small time steps with 0.5 ns steps (6 and 10 um switches on copies too), both finish with steps of at most 0.4 ns | d270f41 |
| R32 | `.ci/run` on a clean clone of d270f41, 8 cores, empty HOME: SIGNOFF OPEN on timber_twostep and cmfb, SIGNOFF FAIL on residue_amp (its schematic `amp_stability` lost the operating point at ss_cold), 41.1 minutes and 291.2 CPU minutes in the sign-off | d270f41 |

## CPU time

The whole `.ci/run` of R32 (a clean clone of d270f41, 8 cores, empty HOME)
took 41.1 minutes, 291.2 CPU minutes of them in `signoff run` (39.2 minutes).
That is past the 150 CPU minutes that CI aims at and past the hard bound of
200 (`ci_cpu_time` in `signoff/pending`). The per-run times of R32 are not
broken down yet; since R19 `calibrate_dc` runs 3.25 us instead of 2.45 us, and
the CI run on 64639ed, before the bias filter, already took 249.6 CPU minutes.
The figures below are those of R19.

The whole `.ci/run` of R19 (a clean clone of 0011a12, 8 cores, empty HOME)
passed with SIGNOFF OPEN on all three configurations in 19.3 minutes and
141.3 CPU minutes, 140.6 of them in `signoff run` (18.5 minutes; `make signoff`
prints both figures). That is inside the 30 minutes on 8 cores and the
150 CPU minutes that CI aims at, and under the 200 CPU minutes that a 2-core
machine can finish in 120 minutes. The model and the logic's benches and flow
are not built yet and will add to it.

| Configuration | Minutes | CPU minutes |
|---|---|---|
| `signoff/timber_twostep.toml` | 18.5 | 137.0 |
| `signoff/residue_amp.toml` | 1.3 | 2.7 |
| `signoff/cmfb.toml` | 0.4 | 0.9 |

Each run's time in R19, from its folder's first and last write, with about
eight runs side by side on the 8 cores, so close to its CPU time:

| Bench | Runs | Minutes in all | Each |
|---|---|---|---|
| `supply_ripple` (2.37 us) | 4 | 31.7 | 450 to 497 s |
| `calibrate_dc` (2.45 us) | 4 | 27.4 | 390 to 429 s |
| `comparator_offset` (20 seeds at tt) | 20 | 15.4 | 46 s |
| `convert_sine` (4.85 us, tt) | 1 | 14.0 | 838 s |
| `comparator_isolation` (3 seeds a corner) | 12 | 13.0 | 65 s |
| the same for the planted fault `comparator_select_phase` | 12 | 10.9 | 55 s |
| `cmfb_startup` (3.69 us) | 4 | 10.9 | 154 to 172 s |
| `amp_psrr` (10 seeds a corner) | 40 | 5.9 | 9 s |
| `amp_range` | 4 | 3.8 | 57 s |
| `amp_stability` | 4 | 2.8 | 41 s |
| `amp_step` | 4 | 2.7 | 40 s |
| `amp_boosters`, `comparator_speed`, `cmfb_stability`, `tg_tracking` | 16 | 2.3 | 3 to 14 s |

A conversion period costs 0.53 to 0.58 CPU minutes in `calibrate_dc` and
`convert_sine`, against the plan's 0.6, and 0.63 to 0.70 in `supply_ripple`,
whose ripple edges add breakpoints (`cpu_per_conversion` in
`signoff/pending`).

What changed since R11 (290 CPU minutes, 40.7 minutes):

- `comparator_offset` finds each threshold with a search that halves its step
  after every decision, one transient of ten decisions in place of two ramps
  (33 instead of 54 CPU seconds a seed at tt, beside one other run).
- `amp_range` takes 0.5 ns as its largest step, as the other block benches
  (92 instead of 104 CPU seconds at tt).
- The whole-converter decks stay at `reltol=1e-3 chgtol=1e-13`. With
  `reltol=1e-4 chgtol=1e-13`, which gives every code and gain word of
  `reltol=1e-4` (R16), the CI run R18 took 220.5 CPU minutes and 32.1 minutes,
  its whole-converter runs 147 CPU minutes against 73 in R19.

Those two bench changes account for about 8 CPU minutes. R14, a `signoff run`
of `signoff/timber_twostep.toml` at e4f50fc, which has both and the same
converter settings, took 133 CPU minutes, and single runs beside two or three
others took 0.8 to 0.95 of their time in R19 (`calibrate_dc` at tt 396 against
416 CPU seconds, `supply_ripple` 397 against 492, `convert_sine` 656 against
838). The per-run times of R10 and R11 are not on record, so
what made those runs take about twice as long is not known. Runs side by side
took 1.1 to 1.9 times their time alone in R18 and R19, most for the whole
converter.

## A conversion on transistors

`make converter` prints each conversion of `calibrate_dc`. At tt (R21):

```
conversion at   1645.3 ns: D1  1 D2  47 code   40
conversion at   1845.3 ns: D1 11 D2  46 code  359
conversion at   2045.3 ns: D1 20 D2  73 code  660
conversion at   2245.3 ns: D1 30 D2  74 code  980
conversion at   2445.3 ns: D1 11 D2  90 code  380
conversion at   2645.3 ns: D1 21 D2  89 code  700
conversion at   2845.3 ns: D1  6 D2  93 code  221
conversion at   3045.3 ns: D1 25 D2  34 code  802
cal_conversions = 6.8761
dc_error_lsb = 1
coarse_misses = 0
gain_word = 270
word_error = 0
```

The first four inputs sit at the centres of codes 40, 360, 660 and 980, 8 to
20 LSB from a coarse threshold. The other four leave the largest residues of
both signs that correct coarse decisions give: 380 and 700 lie 12.5 LSB above
their cell's centre, and 221 and 802 lie 2.5 LSB inside the thresholds at 224
and 800. Every coarse code is the ideal one at every corner. In the first
converter the first two came out one coarse code low, because the comparator's
unselected fine pair moved its threshold (DR14, `doc/design_notes.rst`).

## Using it

Two commands on a fresh machine with the tools listed below:

```
make converter        # the whole converter at tt on transistors: codes and figures
make check            # build, unit and controller tests, then signoff run
```

`make converter CORNER=ss_cold` runs another corner. `make layout` draws the
residue amplifier and the CMFB into `build/gds/`, and `make pictures` renders
the two layout pictures in `doc/`. `make crossings` runs the short block benches
at the crossings of the supply, temperature and passive ranges
(`doc/crossings.rst`), `make mismatch` runs `calibrate_dc` at tt with two
fixed mismatch seeds, and `make solver-check` runs `calibrate_dc` at every
corner with the whole-converter decks' tolerances and at `reltol=1e-4`, and
compares the codes and gain words (`doc/solver_check_table.rst`). None of them
is part of CI. `.ci/run` installs the Python
packages and runs `make check`, which is the project's test command.

## Tools

The project needs ngspice 45 with XSPICE and OSDI, Verilator, Icarus Verilog,
Yosys, KLayout with its Python module, Magic and Netgen, Python 3 with NumPy and
pytest, the IHP SG13G2 kit in `$PDK_ROOT` with its PCells, and `signoff`, the
sign-off command installed on the machine. `signoff run` judges every row of
the specification at every corner, and DRC, LVS and extraction of the drawn
blocks. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written ngspice subcircuit a block, and `adc_core.spice` that wires them |
| `layout/` | KLayout scripts that draw the residue amplifier and the CMFB from the kit's PCells |
| `rtl/` | the controller and its cosimulation wrapper |
| `benches/` | ngspice decks, one for each row, and the crossings configuration |
| `timber_twostep/` | gm/ID tables, measurements, the whole-converter report, the crossings table and the solver check |
| `data/gmid/` | gm/ID tables generated from the kit by `make gmid` |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `doc/` | timing, controller, design notes, design review, crossings and layout pictures |
| `tests/` | unit tests, the controller testbench, test inputs and the planted faults |
