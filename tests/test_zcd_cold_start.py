"""Measurements of the cold-start bench on waveforms with known answers."""

import os
import re
import sys
import tempfile
import types
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import zcd_cold_start as bench  # noqa: E402
from zcd_phase import BenchError  # noqa: E402

VDD = 1.2
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def square(times, rises, width):
    """0 or VDD at each time: high for `width` after each rise, with 1 ns ramps."""
    values = []
    for t in times:
        level = 0.0
        for rise in rises:
            if rise - 0.5e-9 <= t < rise + 0.5e-9:
                level = max(level, VDD * (t - rise + 0.5e-9) / 1e-9)
            elif rise + 0.5e-9 <= t < rise + width:
                level = VDD
        values.append(level)
    return values


def write_record(path, times, *columns):
    """A wrdata file: a time, value pair for each vector on every line."""
    with open(path, "w") as handle:
        for row in zip(times, *columns):
            handle.write(" ".join(f"{row[0]:.12e} {value:.8e}" for value in row[1:]) + "\n")


class FirstRise(unittest.TestCase):
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]

    def test_interpolates_the_first_crossing(self):
        values = [0.0, 0.0, 0.4, 1.2, 0.0, 1.2]
        self.assertAlmostEqual(bench.first_rise(self.times, values, 0.6), 2.25)

    def test_falling_edge_is_not_a_rise(self):
        with self.assertRaisesRegex(BenchError, "already high"):
            bench.first_rise(self.times, [1.2, 1.2, 0.0, 0.0, 0.0, 0.0], 0.6)

    def test_no_rise(self):
        with self.assertRaisesRegex(BenchError, "never rises"):
            bench.first_rise(self.times, [0.0, 0.5, 0.0, 0.5, 0.0, 0.5], 0.6)


class ValidPhase(unittest.TestCase):
    record = (2.5 * PERIOD, 6.0 * PERIOD)

    def test_lagging_edge(self):
        edges = [3.01e-6, 4.01e-6, 5.01e-6]
        phase = bench.valid_phase(edges, 4.75e-6, FREQUENCY, self.record)
        self.assertAlmostEqual(phase, 3.6, places=6)

    def test_leading_edge_is_negative(self):
        edges = [2.98e-6, 3.98e-6, 4.98e-6]
        phase = bench.valid_phase(edges, 4.75e-6, FREQUENCY, self.record)
        self.assertAlmostEqual(phase, -7.2, places=6)

    def test_period_follows_code_valid(self):
        edges = [3.01e-6, 4.02e-6, 5.03e-6]
        self.assertAlmostEqual(bench.valid_phase(edges, 4.75e-6, FREQUENCY, self.record), 7.2,
                               places=6)
        self.assertAlmostEqual(bench.valid_phase(edges, 5.2e-6, FREQUENCY, self.record), 10.8,
                               places=6)

    def test_scales_with_frequency(self):
        edges = [3.01e-3, 4.01e-3, 5.01e-3]
        phase = bench.valid_phase(edges, 4.75e-3, 1e3, (2.5e-3, 6e-3))
        self.assertAlmostEqual(phase, 3.6, places=6)

    def test_missing_edge(self):
        with self.assertRaisesRegex(BenchError, "0 rising"):
            bench.valid_phase([3.01e-6, 5.01e-6], 4.75e-6, FREQUENCY, self.record)

    def test_extra_edge(self):
        with self.assertRaisesRegex(BenchError, "2 rising"):
            bench.valid_phase([4.01e-6, 4.3e-6], 4.75e-6, FREQUENCY, self.record)

    def test_record_must_cover_the_window(self):
        with self.assertRaisesRegex(BenchError, "does not cover"):
            bench.valid_phase([4.01e-6], 4.75e-6, FREQUENCY, (3.6e-6, 6e-6))
        with self.assertRaisesRegex(BenchError, "does not cover"):
            bench.valid_phase([4.01e-6], 4.75e-6, FREQUENCY, (3e-6, 4.4e-6))


