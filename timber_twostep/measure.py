"""Measurements of the converter's output: code arithmetic, sine fit, VCD reading."""

import math
import re

import numpy as np

FULL_SCALE_V = 1.6
CODES = 1024
LSB_V = FULL_SCALE_V / CODES
CAL_LEVELS = (15, 16, 16, 15, 15, 16, 16, 15)
CAL_DITHER = (0, 0, 1, 1, 2, 2, 3, 3)
WORD_MIN = 128
WORD_MAX = 511


class MeasureError(ValueError):
    """An input that a figure can't be made from."""


# CODE ARITHMETIC

def input_lsb(d1, d2, word, dither=0):
    """Input about mid-scale in LSB, from the coarse code, fine code in half steps and gain word."""
    if not 0 <= d1 <= 31 or not 0 <= d2 <= 127:
        raise MeasureError(f"codes out of range: D1 {d1}, D2 {d2}")
    if word <= 0:
        raise MeasureError(f"gain word {word} is not positive")
    return 32 * (d1 - 15.5) + 256 * (d2 / 2 - 31.75 - dither / 8) / word


def output_code(d1, d2, word, dither=0):
    """Output code: 32 D1 + 16 + floor(32 (4 D2 - 254 - k) / W), clamped to 0 to 1023."""
    if not 0 <= d1 <= 31 or not 0 <= d2 <= 127:
        raise MeasureError(f"codes out of range: D1 {d1}, D2 {d2}")
    if word <= 0:
        raise MeasureError(f"gain word {word} is not positive")
    code = 32 * d1 + 16 + (32 * (4 * d2 - 254 - dither)) // word
    return min(max(code, 0), CODES - 1)


def gain_word(levels, fine_codes):
    """W = sum of D2 at D1 = 15 minus sum of D2 at D1 = 16, over the calibration frames."""
    levels = list(levels)
    fine_codes = list(fine_codes)
    if len(levels) != len(fine_codes):
        raise MeasureError(f"{len(levels)} levels against {len(fine_codes)} fine codes")
    if sorted(levels) != sorted(CAL_LEVELS):
        raise MeasureError(f"calibration levels {levels} are not four of 15 and four of 16")
    for code in fine_codes:
        if not 0 <= code <= 127:
            raise MeasureError(f"fine code {code} out of range")
    low = sum(d2 for d1, d2 in zip(levels, fine_codes) if d1 == 15)
    high = sum(d2 for d1, d2 in zip(levels, fine_codes) if d1 == 16)
    return low - high


def reciprocal(word):
    """The controller's stored reciprocal, floor(2^18 / W)."""
    if not WORD_MIN <= word <= WORD_MAX:
        raise MeasureError(f"gain word {word} outside {WORD_MIN} to {WORD_MAX}")
    return (1 << 18) // word


def ideal_code(vin_diff):
    """Code of an ideal converter for a differential input in volts."""
    return min(max(math.floor(vin_diff / LSB_V + CODES / 2), 0), CODES - 1)


def centre_voltage(code):
    """Differential input at the centre of a code."""
    return (code + 0.5 - CODES / 2) * LSB_V


# FIGURES

def worst_error(measured, expected):
    """Largest absolute difference, in the units given."""
    measured = list(measured)
    expected = list(expected)
    if not measured or len(measured) != len(expected):
        raise MeasureError(f"{len(measured)} measured values against {len(expected)} expected")
    return max(abs(m - e) for m, e in zip(measured, expected))


def spread(values):
    """Largest minus smallest."""
    values = list(values)
    if not values:
        raise MeasureError("no values to spread")
    return max(values) - min(values)


def sine_fit(times, values, frequency):
    """Three-parameter least-squares sine fit at a known frequency.

    Returns (amplitude, phase, offset, residuals) for values = A cos(w t + phase) + offset.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 4:
        raise MeasureError(f"a sine fit needs at least 4 paired samples, got {times.size} and {values.size}")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("sample times don't resolve the tone")
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residuals = values - basis @ np.array([a, b, offset])
    return math.hypot(a, b), math.atan2(-b, a), float(offset), residuals


def worst_sine_residual(times, codes, frequency):
    """Worst absolute residual, in LSB, after a three-parameter fit."""
    *_, residuals = sine_fit(times, codes, frequency)
    return float(np.max(np.abs(residuals)))


def rms_sine_residual(times, codes, frequency):
    """RMS residual, in LSB, after a three-parameter fit."""
    *_, residuals = sine_fit(times, codes, frequency)
    return float(np.sqrt(np.mean(residuals ** 2)))


# SUPPLY RIPPLE

def read_trace(text):
    """Two columns, time and value, as ngspice's wrdata writes them."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"trace line {number} has {len(fields)} fields: {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise MeasureError(f"trace line {number} is not numeric: {line!r}") from None
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("a trace needs at least two points in rising time order")
    return np.array(times), np.array(values)


