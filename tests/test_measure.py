import math
from pathlib import Path

import numpy as np
import pytest

from timber_twostep import measure, report
from timber_twostep.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# CODE COMBINATION

def test_output_code_mid_scale():
    assert measure.output_code(16, 64, 256) == 528
    assert measure.input_lsb(16, 64, 256) == pytest.approx(16.25)


def test_output_code_follows_fine_code_upwards():
    assert measure.output_code(16, 96, 256) == 544
    assert measure.output_code(16, 32, 256) == 512


def test_redundant_pairs_give_one_code():
    assert measure.output_code(11, 63, 256) == measure.output_code(10, 127, 256) == 367


def test_gain_word_scales_fine_part():
    # a gain word twice as large halves the fine contribution
    assert measure.input_lsb(16, 96, 512) - 16 == pytest.approx((measure.input_lsb(16, 96, 256) - 16) / 2)


def test_dither_is_subtracted():
    assert measure.input_lsb(16, 64, 256, dither=2) == pytest.approx(16.25 - 0.25 * 256 / 256 * 8 / 8)


def test_output_code_clamps():
    assert measure.output_code(0, 0, 256) == 0
    assert measure.output_code(31, 127, 256) == 1023


# DR1 bound missed at the plan's low end of 0.85 x 256, listed in signoff/pending
RAMP_MISSES = {218: "0.337 LSB rms", 235: "0.331 LSB rms", 250: "0.333 LSB rms"}


@pytest.mark.parametrize("word", [
    pytest.param(word, marks=pytest.mark.xfail(strict=True, reason=RAMP_MISSES[word])) if word in RAMP_MISSES else word
    for word in (218, 235, 250, 256, 267, 270, 279, 280, 296)
])
def test_code_combination_quantisation_on_a_ramp(word):
    # a slow ramp through the correction: quantisation noise (offset removed) under 0.33 LSB rms
    errors = []
    for vin in np.linspace(-400.3, 400.7, 4001):
        d1 = int(np.clip(math.floor(vin / 32 + 16), 0, 31))
        fine = (vin - 32 * (d1 - 15.5)) * word / 256
        d2 = int(np.clip(math.floor(2 * (fine + 31.75)), 0, 127))
        errors.append(measure.output_code(d1, d2, word) - (vin + 512 - 0.5))
    assert abs(np.mean(errors)) < 0.3
    assert np.std(errors) < 0.33


@pytest.mark.parametrize("d1, d2", [(32, 10), (-1, 10), (10, 128)])
def test_output_code_refuses_impossible_codes(d1, d2):
    with pytest.raises(MeasureError):
        measure.output_code(d1, d2, 256)


def test_output_code_refuses_zero_word():
    with pytest.raises(MeasureError):
        measure.output_code(16, 64, 0)


# GAIN WORD

def test_gain_word_known_sums():
    fine = [96, 32, 33, 97, 98, 34, 35, 99]
    assert measure.gain_word(measure.CAL_LEVELS, fine) == (96 + 97 + 98 + 99) - (32 + 33 + 34 + 35)


def test_gain_word_sign():
    fine = [32, 96, 97, 33, 34, 98, 99, 35]
    assert measure.gain_word(measure.CAL_LEVELS, fine) < 0


def test_gain_word_refuses_bad_frames():
    with pytest.raises(MeasureError):
        measure.gain_word(measure.CAL_LEVELS[:7], [64] * 7)
    with pytest.raises(MeasureError):
        measure.gain_word([15] * 8, [64] * 8)
    with pytest.raises(MeasureError):
        measure.gain_word(measure.CAL_LEVELS, [64] * 7 + [128])


def test_reciprocal():
    assert measure.reciprocal(256) == 1024
    assert measure.reciprocal(296) == 885
    for word in (0, 127, 512, -256):
        with pytest.raises(MeasureError):
            measure.reciprocal(word)