class PhaseError(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(bench.phase_error(10.0, 7.5), 2.5)
        self.assertAlmostEqual(bench.phase_error(7.5, 10.0), 2.5)
        self.assertAlmostEqual(bench.phase_error(-3.0, 2.0), 5.0)

    def test_across_180(self):
        self.assertAlmostEqual(bench.phase_error(179.0, -179.0), 2.0)
        self.assertAlmostEqual(bench.phase_error(-179.0, 179.0), 2.0)


class ReadFigures(unittest.TestCase):
    def test_reads_named_values(self):
        log = "Note: something\npower_on_s = 3.10175E-06\nend_s = 0.00215\nother = 4\n"
        self.assertEqual(bench.read_figures(log, ["power_on_s", "end_s"]),
                         {"power_on_s": 3.10175e-06, "end_s": 0.00215})

    def test_missing_value(self):
        with self.assertRaisesRegex(BenchError, "not printed: end_s"):
            bench.read_figures("power_on_s = 1e-6\n", ["power_on_s", "end_s"])

    def test_garbled_value(self):
        with self.assertRaisesRegex(BenchError, "not a number"):
            bench.read_figures("power_on_s = 1e-6x\nend_s = 2\n", ["power_on_s", "end_s"])
        with self.assertRaisesRegex(BenchError, "not a number"):
            bench.read_figures("power_on_s =\nend_s = 2\n", ["power_on_s", "end_s"])


class LogicNets(unittest.TestCase):
    def test_settle_bits(self):
        nets = bench.logic_nets(50)
        bits = [nets[f"settle_us{bit}"] for bit in range(8)]
        self.assertEqual(bits, ["low", "vdd", "low", "low", "vdd", "vdd", "low", "low"])
        self.assertTrue(all(net == "low" for name, net in bench.logic_nets(0).items()
                            if name.startswith("settle_us")))

    def test_settle_out_of_range(self):
        for value in (-1, 256):
            with self.assertRaises(BenchError):
                bench.logic_nets(value)

    def test_deck_wires_the_cosim_vector(self):
        with tempfile.TemporaryDirectory() as folder:
            settings = types.SimpleNamespace(header="h.spice", netlist="n.spice", dir=folder, vdd=VDD)
            with open(bench.cold_start_deck(settings, "deck", FREQUENCY)) as handle:
                deck = handle.read()
        bridge = re.search(r"^Ain \[(.*?)\]\n\+ \[(.*?)\] to_logic", deck, re.M)
        analog, digital = bridge.group(1).split(), bridge.group(2).split()
        self.assertEqual(dict(zip(digital, analog))["d_settle_us1"], "vdd")
        self.assertEqual(dict(zip(digital, analog))["d_settle_us0"], "low")
        self.assertEqual(dict(zip(digital, analog))["d_clock"], "clock")
        cosim = re.search(r"^Artl \[\n\+ (.*?)\n", deck, re.M).group(1).split()
        self.assertEqual(len(cosim), 31)
        self.assertEqual(cosim[0], "d_sample9")
        self.assertEqual(cosim[-3:], ["d_enable", "d_reset_n", "d_clock"])
        self.assertEqual(cosim[10:13], ["d_gate", "d_ready", "d_wrap"])
        self.assertEqual(sorted(cosim), sorted(digital))


class MeasureColdStart(unittest.TestCase):
    """A whole run's record: code_valid rises 0.75 periods into period 2050, the detector's edge
    8 ns after that period's zero crossing."""

    log = ("power_on_s = 3.1e-06\nsettle_start_s = 3.1e-06\nsettle_end_s = 5.31e-05\n"
           "end_s = 2.05075e-03\n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.settings = types.SimpleNamespace(dir=self.folder.name, vdd=VDD)
        self.path = os.path.join(self.folder.name, "run.data")
        start = 2048.75e-6
        self.times = [start + i * 0.5e-9 for i in range(5001)]
        self.out = square(self.times, [2049.008e-6, 2050.008e-6], 0.5e-6)
        self.valid = square(self.times, [2050.75e-6], 1e-6)
        self.couple = [0.6] * len(self.times)

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, log=None):
        return bench.measure_cold_start(self.settings, "run", FREQUENCY, log or self.log)

    def test_known_answer(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        valid, phase, settle = self.measure()
        self.assertAlmostEqual(valid, 2050.75e-6 - bench.ENABLE_AT - bench.EDGE / 2, delta=1e-12)
        self.assertAlmostEqual(phase, 2.88, places=4)
        self.assertAlmostEqual(settle, 50.0, places=6)

    def test_swapped_columns(self):
        write_record(self.path, self.times, self.valid, self.out, self.couple)
        with self.assertRaises(BenchError):
            self.measure()

    def test_code_valid_never_rises(self):
        write_record(self.path, self.times, self.out, [0.0] * len(self.times), self.couple)
        with self.assertRaisesRegex(BenchError, "code_valid never rises"):
            self.measure()

    def test_missing_record(self):
        with self.assertRaisesRegex(BenchError, "cannot read"):
            self.measure()

    def test_garbled_record(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        with open(self.path, "a") as handle:
            handle.write("2.0508e-03 nan? 2.0508e-03 0 2.0508e-03 0.6\n")
        with self.assertRaisesRegex(BenchError, "not a number"):
            self.measure()

    def test_short_record_line(self):
        write_record(self.path, self.times, self.out, self.valid)
        with self.assertRaisesRegex(BenchError, "expected 6 columns"):
            self.measure()

    def test_logic_lost_step(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        with self.assertRaisesRegex(BenchError, "lost step"):
            self.measure(self.log + "Error: time reversal (4.1e-06->4.08e-06) in Icarus Shim VPI!\n")

    def test_no_fast_settle(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        log = self.log.replace("settle_start_s = 3.1e-06", "settle_start_s = 1.00215")
        with self.assertRaisesRegex(BenchError, "never raised"):
            self.measure(log)

    def test_fast_settle_to_the_end(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        log = self.log.replace("settle_end_s = 5.31e-05", "settle_end_s = 2.05075e-03")
        with self.assertRaisesRegex(BenchError, "still high"):
            self.measure(log)

    def test_missing_event(self):
        write_record(self.path, self.times, self.out, self.valid, self.couple)
        with self.assertRaisesRegex(BenchError, "not printed"):
            self.measure(self.log.replace("end_s = 2.05075e-03\n", ""))


class CheckCosim(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        os.mkdir(os.path.join(self.folder.name, "rtl"))
        for name in bench.COSIM_SOURCES:
            self.touch(os.path.join("rtl", name), 100)
        self.saved = bench.ROOT, bench.COSIM
        bench.ROOT = self.folder.name
        bench.COSIM = os.path.join(self.folder.name, "huaro_cosim.vvp")

    def tearDown(self):
        bench.ROOT, bench.COSIM = self.saved
        self.folder.cleanup()

    def touch(self, name, when):
        path = os.path.join(self.folder.name, name)
        open(path, "w").close()
        os.utime(path, (when, when))

    def test_current_build(self):
        self.touch("huaro_cosim.vvp", 200)
        bench.check_cosim()

    def test_missing_build(self):
        with self.assertRaisesRegex(BenchError, "missing"):
            bench.check_cosim()

    def test_stale_build(self):
        self.touch("huaro_cosim.vvp", 200)
        self.touch(os.path.join("rtl", "huaro_sequencer.sv"), 300)
        with self.assertRaisesRegex(BenchError, "older than huaro_sequencer.sv"):
            bench.check_cosim()


if __name__ == "__main__":
    unittest.main()
