import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "noise.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import noise  # noqa: E402

LOG = ("t_lo = 22\nt_hi = 32\nf_lo = 5.16e+06\nf_hi = 5.38e+06\nv_ring = 1.07\ni_feed_ua = 2.0\n"
       "r_string_kohm = 61.56\nTotal elapsed time (seconds) = 61.5 \n")


def psd_text(density, decades=(0, 9), per_decade=20):
    """wrdata text of a white current noise, density in A/rtHz."""
    rows = [" frequency         onoise_spectrum  "]
    lo, hi = decades
    for i in range(lo * per_decade, hi * per_decade + 1):
        rows.append(f" {10 ** (i / per_decade):.10e}  {density:.10e} ")
    return "\n".join(rows) + "\n"


class Case(unittest.TestCase):
    def setUp(self):
        tmp = tempfile.TemporaryDirectory()
        self.addCleanup(tmp.cleanup)
        self.dir = tmp.name

    def post(self, log=LOG, psd=None):
        if log is not None:
            with open(os.path.join(self.dir, "run.log"), "w") as fh:
                fh.write(log)
        if psd is not None:
            with open(os.path.join(self.dir, "noise.txt"), "w") as fh:
                fh.write(psd)
        return subprocess.run([sys.executable, SCRIPT, "post", self.dir], capture_output=True, text=True)


class KnownAnswer(Case):
    def test_white_variance(self):
        s = 4e-24
        psd = [(10 ** (i / 20), s) for i in range(0, 181)]
        expect = s / (2 * noise.T_WINDOW)
        self.assertAlmostEqual(noise.windowed_variance(psd) / expect, 1.0, delta=0.02)

    def test_white_code_noise(self):
        density, current = 3e-12, 2.0e-6
        done = self.post(psd=psd_text(density))
        self.assertEqual(done.returncode, 0, done.stderr)
        got = dict(line.split(" = ") for line in done.stdout.splitlines())
        rel = math.sqrt(density ** 2 / (2 * noise.T_WINDOW)) / current
        code = 30 * noise.T_WINDOW * (5.16e6 + 5.38e6) / 2
        slope = 30 * noise.T_WINDOW * 0.22e6 / 10
        self.assertAlmostEqual(float(got["feed_noise_ppm"]) / (1e6 * rel), 1.0, delta=0.02)
        self.assertAlmostEqual(float(got["code_noise_rms_steps"]) / (rel * code), 1.0, delta=0.02)
        self.assertAlmostEqual(float(got["code_noise_rms_c"]) / (rel * code / slope), 1.0, delta=0.02)
        self.assertAlmostEqual(float(got["below_1khz_pct"]) / (100 * 1e3 * 2 * noise.T_WINDOW), 1.0, delta=0.02)
        # 4kT/R at 27 C and 61.56 kohm is 2.693e-25 A^2/Hz; over the 16 us window, 9.17e-11 A rms on 2 uA
        self.assertAlmostEqual(float(got["r_thermal_ppm"]) / 45.87, 1.0, delta=0.002)
        self.assertEqual(float(got["run_s"]), 61.5)

    def test_slow_noise_passes_whole(self):
        s = 1e-20
        psd = [(10 ** (i / 20), s if i <= 60 else s * 1e-12) for i in range(0, 181)]
        self.assertAlmostEqual(noise.windowed_variance(psd) / (s * 1e3), 1.0, delta=0.03)


class Refuses(Case):
    def assert_fails(self, words, **files):
        done = self.post(**files)
        self.assertEqual(done.returncode, 1)
        self.assertIn(words, done.stderr)

    def test_missing_noise_file(self):
        self.assert_fails("cannot read", psd=None)

    def test_missing_log(self):
        self.assert_fails("cannot read", log=None, psd=psd_text(1e-12))

    def test_garbled_sample(self):
        text = psd_text(1e-12).replace("1.0000000000e+03", "1.00000x0000e+03", 1)
        self.assert_fails("not two numbers", psd=text)

    def test_truncated_spectrum(self):
        self.assert_fails("must span", psd=psd_text(1e-12, decades=(0, 5)))

    def test_empty_noise_file(self):
        self.assert_fails("fewer than 20", psd="")

    def test_nan_sample(self):
        text = psd_text(1e-12).replace("1.0000000000e-12", "nan", 1)
        self.assert_fails("A/rtHz", psd=text)

    def test_falling_frequency(self):
        lines = psd_text(1e-12).splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        self.assert_fails("does not rise", psd="\n".join(lines) + "\n")

    def test_wrong_column(self):
        text = psd_text(1e-12).replace("onoise_spectrum", "inoise_spectrum")
        self.assert_fails("not frequency onoise_spectrum", psd=text)

    def test_missing_figure(self):
        log = LOG.replace("i_feed_ua = 2.0\n", "")
        self.assert_fails("0 lines print i_feed_ua", log=log, psd=psd_text(1e-12))

    def test_repeated_figure(self):
        self.assert_fails("2 lines print f_lo", log=LOG + "f_lo = 5.2e6\n", psd=psd_text(1e-12))

    def test_missing_resistor_value(self):
        log = LOG.replace("r_string_kohm = 61.56\n", "")
        self.assert_fails("0 lines print r_string_kohm", log=log, psd=psd_text(1e-12))

    def test_resistor_without_value(self):
        log = LOG.replace("r_string_kohm = 61.56", "r_string_kohm = 0")
        self.assert_fails("no value", log=log, psd=psd_text(1e-12))

    def test_missing_run_time(self):
        log = LOG.replace("Total elapsed time (seconds) = 61.5 \n", "")
        self.assert_fails("Total elapsed time", log=log, psd=psd_text(1e-12))

    def test_reference_not_started(self):
        log = LOG.replace("i_feed_ua = 2.0", "i_feed_ua = 0.0001")
        self.assert_fails("did not start", log=log, psd=psd_text(1e-12))

    def test_code_that_falls_with_temperature(self):
        log = LOG.replace("f_hi = 5.38e+06", "f_hi = 5.0e+06")
        self.assert_fails("does not rise with temperature", log=log, psd=psd_text(1e-12))


if __name__ == "__main__":
    unittest.main()
