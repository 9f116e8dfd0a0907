import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import code2temp  # noqa: E402

SCRIPT = os.path.join(ROOT, "model", "code2temp.py")
FIT = "C = 8192\na0 = 49.9196\na1 = 275.098\na2 = -7.75141\nd50 = 2500\n"

# u = D / 2500 - 1 = +-0.1, T = 49.9196 +- 27.5098 - 0.0775141
T_2750 = 77.3518859
T_2250 = 22.3322859
# the same through k_q = round(2^26 / 2500) = 26844: u = 26844 D / 2^26 - 1 = 0.1000186, -0.0999848
T_2750_Q = 77.35698
T_2250_Q = 22.33650


def fit_file(folder, text=FIT):
    path = os.path.join(folder, "fit.txt")
    with open(path, "w") as f:
        f.write(text)
    return path


def conv_run(top, name, title, log):
    folder = os.path.join(top, "spec", "conv", name)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(title + "\n.param MC_MM_SWITCH=0\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class WithFit(unittest.TestCase):
    """A test case with the fit FIT written to a file of its own, self.path."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = fit_file(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()


class KnownCodes(WithFit):

    def test_read_fit(self):
        c, coeffs = code2temp.read_fit(self.path)
        self.assertEqual(c, 8192)
        self.assertEqual(coeffs, [49.9196, 275.098, -7.75141])
        self.assertEqual(code2temp.read_d50(self.path), 2500)

    def test_trim_factor(self):
        self.assertAlmostEqual(code2temp.trim_factor(8192, 4096), 2.0, places=12)
        self.assertAlmostEqual(code2temp.trim_factor(8192, 2500), 3.2768, places=12)

    def test_codes_above_and_below_50c(self):
        c, coeffs = code2temp.read_fit(self.path)
        k = code2temp.trim_factor(c, 2500)
        self.assertAlmostEqual(code2temp.temperature(2750, k, c, coeffs), T_2750, places=4)
        self.assertAlmostEqual(code2temp.temperature(2250, k, c, coeffs), T_2250, places=4)
        self.assertAlmostEqual(code2temp.temperature(2500, k, c, coeffs), 49.9196, places=4)

    def test_trim_moves_the_reading(self):
        # trimmed at 2750, the same code reads a0
        c, coeffs = code2temp.read_fit(self.path)
        k = code2temp.trim_factor(c, 2750)
        self.assertAlmostEqual(code2temp.temperature(2750, k, c, coeffs), 49.9196, places=4)

    def test_command_line(self):
        r = cli("--fit", self.path, "--d50", "2500", "2750", "2250")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout.splitlines(), [f"code 2750 -> {T_2750_Q:.2f} C", f"code 2250 -> {T_2250_Q:.2f} C"])


class FixedPoint(unittest.TestCase):
    C, COEFFS = 8192, [49.9196, 275.098, -7.75141]

    def test_typical_k_q(self):
        self.assertEqual(code2temp.trim_q(self.C, 2780), 24140)

    def test_trim_code_reads_a0(self):
        # |u| is at most half an LSB of k times D / 2^26
        t = code2temp.temperature_q(2780, 24140, self.C, self.COEFFS)
        self.assertLessEqual(abs(t - self.COEFFS[0]), self.COEFFS[1] * 0.5 * 2780 / 2 ** 26)

    def test_known_code(self):
        # 24140 * 3058 = 73820120, u = 73820120 / 67108864 - 1 = 0.1000055,
        # T = 49.9196 + 27.51131 - 0.07752 = 77.3534
        self.assertAlmostEqual(code2temp.temperature_q(3058, 24140, self.C, self.COEFFS), 77.3534, delta=1e-3)

    def test_matches_float_k(self):
        k = code2temp.trim_factor(self.C, 2780)
        for d in (2300, 3300):
            self.assertAlmostEqual(code2temp.temperature_q(d, 24140, self.C, self.COEFFS),
                                   code2temp.temperature(d, k, self.C, self.COEFFS), delta=0.01)


class ValidCodes(WithFit):
    def test_windows(self):
        lo, hi = code2temp.CODE_VALID
        self.assertEqual(code2temp.FAULT_CODES, (0, 0x3FFF))
        self.assertTrue(0 < lo < code2temp.D50_VALID[0] < 2780 < code2temp.D50_VALID[1] < hi < 0x3FFF)
        self.assertLess(round(2 ** 26 / code2temp.D50_VALID[0]), 2 ** 16)

    def test_bad_trim_code_fails(self):
        for d50 in ("1000", "16383", "0"):
            r = cli("--fit", self.path, "--d50", d50, "2780")
            self.assertEqual(r.returncode, 1, d50)
            self.assertIn("D(50 C)", r.stderr)
            self.assertEqual(r.stdout, "")

    def test_fault_and_outside_codes_fail(self):
        for d in ("0", "16383", "200", "9000"):
            r = cli("--fit", self.path, "--d50", "2780", "2780", d)
            self.assertEqual(r.returncode, 1, d)
            self.assertIn(f"code {d} ", r.stderr)
            self.assertEqual(r.stdout, "")
        with self.assertRaises(ValueError):
            code2temp.check_code(0x3FFF)

    def test_far_reading_is_flagged(self):
        # 24140 * 1500 / 2^26 - 1 = -0.4604, T = -78.39 C
        r = cli("--fit", self.path, "--d50", "2780", "1500", "2780")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout.splitlines(), ["code 1500 -> -78.39 C  [outside -40 to 150 C]",
                                                 "code 2780 -> 49.92 C"])
        self.assertIn("warning: code 1500", r.stderr)


class ConvRuns(unittest.TestCase):
    def test_runs_by_supply(self):
        with tempfile.TemporaryDirectory() as top:
            conv_run(top, "tt_temp_27.0_vdd_1.98", "* run at tt, 1.98 V, 27 C", "code0 = 0\ncode = 2250\n")
            conv_run(top, "tt_temp_27.0", "* run at tt, 1.8 V, 27 C", "vdd    1.8\ncode = 2750\n")
            self.assertEqual(code2temp.conv_runs(top), [(1.8, 27.0, 2750), (1.98, 27.0, 2250)])
            r = cli("--fit", fit_file(top), "--runs", top)
            self.assertEqual(r.returncode, 0, r.stderr)
            lines = r.stdout.splitlines()
            self.assertIn("1.8, 1.98 V", lines[0])
            self.assertIn("D(50) = 2500", lines[0])
            self.assertEqual(lines[1:], [f"code 2750 at 1.8 volts, 27 C -> {T_2750_Q:.2f} C",
                                         f"code 2250 at 1.98 volts, 27 C -> {T_2250_Q:.2f} C"])

    def test_run_title_with_passive_corners(self):
        with tempfile.TemporaryDirectory() as top:
            conv_run(top, "ff_temp_0", "* run at ff, 1.98 V, 0 C, res low, cap low", "code = 2765\n")
            self.assertEqual(code2temp.conv_runs(top), [(1.98, 0.0, 2765)])

    def test_run_without_code_fails(self):
        with tempfile.TemporaryDirectory() as top:
            conv_run(top, "tt_temp_27.0", "* run at tt, 1.8 V, 27 C", "code0 = 0\n")
            with self.assertRaises(ValueError):
                code2temp.conv_runs(top)
            self.assertEqual(cli("--fit", fit_file(top), "--runs", top).returncode, 1)

    def test_run_with_fault_code_fails(self):
        with tempfile.TemporaryDirectory() as top:
            conv_run(top, "tt_temp_27.0", "* run at tt, 1.8 V, 27 C", "code = 16383\n")
            r = cli("--fit", fit_file(top), "--runs", top)
            self.assertEqual(r.returncode, 1)
            self.assertIn("fault code", r.stderr)

    def test_no_runs_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(ValueError):
                code2temp.conv_runs(top)
            self.assertEqual(cli("--fit", fit_file(top), "--runs", top).returncode, 1)


class BadInput(unittest.TestCase):
    def test_missing_fit_fails(self):
        with self.assertRaises(ValueError):
            code2temp.read_fit("/nonexistent/fit.txt")
        self.assertEqual(cli("--fit", "/nonexistent/fit.txt", "--d50", "2500", "2750").returncode, 1)

    def test_garbled_fit_fails(self):
        for text in ("C = 8192\na1 = 275.098\n", "C = 8192\na0 = 49.9\na1 = x\n", "a0 = 49.9\na1 = 275\n",
                     "C = 8192\na0 = nan\n", ""):
            with tempfile.TemporaryDirectory() as folder:
                path = fit_file(folder, text)
                with self.assertRaises(ValueError, msg=repr(text)):
                    code2temp.read_fit(path)
                self.assertEqual(cli("--fit", path, "--d50", "2500", "2750").returncode, 1)

    def test_fit_without_d50_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                code2temp.read_d50(fit_file(folder, "C = 8192\na0 = 49.9\n"))

    def test_no_trim_code_fails(self):
        with self.assertRaises(ValueError):
            code2temp.trim_factor(8192, 0)
        self.assertNotEqual(cli("--d50", "0", "2750").returncode, 0)
        self.assertNotEqual(cli("2750").returncode, 0)


if __name__ == "__main__":
    unittest.main()
