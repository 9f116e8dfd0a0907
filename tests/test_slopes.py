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


def sup_log(v162, v180, v198, t22, t32):
    return ("code_v162 = %g\ncode_v180 = %g\ncode_v198 = %g\ncode_t22 = %g\ncode_t32 = %g\n"
            % (v162, v180, v198, t22, t32))


class Supply(unittest.TestCase):
    def test_known_answer(self):
        # 1.8 steps/mV over the upper segment, 12 steps/C: 0.15 C/mV
        res = slopes.supply(sup_log(3200 + 90, 3200, 3200 - 324, 3200 - 60, 3200 + 60))
        self.assertAlmostEqual(res["dcode_dmv"], 1.8, places=9)
        self.assertAlmostEqual(res["dcode_dc"], 12.0, places=9)
        self.assertAlmostEqual(res["c_per_mv"], 0.15, places=9)

    def test_worse_segment_in_both_orders(self):
        a = slopes.supply(sup_log(3200 + 360, 3200, 3200 - 90, 3140, 3260))
        b = slopes.supply(sup_log(3200 + 90, 3200, 3200 - 360, 3140, 3260))
        self.assertAlmostEqual(a["dcode_dmv"], 2.0, places=9)
        self.assertAlmostEqual(b["dcode_dmv"], 2.0, places=9)

    def test_temperature_slope_sign(self):
        with self.assertRaises(slopes.MeasureError):
            slopes.supply(sup_log(3290, 3200, 3110, 3260, 3140))

    def test_missing_figure_fails(self):
        with self.assertRaises(slopes.MeasureError):
            slopes.supply("code_v162 = 1\ncode_v180 = 2\n")

    def test_cli_missing_log_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, "supply", os.path.join(tempfile.mkdtemp(), "x")],
                             capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_cli_prints_figures(self):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "run.log")
        with open(p, "w") as f:
            f.write(sup_log(3290, 3200, 2876, 3140, 3260))
        out = subprocess.run([sys.executable, SCRIPT, "supply", p], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("c_per_mv = 0.15", out.stdout)


if __name__ == "__main__":
    unittest.main()
