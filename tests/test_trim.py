import bisect
import random
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "trim.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import trim  # noqa: E402

N = trim.N_TAPS
VDDA = 1.78
VRING = 1.05
T_EN = 20e-9
SETTLED = 60
FIT = (8192, [49.9196, 275.098, -7.75141])


def ring_text(f, offset, t_end=2.52e-6, dt=1e-9, edge=4e-9, lost=None):
    """wrdata text of an ideal ring started at T_EN: step j crosses half the rail on tap (j - 1) mod N, at
    T_EN - offset + j / (2N f) from step SETTLED on and evenly spaced before, each edge a linear ramp.
    lost: a step that never happens."""
    period = 1 / (2 * N * f)
    first = T_EN - offset + SETTLED * period
    toggles = [[] for _ in range(N)]
    j = 1
    while T_EN - offset + j * period < t_end + edge:
        x = T_EN - offset + j * period if j >= SETTLED else T_EN + (first - T_EN) * j / SETTLED
        if j != lost:
            toggles[(j - 1) % N].append(x)
        j += 1
    rows = ["time en vdda vring " + " ".join(f"ph{k}" for k in range(N))]
    for i in range(int(round(t_end / dt)) + 1):
        t = i * dt
        en = VDDA * min(max((t - T_EN) / 2e-9 + 0.5, 0.0), 1.0)
        taps = []
        for k in range(N):
            level = 1.0 if k % 2 == 0 else 0.0
            n = bisect.bisect_right(toggles[k], t - edge / 2)
            if n % 2:
                level = 1 - level
            if n < len(toggles[k]):
                ramp = min(max((t - toggles[k][n]) / edge + 0.5, 0.0), 1.0)
                level += (1 - 2 * level) * ramp
            taps.append(level * VRING)
        rows.append(" ".join(f"{v:.9e}" for v in [t, en, VDDA, VRING] + taps))
    return "\n".join(rows) + "\n"


def fit_inverse(temp):
    """u at which the fit reads temp."""
    c, (a0, a1, a2) = FIT
    return (-a1 + math.sqrt(a1 * a1 - 4 * a2 * (a0 - temp))) / (2 * a2)


def part_codes(errors, d50=2776.0, supply=None):
    """Codes of a part that reads each temperature with the given error at 1.8 V; supply: {vdd: relative code
    change} at every temperature."""
    supply = supply or {}
    codes = {}
    for t in trim.TEMPS:
        for v in trim.VDDS:
            d = d50 * (1 + fit_inverse(t + errors.get(t, 0.0)))
            if (t, v) == (trim.T_TRIM, trim.V_TRIM):
                d = d50
            codes[(t, v)] = d * (1 + supply.get(v, 0.0))
    return codes


class Case(unittest.TestCase):
    def setUp(self):
        tmp = tempfile.TemporaryDirectory()
        self.addCleanup(tmp.cleanup)
        self.dir = tmp.name

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as fh:
            fh.write(text)
        return path