def ripple_shape(times, values, period, start, step=10e-12):
    """Square ripple averaged over its whole periods after start: (peak-to-peak, 10-90 % rise time).

    Periods count from time zero, where the bench's pulse source begins to rise. The plateaus are
    the middle halves of the high and low halves of the averaged period.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    first = math.ceil(start / period)
    periods = int(times[-1] // period) - first
    if start < times[0] or periods < 2:
        raise MeasureError(f"the trace holds {periods} whole ripple periods after {start:.4g} s, two are needed")
    phase = np.arange(0.0, period, step)
    folded = np.mean([np.interp((first + k) * period + phase, times, values) for k in range(periods)], axis=0)
    high = folded[(phase > 0.125 * period) & (phase < 0.375 * period)].mean()
    low = folded[(phase > 0.625 * period) & (phase < 0.875 * period)].mean()
    amplitude = high - low
    if amplitude <= 0:
        raise MeasureError("the averaged ripple does not rise at the start of its period")
    rising = folded[phase < 0.5 * period]
    above_low = np.nonzero(rising >= low + 0.1 * amplitude)[0]
    above_high = np.nonzero(rising >= low + 0.9 * amplitude)[0]
    if above_low.size == 0 or above_high.size == 0:
        raise MeasureError("the averaged ripple never reaches 90 % of its step")
    return float(amplitude), float((above_high[0] - above_low[0]) * step)


# VCD

_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def parse_vcd(text):
    """Changes of every one-bit signal in a VCD file: {name: [(time_s, value)]}."""
    timescale = None
    codes = {}
    changes = {}
    time = None
    lines = iter(text.splitlines())
    in_header = True
    for raw in lines:
        line = raw.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                body = line
                while "$end" not in body:
                    body += " " + next(lines).strip()
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", body)
                if not match:
                    raise MeasureError(f"unreadable timescale: {body!r}")
                timescale = int(match.group(1)) * _SCALE[match.group(2)]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[-1] != "$end" or fields[2] != "1":
                    raise MeasureError(f"unreadable variable: {line!r}")
                codes[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            elif line.startswith("$"):
                while "$end" not in line:
                    line = next(lines).strip()
            else:
                raise MeasureError(f"unexpected header line: {line!r}")
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise MeasureError(f"unreadable time: {line!r}")
            time = int(line[1:]) * timescale
        elif line in ("$dumpvars", "$end"):
            continue
        elif line[0] in "01xXzZ" and line[1:] in codes:
            value = line[0]
            changes[codes[line[1:]]].append((time if time is not None else 0.0, None if value in "xXzZ" else int(value)))
        else:
            raise MeasureError(f"unreadable change: {line!r}")
    if timescale is None or not codes:
        raise MeasureError("no timescale or no variables in the VCD")
    if in_header:
        raise MeasureError("the VCD ends inside its header")
    return changes


def value_at(changes, name, time):
    """Value of one signal at a time (the last change at or before it)."""
    if name not in changes:
        raise MeasureError(f"signal {name} is not in the VCD")
    value = None
    for when, level in changes[name]:
        if when > time:
            break
        value = level
    if value is None:
        raise MeasureError(f"signal {name} is unknown at {time:.4g} s")
    return value


def bus_at(changes, prefix, width, time):
    """Unsigned value of prefix0 .. prefix{width-1} at a time."""
    return sum(value_at(changes, f"{prefix}{bit}", time) << bit for bit in range(width))


def edges(changes, name, rising=True):
    """Times at which a signal rises (or falls)."""
    if name not in changes:
        raise MeasureError(f"signal {name} is not in the VCD")
    found = []
    previous = None
    for when, level in changes[name]:
        if previous is not None and level is not None and level != previous:
            if (level == 1) == rising:
                found.append(when)
        if level is not None:
            previous = level
    return found
