#!/usr/bin/env python3
"""Row figures from the raw readings that a bench deck prints.

Run as a signoff post step: `python3 benches/figures.py BENCH` reads $SIGNOFF_DIR/run.log and prints
the bench's figures as `name = number`. A missing or unreadable reading is an error (exit 1).
"""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class ReadingError(Exception):
    pass


def parse_log(text):
    """Every `name = value` line, last value kept; values that are not numbers are kept as text."""
    readings = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            readings[match.group(1).lower()] = match.group(2)
    return readings


def number(readings, name):
    if name not in readings:
        raise ReadingError(f"reading {name} is missing")
    try:
        value = float(readings[name])
    except ValueError:
        raise ReadingError(f"reading {name} is not a number: {readings[name]!r}") from None
    if not math.isfinite(value):
        raise ReadingError(f"reading {name} is not finite: {readings[name]!r}")
    return value


def numbers(readings, prefix):
    """Readings prefix0, prefix1, ... in order; at least one must be there."""
    values = []
    while f"{prefix}{len(values)}" in readings:
        values.append(number(readings, f"{prefix}{len(values)}"))
    if not values:
        raise ReadingError(f"no readings {prefix}0, {prefix}1, ...")
    return values


def positive(value, name):
    if value <= 0:
        raise ReadingError(f"{name} must be positive, got {value}")
    return value


# bench figures

def convert(readings):
    """Reading against the applied phase, gain from the test-mode window, no offset correction."""
    window = positive(number(readings, "window_s"), "window_s")
    frequency = positive(number(readings, "frequency_hz"), "frequency_hz")
    applied = number(readings, "applied_deg")
    gain = positive(number(readings, "test_code"), "test_code") / window
    phase = number(readings, "gate_code") / gain * frequency * 360
    return {"phase_deg": phase, "error_deg": abs(phase - applied)}


def phase(readings):
    """Straight-line fit of code against phase; the worst residual, and the test-mode gain against the fit."""
    applied = numbers(readings, "applied_deg")
    codes = numbers(readings, "gate_code")
    if len(applied) != len(codes) or len(codes) < 3:
        raise ReadingError("phase needs at least three gates, each with its applied phase")
    window = positive(number(readings, "window_s"), "window_s")
    frequency = positive(number(readings, "frequency_hz"), "frequency_hz")
    test_code = positive(number(readings, "test_code"), "test_code")

    mean_phase = sum(applied) / len(applied)
    mean_code = sum(codes) / len(codes)
    spread = sum((p - mean_phase) ** 2 for p in applied)
    if spread == 0:
        raise ReadingError("the applied phases are all equal")
    slope = sum((p - mean_phase) * (c - mean_code) for p, c in zip(applied, codes)) / spread
    slope = positive(slope, "code slope against phase")
    offset = mean_code - slope * mean_phase
    error = max(abs(c - (slope * p + offset)) / slope for p, c in zip(applied, codes))

    normal_gain = slope * 360 * frequency
    test_gain = test_code / window
    return {
        "error_deg": error,
        "gain_error_pct": abs(test_gain / normal_gain - 1) * 100,
        "lsb_ps": window / test_code * 1e12,
        "offset_deg": offset / slope,
    }


def duty(readings):
    """Spread of the codes over the duty cases."""
    codes = numbers(readings, "gate_code")
    if len(codes) < 2:
        raise ReadingError("duty needs at least two cases")
    return {"shift_lsb": max(codes) - min(codes)}


def carry(readings):
    """Sum of the short gates against the one long gate."""
    short = numbers(readings, "short_code")
    long_code = number(readings, "long_code")
    return {"error_lsb": abs(sum(short) - long_code)}


def power_cycle(readings):
    vdd = positive(number(readings, "vdd_v"), "vdd_v")
    active = number(readings, "active_current_a")
    down = number(readings, "powerdown_current_a")
    enable = number(readings, "enable_s")
    valid = number(readings, "valid_s")
    if valid <= enable:
        raise ReadingError("code_valid rose before enable")
    return {
        "active_uw": active * vdd * 1e6,
        "powerdown_ua": down * 1e6,
        "valid_us": (valid - enable) * 1e6,
    }


BENCHES = {"convert": convert, "phase": phase, "duty": duty, "carry": carry, "hold": carry,
           "gate_error": carry, "power_cycle": power_cycle}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as log:
            readings = parse_log(log.read())
        figures = BENCHES[argv[1]](readings)
    except (OSError, ReadingError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