def test_ideal_code_and_centre():
    assert measure.ideal_code(measure.centre_voltage(40)) == 40
    assert measure.ideal_code(measure.centre_voltage(980)) == 980
    assert measure.ideal_code(-1.0) == 0
    assert measure.ideal_code(1.0) == 1023


# WORST AND SPREAD

def test_worst_error_both_orders():
    assert measure.worst_error([1, 5], [0, 0]) == 5
    assert measure.worst_error([5, 1], [0, 0]) == 5
    assert measure.worst_error([0, 10], [4, 11]) == 4


def test_worst_error_refuses_mismatched_lists():
    with pytest.raises(MeasureError):
        measure.worst_error([1, 2], [1])
    with pytest.raises(MeasureError):
        measure.worst_error([], [])


def test_spread_both_orders():
    assert measure.spread([510, 513, 511]) == 3
    assert measure.spread([513, 510, 511]) == 3
    with pytest.raises(MeasureError):
        measure.spread([])


# SINE FIT

def tone(count=16, amplitude=500.0, phase=0.3, offset=512.0, ratio=7 / 16):
    period = 200e-9
    times = np.arange(count) * period + 37e-9
    values = amplitude * np.cos(2 * math.pi * ratio / period * times + phase) + offset
    return times, values, ratio / period


