# timber-twostep

timber-twostep is a 10-bit, 5 MS/s two-step SAR ADC for the I/Q baseband of a
narrowband receiver, on IHP SG13G2 with 1.2 V sg13_lv devices. A 5-bit coarse
SAR on a bottom-plate-sampled cap_cmim DAC resolves the input, a folded-cascode
residue amplifier multiplies the residue by 16, and a 6-bit fine SAR with a
half-step seventh decision converts it. The two stages overlap by one bit, so a
coarse decision error of up to 12.5 mV is corrected in the output code, and the
real inter-stage gain is measured at power-up and corrected digitally. The
differential full scale is 1.6 V peak-to-peak.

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

Every figure below comes from the schematic (hand-written netlists with
junction areas and estimated wire loads, kit models at each corner), from the
runs listed under the table. R4, the whole `signoff run` of CI, gave the same
worst-case figure for every row as R1 to R3, and the same tt conversions of
`calibrate_dc` to the code. Its verdict was `SIGNOFF OPEN`: everything that
failed is in `signoff/pending`. Nothing is drawn or extracted yet, and the model
does not exist yet. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run | State |
|---|---|---|---|---|---|---|---|
| calibration_conversions | at most 8 conversions | 6.88 | 6.88 | 6.88 | 6.88 | R2 | met |
| dc_accuracy | at most 2 LSB | 2 | 0 | 3 | 2 | R2 | missed at ss_hot, pending |
| analog_power | at most 2.1 mW at tt | 1.34 | 1.01 | 1.11 | 1.68 | R2 | met |
| convert_typical | at most 2 LSB at tt | 1.12 | | | | R1 | met |
| ripple_spread | at most 2 LSB | 0 | 0 | 1 | 0 | R4 | met |
| amp_phase_margin | at least 60 deg | 97.1 | 100.3 | 99.9 | 98.4 | R3 | met on the schematic, extraction pending |
| amp_settling | at most 40 ns | 25.1 | 25.4 | 27.9 | 24.3 | R3 | met on the schematic, extraction pending |
| cmfb_phase_margin | at least 55 deg | 98.2 | 101.0 | 99.5 | 97.3 | R3 | met on the schematic, extraction pending |
| amp_psrr (worst of 10 seeds) | at least 40 dB | 64.4 | 64.7 | 61.7 | 64.0 | R3 | met |
| model_sndr | at least 57 dB | | | | | | no model yet, pending |
| model_agreement | at most 1.5 % | | | | | | no model yet, pending |
| logic_bench, logic_reset, logic slack and routing | | | | | | | not built, pending |
| tg_ron_spread (DR2) | at most 100 ohm | 23.1 | 96.7 | 52.1 | 12.0 | R3 | met |
| amp_gain_droop (DR3) | at most 2 % | 1.19 | 1.79 | 5.35 | 1.64 | R3 | missed at ss_hot, pending |
| amp_psrr_37mhz (DR4, 10 seeds) | at least 46 dB | 65.6 | | | | R3 | met |
| comparator_offset_sigma (DR5, 20 seeds) | at most 1.4 mV | 1.30 | | | | R3 | met |
| comparator_decision | at most 5 ns | 1.30 | 1.83 | 2.07 | 1.05 | R3 | met |

The gain words that calibration measures are 279 (tt), 270 (ss_cold), 267
(ss_hot) and 280 (ff_hot) in eighth fine steps (R2). The tt word is the
controller's reset value, and `supply_ripple` preloads each corner's word from
`benches/ripple_words.inc`, which `make ripple-words` regenerates. The stretch
rows of the model are not measured yet. `signoff/pending` lists every open item
with its reason.

| Run | Command | Circuits at |
|---|---|---|
| R1 | `signoff sim signoff/timber_twostep.toml convert_sine --corner tt` | 8156ed4 |
| R2 | `make ripple-words` (calibrate_dc at the four corners) | 8156ed4 |
| R3 | `signoff sim signoff/timber_twostep.toml amp_stability amp_step cmfb_stability amp_psrr amp_range tg_tracking comparator_speed comparator_offset` | ddae7fc |
| R4 | `.ci/run` (`make check`, whole `signoff run`) on a clean clone | 1fd6484 |

The circuits are unchanged since 8156ed4 except for comments. One
whole-converter run takes about 1.8 CPU minutes a 200 ns conversion period on
one ngspice thread: 22 minutes for `calibrate_dc` (2.45 us) at each corner,
42.5 minutes for `convert_sine` (4.85 us) and about 38 to 50 minutes for
`supply_ripple` (3.97 us, read from the process table during R4, whose eight
parallel runs shared the cores). The plan allowed 0.4 CPU minutes a
conversion.

## A conversion on transistors

`make converter` prints each conversion of `calibrate_dc`. At tt (R2):

```
conversion at   1645.3 ns: D1  0 D2 113 code   38
conversion at   1845.3 ns: D1 10 D2 113 code  358
conversion at   2045.3 ns: D1 20 D2  73 code  660
conversion at   2245.3 ns: D1 30 D2  73 code  980
cal_conversions = 6.876
dc_error_lsb = 2
gain_word = 279
```

The inputs sit at the centres of codes 40, 360, 660 and 980. In the first two
the coarse SAR decided one code low, and the fine stage corrected the residue
near the top of its range (`doc/design_notes.rst` works one through).

## Using it

Two commands on a fresh machine with the tools listed below:

```
make converter        # the whole converter at tt on transistors: codes and figures
make check            # build, unit and controller tests, then signoff run
```

`make converter CORNER=ss_cold` runs another corner. `.ci/run` installs the
Python packages and runs `make check`, which took 75 minutes on 8 cores
(380 CPU minutes) in R4.

## Tools

The project needs ngspice 45 with XSPICE and OSDI, Verilator, Icarus Verilog,
Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff run` judges
every row of the specification at every corner. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written ngspice subcircuit a block, and `adc_core.spice` that wires them |
| `rtl/` | the controller and its cosimulation wrapper |
| `benches/` | ngspice decks, one for each row of the specification |
| `timber_twostep/` | gm/ID tables, measurements and the whole-converter report |
| `data/gmid/` | gm/ID tables generated from the kit by `make gmid` |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `doc/` | timing, controller, design notes and design review |
| `tests/` | unit tests, the controller testbench and test inputs |
