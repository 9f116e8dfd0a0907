"""Short tests of bench/phase.py, the phase codes of a swept strobe."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "phase.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import phase  # noqa: E402

T_RING = 150e-9
T_STB = 0.381966 * T_RING  # golden step through the period


HELD = 0x5555  # even taps 1, odd taps 0


def decoder_ideal(x):
    return int(x * 30) % 30


def word(step):
    """The taps after `step` phase steps from the held state: tap (j - 1) mod 15 toggles at step j."""
    q = HELD
    for j in range(1, step % 30 + 1):
        q ^= 1 << ((j - 1) % 15)
    return q


def sweep(path, decode=decoder_ideal, n=200, dt=0.5e-9, columns=None, t_stb=T_STB, t0=1e-6):
    """A ring of period T_RING (ph14 rising at k T_RING, swinging to 1.1 V under 1.8 V) and a strobe every
    t_stb from t0; the latched taps hold the word of step decode(phase of the last capture) from 2 ns
    after it."""
    rows = []
    steps_n = int((t0 + (n + 1) * t_stb) / dt)
    code = 0
    for i in range(steps_n):
        t = i * dt
        ph14 = 1.1 if (t % T_RING) < T_RING / 2 else 0.0
        k = math.floor((t - t0) / t_stb) if t >= t0 else -1
        strobe = 1.8 if k >= 0 and (t - t0 - k * t_stb) < t_stb / 2 else 0.0
        if k >= 0 and (t - t0 - k * t_stb) >= 2e-9:
            s = t0 + k * t_stb
            code = decode((s % T_RING) / T_RING)
        q = word(code)
        bits = [1.8 * ((q >> b) & 1) for b in range(15)]
        rows.append([t, 1.8, strobe, 1.1, ph14] + bits)
    names = columns or ["time", "v(vdd)", "v(strobe)", "vring", "v(xana.xcore.ph14)"] + [f"v(q{b})" for b in range(15)]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


class PhaseSweep(unittest.TestCase):
    def setUp(self):
        self.path = os.path.join(tempfile.mkdtemp(), "phase.txt")

    def test_known_answer(self):
        sweep(self.path)
        res = phase.judge(phase.captures(self.path))
        self.assertEqual(res["missing_codes"], 0)
        self.assertEqual(res["order_errors"], 0)
        self.assertLess(abs(res["widest_step_ratio"] - 1.0), 0.25)
        self.assertGreaterEqual(res["captures"], 190)

    def test_lane_sweep(self):
        # the deck's step, (1/4 + 1.3/640) of a period: 160 captures lie at most 0.244 of a code apart
        sweep(self.path, n=162, dt=0.1e-9, t_stb=(0.25 + 1.3 / 640) * T_RING, t0=1.0013e-6)
        res = phase.judge(phase.captures(self.path))
        self.assertEqual((res["missing_codes"], res["order_errors"]), (0, 0))
        self.assertGreaterEqual(res["captures"], 160)
        self.assertAlmostEqual(res["widest_gap_ratio"], 0.244, delta=0.02)
        self.assertLess(abs(res["widest_step_ratio"] - 1.0), 0.3)

    def test_gap_known_answer(self):
        # a step of exactly a quarter period: four phases, gaps of 7.5 codes, 26 codes never seen
        sweep(self.path, n=170, t_stb=0.25 * T_RING, t0=1.0013e-6)
        res = phase.judge(phase.captures(self.path))
        self.assertAlmostEqual(res["widest_gap_ratio"], 7.5, delta=0.02)
        self.assertEqual(res["missing_codes"], 26)

    def test_missing_code(self):
        sweep(self.path, decode=lambda x: 8 if decoder_ideal(x) == 7 else decoder_ideal(x))
        res = phase.judge(phase.captures(self.path))
        self.assertEqual(res["missing_codes"], 1)
        self.assertGreaterEqual(res["order_errors"], 1)
        self.assertGreater(res["widest_step_ratio"], 1.7)

    def test_reversed_order(self):
        sweep(self.path, decode=lambda x: (29 - decoder_ideal(x)))
        res = phase.judge(phase.captures(self.path))
        self.assertEqual(res["missing_codes"], 0)
        self.assertGreater(res["order_errors"], 20)

    def test_widest_in_both_places(self):
        # code k spans two steps' width (its neighbour k + 1 is squeezed into nothing but a sliver)
        def wide(k):
            def d(x):
                c = decoder_ideal(x)
                return k if c == k + 1 and (x * 30) % 1 < 0.9 else c
            return d
        for k in (3, 20):
            sweep(self.path, decode=wide(k))
            res = phase.judge(phase.captures(self.path))
            self.assertGreater(res["widest_step_ratio"], 1.6, k)
            self.assertLess(res["widest_step_ratio"], 2.2, k)

    def test_missing_column_fails(self):
        names = ["time", "v(vdd)", "v(strobe)", "vring", "v(ph13)"] + [f"v(q{b})" for b in range(15)]
        sweep(self.path, columns=names)
        with self.assertRaises(phase.MeasureError):
            phase.captures(self.path)

    def test_post_prints_run_time(self):
        sweep(self.path)
        folder = os.path.dirname(self.path)
        env = dict(os.environ, SIGNOFF_DIR=folder)
        out = subprocess.run([sys.executable, SCRIPT, "post"], capture_output=True, text=True, env=env)
        self.assertEqual(out.returncode, 1)
        with open(os.path.join(folder, "run.log"), "w") as f:
            f.write("Total elapsed time (seconds) = 120.5 \n")
        out = subprocess.run([sys.executable, SCRIPT, "post"], capture_output=True, text=True, env=env)
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("missing_codes = 0", out.stdout)
        self.assertIn("run_s = 120.5", out.stdout)

    def test_missing_file_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, "count", self.path], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_too_few_captures_fails(self):
        sweep(self.path, n=20)
        with self.assertRaises(phase.MeasureError):
            phase.captures(self.path)

    def test_one_capture_short_fails(self):
        # a sweep one strobe edge short of the deck's leaves 159 captures
        sweep(self.path, n=159, t_stb=(1.25 + 1.3 / 640) * T_RING, t0=1.0013e-6)
        with self.assertRaisesRegex(phase.MeasureError, "only 159 captures"):
            phase.captures(self.path)


def spice_number(text):
    m = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


class Deck(unittest.TestCase):
    def test_final_time_covers_the_longer_sweep(self):
        with open(os.path.join(HERE, "..", "bench", "phase.sp")) as f:
            deck = f.read()
        final = spice_number(re.findall(r"^tran\s+\S+\s+(\S+)\s*$", deck, re.M)[0])
        normal, longer = re.findall(r"^\s*let ts = \((.+)\)\*tring\s*$", deck, re.M)
        shortest = float(re.search(r"^if ts < (\S+)\s*$", deck, re.M).group(1))
        stop = re.search(r"^let tstop = (.+)$", deck, re.M).group(1)

        # just under 158.7 ns the strobe takes the longer period
        def value(expr, **names):
            return eval(expr, {"__builtins__": {}}, names)

        tring = shortest / value(normal) * (1 - 1e-6)
        self.assertAlmostEqual(tring, 158.7e-9, delta=0.05e-9)
        tstop = value(stop, ts=value(longer) * tring, tring=tring)
        self.assertGreater(tstop, 3.25e-6 + 160.5 * 1.25 * tring)
        self.assertGreaterEqual(final, tstop)


if __name__ == "__main__":
    unittest.main()
