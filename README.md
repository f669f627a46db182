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

The figures below come from the CI run R11, a whole `.ci/run` on a clean clone
of f1016ab with an empty HOME. The residue amplifier and the CMFB are drawn
(`layout/`), DRC clean and LVS matched, and every bench of
`signoff/timber_twostep.toml` simulates their extracted netlists (capacitance
only), so a figure of a bench that contains them is marked extracted. The other
blocks, the decoupling block among them, are schematics with junction areas and
estimated wire loads. The model does not exist yet. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V,
85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run | State |
|---|---|---|---|---|---|---|---|---|
| calibration_conversions | at most 8 conversions | 6.88 | 6.88 | 6.88 | 6.88 | extracted | R11 | met |
| dc_accuracy | at most 2 LSB | 0 | 0 | 1 | 0 | extracted | R11 | met |
| coarse_misses (DR14) | none | 0 | 0 | 0 | 0 | extracted | R11 | met |
| analog_power | at most 2.1 mW at tt | 1.62 |  |  |  | extracted | R11 | met |
| ref_spread (DR26) | at most 0.1 mV | 0.0037 | 0.0024 | 0.0045 | 0.0039 | extracted | R11 | met |
| convert_typical | at most 2 LSB at tt | 1.04 |  |  |  | extracted | R11 | met |
| ripple_spread | at most 2 LSB | 0 | 0 | 0 | 0 | extracted | R11 | met |
| core_ripple (DR21) | at least 29.7 mV | 29.96 | 29.97 | 29.95 | 29.95 | extracted | R11 | met |
| core_ripple_edge (DR21) | at most 1.1 ns | 0.74 | 0.73 | 0.75 | 0.74 | extracted | R11 | met |
| amp_phase_margin | at least 60 deg | 89.0 | 92.4 | 89.8 | 88.8 | extracted | R11 | met |
| amp_settling (0.6 V step) | at most 40 ns | 22.5 | 32.4 | 33.9 | 12.4 | extracted | R11 | met |
| cmfb_phase_margin | at least 55 deg | 85.7 | 87.2 | 86.8 | 83.7 | extracted | R11 | met |
| amp_psrr (worst of 10 seeds) | at least 40 dB | 47.7 | 49.4 | 45.8 | 46.4 | extracted | R11 | met |
| amp_loop_gain (DR15) | at least 40 dB | 49.4 | 53.7 | 43.0 | 42.0 | extracted | R11 | met |
| amp_booster_margin (DR15) | at least 60 deg | 65.9 | 65.3 | 68.8 | 65.0 | extracted | R11 | met |
| amp_gain_droop (DR3) | at most 2 % | 0.12 | 0.04 | 0.39 | 0.45 | extracted | R11 | met |
| amp_psrr_37mhz (DR4, worst of 10 seeds) | at least 46 dB | 39.8 | 41.9 | 37.9 | 38.0 | extracted | R11 | missed, pending |
| cmfb_first_preload (DR16) | at most 20 mV | 7.65 | 10.14 | 12.53 | 6.39 | extracted | R11 | met |
| cmfb_first_calibration (DR16) | at most 20 mV | 7.66 | 10.14 | 12.49 | 6.38 | extracted | R11 | met |
| cmfb_settled (DR16) | at most 5 mV | 3.07 | 2.69 | 4.45 | 0.92 | extracted | R11 | met |
| tg_ron_spread (DR2) | at most 100 ohm | 23.1 | 96.7 | 52.1 | 12.0 | schematic | R11 | met |
| comparator_decision | at most 5 ns | 1.37 | 1.99 | 2.20 | 1.11 | schematic | R11 | met |
| comparator_isolation (DR14, 3 seeds) | at most 0.5 mV | 0.18 | 0.00 | 0.00 | 0.00 | schematic | R11 | met |
| comparator_offset_sigma (DR5, 20 seeds) | at most 1.4 mV | 1.21 | | | | schematic comparator, extracted amplifier and CMFB load | R11 | met |
| comparator_offset_input_sigma (DR17, 20 seeds) | at most 1.45 mV | 1.76 | | | | schematic comparator, extracted amplifier and CMFB load | R11 | missed, pending |

The model rows (`model_sndr`, `model_agreement`) and the logic rows
(`logic_bench`, `logic_reset`, slack and routing) have no bench yet and are
pending.

The drawn blocks (R11):

| Cell | DRC | LVS | Area | Extracted wiring |
|---|---|---|---|---|
| residue_amp | 0 errors | match (99 devices) | 27,473 um2 (357.3 um by 76.9 um) | 1469 fF |
| cmfb | 0 errors | match (41 devices) | 6,996 um2 (148.5 um by 47.1 um) | 306 fF |

The residue amplifier extracts to 297 transistors. The
planted faults `mim_bottom_via` (the Via4 under the feedback capacitors'
bottom plates left out, caught by LVS) and `comparator_select_phase` (a fine
select switch driven from the wrong phase, caught by `comparator_isolation`)
are run by `signoff run` on a copy. R11 caught both. `signoff/residue_amp.toml` and
`signoff/cmfb.toml` cannot judge their own rows, because their benches load
the block with the undrawn DACs and comparator; both rows are met on the
extracted blocks in `signoff/timber_twostep.toml` above.

The gain words that calibration measures are 298 (tt), 298 (ss_cold), 321
(ss_hot) and 299 (ff_hot) in eighth fine steps (R10 and R11, `calibrate_dc`). The tt
word is the controller's reset value, and `supply_ripple` preloads each
corner's word from `benches/ripple_words.inc`. At `reltol=1e-4` the words come
out one count higher at tt, ss_cold and ff_hot with every code the same
(R12, `doc/design_notes.rst`). Two mismatch seeds at tt give dc_error 1 and
2 LSB, no coarse miss and words 297 and 300 (R13, `doc/crossings.rst`).
`signoff/pending` lists every open item with its reason.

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

## CPU time

The whole `.ci/run` of R11 (a clean clone of f1016ab, 8 cores, empty HOME)
passed with SIGNOFF OPEN on all three configurations in 40.7 minutes and
290 CPU minutes, 289.1 of them in `signoff run`. R10 had taken 46.6 minutes
and 282 CPU minutes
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

`make converter` prints each conversion of `calibrate_dc`. At tt (R11):

```
conversion at   1645.3 ns: D1  1 D2  47 code   40
conversion at   1845.3 ns: D1 11 D2  46 code  360
conversion at   2045.3 ns: D1 20 D2  73 code  660
conversion at   2245.3 ns: D1 30 D2  74 code  980
cal_conversions = 6.87606
dc_error_lsb = 0
coarse_misses = 0
gain_word = 298
word_error = 0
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
