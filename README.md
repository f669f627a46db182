# timber-twostep

timber-twostep is a 10-bit, 5 MS/s two-step SAR ADC for the I/Q baseband of a
narrowband receiver, on IHP SG13G2 with 1.2 V sg13_lv devices. A 5-bit coarse
SAR on a bottom-plate-sampled cap_cmim DAC resolves the input, a gain-boosted
folded-cascode residue amplifier multiplies the residue by 16, and a 6-bit fine SAR with a
half-step seventh decision converts it. The two stages overlap by one bit, so a
coarse decision error of up to 12.5 mV is corrected in the output code, and the
real inter-stage gain is measured at power-up and corrected digitally. The
differential full scale is 1.6 V peak-to-peak. The supply and both references
carry on-chip decoupling (`decap`), damped against their bond wires.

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

The figures below come from the CI run R5 (a whole `.ci/run` on a clean clone
of cdf5e98, which had not finished when this was written and did not pass,
see CPU time), unless the Run column names another. The residue amplifier and the
CMFB are drawn (`layout/`), DRC clean and LVS matched, and every bench of
`signoff/timber_twostep.toml` simulates their extracted netlists (capacitance
only), so a figure of a bench that contains them is marked extracted. The other
blocks are schematics with junction areas and estimated wire loads. The model
does not exist yet. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run | State |
|---|---|---|---|---|---|---|---|---|
| calibration_conversions | at most 8 conversions | 6.88 | 6.88 | 6.88 | 6.88 | extracted | R5 | met |
| dc_accuracy | at most 2 LSB | 0 | 0 | 1 | 0 | extracted | R5 | met |
| coarse_misses (DR14) | none | 0 | 0 | 0 | 0 | extracted | R5 | met |
| analog_power | at most 2.1 mW at tt | 1.61 | 1.22 | 1.34 | 2.03 | extracted | R5 | met |
| convert_typical | at most 2 LSB at tt | 1.14 | | | | extracted | R5 | met |
| ripple_spread | at most 2 LSB | time-out | 0 | 0 | not finished | extracted | R5 | met where measured; the tt run passed its 80-minute time-out |
| amp_phase_margin | at least 60 deg | 88.8 | 92.3 | 89.5 | 88.5 | extracted | R5 | met |
| amp_settling | at most 40 ns | 24.3 | 32.2 | 33.8 | 8.9 | extracted | R5 | met, at a 0.57 V step (pending `amp_step_amplitude`) |
| cmfb_phase_margin | at least 55 deg | 85.0 | 86.8 | 85.7 | 83.4 | extracted | R5 | met |
| amp_psrr (worst of 10 seeds) | at least 40 dB | 51.8 | 52.5 | 50.6 | 51.1 | extracted | R5 | met |
| model_sndr | at least 57 dB | | | | | | | no model yet, pending |
| model_agreement | at most 1.5 % | | | | | | | no model yet, pending |
| logic_bench, logic_reset, logic slack and routing | | | | | | | | not built, pending |
| amp_loop_gain (DR15) | at least 40 dB | 48.4 | 52.2 | 42.3 | 41.7 | extracted | R5 | met |
| amp_booster_margin (DR15) | at least 60 deg | 66.2 | 64.0 | 69.1 | 65.5 | extracted | R5 | met |
| amp_gain_droop (DR3) | at most 2 % | 0.13 | 0.02 | 0.46 | 0.47 | extracted | R5 | met |
| amp_psrr_37mhz (DR4, worst of 10 seeds) | at least 46 dB | 45.4 | | | | extracted | R5 | missed, pending |
| cmfb_first_preload (DR16) | at most 20 mV | 4.3 | 62.7 | 8.7 | 1.3 | extracted | R5 | missed at ss_cold, pending |
| cmfb_first_calibration (DR16) | at most 20 mV | 4.3 | 62.7 | 8.7 | 1.3 | extracted | R5 | missed at ss_cold, pending |
| cmfb_settled (DR16) | at most 5 mV | 5.74 | 9.32 | 2.47 | 23.4 | extracted | R5 | missed, pending |
| tg_ron_spread (DR2) | at most 100 ohm | 23.1 | 96.7 | 52.1 | 12.0 | schematic | R5 | met |
| comparator_decision | at most 5 ns | 1.37 | 1.99 | 2.20 | 1.11 | schematic | R8 | met |
| comparator_isolation (DR14, 3 seeds) | at most 0.5 mV | 0 | 0 | 0 | 0 | schematic | R8 | met (below the bench's 0.06 to 0.37 mV step) |
| comparator_offset_sigma (DR5, 20 seeds) | at most 1.4 mV | 1.28 | | | | schematic comparator, extracted amplifier load | R5 | met (1.031 in R8 with the first amplifier) |
| comparator_offset_input_sigma (DR17, 20 seeds) | at most 1.45 mV | 1.87 | | | | schematic comparator, extracted amplifier load | R5 | missed, pending (1.491 in R8) |

The drawn blocks, from the same run:

| Cell | DRC | LVS | Area | Extracted wiring |
|---|---|---|---|---|
| residue_amp | 0 errors | match | 27,249 um2 (388.5 um by 70.1 um) | 1546 fF |
| cmfb | 0 errors | match | 5,471 um2 (129.3 um by 42.3 um) | 219 fF |

The planted faults `comparator_select_phase` (a fine select switch driven from
the wrong phase, caught by `comparator_isolation`) and `mim_bottom_via` (the
Via4 under the feedback capacitors' bottom plates left out, caught by LVS) are
each caught when planted in a copy (R8 and R9); R5 had not reached its fault stage when this was written. `signoff/residue_amp.toml` and `signoff/cmfb.toml` cannot judge
their own rows yet, because their benches load the block with the undrawn
DACs and comparator; both rows are met on the extracted blocks in
`signoff/timber_twostep.toml` above.

The gain words that calibration measures are 298 (tt), 297 (ss_cold), 320
(ss_hot) and 300 (ff_hot) in eighth fine steps (R5, `calibrate_dc`). The tt word
is the controller's reset value, and `supply_ripple` preloads each corner's
word from `benches/ripple_words.inc`. R5 still preloaded the first converter's
words (279, 270, 267, 280), which moves a mid-scale code by much less than an
LSB, and skipped eight conversions where `supply_ripple` now skips none. The
stretch rows of the model are not measured yet. `signoff/pending` lists every
open item with its reason.

| Run | Command | Circuits at |
|---|---|---|
| R5 | `.ci/run` (`make check`, whole `signoff run` of the three configurations) on a clean clone, 8 cores, stopped before its end with the session | cdf5e98 |
| R6 | `make crossings` (`doc/crossings.rst`) | cdf5e98 |
| R7 | `signoff sim` of `calibrate_dc` at ss_cold with four sets of simulator options (`doc/design_notes.rst`) | fed7c1f |
| R8 | `signoff sim` of the comparator benches at every corner, with the first amplifier in the offset bench's load, and the comparator fault on a copy | 6216486 |
| R9 | `signoff run --only faults` on a copy of `signoff/residue_amp.toml` with the layout fault | 4d8a09f |

## CPU time

The whole `.ci/run` of R10 (a clean clone of 768b545, 8 cores, empty HOME)
took 46.6 minutes and 282 CPU minutes, 280.5 of them in `signoff run`
(`make signoff` prints both figures for its three configurations). That is
inside CI's 120-minute limit on 8 cores but over the 30 minutes and
150 CPU minutes that CI aims at, and over the 200 CPU minutes that a 2-core
machine can finish in 120 minutes (`ci_time` in `signoff/pending`). For part
of R10 two other `calibrate_dc` runs shared the machine, so its wall time is a
little long. The landed CI of R5's commits had taken 89 minutes on 8 cores.

| Configuration | Minutes | CPU minutes |
|---|---|---|
| `signoff/timber_twostep.toml` | 45.2 | 275 |
| `signoff/residue_amp.toml` | 2.4 | 4.1 |
| `signoff/cmfb.toml` | 0.7 | 1.3 |

Three changes brought the whole-converter runs from about 3.3 to about 0.9
CPU minutes a conversion period (`calibrate_dc` at tt: about 40 CPU minutes in
R5, 11.5 to 12.4 now, from `signoff sim` runs beside other work):

- The bond wires rang against the bare supply and references after every
  clock edge, and the decoupling block damps them (2.7 times fewer Newton
  iterations on the first 600 ns).
- `chgtol=1e-13` with `reltol=1e-3` in `benches/converter.inc` (1.7 times).
  `make solver-check` found every code equal to `reltol=1e-4` at every corner,
  but the gain word one count lower at three of them (`reltol_equality`).
- The drawn amplifier extracts to 297 transistors instead of 365.

The comparator benches gained the decoupling block too (`comparator_isolation`
2.0 instead of 3.4 CPU minutes a run, `comparator_offset` 2.1 instead of 5 to 8
a seed). What remains is dominated by the whole converter (nine runs of 2.37 to
4.85 us, about 115 CPU minutes), the 20 seeds of `comparator_offset` (about
43), the 24 runs of `comparator_isolation` with its planted fault (about 45)
and `cmfb_startup` (about 25). `cpu_per_conversion` stays pending at about
0.9 CPU minutes against the plan's 0.6.

## A conversion on transistors

`make converter` prints each conversion of `calibrate_dc`. At tt (R5):

```
conversion at   1645.3 ns: D1  1 D2  47 code   40
conversion at   1845.3 ns: D1 11 D2  46 code  360
conversion at   2045.3 ns: D1 20 D2  73 code  660
conversion at   2245.3 ns: D1 30 D2  74 code  980
cal_conversions = 6.87596
dc_error_lsb = 0
coarse_misses = 0
gain_word = 298
```

The inputs sit at the centres of codes 40, 360, 660 and 980, 8 to 20 LSB from
a coarse threshold, and every coarse code is the ideal one at every corner. In
the first converter the first two came out one coarse code low, because the
comparator's unselected fine pair moved its threshold (DR14,
`doc/design_notes.rst`).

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
(`doc/crossings.rst`), and `make mismatch` runs `calibrate_dc` at tt with two
fixed mismatch seeds. Neither is part of CI. `.ci/run` installs the Python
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
| `timber_twostep/` | gm/ID tables, measurements, the whole-converter report and the crossings table |
| `data/gmid/` | gm/ID tables generated from the kit by `make gmid` |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `doc/` | timing, controller, design notes, design review, crossings and layout pictures |
| `tests/` | unit tests, the controller testbench, test inputs and the planted faults |
