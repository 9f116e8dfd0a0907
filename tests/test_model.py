import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import code2temp  # noqa: E402
from steps import MeasureError  # noqa: E402


def square(t, start, period, delay):
    """1 for the first half of each period after start + delay (a rising edge at start + delay + k period)."""
    if t < start + delay:
        return 1.0 if t < start else 0.0
    return 1.0 if ((t - start - delay) % period) < period / 2 else 0.0


def block_waves(f=5e6, dt=-20e-9, t_pd=0.25e-6, t_rdy=0.70e-6, t_en=2.25e-6, vdd=1.8, stop=4.75e-6):
    """pd, rdy, ring_en and ta sampled every 0.1 ns; ta high in the held state, its k-th rise at step 30 k."""
    period = 1 / f
    first = t_en - dt + period              # k = 1: t_k = t_en - dt + k / f
    t, pd, rdy, en, ta = [], [], [], [], []
    n = int(stop / 0.1e-9)
    for i in range(n):
        x = i * 0.1e-9
        t.append(x)
        pd.append(vdd if x < t_pd else 0.0)
        rdy.append(vdd if x > t_rdy else 0.0)
        en.append(vdd if x > t_en else 0.0)
        if x <= t_en:
            ta.append(vdd)
        else:
            # high until half a period before the first rise, then a square wave
            ta.append(vdd * square(x, first - period, period, 0) if x >= first - period / 2 else vdd * (x < first - period / 2))
    return ["time", "v(pd)", "v(rdy)", "v(ring_en)", "v(ta)"], [t, pd, rdy, en, ta]


class FitPoint(unittest.TestCase):
    def test_known_point(self):
        names, cols = block_waves()
        t_ready, f, dt = bench.fit_point(names, cols, 1.8)
        self.assertAlmostEqual(t_ready, 0.45e-6, delta=0.2e-9)
        self.assertAlmostEqual(f / 5e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(dt, -20e-9, delta=0.3e-9)

    def test_sign_of_offset(self):
        names, cols = block_waves(dt=+30e-9, f=4e6)
        _, f, dt = bench.fit_point(names, cols, 1.8)
        self.assertAlmostEqual(f / 4e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(dt, 30e-9, delta=0.3e-9)

    def test_missing_column_fails(self):
        names, cols = block_waves()
        with self.assertRaises(MeasureError):
            bench.fit_point(names[:4], cols[:4], 1.8)

    def test_ring_that_stops_fails(self):
        names, cols = block_waves(stop=3.0e-6)
        with self.assertRaises(MeasureError):
            bench.fit_point(names, cols, 1.8)

    def test_garbled_point_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            names, cols = block_waves()
            open(os.path.join(d, "ready_0"), "w").write("time v(pd) v(rdy)\n0 1.8 0\n1e-9 x 0\n")
            with open(os.path.join(d, "ring_0"), "w") as f:
                f.write("time v(ring_en) v(ta)\n")
                f.writelines(f"{a:g} {b:g} {c:g}\n" for a, b, c in zip(cols[0], cols[3], cols[4]))
            with self.assertRaises(MeasureError):
                bench.read_points("point 0 temp 0 vdd 1.8\n", d)

    def test_no_point_fails(self):
        with self.assertRaises(MeasureError):
            bench.read_points("nothing here\n", "/nonexistent")


class Figures(unittest.TestCase):
    def test_agree_picks_worst_either_order(self):
        self.assertAlmostEqual(bench.agree_pct([(1010, 1000), (2000, 2000)]), 1.0)
        self.assertAlmostEqual(bench.agree_pct([(2000, 2000), (980, 1000)]), 2.0)

    def test_agree_needs_a_conversion(self):
        with self.assertRaises(MeasureError):
            bench.agree_pct([])
        with self.assertRaises(MeasureError):
            bench.agree_pct([(10, 0)])

    def test_error_picks_worst_either_order(self):
        self.assertAlmostEqual(bench.error_c([(0, 1.5), (100, 97.0)]), 3.0)
        self.assertAlmostEqual(bench.error_c([(0, -3.5), (100, 101.0)]), 3.5)

    def test_correction_known_answer(self):
        # D = 2000 (1 + 0.004 (T - 50)) at this instance, fit T = 50 + 250 u: exact, whatever the gain
        codes = [(t, round(2000 * (1 + 0.004 * (t - 50)))) for t in range(0, 101, 5)]
        est = bench.corrected_temps(codes, 8192, [50.0, 250.0])
        self.assertLess(bench.error_c(est), 0.2)
        # the same fit on an instance whose slope is 10% higher reads 10% of (T - 50) high at the ends
        codes = [(t, round(2000 * (1 + 0.0044 * (t - 50)))) for t in range(0, 101, 5)]
        est = dict(bench.corrected_temps(codes, 8192, [50.0, 250.0]))
        self.assertAlmostEqual(est[100], 105.0, delta=0.2)
        self.assertAlmostEqual(est[0], -5.0, delta=0.2)

    def test_correction_needs_50c(self):
        with self.assertRaises(MeasureError):
            bench.corrected_temps([(0, 1000), (100, 1400)], 8192, [50.0, 250.0])

    def test_fit_recovers_polynomial(self):
        codes = [(t, 3000 * (1 + 0.003 * (t - 50) + 2e-6 * (t - 50) ** 2)) for t in range(0, 101, 5)]
        coeffs = bench.fit_poly(codes, 3)
        est = bench.corrected_temps(codes, 8192, coeffs)
        self.assertLess(bench.error_c(est), 0.01)     # T(u) is not exactly cubic

    def test_fit_file(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "fit.txt")
            open(p, "w").write(bench.fit_text([50.0, 300.0, -20.0], "tt", 2543))
            c, a = bench.read_fit(p)
            self.assertEqual(c, 8192)
            self.assertEqual(a, [50.0, 300.0, -20.0])
            self.assertEqual(code2temp.read_d50(p), 2543)
            open(p, "w").write("C = 8192\na1 = 3\n")
            with self.assertRaises(MeasureError):
                bench.read_fit(p)
        with self.assertRaises(MeasureError):
            bench.read_fit("/nonexistent/fit.txt")


if __name__ == "__main__":
    unittest.main()
