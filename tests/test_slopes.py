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


T_EN = 100e-9
DT = 0.5e-9


def ring_at(step_times, t_end, vdda=1.98, vring=1.04, n=15, lost=None):
    """Rows of a ring held at ph_k = (k even) and started by en at T_EN: tap (j - 1) mod n toggles at the
    j-th of step_times, each edge a 1 ns ramp, so a step crosses half the rail 0.5 ns after its time.
    lost: a step whose crossing never happens."""
    toggles = [[] for _ in range(n)]
    for j, s in enumerate(step_times, start=1):
        if j != lost:
            toggles[(j - 1) % n].append(s)
    rows = []
    for i in range(int(round(t_end / DT)) + 1):
        t = i * DT
        vals = []
        for k in range(n):
            done = [s for s in toggles[k] if s < t]
            level = float((k % 2 == 0) ^ (len(done) % 2))
            if done and t - done[-1] < 1e-9:
                level = (1 - level) + (2 * level - 1) * (t - done[-1]) / 1e-9
            vals.append(level * vring)
        rows.append([t, vdda if t >= T_EN else 0.0, vdda, vring] + vals)
    return rows


def steady(td, t_end):
    return ring_at([T_EN + j * td for j in range(1, int((t_end - T_EN) / td) + 1)], t_end)


