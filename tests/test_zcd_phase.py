import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import zcd_phase  # noqa: E402
from zcd_phase import BenchError  # noqa: E402


def sampled(function, stop, count):
    times = [stop * i / count for i in range(count + 1)]
    return times, [function(t) for t in times]


class PeriodMeans(unittest.TestCase):
    def test_offset_sine(self):
        times, values = sampled(lambda t: 0.6 + 0.25 * math.sin(2 * math.pi * 1e3 * t), 3e-3, 3000)
        means = zcd_phase.period_means(times, values, 1e-3, 3)
        for mean in means:
            self.assertAlmostEqual(mean, 0.6, places=6)

    def test_ramp_moves_each_period(self):
        times, values = sampled(lambda t: 1e3 * t, 2e-3, 200)
        means = zcd_phase.period_means(times, values, 1e-3, 2)
        self.assertAlmostEqual(means[0], 0.5, places=9)
        self.assertAlmostEqual(means[1], 1.5, places=9)

    def test_short_waveform_fails(self):
        times, values = sampled(lambda t: 0.0, 1.5e-3, 15)
        with self.assertRaises(BenchError):
            zcd_phase.period_means(times, values, 1e-3, 2)


class Edges(unittest.TestCase):
    def test_rising_edges_only(self):
        times, values = sampled(lambda t: math.sin(2 * math.pi * 1e3 * t), 2e-3, 20000)
        edges = zcd_phase.rising_edges(times, values, 0.5)
        # sin rises through 0.5 at 1/12 of a period
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 1e-3 / 12, delta=1e-8)
        self.assertAlmostEqual(edges[1], 1e-3 + 1e-3 / 12, delta=1e-8)

    def test_late_and_early_edges(self):
        period = 1e-6
        late = [k * period + period / 36 for k in range(1, 5)]
        early = [k * period - period / 72 for k in range(1, 5)]
        self.assertEqual([round(p, 6) for p in zcd_phase.edge_phases(late, 1e6, 5)], [10.0] * 4)
        self.assertEqual([round(p, 6) for p in zcd_phase.edge_phases(early, 1e6, 5)], [-5.0] * 4)

    def test_extra_edge_fails(self):
        edges = [1e-6, 1.2e-6, 2e-6]
        with self.assertRaises(BenchError):
            zcd_phase.edge_phases(edges, 1e6, 3)

    def test_missing_edge_fails(self):
        with self.assertRaises(BenchError):
            zcd_phase.edge_phases([1e-6], 1e6, 3)


class Settling(unittest.TestCase):
    def test_last_tenth_mean_and_drift(self):
        phases = [0.0] * 18 + [1.0, 1.5]
        self.assertEqual(zcd_phase.last_tenth(phases), (1.25, 0.5))
        self.assertEqual(zcd_phase.last_tenth([0.0] * 18 + [1.5, 1.0]), (1.25, -0.5))

    def test_balance_and_time_constant(self):
        # drift = -(v - 0.61) / 3 ms
        trials = [(v, -(v - 0.61) / 3e-3) for v in (0.60, 0.62, 0.6101)]
        root, time_constant = zcd_phase.balance(trials)
        self.assertAlmostEqual(root, 0.61, places=9)
        self.assertAlmostEqual(time_constant, 3e-3, places=9)

    def test_balance_that_runs_away_fails(self):
        with self.assertRaises(BenchError):
            zcd_phase.balance([(0.60, -1.0), (0.62, 1.0)])

    def test_balance_needs_two_trials(self):
        with self.assertRaises(BenchError):
            zcd_phase.balance([(0.60, -1.0)])


class Summary(unittest.TestCase):
    def results(self, small, large):
        return {(5e3, 0.1): small, (5e3, 0.5): large, (1e6, 0.1): (1.0, 0.001), (1e6, 0.5): (1.2, -0.002)}

    def test_shift_either_way(self):
        one = zcd_phase.summary(self.results((-1.8, 0.01), (-1.5, -0.03)))
        other = zcd_phase.summary(self.results((-1.5, -0.03), (-1.8, 0.01)))
        self.assertAlmostEqual(one["shift_5k_deg"], 0.3)
        self.assertAlmostEqual(other["shift_5k_deg"], 0.3)
        self.assertAlmostEqual(one["drift_5k_deg"], 0.03)
        self.assertAlmostEqual(other["drift_5k_deg"], 0.03)
        self.assertAlmostEqual(one["shift_1m_deg"], 0.2)
        self.assertAlmostEqual(one["drift_1m_deg"], 0.002)

    def test_missing_case_fails(self):
        results = self.results((0, 0), (0, 0))
        del results[(1e6, 0.5)]
        with self.assertRaises(KeyError):
            zcd_phase.summary(results)


class Columns(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".data", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_pairs(self):
        path = self.write("0 1.0 0 0.5\n1e-9 1.1 1e-9 0.6\n")
        self.assertEqual(zcd_phase.read_columns(path, 2), [[0.0, 1.0, 0.5], [1e-9, 1.1, 0.6]])

    def test_garbled_fails(self):
        path = self.write("0 1.0 0 0.5\n1e-9 nonsense 1e-9 0.6\n")
        with self.assertRaises(BenchError):
            zcd_phase.read_columns(path, 2)

    def test_wrong_width_fails(self):
        path = self.write("0 1.0 0\n1e-9 1.1 1e-9\n")
        with self.assertRaises(BenchError):
            zcd_phase.read_columns(path, 2)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            zcd_phase.read_columns("/nonexistent/run.data", 2)


if __name__ == "__main__":
    unittest.main()
