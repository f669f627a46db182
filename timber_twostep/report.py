"""Figures of a whole-converter bench, read from the codes and stimulus that its deck wrote."""

import argparse
import os
import sys
from pathlib import Path

from .measure import (
    MeasureError,
    bus_at,
    edges,
    parse_vcd,
    read_trace,
    ripple_shape,
    rms_sine_residual,
    spread,
    value_at,
    worst_error,
    worst_sine_residual,
)

CLOCK_S = 10e-9
PERIOD_S = 20 * CLOCK_S
RIPPLE_PERIOD_S = 1 / 37e6
READ_DELAY_S = 19.5 * CLOCK_S  # data of a sample changes 18 cycles after its top plates open


def read_stimulus(text):
    """Stimulus lines: 'level START END CODE', 'tone HZ', 'count N', 'skip N'."""
    levels, tone, count, skip = [], None, None, 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "level" and len(fields) == 4:
                levels.append((float(fields[1]), float(fields[2]), int(round(float(fields[3])))))
            elif fields[0] == "tone" and len(fields) == 2:
                tone = float(fields[1])
            elif fields[0] == "count" and len(fields) == 2:
                count = int(round(float(fields[1])))
            elif fields[0] == "skip" and len(fields) == 2:
                skip = int(round(float(fields[1])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"stimulus line {number} unreadable: {line!r}") from None
    return levels, tone, count, skip


def conversions(changes):
    """(sample time, data, D1, D2, over_range) of every conversion whose data is valid."""
    releases = edges(changes, "rst_n", rising=True)
    if not releases:
        raise MeasureError("reset is never released")
    done = [t for t in edges(changes, "cal_done", rising=True) if t > releases[0]]
    if not done:
        raise MeasureError("cal_done never rises after reset release")
    end = max((t for series in changes.values() for t, _ in series), default=0.0)
    out = []
    for sampled in edges(changes, "sample_top", rising=False):
        read = sampled + READ_DELAY_S
        if read > end:
            break
        if value_at(changes, "valid", read) != 1:
            continue
        out.append((
            sampled,
            bus_at(changes, "data", 10, read),
            bus_at(changes, "d1_", 5, read),
            bus_at(changes, "d2_", 7, read),
            value_at(changes, "over_range", read),
        ))
    return releases[0], done[0], out


def load(folder):
    folder = Path(folder)
    vcd = folder / "codes.vcd"
    if not vcd.exists():
        raise MeasureError(f"{vcd} is missing")
    changes = parse_vcd(vcd.read_text())
    stimulus = folder / "stimulus.txt"
    if not stimulus.exists():
        raise MeasureError(f"{stimulus} is missing")
    return changes, read_stimulus(stimulus.read_text())


def print_conversions(samples):
    for sampled, code, d1, d2, over in samples:
        print(f"conversion at {sampled * 1e9:8.1f} ns: D1 {d1:2d} D2 {d2:3d} code {code:4d}{' over range' if over else ''}")


def coarse_misses(coarse_codes, codes):
    """How many conversions got a coarse code other than floor(code / 32) of their input."""
    coarse_codes = list(coarse_codes)
    codes = list(codes)
    if not codes or len(coarse_codes) != len(codes):
        raise MeasureError(f"{len(coarse_codes)} coarse codes against {len(codes)} inputs")
    for coarse, code in zip(coarse_codes, codes):
        if not 0 <= coarse <= 31:
            raise MeasureError(f"coarse code {coarse} out of range")
        if not 0 <= code < 1024:
            raise MeasureError(f"input code {code} out of range")
    return sum(coarse != code // 32 for coarse, code in zip(coarse_codes, codes))


def calibrate_dc(changes, stimulus, folder=None):
    levels, _, _, _ = stimulus
    if len(levels) < 4:
        raise MeasureError(f"calibrate_dc needs at least four DC levels, the stimulus has {len(levels)}")
    release, done, samples = conversions(changes)
    print_conversions(samples)
    measured, coarse, expected = [], [], []
    for start, end, code in levels:
        inside = [s for s in samples if start + CLOCK_S <= s[0] < end]
        if not inside:
            raise MeasureError(f"no conversion sampled the level {code} between {start:.4g} and {end:.4g} s")
        measured.append(inside[-1][1])
        coarse.append(inside[-1][2])
        expected.append(code)
    word = bus_at(changes, "gain_word", 10, done + CLOCK_S)
    return {
        "cal_conversions": (done - release) / PERIOD_S,
        "dc_error_lsb": worst_error(measured, expected),
        "coarse_misses": coarse_misses(coarse, expected),
        "gain_word": word,
        "word_error": value_at(changes, "word_error", done + CLOCK_S),
    }


def first_conversions(changes, count, skip=0):
    """count conversions with valid data after the first skip, printed, and the gain word in use."""
    _, done, samples = conversions(changes)
    print_conversions(samples)
    if len(samples) < skip + count:
        raise MeasureError(f"{len(samples)} conversions with valid data, {skip} + {count} needed")
    return samples[skip:skip + count], bus_at(changes, "gain_word", 10, done + CLOCK_S)


def convert_sine(changes, stimulus, folder=None):
    _, tone, count, _ = stimulus
    if tone is None or count is None:
        raise MeasureError("convert_sine needs a tone and a count in its stimulus")
    taken, word = first_conversions(changes, count)
    times, codes = [s[0] for s in taken], [s[1] for s in taken]
    return {
        "sine_error_lsb": worst_sine_residual(times, codes, tone),
        "sine_rms_lsb": rms_sine_residual(times, codes, tone),
        "gain_word": word,
    }


def supply_ripple(changes, stimulus, folder):
    _, _, count, skip = stimulus
    if count is None:
        raise MeasureError("supply_ripple needs a count in its stimulus")
    taken, word = first_conversions(changes, count, skip)
    trace = Path(folder) / "supply.txt"
    if not trace.exists():
        raise MeasureError(f"{trace} is missing")
    times, values = read_trace(trace.read_text())
    amplitude, rise = ripple_shape(times, values, RIPPLE_PERIOD_S, taken[0][0])
    return {
        "spread_lsb": spread(s[1] for s in taken),
        "mean_code": sum(s[1] for s in taken) / count,
        "gain_word": word,
        "core_ripple_mv": amplitude * 1e3,
        "core_edge_ns": rise * 1e9,
    }


BENCHES = {"calibrate_dc": calibrate_dc, "convert_sine": convert_sine, "supply_ripple": supply_ripple}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        changes, stimulus = load(args.folder)
        figures = BENCHES[args.bench](changes, stimulus, args.folder)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
