#!/usr/bin/env python3
"""Detector phase at the first code_valid after a cold start, against the settled phase.

A signoff command bench (cell zcd). It can also be run by hand: `python3 benches/zcd_cold_start.py
--header H --netlist N --dir D --vdd 1.2`.
"""

import math
import os
import signal
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from zcd_phase import SOURCE_AND_LOAD, BenchError, bench_settings, measure_case, read_columns, rising_edges, trip_point  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM = os.path.join(ROOT, "build", "rtl", "huaro_cosim.vvp")
COSIM_SOURCES = ["huaro_cosim.sv", "huaro_logic.sv", "huaro_readout.sv", "huaro_sequencer.sv"]

AMPLITUDE = 0.5
BANDS = [("5k", 5e3), ("1m", 1e6)]

# sequencer inputs and tester timing
SETTLE_US = 50
RAMP_START = 0.5e-6
RAMP_END = 1.5e-6
RESET_AT = 2e-6
ENABLE_AT = 3e-6
EDGE = 1e-9

# Each run stops as code_valid rises. One that has not seen it this long after enable fails.
VALID_LIMIT = 5e-3

# the logic's inputs in the order of huaro_cosim's input vector, bit 0 first
LOGIC_INPUTS = (["clock", "reset_n", "enable", "test_mode", "digital_carry", "resettle"]
                + [f"log2_gates{bit}" for bit in range(4)] + [f"settle_us{bit}" for bit in range(8)]
                + ["wrap", "ready", "gate"] + [f"sample{bit}" for bit in range(10)])
DRIVEN = {"clock", "reset_n", "enable", "wrap", "ready", "gate"}

# read-out strobes as fractions of the input period
GATE_START, GATE_STOP = 0.1, 0.4
WRAP_START, WRAP_STOP = 0.3, 0.8
READY_START, READY_STOP = 0.75, 0.9

# input periods written out before the end of a run
TAIL_PERIODS = 2

# The clock is seen only at time points, so every half period needs one.
CLOCK_FREQUENCY = 20e6
CLOCK_STEP = 20e-9

# ngspice's reports of a co-simulation that has lost step with the analog time
DESYNC = ["time reversal", "XSPICE time is behind vtime", "simulated event is in the past"]

DECK = """zcd {title}
.include {header}
.include {netlist}

xdut in out power_on fast_settle vdd 0 zcd

* supply, reset and enable
vdd vdd 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
vreset reset_n 0 pwl(0 0 {reset_at} 0 {reset_end} {vdd})
venable enable 0 pwl(0 0 {enable_at} 0 {enable_end} {vdd})
vlow low 0 0

""" + SOURCE_AND_LOAD + """
* read-out strobes, one read per input period
vgate gate 0 pulse(0 {vdd} {gate_at} {edge} {edge} {gate_width} {period})
vwrap wrap 0 pulse(0 {vdd} {wrap_at} {edge} {edge} {wrap_width} {period})
vready ready 0 pulse(0 {vdd} {ready_at} {edge} {edge} {ready_width} {period})

* logic, the product's build
* The system clock is a sine, which sets no breakpoints. A pulse costs several short steps at every
* corner, over milliseconds of 20 MHz clock. A clock made on the digital side is no better: its
* edges reach the logic ahead of the analog time, and the Icarus bridge cannot undo them when an
* analog step is rejected.
vclock clock 0 sin({clock_mid} {clock_mid} {clock_frequency})
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{cosim}"]
.model to_logic adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p
Ain [{analog_inputs}]
+ [{digital_inputs}] to_logic
Artl [
+ {cosim_inputs}
+ ] [
+ q_code25 q_code24 q_code23 q_code22 q_code21 q_code20 q_code19 q_code18
+ q_code17 q_code16 q_code15 q_code14 q_code13 q_code12 q_code11 q_code10
+ q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2
+ q_code1 q_code0 q_code_high q_overflow q_code_valid q_ring_reset q_fast_settle q_power_on
+ ] logic_rtl
Aout [q_power_on q_fast_settle q_code_valid] [power_on fast_settle code_valid] from_logic

* The one-way sources carry a few pA, so every leak that the simulator adds sits far below them.
.options method=gear trtol=1 reltol=1e-5 abstol=1e-16 vntol=1e-9 gmin=1e-18 rshunt=1e20
.control
save v(out) v(code_valid) v(fast_settle) v(power_on) v(xdut.couple)
stop when v(code_valid) > {half}
tran {step} {stop} 0 {max_step} uic

* logic events, to the step
let power_on_s = vecmin(time + 1 * (v(power_on) lt {half}))
let settle_start_s = vecmin(time + 1 * (v(fast_settle) lt {half}))
let settle_end_s = vecmax(time * (v(fast_settle) gt {half}))
let end_s = time[length(time) - 1]
echo power_on_s = $&power_on_s
echo settle_start_s = $&settle_start_s
echo settle_end_s = $&settle_end_s
echo end_s = $&end_s

* last input periods
let keep = time ge (end_s - {tail})
let first = length(time) - mean(keep) * length(time)
let last = length(time) - 1
setplot new
let tail_time = tran1.time[tran1.first, tran1.last]
let tail_out = tran1.v(out)[tran1.first, tran1.last]
let tail_valid = tran1.v(code_valid)[tran1.first, tran1.last]
let tail_couple = tran1.v(xdut.couple)[tran1.first, tran1.last]
setscale tail_time
wrdata {data} tail_out tail_valid tail_couple
.endc
.end
"""