class WindowCode(Case):
    def test_known_frequency_and_offset(self):
        f, offset = 5.74e6, 120e-9
        got = trim.conversion_code(self.write("w.txt", ring_text(f, offset)))
        self.assertAlmostEqual(got, 2 * N * f * (trim.T_WINDOW + offset), delta=0.05)

    def test_offset_counts_with_its_sign(self):
        f = 4.7e6
        early = trim.conversion_code(self.write("a.txt", ring_text(f, 150e-9)))
        late = trim.conversion_code(self.write("b.txt", ring_text(f, -50e-9)))
        self.assertAlmostEqual(early - late, 2 * N * f * 200e-9, delta=0.05)

    def test_lost_step_fails(self):
        path = self.write("w.txt", ring_text(5.74e6, 120e-9, lost=40))
        with self.assertRaises(trim.MeasureError):
            trim.conversion_code(path)

    def test_short_run_fails(self):
        path = self.write("w.txt", ring_text(5.74e6, 120e-9, t_end=1.7e-6))
        with self.assertRaises(trim.MeasureError):
            trim.conversion_code(path)

    def test_missing_tap_column_fails(self):
        text = ring_text(5.74e6, 120e-9).replace(" ph7 ", " ph77 ", 1)
        with self.assertRaises(trim.MeasureError):
            trim.conversion_code(self.write("w.txt", text))

    def test_garbled_value_fails(self):
        lines = ring_text(5.74e6, 120e-9).splitlines()
        lines[900] = lines[900].replace("e", "x", 3)
        with self.assertRaises(trim.MeasureError):
            trim.conversion_code(self.write("w.txt", "\n".join(lines) + "\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(trim.MeasureError):
            trim.conversion_code(os.path.join(self.dir, "none.txt"))


class Errors(unittest.TestCase):
    def test_known_errors_at_1v8(self):
        errors = {0: 0.40, 25: -0.15, 75: 0.25, 100: -0.60}
        got = trim.trimmed_errors(part_codes(errors), *FIT)
        for t, e in errors.items():
            self.assertAlmostEqual(got[f"error_c_{t}"], e, places=6)
        self.assertAlmostEqual(got["error_c_50"], FIT[1][0] - 50, places=6)

    def test_gain_is_trimmed_out(self):
        errors = {0: 0.40, 100: -0.60}
        plain = trim.trimmed_errors(part_codes(errors), *FIT)
        scaled = trim.trimmed_errors(part_codes(errors, d50=2 * 2776.0), *FIT)
        for name in plain:
            self.assertAlmostEqual(plain[name], scaled[name], places=6)

    def test_supply_ends_in_both_directions(self):
        got = trim.trimmed_errors(part_codes({}, supply={1.62: +0.001, 1.98: -0.002}), *FIT)
        u = fit_inverse(100.0)
        slope = FIT[1][1] + 2 * FIT[1][2] * u
        self.assertAlmostEqual(got["error_supply_low_c_100"], 0.001 * (1 + u) * slope, delta=0.01)
        self.assertAlmostEqual(got["error_supply_high_c_100"], -0.002 * (1 + u) * slope, delta=0.01)
        self.assertGreater(got["error_supply_low_c_0"], 0)
        self.assertLess(got["error_supply_high_c_0"], 0)

    def test_noise_rows_are_three_sigma_either_side(self):
        errors = {0: 0.40, 100: -0.60}
        got = trim.trimmed_errors(part_codes(errors), *FIT)
        self.assertAlmostEqual(got["error_noise_high_c_50"] - got["error_c_50"], 3 * math.sqrt(2) * trim.CODE_NOISE_C,
                               places=9)
        for t in trim.TEMPS:
            high = got[f"error_noise_high_c_{t}"] - got[f"error_c_{t}"]
            low = got[f"error_c_{t}"] - got[f"error_noise_low_c_{t}"]
            self.assertAlmostEqual(high, low, places=9)
            self.assertGreater(high, 3 * trim.CODE_NOISE_C)

    def test_noise_sigma_against_draws(self):
        c, coeffs = FIT
        d50 = 2776.0
        u = fit_inverse(100.0)
        d = d50 * (1 + u)
        rng = random.Random(5)
        slope0, slope_u = trim.slope_c(0.0, coeffs), trim.slope_c(u, coeffs)
        got = []
        for _ in range(4000):
            trimmed = d50 * (1 + rng.gauss(0, 1) * 0.1 / slope0)
            read = d + rng.gauss(0, 1) * 0.1 * d50 / slope_u
            got.append(trim.code2temp.temperature(read, c / trimmed, c, coeffs))
        mean = sum(got) / len(got)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in got) / (len(got) - 1))
        self.assertAlmostEqual(sigma / trim.noise_sigma_c(u, coeffs, 0.1), 1.0, delta=0.05)
        self.assertGreater(trim.noise_sigma_c(u, coeffs, 0.1), trim.noise_sigma_c(fit_inverse(0.0), coeffs, 0.1))

    def test_missing_code_fails(self):
        codes = part_codes({})
        del codes[(75, 1.98)]
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT)

    def test_missing_trim_code_fails(self):
        codes = part_codes({})
        del codes[(50, 1.8)]
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT)

    def test_dead_ring_fails(self):
        codes = part_codes({})
        codes[(0, 1.62)] = 0.0
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT)


class Post(Case):
    """The script as signoff runs it, with the committed fit, on a part whose ring runs at one frequency
    everywhere: every reading is then a0, so the error at T is a0 - T."""

    def fill(self, skip=None):
        text = ring_text(5.74e6, 120e-9)
        for t in trim.TEMPS:
            for v in trim.VDDS:
                if (t, v) != skip:
                    self.write(trim.wave_name(t, v), text)
        self.write("run.log", "Total elapsed time (seconds) = 251.5 \n")

    def post(self):
        return subprocess.run([sys.executable, SCRIPT, "post", self.dir], capture_output=True, text=True)

    def test_figures(self):
        self.fill()
        done = self.post()
        self.assertEqual(done.returncode, 0, done.stderr)
        got = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertEqual(got["run_s"], "251.5")
        a0 = trim.code2temp.read_fit(trim.code2temp.FIT)[1][0]
        for t in trim.TEMPS:
            self.assertAlmostEqual(float(got[f"error_c_{t}"]), a0 - t, places=3)
            self.assertAlmostEqual(float(got[f"error_supply_low_c_{t}"]), a0 - t, places=3)
            self.assertGreater(float(got[f"error_noise_high_c_{t}"]), a0 - t + 0.3)
            self.assertLess(float(got[f"error_noise_low_c_{t}"]), a0 - t - 0.3)
        self.assertEqual(got["conversions_read"], "15")
        self.assertAlmostEqual(float(got["code_t0_v1.62"]), 2 * N * 5.74e6 * (trim.T_WINDOW + 120e-9), delta=0.05)

    def test_missing_waveform_fails(self):
        self.fill(skip=(25, 1.98))
        done = self.post()
        self.assertEqual(done.returncode, 1)
        self.assertIn("waves_t25_v1.98.txt", done.stderr)

    def test_missing_run_time_fails(self):
        self.fill()
        self.write("run.log", "No. of Data Rows : 2598\n")
        done = self.post()
        self.assertEqual(done.returncode, 1)
        self.assertIn("Total elapsed time", done.stderr)

    def test_lost_step_fails_and_names_the_conversion(self):
        self.fill()
        self.write(trim.wave_name(75, 1.62), ring_text(5.74e6, 120e-9, lost=200))
        done = self.post()
        self.assertEqual(done.returncode, 1)
        self.assertIn("waves_t75_v1.62.txt", done.stderr)
        self.assertNotIn("conversions_read", done.stdout)

if __name__ == "__main__":
    unittest.main()
