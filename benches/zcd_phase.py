#!/usr/bin/env python3
"""Zero-crossing detector's phase against input amplitude, started from its own balance point.

A signoff command bench (cell zcd). It can also be run by hand: `python3 benches/zcd_phase.py
--header H --netlist N --dir D --vdd 1.2`.
"""

import argparse
import math
import os
import subprocess
import sys

CASES = [(5e3, 0.1), (5e3, 0.5), (1e6, 0.1), (1e6, 0.5)]

# periods of a search trial and of the final run, at 5 kHz and at 1 MHz
TRIAL_PERIODS = {5e3: 4, 1e6: 40}
RUN_PERIODS = {5e3: 20, 1e6: 100}

# The search stops once the coupling node drifts by under 1e-6 of the amplitude a period.
SEARCH_TRIALS = 5
SEARCH_SETTLED = 1e-6

# the 10 kohm source and the two inverters that stand for the phase detector's inputs
SOURCE_AND_LOAD = """* source and phase-detector-like load
vsig src 0 sin(0 {amplitude} {frequency})
rsrc src in 10k
xload1 load1 out vdd 0 load_inverter
xload2 load2 out vdd 0 load_inverter
.subckt load_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
"""

DECK = """zcd {title}
.include {header}
.include {netlist}

xdut in out enable low vdd 0 zcd
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlow low 0 0
{couple}

""" + SOURCE_AND_LOAD + """
* The one-way sources carry a few pA, so every leak that the simulator adds sits far below them.
* reltol 1e-6 holds the edge to the same time in every period at slow, where 1e-5 let it wander
* by 0.2 deg at 5 kHz.
.options method=gear trtol=1 reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18 rshunt=1e20
.control
{analysis}
.endc
.end
"""


class BenchError(Exception):
    pass


# measurement