# measurement

def read_figures(log, names):
    """Values that a run echoed as "name = number", one per name."""
    values = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{name.strip()}: not a number in {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return values


def first_rise(times, values, threshold):
    """Time at which a waveform that starts low first rises through a threshold."""
    if values[0] >= threshold:
        raise BenchError("already high at the start of the record")
    edges = rising_edges(times, values, threshold)
    if not edges:
        raise BenchError("never rises")
    return edges[0]


def valid_phase(edges, valid_time, frequency, record):
    """Delay in degrees of the output edge that belongs to the input's rising zero crossing at k T,
    where the period [k T, (k + 1) T) holds valid_time; negative when the output leads. The edge
    must be alone in [(k - 0.5) T, (k + 0.5) T), and record (start, stop) must cover that window."""
    period = 1 / frequency
    k = math.floor(valid_time * frequency)
    start, stop = (k - 0.5) * period, (k + 0.5) * period
    if record[0] > start or record[1] < stop:
        raise BenchError(f"the record {record[0]:.9g} to {record[1]:.9g} s does not cover "
                         f"period {k}'s window {start:.9g} to {stop:.9g} s")
    near = [t for t in edges if start <= t < stop]
    if len(near) != 1:
        raise BenchError(f"period {k}: {len(near)} rising output edges")
    return (near[0] - k * period) * frequency * 360


def phase_error(phase, reference):
    """Distance between two phases in degrees, the shorter way round."""
    return abs((phase - reference + 180) % 360 - 180)


# simulation

def logic_nets(settle_us):
    """Analog net behind each logic input: the tester's sources, settle_us tied to vdd or 0 bit by
    bit, everything else at 0."""
    if not 0 <= settle_us <= 255:
        raise BenchError(f"settle_us {settle_us} does not fit in 8 bits")
    nets = {}
    for name in LOGIC_INPUTS:
        if name in DRIVEN:
            nets[name] = name
        elif name.startswith("settle_us"):
            nets[name] = "vdd" if settle_us >> int(name[len("settle_us"):]) & 1 else "low"
        else:
            nets[name] = "low"
    return nets


def check_cosim():
    """The co-simulated logic must be built from the current RTL."""
    if not os.path.exists(COSIM):
        raise BenchError(f"{COSIM} is missing: run make rtl")
    built = os.path.getmtime(COSIM)
    stale = [name for name in COSIM_SOURCES
             if os.path.getmtime(os.path.join(ROOT, "rtl", name)) > built]
    if stale:
        raise BenchError(f"{COSIM} is older than {', '.join(stale)}: run make rtl")


def cold_start_deck(settings, name, frequency):
    period = 1 / frequency
    half = settings.vdd / 2
    nets = logic_nets(SETTLE_US)
    deck = DECK.format(
        title=name, header=settings.header, netlist=settings.netlist, vdd=settings.vdd,
        half=half, clock_mid=half, clock_frequency=f"{CLOCK_FREQUENCY:.6g}",
        amplitude=AMPLITUDE, frequency=frequency, period=f"{period:.9g}",
        ramp_start=RAMP_START, ramp_end=RAMP_END, reset_at=RESET_AT, reset_end=RESET_AT + EDGE,
        enable_at=ENABLE_AT, enable_end=ENABLE_AT + EDGE, edge=EDGE,
        gate_at=f"{GATE_START * period:.9g}", gate_width=f"{(GATE_STOP - GATE_START) * period:.9g}",
        wrap_at=f"{WRAP_START * period:.9g}", wrap_width=f"{(WRAP_STOP - WRAP_START) * period:.9g}",
        ready_at=f"{READY_START * period:.9g}",
        ready_width=f"{(READY_STOP - READY_START) * period:.9g}",
        cosim=COSIM, analog_inputs=" ".join(nets.values()),
        digital_inputs=" ".join(f"d_{name}" for name in nets),
        cosim_inputs=" ".join(f"d_{name}" for name in reversed(LOGIC_INPUTS)),
        step=f"{period / 2000:.6g}", stop=f"{ENABLE_AT + VALID_LIMIT:.6g}",
        max_step=f"{min(period / 400, CLOCK_STEP):.6g}", tail=f"{TAIL_PERIODS * period:.6g}",
        data=os.path.join(settings.dir, f"{name}.data"))
    path = os.path.join(settings.dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def start_cold_start(settings, band, frequency):
    """Starts one cold start in the background; wait_cold_start collects it."""
    name = f"coldstart_{band}"
    path = cold_start_deck(settings, name, frequency)
    log = open(os.path.join(settings.dir, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT,
                               cwd=settings.dir)
    log.close()
    return name, frequency, process


def wait_cold_start(settings, job):
    name, frequency, process = job
    process.wait()
    with open(os.path.join(settings.dir, f"{name}.log")) as handle:
        log = handle.read()
    if process.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return measure_cold_start(settings, name, frequency, log)


def measure_cold_start(settings, name, frequency, log):
    """Enable to code_valid in seconds, the detector's phase in that input period, and the length
    of fast_settle in microseconds."""
    for message in DESYNC:
        if message in log:
            raise BenchError(f"{name}: the logic lost step with the analog time ({message}), "
                             f"see {name}.log")
    events = read_figures(log, ["power_on_s", "settle_start_s", "settle_end_s", "end_s"])
    if events["power_on_s"] >= 1 or events["settle_start_s"] >= 1:
        raise BenchError(f"{name}: the logic never raised power_on or fast_settle")
    if events["settle_end_s"] >= events["end_s"]:
        raise BenchError(f"{name}: fast_settle still high when the run ended")

    rows = read_columns(os.path.join(settings.dir, f"{name}.data"), 3)
    times = [row[0] for row in rows]
    try:
        valid = first_rise(times, [row[2] for row in rows], settings.vdd / 2)
    except BenchError as error:
        raise BenchError(f"{name}: code_valid {error} in the last {TAIL_PERIODS} periods "
                         f"(run limit {VALID_LIMIT * 1e3:g} ms after enable)") from None
    edges = rising_edges(times, [row[1] for row in rows], settings.vdd / 2)
    phase = valid_phase(edges, valid, frequency, (times[0], times[-1]))
    settle = (events["settle_end_s"] - events["settle_start_s"]) * 1e6
    return valid - (ENABLE_AT + EDGE / 2), phase, settle


def main():
    settings = bench_settings("zcd_cold_start")
    if settings is None:
        return 2

    # A time-out's SIGTERM must still stop the runs in the background.
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))

    # The 1 MHz cold start is the long run, so it goes first and alongside the others.
    jobs = []
    try:
        check_cosim()
        jobs.append(start_cold_start(settings, *BANDS[1]))
        trip = trip_point(settings)
        print(f"trip_v = {trip:.6f}")
        settled = {band: measure_case(settings, frequency, AMPLITUDE, trip)[0]
                   for band, frequency in BANDS}
        jobs.append(start_cold_start(settings, *BANDS[0]))
        results = {job[0]: wait_cold_start(settings, job) for job in reversed(jobs)}
        jobs = []
        for band, _ in BANDS:
            valid, phase, settle = results[f"coldstart_{band}"]
            print(f"fast_settle_{band}_us = {settle:.3f}")
            print(f"coldstart_{band}_deg = {phase:.4f}")
            print(f"coldstart_{band}_error_deg = {phase_error(phase, settled[band]):.4f}")
            print(f"valid_{band}_ms = {valid * 1e3:.4f}")
    except BenchError as error:
        print(f"zcd_cold_start: {error}", file=sys.stderr)
        return 1
    finally:
        for job in jobs:
            if job[2].poll() is None:
                job[2].kill()
                job[2].wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