def write_steps(rows, path, names=None):
    names = names or ["time", "en", "vdda", "vring"] + [f"ph{k}" for k in range(15)]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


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

    def test_cli_prints_run_time(self):
        path = os.path.join(tempfile.mkdtemp(), "run.log")
        with open(path, "w") as f:
            f.write(tc_log([0.40] * 10))
        out = subprocess.run([sys.executable, SCRIPT, "tc", path], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)
        with open(path, "a") as f:
            f.write("Total elapsed time (seconds) = 95.5 \n")
        out = subprocess.run([sys.executable, SCRIPT, "tc", path], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("tc_min_pct_per_c = 0.4\n", out.stdout)
        self.assertIn("run_s = 95.5", out.stdout)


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

    def test_cli_estimates_windows(self):
        # steady rings of td 5.0, 4.0, 2.5 ns (27 C at 1.62, 1.8, 1.98 V) and 5.0, 2.5 ns (22, 32 C); en
        # crosses DT/2 early and each step 0.5 ns into its edge, so the window holds (T_WINDOW - 0.75 ns)/td
        # steps: 3199.85, 3999.8125, 6399.7; 2399.8875 steps over 180 mV against 319.985 steps per C
        d = tempfile.mkdtemp()
        for run, td in (("v162", 5e-9), ("v180", 4e-9), ("v198", 2.5e-9), ("t22", 5e-9), ("t32", 2.5e-9)):
            write_steps(steady(td, slopes.T_COUNTED + 100e-9), os.path.join(d, f"waves_{run}.txt"))
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write("Total elapsed time (seconds) = 250.0 \n")
        out = subprocess.run([sys.executable, SCRIPT, "supply", d], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        got = {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.splitlines())}
        self.assertAlmostEqual(got["code_v180"], 3999.8125, delta=0.01)
        self.assertAlmostEqual(got["dcode_dmv"], 2399.8875 / 180, delta=1e-4)
        self.assertAlmostEqual(got["dcode_dc"], 319.985, delta=1e-3)
        self.assertAlmostEqual(got["c_per_mv"], 2399.8875 / 180 / 319.985, delta=1e-6)
        self.assertEqual(got["run_s"], 250.0)
        os.remove(os.path.join(d, "run.log"))
        out = subprocess.run([sys.executable, SCRIPT, "supply", d], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_cli_missing_run_fails(self):
        d = tempfile.mkdtemp()
        for run in ("v162", "v180", "v198", "t22"):
            write_steps(steady(5e-9, slopes.T_COUNTED + 100e-9), os.path.join(d, f"waves_{run}.txt"))
        out = subprocess.run([sys.executable, SCRIPT, "supply", d], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)


def two_speeds(td_start, td_settled, t_change, t_end):
    """Steps every td_start up to t_change after the start, every td_settled after."""
    first = int(round(t_change / td_start))
    times = [T_EN + j * td_start for j in range(1, first + 1)]
    rest = int((t_end - T_EN - first * td_start) / td_settled)
    return times + [T_EN + first * td_start + j * td_settled for j in range(1, rest + 1)]


class SupplyWindow(unittest.TestCase):
    """The window's code from its counted start and its settled period (short window for speed)."""
    WINDOW, COUNTED, SETTLED = 3e-6, 2e-6, 1e-6

    def code(self, rows):
        t = [r[0] for r in rows]
        cols = list(zip(*rows))
        return slopes.window_code(t, list(cols[1]), list(cols[2]), list(cols[3]), [list(c) for c in cols[4:]],
                                  window=self.WINDOW, counted=self.COUNTED, settled=self.SETTLED)

    def test_known_answer(self):
        # en crosses at T_EN - DT/2; 250 steps of 4 ns, then 5 ns steps: step 649.9 at the window's end
        rows = ring_at(two_speeds(4e-9, 5e-9, 1e-6, 2.2e-6), 2.2e-6)
        got = self.code(rows)
        self.assertAlmostEqual(got["code"], 250 + (self.WINDOW - 1e-6 - DT / 2 - 0.5e-9) / 5e-9, places=6)
        self.assertAlmostEqual(got["period"], 30 * 5e-9, places=15)

    def test_settled_speed_either_way(self):
        # the settled period carries the rest of the window, whether the ring slows or speeds up
        for first, settled in ((4e-9, 5e-9), (5e-9, 4e-9)):
            rows = ring_at(two_speeds(first, settled, 1e-6, 2.2e-6), 2.2e-6)
            expect = 1e-6 / first + (self.WINDOW - 1e-6 - DT / 2 - 0.5e-9) / settled
            self.assertAlmostEqual(self.code(rows)["code"], expect, places=6)

    def test_uneven_rise_and_fall(self):
        # alternate steps 3 and 5 ns: the fit over whole periods gives the mean 4 ns step
        times, t = [], T_EN
        for j in range(600):
            t += 3e-9 if j % 2 else 5e-9
            times.append(t)
        got = self.code(ring_at(times, 2.2e-6))
        self.assertAlmostEqual(got["period"] / (30 * 4e-9), 1.0, places=4)
        self.assertLess(abs(got["code"] - (self.WINDOW - DT / 2 - 0.5e-9) / 4e-9), 0.5)

    def test_run_too_short_fails(self):
        with self.assertRaises(slopes.MeasureError):
            self.code(steady(5e-9, 1.9e-6))

    def test_stopped_ring_fails(self):
        rows = ring_at([T_EN + j * 5e-9 for j in range(1, 100)], 2.2e-6)
        with self.assertRaises(slopes.MeasureError):
            self.code(rows)

    def test_missing_step_fails(self):
        times = two_speeds(5e-9, 5e-9, 1e-6, 2.2e-6)
        del times[300]
        with self.assertRaises(slopes.MeasureError):
            self.code(ring_at(times, 2.2e-6))

    def test_lost_crossing_before_the_fit_fails(self):
        # step 100 lies in the counted part before the fit, where the line cannot see it
        rows = ring_at(two_speeds(5e-9, 5e-9, 1e-6, 2.2e-6), 2.2e-6, lost=100)
        with self.assertRaisesRegex(slopes.MeasureError, "step 100 at 6.055e-07 s is on tap 10, not tap 9"):
            self.code(rows)

    def test_no_ring_start_fails(self):
        rows = steady(5e-9, 2.2e-6)
        for r in rows:
            r[1] = 0.0
        with self.assertRaises(slopes.MeasureError):
            self.code(rows)

    def test_missing_rail_column_fails(self):
        d = tempfile.mkdtemp()
        names = ["time", "en", "vdda", "other"] + [f"ph{k}" for k in range(15)]
        for run in slopes.SUPPLY_RUNS:
            write_steps(steady(5e-9, 0.3e-6), os.path.join(d, f"waves_{run}.txt"), names)
        with self.assertRaises(slopes.MeasureError):
            slopes.supply_counts(d)


if __name__ == "__main__":
    unittest.main()
