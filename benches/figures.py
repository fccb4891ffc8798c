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
    test_code = positive(number(readings, "test_code"), "test_code")
    gain = test_code / window
    phase = number(readings, "gate_code") / gain * frequency * 360
    return {"phase_deg": phase, "error_deg": abs(phase - applied), "lsb_ps": window / test_code * 1e12}


def describe(readings):
    """The convert bench's reading in words, for the main job."""
    figures = convert(readings)
    code = number(readings, "gate_code")
    return (f"The converter read code {code:.0f} for {number(readings, 'applied_deg'):g} deg at "
            f"{number(readings, 'frequency_hz') / 1e6:g} MHz. One LSB is {figures['lsb_ps']:.1f} ps "
            f"(from the test-mode window), so the code reads {figures['phase_deg']:.3f} deg, "
            f"{figures['phase_deg'] - number(readings, 'applied_deg'):+.3f} deg from the applied phase.")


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


def gate_error(readings):
    """Error per extra gate: the short gates' sum against the long gate, over the extra gate events.

    The ring carries its residue, so the short codes telescope and quantization enters the sum once.
    """
    short = numbers(readings, "short_code")
    if len(short) < 2:
        raise ReadingError("gate_error needs at least two short gates")
    long_code = positive(number(readings, "long_code"), "long_code")
    difference = sum(short) - long_code
    return {"error_lsb": abs(difference) / (len(short) - 1), "difference_lsb": difference}


BLOCKS = ("detectors", "bias", "phase", "ring", "prescaler", "clock", "samplers")


def power_cycle(readings):
    """Active power and power-down current by block, the logic's estimate added; enable to valid."""
    vdd = positive(number(readings, "vdd_v"), "vdd_v")
    figures = {}
    active = down = 0.0
    for block in BLOCKS:
        block_active = number(readings, f"active_{block}") * vdd * 1e6
        block_down = number(readings, f"down_{block}") * 1e6
        figures[f"active_{block}_uw"] = block_active
        figures[f"powerdown_{block}_ua"] = block_down
        active += block_active
        down += block_down
    logic_active = number(readings, "logic_active_uw")
    logic_leakage = number(readings, "logic_leakage_ua")
    if logic_active < 0 or logic_leakage < 0:
        raise ReadingError("the logic's estimate must not be negative")
    enable = number(readings, "enable_s")
    valid = number(readings, "valid_s")
    if valid <= enable:
        raise ReadingError("code_valid rose before enable")
    figures.update({
        "active_logic_uw": logic_active,
        "active_uw": active + logic_active,
        "powerdown_ua": down + logic_leakage,
        "valid_us": (valid - enable) * 1e6,
    })
    return figures


ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$")
INSTANCE = re.compile(r"^\s*\d+\s*:\s*n\.", re.IGNORECASE)
LOAD_TIME = re.compile(r"^\s*Transient load time\s*=\s*(\S+)\s*$")


def cost(text):
    """Newton iterations per ns of running ring, from the iteration counts at the gates' window edges.

    The deck prints four counts between its start and end marks (each gate's window opens and
    closes), then ngspice's totals. PSP instances are the OSDI lines (n.) of ngspice's expansion.
    """
    lines = text.splitlines()
    try:
        start = lines.index("cost_window_start")
        end = lines.index("cost_window_end")
    except ValueError:
        raise ReadingError("the cost marks are missing") from None
    marks = [int(m.group(1)) for m in map(ITERATIONS.match, lines[start:end]) if m]
    if len(marks) != 4:
        raise ReadingError(f"expected 4 iteration counts between the marks, got {len(marks)}")
    totals = [int(m.group(1)) for m in map(ITERATIONS.match, lines[end:]) if m]
    loads = [float(m.group(1)) for m in map(LOAD_TIME.match, lines[end:]) if m]
    if not totals or not loads:
        raise ReadingError("ngspice's totals are missing after the end mark")
    instances = sum(1 for line in lines[:start] if INSTANCE.match(line))
    if instances == 0:
        raise ReadingError("no PSP instances in the expanded netlist")
    window = (marks[1] - marks[0]) + (marks[3] - marks[2])
    if window <= 0 or totals[-1] < marks[3]:
        raise ReadingError("the iteration counts do not grow")
    readings = parse_log(text)
    ring_ns = positive(number(readings, "ring_ns"), "ring_ns")
    per_ns = window / ring_ns
    return {
        "iterations_per_ns": per_ns,
        "psp_instances": instances,
        "cost": per_ns * instances,
        "load_ms_per_iteration": loads[-1] / totals[-1] * 1e3,
        "iterations": totals[-1],
    }


BENCHES = {"convert": convert, "phase": phase, "duty": duty, "carry": carry, "hold": carry,
           "gate_error": gate_error, "power_cycle": power_cycle}
WHOLE_LOG = {"cost": cost}


def main(argv):
    if len(argv) == 3 and argv[1] == "describe":
        try:
            with open(argv[2]) as log:
                print(describe(parse_log(log.read())))
        except (OSError, ReadingError) as error:
            print(f"figures.py describe: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in {**BENCHES, **WHOLE_LOG}:
        print(f"usage: figures.py {{{','.join({**BENCHES, **WHOLE_LOG})}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as log:
            text = log.read()
        if argv[1] in WHOLE_LOG:
            figures = WHOLE_LOG[argv[1]](text)
        else:
            figures = BENCHES[argv[1]](parse_log(text))
    except (OSError, ReadingError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
