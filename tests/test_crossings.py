"""Short tests of crossings/table.py, the crossings table and the one-point residual."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "crossings", "table.py")
sys.path.insert(0, os.path.join(HERE, "..", "crossings"))
import table  # noqa: E402


def tc_line(point, rate, f50=7.5e6):
    """A tc figure line for f = f50 exp(rate (T - 50)), rate per C."""
    items = ", ".join(f"f_{t}={f50 * math.exp(rate * (t - 50)):.6e}" for t in table.TEMPS)
    return f"tc {point}: {items}, tc_min_pct_per_c={100 * rate:g}"


class Residual(unittest.TestCase):
    def test_known_answer(self):
        # a coefficient 10% above typical's reads T - 50 10% too far out: 5 C at both ends
        t = table.curve(table.read_logs_text(tc_line("tt", 0.003))[0][("tc", "tt")], "tt")
        c = table.curve(table.read_logs_text(tc_line("tt_rl", 0.0033))[0][("tc", "tt_rl")], "tt_rl")
        self.assertAlmostEqual(table.residual(t, c), 5.0, places=3)

    def test_factor_of_two(self):
        t = [0.003 * (x - 50) for x in table.TEMPS]
        c = [0.006 * (x - 50) for x in table.TEMPS]
        self.assertAlmostEqual(table.residual(t, c), 50.0, places=3)

    def test_worst_end_in_both_orders(self):
        # the corner's error lies at one end only; mirrored, the same worst
        t = [0.003 * (x - 50) for x in table.TEMPS]
        up = [0.003 * (x - 50) + (0.0003 * (x - 50) if x > 50 else 0.0) for x in table.TEMPS]
        down = [0.003 * (x - 50) + (0.0003 * (x - 50) if x < 50 else 0.0) for x in table.TEMPS]
        self.assertAlmostEqual(table.residual(t, up), 5.0, places=3)
        self.assertAlmostEqual(table.residual(t, down), 5.0, places=3)

    def test_missing_temperature_fails(self):
        line = tc_line("tt", 0.003).replace("f_40=", "g_40=")
        figures, _ = table.read_logs_text(line)
        with self.assertRaises(table.TableError):
            table.curve(figures[("tc", "tt")], "tt")


class Cli(unittest.TestCase):
    def run_table(self, text):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "tc.log")
        with open(p, "w") as f:
            f.write(text)
        return subprocess.run([sys.executable, SCRIPT, p], capture_output=True, text=True)

    def test_table(self):
        out = self.run_table("\n".join([
            tc_line("tt", 0.003), "row ring_tc, met on the schematic: 0.3 %/C (at least 0.25) at tt",
            tc_line("sf_rl", 0.0033), "row ring_tc, met on the schematic: 0.33 %/C (at least 0.25) at sf_rl"]) + "\n")
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("| tc | ring_tc | 0.33 %/C (at least 0.25) | sf_rl | met on the schematic |", out.stdout)
        self.assertIn("| tc | sf_rl | tc_min_pct_per_c 0.33", out.stdout)
        self.assertIn("| sf | 5.00 | not run | not run |", out.stdout)

    def test_points_with_settings(self):
        text = ("conv ff_hot_lv temp=100.0 vdd=1.62: code=3107, t_wake_us=19.641, code_error_steps=0\n"
                "row resolution, met on the schematic: 1727 steps (at least 1600) at ff_rh_0c_hv temp=0.0 "
                "vdd=1.98; 2 values from 1727 to 1767\n")
        figures, rows = table.read_logs_text(text)
        self.assertEqual(figures[("conv", "ff_hot_lv temp=100.0 vdd=1.62")]["code"], "3107")
        self.assertEqual(rows[0][1:], ("resolution", "met on the schematic", "1727 steps (at least 1600)",
                                       "ff_rh_0c_hv temp=0.0 vdd=1.98"))

    def test_no_typical_fails(self):
        out = self.run_table(tc_line("sf_rl", 0.0033) + "\n")
        self.assertEqual(out.returncode, 1)

    def test_missing_log_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, os.path.join(tempfile.mkdtemp(), "none.log")],
                             capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_garbled_frequency_fails(self):
        out = self.run_table(tc_line("tt", 0.003).replace("f_70=", "f_70=x") + "\n")
        self.assertEqual(out.returncode, 1)


if __name__ == "__main__":
    unittest.main()
