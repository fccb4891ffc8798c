"""Tests of benches/figures.py on readings with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "figures.py")


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


class ParseTest(unittest.TestCase):
    def test_meas_and_echo_lines(self):
        text = "gate_code           =  6.512000e+03 targ= 1.0e-06\nNote: done\nwindow_s = 1e-07\n"
        readings = figures.parse_log(text)
        self.assertEqual(figures.number(readings, "gate_code"), 6512.0)
        self.assertEqual(figures.number(readings, "window_s"), 1e-7)

    def test_missing_reading_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.number({}, "gate_code")

    def test_garbled_reading_fails(self):
        for bad in ("6.5e+0x", "nan", "inf", "="):
            with self.subTest(bad=bad), self.assertRaises(figures.ReadingError):
                figures.number({"gate_code": bad}, "gate_code")


class ConvertTest(unittest.TestCase):
    # 40 ps LSB: 2500 LSB in 100 ns, and 90 deg at 1 MHz is 250 ns, 6250 LSB
    base = {"window_s": 1e-7, "frequency_hz": 1e6, "applied_deg": 90, "test_code": 2500}

    def test_exact_reading(self):
        result = figures.convert(dict(self.base, gate_code=6250))
        self.assertAlmostEqual(result["phase_deg"], 90.0)
        self.assertAlmostEqual(result["error_deg"], 0.0)

    def test_error_sign_both_ways(self):
        high = figures.convert(dict(self.base, gate_code=6250 + 25))
        low = figures.convert(dict(self.base, gate_code=6250 - 25))
        self.assertAlmostEqual(high["error_deg"], 0.36)
        self.assertAlmostEqual(low["error_deg"], 0.36)
        self.assertAlmostEqual(high["phase_deg"], 90.36)
        self.assertAlmostEqual(low["phase_deg"], 89.64)

    def test_gain_factor_of_two_shows(self):
        result = figures.convert(dict(self.base, gate_code=6250, test_code=5000))
        self.assertAlmostEqual(result["error_deg"], 45.0)

    def test_zero_test_code_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.convert(dict(self.base, gate_code=6250, test_code=0))


class PhaseTest(unittest.TestCase):
    # 25 LSB per degree at 1 MHz is an LSB of 111.1 ps, so 900 LSB in 100 ns
    def readings(self, codes, test_code=900):
        values = {"window_s": 1e-7, "frequency_hz": 1e6, "test_code": test_code}
        for index, (applied, code) in enumerate(zip((20, 90, 160), codes)):
            values[f"applied_deg{index}"] = applied
            values[f"gate_code{index}"] = code
        return values

    def test_straight_line(self):
        # 25 LSB per degree with 10 LSB of offset
        result = figures.phase(self.readings([510, 2260, 4010]))
        self.assertAlmostEqual(result["error_deg"], 0.0)
        self.assertAlmostEqual(result["gain_error_pct"], 0.0)
        self.assertAlmostEqual(result["lsb_ps"], 1000 / 9)
        self.assertAlmostEqual(result["offset_deg"], 0.4)

    def test_bent_line_either_way(self):
        # middle point 15 LSB high or low: residuals 5, 10, 5 LSB over 25 LSB/deg
        up = figures.phase(self.readings([510, 2275, 4010]))
        down = figures.phase(self.readings([510, 2245, 4010]))
        self.assertAlmostEqual(up["error_deg"], 0.4)
        self.assertAlmostEqual(down["error_deg"], 0.4)

    def test_test_gain_factor_of_two(self):
        result = figures.phase(self.readings([510, 2260, 4010], test_code=1800))
        self.assertAlmostEqual(result["gain_error_pct"], 100.0)
        self.assertAlmostEqual(result["lsb_ps"], 500 / 9)

    def test_reversed_slope_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.phase(self.readings([4010, 2260, 510]))

    def test_missing_gate_fails(self):
        values = self.readings([510, 2260, 4010])
        del values["gate_code2"]
        with self.assertRaises(figures.ReadingError):
            figures.phase(values)


class SpreadTest(unittest.TestCase):
    def test_duty_spread_in_both_orders(self):
        self.assertEqual(figures.duty({"gate_code0": 6250, "gate_code1": 6253, "gate_code2": 6251}),
                         {"shift_lsb": 3})
        self.assertEqual(figures.duty({"gate_code0": 6253, "gate_code1": 6250, "gate_code2": 6251}),
                         {"shift_lsb": 3})

    def test_duty_needs_two_cases(self):
        with self.assertRaises(figures.ReadingError):
            figures.duty({"gate_code0": 6250})

    def test_carry_both_signs(self):
        short = {f"short_code{i}": 1000 for i in range(5)}
        self.assertEqual(figures.carry(dict(short, long_code=4998))["error_lsb"], 2)
        self.assertEqual(figures.carry(dict(short, long_code=5002))["error_lsb"], 2)

    def test_carry_missing_long_gate_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.carry({"short_code0": 1000})


class PowerTest(unittest.TestCase):
    base = {"vdd_v": 1.2, "active_current_a": 400e-6, "powerdown_current_a": 1.5e-6,
            "enable_s": 10e-6, "valid_s": 13e-6}

    def test_figures(self):
        result = figures.power_cycle(self.base)
        self.assertAlmostEqual(result["active_uw"], 480.0)
        self.assertAlmostEqual(result["powerdown_ua"], 1.5)
        self.assertAlmostEqual(result["valid_us"], 3.0)

    def test_valid_before_enable_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.power_cycle(dict(self.base, valid_s=9e-6))


class CommandTest(unittest.TestCase):
    def run_script(self, text, bench="convert"):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT, bench], env=environment,
                                  capture_output=True, text=True)

    def test_prints_figures(self):
        result = self.run_script(log(window_s=1e-7, frequency_hz=1e6, applied_deg=90,
                                     test_code=2500, gate_code=6275))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("error_deg = 0.36", result.stdout)

    def test_missing_log_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_incomplete_log_fails(self):
        result = self.run_script(log(window_s=1e-7, frequency_hz=1e6, test_code=2500))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
