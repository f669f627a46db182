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

RESULTS_TABLE

## Using it

Two commands on a fresh machine with the tools listed below:

```
make converter        # the whole converter at tt on transistors: codes and figures
make check            # build, unit and controller tests, then signoff run
```

`make converter CORNER=ss_cold` runs another corner. `.ci/run` installs the
Python packages and runs `make check`.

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
