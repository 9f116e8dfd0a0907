"""Short tests of bench/slopes.py, the tc and supply slopes."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "slopes.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import slopes  # noqa: E402
sys.path.insert(0, HERE)
import test_steps  # noqa: E402


def tc_log(rates):
    """f at 0..100 C with the given local coefficient (%/C) on each 10 C step."""
    f = 6.0e6
    lines = ["f_0 = %.9e" % f]
    for i, r in enumerate(rates):
        f *= math.exp(r / 100 * 10)
        lines.append("f_%d = %.9e" % (10 * (i + 1), f))
    return "\n".join(lines) + "\n"


class Tc(unittest.TestCase):
    def test_known_answer(self):
        res = slopes.tc(tc_log([0.40] * 10))
        self.assertAlmostEqual(res["tc_min_pct_per_c"], 0.40, places=6)
        self.assertAlmostEqual(res["f0_mhz"], 6.0, places=6)

    def test_worst_in_both_orders(self):
        rising = [0.50, 0.48, 0.46, 0.44, 0.42, 0.40, 0.38, 0.36, 0.34, 0.30]
        for rates in (rising, rising[::-1]):
            res = slopes.tc(tc_log(rates))
            self.assertAlmostEqual(res["tc_min_pct_per_c"], 0.30, places=6)
            self.assertAlmostEqual(res["tc_max_pct_per_c"], 0.50, places=6)

    def test_falling_frequency_is_negative(self):
        res = slopes.tc(tc_log([0.4] * 5 + [-0.1] + [0.4] * 4))
        self.assertAlmostEqual(res["tc_min_pct_per_c"], -0.1, places=6)

    def test_missing_step_fails(self):
        text = "\n".join(l for l in tc_log([0.4] * 10).splitlines() if not l.startswith("f_50 "))
        with self.assertRaises(slopes.MeasureError):
            slopes.tc(text)

    def test_garbled_value_fails(self):
        text = tc_log([0.4] * 10).replace("f_30 = ", "f_30 = x")
        with self.assertRaises(slopes.MeasureError):
            slopes.tc(text)


def sup_codes(v162, v180, v198, t22, t32):
    return {"code_v162": v162, "code_v180": v180, "code_v198": v198, "code_t22": t22, "code_t32": t32}


class Supply(unittest.TestCase):
    def test_known_answer(self):
        # 1.8 steps/mV over the upper segment, 12 steps/C: 0.15 C/mV
        res = slopes.supply(sup_codes(3200 + 90, 3200, 3200 - 324, 3200 - 60, 3200 + 60))
        self.assertAlmostEqual(res["dcode_dmv"], 1.8, places=9)
        self.assertAlmostEqual(res["dcode_dc"], 12.0, places=9)
        self.assertAlmostEqual(res["c_per_mv"], 0.15, places=9)

    def test_worse_segment_in_both_orders(self):
        a = slopes.supply(sup_codes(3200 + 360, 3200, 3200 - 90, 3140, 3260))
        b = slopes.supply(sup_codes(3200 + 90, 3200, 3200 - 360, 3140, 3260))
        self.assertAlmostEqual(a["dcode_dmv"], 2.0, places=9)
        self.assertAlmostEqual(b["dcode_dmv"], 2.0, places=9)

    def test_temperature_slope_sign(self):
        with self.assertRaises(slopes.MeasureError):
            slopes.supply(sup_codes(3290, 3200, 3110, 3260, 3140))

    def test_cli_missing_folder_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, "supply", os.path.join(tempfile.mkdtemp(), "x")],
                             capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_cli_counts_windows(self):
        # windows of 1001.5 ns on rings of td 5.0, 4.0, 2.5 ns (27 C at 1.62, 1.8, 1.98 V) and 5.0, 2.5 ns
        # (22, 32 C): 200, 250, 400, 200, 400 steps; 150 steps over 180 mV against 20 steps per C
        d = tempfile.mkdtemp()
        for run, td in (("v162", 5e-9), ("v180", 4e-9), ("v198", 2.5e-9), ("t22", 5e-9), ("t32", 2.5e-9)):
            test_steps.write(test_steps.ring_waves(td, 100e-9, 1101.5e-9, 1200e-9, vdda=1.98, vring=1.04),
                             os.path.join(d, f"waves_{run}.txt"))
        out = subprocess.run([sys.executable, SCRIPT, "supply", d], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("code_v180 = 250", out.stdout)
        self.assertIn("dcode_dc = 20", out.stdout)
        self.assertIn("c_per_mv = 0.0416667", out.stdout)

    def test_cli_missing_run_fails(self):
        d = tempfile.mkdtemp()
        for run in ("v162", "v180", "v198", "t22"):
            test_steps.write(test_steps.ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9),
                             os.path.join(d, f"waves_{run}.txt"))
        out = subprocess.run([sys.executable, SCRIPT, "supply", d], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)


if __name__ == "__main__":
    unittest.main()