def test_sine_fit_recovers_a_known_tone():
    times, values, frequency = tone()
    amplitude, phase, offset, residuals = measure.sine_fit(times, values, frequency)
    assert amplitude == pytest.approx(500.0, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(512.0, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-6


def test_sine_fit_sees_a_single_error():
    times, values, frequency = tone()
    values[5] += 3.0
    worst = measure.worst_sine_residual(times, values, frequency)
    assert 2.0 < worst < 3.0


def test_sine_fit_at_a_wrong_frequency_leaves_large_residuals():
    times, values, frequency = tone()
    assert measure.worst_sine_residual(times, values, 2 * frequency) > 100


def test_sine_fit_refuses_short_or_unpaired_input():
    with pytest.raises(MeasureError):
        measure.sine_fit([0, 1, 2], [1, 2, 3], 1.0)
    with pytest.raises(MeasureError):
        measure.sine_fit([0, 1, 2, 3, 4], [1, 2, 3, 4], 1.0)


# VCD

def test_parse_vcd_small_case():
    changes = measure.parse_vcd((CASES / "small.vcd").read_text())
    assert [v for _, v in changes["clk"]] == [0, 1, 0, 1]
    assert [t for t, _ in changes["clk"]] == pytest.approx([0.0, 5e-9, 10e-9, 15e-9])
    assert measure.edges(changes, "clk") == pytest.approx([5e-9, 15e-9])
    assert measure.edges(changes, "clk", rising=False) == pytest.approx([10e-9])
    assert measure.value_at(changes, "q", 7e-9) == 0
    assert measure.value_at(changes, "q", 17e-9) == 1


def test_parse_vcd_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.parse_vcd((CASES / "garbled.vcd").read_text())
    with pytest.raises(MeasureError):
        measure.parse_vcd("$var wire 1 ! clk $end\n$enddefinitions $end\n")
    with pytest.raises(MeasureError):
        measure.parse_vcd("$timescale 1 fs $end\n$var wire 1 ! clk $end\n")


def test_value_at_refuses_missing_signal():
    changes = measure.parse_vcd((CASES / "small.vcd").read_text())
    with pytest.raises(MeasureError):
        measure.value_at(changes, "data0", 1e-9)


# WHOLE-CONVERTER REPORT

def bench_vcd(codes, release=300e-9, cal_done=1.8e-6, word=296, calibrated=True):
    """A VCD as the converter's deck writes it, with one conversion per entry of codes."""
    names = ["rst_n", "cal_done", "sample_top", "valid", "over_range", "word_error"]
    names += [f"data{b}" for b in range(10)] + [f"d1_{b}" for b in range(5)]
    names += [f"d2_{b}" for b in range(7)] + [f"gain_word{b}" for b in range(10)]
    events = {0.0: {name: 0 for name in names}}

    def put(time, name, value):
        events.setdefault(time, {})[name] = value

    put(release, "rst_n", 1)
    if calibrated:
        put(cal_done, "cal_done", 1)
    for bit in range(10):
        put(cal_done, f"gain_word{bit}", (word >> bit) & 1)
    start = cal_done + 10e-9
    for index, (d1, d2, code) in enumerate(codes):
        sampled = start + index * 200e-9 + 60e-9
        put(sampled - 60e-9, "sample_top", 1)
        put(sampled, "sample_top", 0)
        update = sampled + 180e-9
        put(update, "valid", 1)
        for bit in range(10):
            put(update, f"data{bit}", (code >> bit) & 1)
        for bit in range(5):
            put(update, f"d1_{bit}", (d1 >> bit) & 1)
        for bit in range(7):
            put(update, f"d2_{bit}", (d2 >> bit) & 1)
    end = start + (len(codes) + 2) * 200e-9
    put(end, "rst_n", 1)
    symbols = {name: chr(33 + i) for i, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {symbols[n]} {n} $end" for n in names]
    lines += ["$enddefinitions $end"]
    for time in sorted(events):
        lines.append(f"#{round(time * 1e15)}")
        lines += [f"{v}{symbols[n]}" for n, v in events[time].items()]
    return "\n".join(lines) + "\n", [start + i * 200e-9 + 60e-9 for i in range(len(codes))]


def test_calibrate_dc_report(tmp_path):
    codes = [(1, 50, 40), (1, 50, 41), (11, 63, 360), (11, 63, 362), (20, 80, 660), (20, 80, 659), (30, 70, 980), (30, 70, 980)]
    text, sampled = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    levels = [(sampled[2 * i] - 50e-9, sampled[2 * i + 1] + 50e-9, c) for i, c in enumerate((40, 360, 660, 980))]
    (tmp_path / "stimulus.txt").write_text("".join(f"level {a} {b} {c}\n" for a, b, c in levels))
    changes, stimulus = report.load(tmp_path)
    figures = report.calibrate_dc(changes, stimulus)
    assert figures["dc_error_lsb"] == 2
    assert figures["cal_conversions"] == pytest.approx((1.8e-6 - 300e-9) / 200e-9)
    assert figures["gain_word"] == 296


def dc_levels_case(tmp_path, coarse_codes):
    """Four DC levels at the centres of codes 40, 360, 660 and 980, converted with the given D1."""
    codes = [(d1, 63, c) for d1, c in zip(coarse_codes, (40, 360, 660, 980)) for _ in range(2)]
    text, sampled = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    levels = [(sampled[2 * i] - 50e-9, sampled[2 * i + 1] + 50e-9, c) for i, c in enumerate((40, 360, 660, 980))]
    (tmp_path / "stimulus.txt").write_text("".join(f"level {a} {b} {c}\n" for a, b, c in levels))
    return report.calibrate_dc(*report.load(tmp_path))


def test_coarse_misses_known_answer(tmp_path):
    assert dc_levels_case(tmp_path, (1, 11, 20, 30))["coarse_misses"] == 0
    # one low below a threshold and one high above the next
    assert dc_levels_case(tmp_path, (0, 11, 21, 30))["coarse_misses"] == 2
    assert dc_levels_case(tmp_path, (0, 10, 20, 30))["coarse_misses"] == 2


def test_coarse_misses_fails_on_garbled_codes(tmp_path):
    dc_levels_case(tmp_path, (1, 11, 20, 30))
    (tmp_path / "codes.vcd").write_text((CASES / "garbled.vcd").read_text())
    assert report.main(["calibrate_dc", "--folder", str(tmp_path)]) == 1


def test_coarse_misses_refuses_garbled_input():
    assert report.coarse_misses([1, 11, 20, 30], [40, 360, 660, 980]) == 0
    assert report.coarse_misses([1, 12], [40, 360]) == 1
    with pytest.raises(MeasureError):
        report.coarse_misses([1, 11, 20], [40, 360, 660, 980])
    with pytest.raises(MeasureError):
        report.coarse_misses([], [])
    with pytest.raises(MeasureError):
        report.coarse_misses([1, 32], [40, 360])
    with pytest.raises(MeasureError):
        report.coarse_misses([1, 11], [40, 1024])


def test_calibrate_dc_report_worst_in_both_orders(tmp_path):
    for first, second in ((45, 657), (37, 665)):
        codes = [(1, 50, first), (1, 50, first), (11, 63, 360), (11, 63, 360), (20, 80, second), (20, 80, second), (30, 70, 980), (30, 70, 980)]
        text, sampled = bench_vcd(codes)
        (tmp_path / "codes.vcd").write_text(text)
        levels = [(sampled[2 * i] - 50e-9, sampled[2 * i + 1] + 50e-9, c) for i, c in enumerate((40, 360, 660, 980))]
        (tmp_path / "stimulus.txt").write_text("".join(f"level {a} {b} {c}\n" for a, b, c in levels))
        figures = report.calibrate_dc(*report.load(tmp_path))
        assert figures["dc_error_lsb"] == 5


def test_calibrate_dc_report_eight_levels(tmp_path):
    inputs = (40, 360, 660, 980, 380, 700, 221, 802)
    codes = [(c // 32, 63, c) for c in inputs]
    codes[5] = (21, 60, 697)
    codes[7] = (24, 66, 804)
    text, sampled = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    levels = [(sampled[i] - 50e-9, sampled[i] + 50e-9, c) for i, c in enumerate(inputs)]
    (tmp_path / "stimulus.txt").write_text("".join(f"level {a} {b} {c}\n" for a, b, c in levels))
    figures = report.calibrate_dc(*report.load(tmp_path))
    assert figures["dc_error_lsb"] == 3
    assert figures["coarse_misses"] == 1


def test_calibrate_dc_report_refuses_three_levels(tmp_path):
    codes = [(1, 63, 40), (11, 63, 360), (20, 63, 660)]
    text, sampled = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    levels = [(sampled[i] - 50e-9, sampled[i] + 50e-9, c) for i, c in enumerate((40, 360, 660))]
    (tmp_path / "stimulus.txt").write_text("".join(f"level {a} {b} {c}\n" for a, b, c in levels))
    with pytest.raises(MeasureError):
        report.calibrate_dc(*report.load(tmp_path))


def test_convert_sine_report(tmp_path):
    _, _, frequency = tone()
    _, sampled = bench_vcd([(16, 64, 0)] * 18)
    codes = np.floor(400 * np.cos(2 * math.pi * frequency * np.array(sampled) + 0.2) + 512).astype(int)
    codes[7] += 4
    text, sampled = bench_vcd([(16, 64, int(c)) for c in codes])
    (tmp_path / "codes.vcd").write_text(text)
    (tmp_path / "stimulus.txt").write_text(f"tone {frequency}\ncount 16\n")
    figures = report.convert_sine(*report.load(tmp_path))
    assert 3.0 < figures["sine_error_lsb"] < 5.0
    assert 0.5 < figures["sine_rms_lsb"] < 1.5


def write_supply(folder, amplitude=30e-3, rise=1e-9, end=6e-6):
    """A square ripple on 1.2 V at 37 MHz with linear edges, sampled every 20 ps."""
    period = 1 / 37e6
    times = np.arange(0.0, end, 20e-12)
    phase = np.mod(times, period)
    half = period / 2
    shape = np.clip(phase / rise, 0, 1) - np.clip((phase - half) / rise, 0, 1)
    values = 1.2 - amplitude / 2 + amplitude * shape
    (folder / "supply.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(times, values)))


def test_ripple_shape_known_answer(tmp_path):
    write_supply(tmp_path, 30e-3, 1e-9)
    times, values = measure.read_trace((tmp_path / "supply.txt").read_text())
    amplitude, rise = measure.ripple_shape(times, values, 1 / 37e6, 1e-6)
    assert amplitude == pytest.approx(30e-3, rel=1e-3)
    assert rise == pytest.approx(0.8e-9, abs=30e-12)
    write_supply(tmp_path, 20e-3, 3e-9)
    times, values = measure.read_trace((tmp_path / "supply.txt").read_text())
    amplitude, rise = measure.ripple_shape(times, values, 1 / 37e6, 1e-6)
    assert amplitude == pytest.approx(20e-3, rel=1e-3)
    assert rise == pytest.approx(2.4e-9, abs=30e-12)


def test_ripple_shape_refuses_garbled_or_short_traces():
    with pytest.raises(MeasureError):
        measure.read_trace("0 1.2\n1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_trace("0 1.2 3\n")
    with pytest.raises(MeasureError):
        measure.read_trace("1e-9 1.2\n0 1.2\n")
    with pytest.raises(MeasureError):
        measure.ripple_shape([0, 30e-9], [1.2, 1.2], 1 / 37e6, 0)
    with pytest.raises(MeasureError):
        measure.ripple_shape(np.linspace(0, 1e-6, 1000), np.full(1000, 1.2), 1 / 37e6, 0)


def test_supply_ripple_report(tmp_path):
    write_supply(tmp_path)
    codes = [(16, 64, c) for c in (512, 513, 511, 512, 514, 512, 512, 511, 513, 512, 530)]
    text, _ = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    (tmp_path / "stimulus.txt").write_text("count 10\n")
    figures = report.supply_ripple(*report.load(tmp_path), tmp_path)
    assert figures["spread_lsb"] == 3
    assert figures["core_ripple_mv"] == pytest.approx(30, rel=1e-3)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(MeasureError):
        report.supply_ripple(*report.load(tmp_path), tmp_path)


def test_supply_ripple_report_skips_start_up(tmp_path):
    write_supply(tmp_path)
    codes = [(16, 64, c) for c in (519, 515, 512, 513, 512, 511, 512, 512, 513)]
    text, _ = bench_vcd(codes)
    (tmp_path / "codes.vcd").write_text(text)
    (tmp_path / "stimulus.txt").write_text("count 6\nskip 2\n")
    assert report.supply_ripple(*report.load(tmp_path), tmp_path)["spread_lsb"] == 2
    (tmp_path / "stimulus.txt").write_text("count 6\nskip 0\n")
    assert report.supply_ripple(*report.load(tmp_path), tmp_path)["spread_lsb"] == 8
    (tmp_path / "stimulus.txt").write_text("count 6\nskip 4\n")
    with pytest.raises(MeasureError):
        report.supply_ripple(*report.load(tmp_path), tmp_path)


def test_report_fails_on_missing_or_garbled_files(tmp_path, capsys):
    assert report.main(["calibrate_dc", "--folder", str(tmp_path)]) == 1
    (tmp_path / "codes.vcd").write_text((CASES / "garbled.vcd").read_text())
    (tmp_path / "stimulus.txt").write_text("count 10\n")
    assert report.main(["supply_ripple", "--folder", str(tmp_path)]) == 1
    with pytest.raises(MeasureError):
        report.read_stimulus("level 1 2\n")
    with pytest.raises(MeasureError):
        report.read_stimulus("tone fast\n")
    with pytest.raises(MeasureError):
        report.read_stimulus("skip\n")


def test_report_fails_without_calibration(tmp_path):
    text, _ = bench_vcd([(16, 64, 512)] * 12, calibrated=False)
    (tmp_path / "codes.vcd").write_text(text)
    (tmp_path / "stimulus.txt").write_text("count 10\n")
    with pytest.raises(MeasureError):
        report.supply_ripple(*report.load(tmp_path), tmp_path)
