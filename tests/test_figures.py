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

    def test_lsb(self):
        self.assertAlmostEqual(figures.convert(dict(self.base, gate_code=6250))["lsb_ps"], 40.0)

    def test_words(self):
        text = figures.describe(dict(self.base, gate_code=6275))
        self.assertIn("code 6275", text)
        self.assertIn("40.0 ps", text)
        self.assertIn("90.360 deg", text)
        self.assertIn("+0.360 deg", text)
        low = figures.describe(dict(self.base, gate_code=6225))
        self.assertIn("-0.360 deg", low)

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


class GateErrorTest(unittest.TestCase):
    def readings(self, short, long_code):
        values = {f"short_code{index}": code for index, code in enumerate(short)}
        values["long_code"] = long_code
        return values

    def test_error_per_extra_gate_both_signs(self):
        # twenty gates of 57 LSB sum to 1140; nineteen extra gate events
        high = figures.gate_error(self.readings([57] * 20, 1140 - 19))
        low = figures.gate_error(self.readings([57] * 20, 1140 + 38))
        self.assertAlmostEqual(high["error_lsb"], 1.0)
        self.assertAlmostEqual(high["difference_lsb"], 19)
        self.assertAlmostEqual(low["error_lsb"], 2.0)
        self.assertAlmostEqual(low["difference_lsb"], -38)

    def test_residue_carried_between_gates(self):
        # codes that alternate 56 and 58 still telescope to the same sum
        result = figures.gate_error(self.readings([56, 58] * 10, 1140))
        self.assertAlmostEqual(result["error_lsb"], 0.0)

    def test_missing_long_gate_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.gate_error({f"short_code{index}": 57 for index in range(20)})

    def test_one_short_gate_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.gate_error(self.readings([57], 57))


class PowerTest(unittest.TestCase):
    # 100 uA in the ring and 10 uA in each other block at 1.2 V, 1 nA of leakage in each
    def readings(self, **changes):
        values = {"vdd_v": 1.2, "logic_active_uw": 50, "logic_leakage_ua": 0.4,
                  "enable_s": 10e-6, "valid_s": 13e-6}
        for block in figures.BLOCKS:
            values[f"active_{block}"] = 100e-6 if block == "ring" else 10e-6
            values[f"down_{block}"] = 1e-9
        values.update(changes)
        return values

    def test_figures(self):
        result = figures.power_cycle(self.readings())
        self.assertAlmostEqual(result["active_ring_uw"], 120.0)
        self.assertAlmostEqual(result["active_bias_uw"], 12.0)
        self.assertAlmostEqual(result["active_uw"], 120.0 + 6 * 12.0 + 50)
        self.assertAlmostEqual(result["powerdown_ua"], 7e-3 + 0.4)
        self.assertAlmostEqual(result["valid_us"], 3.0)

    def test_every_block_counts(self):
        for block in figures.BLOCKS:
            with self.subTest(block=block):
                base = figures.power_cycle(self.readings())["active_uw"]
                more = figures.power_cycle(self.readings(**{f"active_{block}": 60e-6}))["active_uw"]
                self.assertAlmostEqual(more - base, 1.2 * (60 - (100 if block == "ring" else 10)))

    def test_valid_before_enable_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.power_cycle(self.readings(valid_s=9e-6))

    def test_missing_block_fails(self):
        values = self.readings()
        del values["active_samplers"]
        with self.assertRaises(figures.ReadingError):
            figures.power_cycle(values)

    def test_negative_logic_estimate_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.power_cycle(self.readings(logic_active_uw=-5))


class CostTest(unittest.TestCase):
    def text(self, marks=(1000, 1300, 2000, 3500), total=4000, instances=3, ring_ns=20):
        lines = [f"   12 : n.x{index}.nsg13_lv_nmos d g s b model" for index in range(instances)]
        lines += ["   13 : r.x1.r1 a b 1k", "cost_window_start"]
        lines += [f"Transient iterations = {mark}" for mark in marks]
        lines += ["cost_window_end", f"Transient iterations = {total}",
                  "Transient load time = 2.0", f"ring_ns = {ring_ns}"]
        return "\n".join(lines)

    def test_known_cost(self):
        # (300 + 1500) iterations over 20 ns of ring, three PSP instances
        result = figures.cost(self.text())
        self.assertAlmostEqual(result["iterations_per_ns"], 90.0)
        self.assertEqual(result["psp_instances"], 3)
        self.assertAlmostEqual(result["cost"], 270.0)
        self.assertAlmostEqual(result["load_ms_per_iteration"], 0.5)

    def test_windows_not_swapped(self):
        # the idle stretch between the windows is not counted
        result = figures.cost(self.text(marks=(1000, 1100, 3000, 3100)))
        self.assertAlmostEqual(result["iterations_per_ns"], 10.0)

    def test_missing_mark_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.cost(self.text(marks=(1000, 1300, 2000)))

    def test_no_instances_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.cost(self.text(instances=0))

    def test_garbled_log_fails(self):
        with self.assertRaises(figures.ReadingError):
            figures.cost("Transient iterations = 12\nring_ns = 20\n")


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

    def test_describe_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write(log(window_s=1e-7, frequency_hz=1e6, applied_deg=90, test_code=2500,
                                 gate_code=6275))
            result = subprocess.run([sys.executable, SCRIPT, "describe", path],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("90.360 deg", result.stdout)
            missing = subprocess.run([sys.executable, SCRIPT, "describe", path + ".none"],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)

    def test_missing_log_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_incomplete_log_fails(self):
        result = self.run_script(log(window_s=1e-7, frequency_hz=1e6, test_code=2500))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