def read_columns(path, count):
    """Rows of a wrdata file as lists of `count` values (time, value pairs flattened to one time)."""
    rows = []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise BenchError(f"{path}: not a number in {line!r}") from None
        if len(values) != 2 * count:
            raise BenchError(f"{path}: expected {2 * count} columns, got {len(values)}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise BenchError(f"{path}: no waveform")
    return rows


def period_means(times, values, period, count):
    """Mean of a waveform over each whole period [k T, (k + 1) T), k < count, by trapezoids."""
    means = []
    for k in range(count):
        start, stop = k * period, (k + 1) * period
        if times[0] > start or times[-1] < stop:
            raise BenchError(f"waveform does not cover period {k}")
        area = 0.0
        for i in range(1, len(times)):
            left, right = max(times[i - 1], start), min(times[i], stop)
            if right <= left:
                continue
            span = times[i] - times[i - 1]
            at_left = values[i - 1] + (values[i] - values[i - 1]) * (left - times[i - 1]) / span
            at_right = values[i - 1] + (values[i] - values[i - 1]) * (right - times[i - 1]) / span
            area += 0.5 * (at_left + at_right) * (right - left)
        means.append(area / period)
    return means


def rising_edges(times, values, threshold):
    """Times at which a waveform rises through a threshold, by linear interpolation."""
    edges = []
    for i in range(1, len(times)):
        if values[i - 1] < threshold <= values[i]:
            fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return edges


def edge_phases(edges, frequency, periods):
    """Delay of the first rising edge in each period after the input's rising zero crossing at k T,
    in degrees (negative when the output leads); one per period, the first period skipped."""
    period = 1 / frequency
    phases = []
    for k in range(1, periods):
        # an edge that leads its crossing by up to half a period belongs to it
        near = [t for t in edges if (k - 0.5) * period <= t < (k + 0.5) * period]
        if len(near) != 1:
            raise BenchError(f"period {k}: {len(near)} rising output edges")
        phases.append((near[0] - k * period) * frequency * 360)
    return phases


def last_tenth(phases):
    """Mean phase over the run's last tenth, and its drift over that tenth (last minus first)."""
    size = max(2, len(phases) // 10)
    if len(phases) < size:
        raise BenchError("too few periods")
    tail = phases[-size:]
    return sum(tail) / size, tail[-1] - tail[0]


def balance(trials):
    """Coupling voltage where the drift is zero and the loop's time constant, by a straight line
    through the two trials closest to balance; trials are (start voltage, drift rate) pairs."""
    if len(trials) < 2:
        raise BenchError("the search needs two trials")
    best = sorted(trials, key=lambda trial: abs(trial[1]))[:2]
    (v1, s1), (v2, s2) = best
    if s1 == s2 or v1 == v2:
        raise BenchError("the search trials do not separate")
    slope = (s2 - s1) / (v2 - v1)
    if slope >= 0:
        raise BenchError("the coupling node drifts away from balance: the loop does not restore it")
    return v1 - s1 / slope, -1 / slope


def summary(results):
    """Row figures from the four cases' (phase, drift) results keyed by (frequency, amplitude)."""
    figures = {}
    for band, frequency in (("5k", 5e3), ("1m", 1e6)):
        small, large = results[(frequency, 0.1)], results[(frequency, 0.5)]
        figures[f"shift_{band}_deg"] = abs(small[0] - large[0])
        figures[f"drift_{band}_deg"] = max(abs(small[1]), abs(large[1]))
    return figures


# simulation

def simulate(settings, name, frequency, amplitude, couple, periods):
    """Runs one transient and returns its rows (time, v(out), v(couple))."""
    period = 1 / frequency
    data = os.path.join(settings.dir, f"{name}.data")
    analysis = "\n".join([
        f"tran {period / 2000:.6g} {periods * period:.6g} 0 {period / 400:.6g}",
        f"wrdata {data} v(out) v(xdut.couple)",
    ])
    deck = DECK.format(title=name, header=settings.header, netlist=settings.netlist,
                       vdd=settings.vdd, couple=couple, amplitude=amplitude,
                       frequency=frequency, analysis=analysis)
    run(settings, name, deck)
    return read_columns(data, 2)


def trip_point(settings):
    """The first inverter's trip point, with its input tied to its output."""
    name = "trip"
    analysis = "op\nlet trip = v(xdut.couple)\necho trip_v = $&trip"
    deck = DECK.format(title=name, header=settings.header, netlist=settings.netlist,
                       vdd=settings.vdd, couple="vtie xdut.couple xdut.out1 0", amplitude=0,
                       frequency=1e3, analysis=analysis)
    log = run(settings, name, deck)
    for line in log.splitlines():
        if line.startswith("trip_v = "):
            return float(line.split("=")[1])
    raise BenchError("trip point not printed")


def run(settings, name, deck):
    path = os.path.join(settings.dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            cwd=settings.dir)
    log = result.stdout + result.stderr
    with open(os.path.join(settings.dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    return log


def measure_case(settings, frequency, amplitude, trip):
    label = f"{'5k' if frequency < 1e5 else '1m'}_{round(amplitude * 1000)}mv"
    period = 1 / frequency
    periods = TRIAL_PERIODS[frequency]
    step = 0.06 * amplitude
    starts = [trip - step, trip + step]
    trials = []
    while len(trials) < SEARCH_TRIALS:
        start = starts.pop(0) if starts else balance(trials)[0]
        rows = simulate(settings, f"search_{label}_{len(trials)}", frequency, amplitude,
                        f".ic v(xdut.couple)={start:.9f}", periods)
        times = [row[0] for row in rows]
        means = period_means(times, [row[2] for row in rows], period, periods)
        trials.append((start, (means[-1] - means[1]) / ((periods - 2) * period)))
        if len(trials) >= 3 and abs(trials[-1][1]) * period < SEARCH_SETTLED * amplitude:
            break
    start, time_constant = balance(trials)

    periods = RUN_PERIODS[frequency]
    rows = simulate(settings, f"run_{label}", frequency, amplitude,
                    f".ic v(xdut.couple)={start:.9f}", periods)
    times = [row[0] for row in rows]
    phases = edge_phases(rising_edges(times, [row[1] for row in rows], settings.vdd / 2),
                         frequency, periods)
    phase, drift = last_tenth(phases)
    print(f"balance_{label}_mv = {(start - trip) * 1e3:.4f}")
    print(f"tau_{label}_ms = {time_constant * 1e3:.3f}")
    print(f"phase_{label}_deg = {phase:.4f}")
    print(f"drift_{label}_deg = {drift:.4f}")
    return phase, drift


def bench_settings(name):
    """The run's header, netlist, folder and supply, from the options or signoff's environment;
    None, with a message, when any is missing."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    settings = parser.parse_args()
    if not (settings.header and settings.netlist and settings.dir and settings.vdd):
        print(f"{name}: header, netlist, run folder and supply are all needed", file=sys.stderr)
        return None
    return settings


def main():
    settings = bench_settings("zcd_phase")
    if settings is None:
        return 2
    try:
        trip = trip_point(settings)
        print(f"trip_v = {trip:.6f}")
        results = {case: measure_case(settings, *case, trip) for case in CASES}
        for name, value in summary(results).items():
            print(f"{name} = {value:.4f}")
    except BenchError as error:
        print(f"zcd_phase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
