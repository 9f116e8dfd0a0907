import bisect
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
        got = trim.trimmed_errors(part_codes(errors), *FIT, seed=1)
        for t, e in errors.items():
            self.assertAlmostEqual(got[f"error_c_{t}"], e, places=6)
        self.assertAlmostEqual(got["error_c_50"], FIT[1][0] - 50, places=6)

    def test_gain_is_trimmed_out(self):
        errors = {0: 0.40, 100: -0.60}
        plain = trim.trimmed_errors(part_codes(errors), *FIT, seed=1)
        scaled = trim.trimmed_errors(part_codes(errors, d50=2 * 2776.0), *FIT, seed=1)
        for name in plain:
            self.assertAlmostEqual(plain[name], scaled[name], places=6)

    def test_supply_ends_in_both_directions(self):
        got = trim.trimmed_errors(part_codes({}, supply={1.62: +0.001, 1.98: -0.002}), *FIT, seed=1)
        u = fit_inverse(100.0)
        slope = FIT[1][1] + 2 * FIT[1][2] * u
        self.assertAlmostEqual(got["error_supply_low_c_100"], 0.001 * (1 + u) * slope, delta=0.01)
        self.assertAlmostEqual(got["error_supply_high_c_100"], -0.002 * (1 + u) * slope, delta=0.01)
        self.assertGreater(got["error_supply_low_c_0"], 0)
        self.assertLess(got["error_supply_high_c_0"], 0)

    def test_noise_at_reading_and_trim_in_both_directions(self):
        c, coeffs = FIT
        d50 = 2776.0
        k = c / d50
        for z in (+1.0, -1.0):
            reading = trim.noisy(d50 * 1.2, d50, c, coeffs, z, 0.1)
            shift = trim.code2temp.temperature(reading, k, c, coeffs) - trim.code2temp.temperature(d50 * 1.2, k, c, coeffs)
            self.assertAlmostEqual(shift, 0.1 * z, delta=0.002)
            trimmed = trim.noisy(d50, d50, c, coeffs, z, 0.1)
            shift = trim.code2temp.temperature(d50, c / trimmed, c, coeffs) - trim.code2temp.temperature(d50, k, c, coeffs)
            self.assertAlmostEqual(shift, -0.1 * z, delta=0.002)

    def test_noise_scale_over_seeds(self):
        codes = part_codes({})
        diffs = []
        for seed in range(1, 2001):
            got = trim.trimmed_errors(codes, *FIT, seed=seed)
            diffs.append(got["error_noise_c_50"] - got["error_c_50"])
        mean = sum(diffs) / len(diffs)
        sigma = math.sqrt(sum((d - mean) ** 2 for d in diffs) / (len(diffs) - 1))
        self.assertAlmostEqual(sigma / (math.sqrt(2) * trim.CODE_NOISE_C), 1.0, delta=0.06)
        self.assertLess(abs(mean), 0.02)

    def test_seed_is_fixed(self):
        codes = part_codes({0: 0.3})
        a = trim.trimmed_errors(codes, *FIT, seed=7)
        b = trim.trimmed_errors(codes, *FIT, seed=7)
        c = trim.trimmed_errors(codes, *FIT, seed=8)
        self.assertEqual(a, b)
        self.assertNotEqual(a["error_noise_c_0"], c["error_noise_c_0"])
        self.assertEqual(a["error_c_0"], c["error_c_0"])

    def test_missing_code_fails(self):
        codes = part_codes({})
        del codes[(75, 1.98)]
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT, seed=1)

    def test_missing_trim_code_fails(self):
        codes = part_codes({})
        del codes[(50, 1.8)]
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT, seed=1)

    def test_dead_ring_fails(self):
        codes = part_codes({})
        codes[(0, 1.62)] = 0.0
        with self.assertRaises(trim.MeasureError):
            trim.trimmed_errors(codes, *FIT, seed=1)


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

    def post(self, seed="3"):
        env = dict(os.environ)
        env.pop("SIGNOFF_SEED", None)
        if seed is not None:
            env["SIGNOFF_SEED"] = seed
        return subprocess.run([sys.executable, SCRIPT, "post", self.dir], capture_output=True, text=True, env=env)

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
            self.assertLess(abs(float(got[f"error_noise_c_{t}"]) - (a0 - t)), 0.6)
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

    def test_missing_seed_fails(self):
        self.fill()
        self.assertEqual(self.post(seed=None).returncode, 1)
        self.assertEqual(self.post(seed="x1").returncode, 1)

    def test_run_without_mismatch_draws_seed_0(self):
        self.fill()
        nominal, zero = self.post(seed=""), self.post(seed="0")
        self.assertEqual(nominal.returncode, 0, nominal.stderr)
        self.assertEqual(nominal.stdout, zero.stdout)


if __name__ == "__main__":
    unittest.main()
