"""Short tests of bench/steps.py, the step count on the ring's own waveform."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "steps.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import steps  # noqa: E402

N = 15
VDDA = 1.77


def ring_waves(td, t_en, t_strobe, t_end, dt=0.1e-9, en_pol=1, vdda=VDDA, windows=None, vring=None,
               ripple=0.0):
    """An ideal ring of N taps held at ph_k = (k even), started by en: tap (j-1) mod N toggles at
    t_en + j td, each edge a 1 ns ramp. en and strobe stay high until 50 ns after the strobe, then the
    ring is back in its held state. windows: (t_en, t_strobe) for several conversions. The taps swing
    from 0 to vring (default vdda); ripple (V, a 7 ns sine) rides on their high level and on the rail."""
    vring = vdda if vring is None else vring
    windows = windows or [(t_en, t_strobe)]
    rows = []
    i = 0
    while i * dt <= t_end:
        t = i * dt
        i += 1
        active = [w for w in windows if w[0] <= t < w[1] + 50e-9]
        start = active[0][0] if active else None
        en = vdda if active else 0.0
        if en_pol < 0:
            en = vdda - en
        stb = vdda if (active and t >= active[0][1]) else 0.0
        vals = []
        for k in range(N):
            level = 1.0 if k % 2 == 0 else 0.0
            if start is not None:
                x = (t - start) / td  # steps elapsed; tap k toggles at steps k+1, k+1+N, ...
                full = 0 if x < k + 1 else int((x - (k + 1)) // N) + 1
                if full:
                    last = k + 1 + (full - 1) * N
                    frac = min(1.0, (t - (start + last * td)) / 1e-9)
                    before = (level + full - 1) % 2
                    after = (level + full) % 2
                    level = before + (after - before) * frac
            rail = vring + ripple * math.sin(2 * math.pi * t / 7e-9)
            vals.append(level * rail)
        rows.append([t, en, stb, vdda, vring] + vals)
    return rows


def write(rows, path, names=None):
    names = names or (["time", "v(xana.en)", "v(xana.xcore.strobe)", "v(xana.vdda)", "vring"]
                      + [f"v(xana.xcore.ph{k})" for k in range(N)])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


class StepCount(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.path = os.path.join(self.dir, "waves.txt")

    def test_known_answer(self):
        # td = 5 ns, window 1003.5 ns: steps at 5, 10, ... 1000 ns -> 200, crossing mid-edge adds 0.5 ns
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9), self.path)
        self.assertEqual(steps.steps_of(self.path), [200])

    def test_taps_below_vdda(self):
        # taps swing 0 to 1.04 V (the ring's rail) under VDDA = 1.98 V, with 80 mV of ripple on their high
        # level: at VDDA/2 = 0.99 V the ripple (down to 0.96 V) would cross the threshold between edges
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9, vdda=1.98, vring=1.04, ripple=0.08), self.path)
        self.assertEqual(steps.steps_of(self.path), [200])

    def test_factor_of_two(self):
        write(ring_waves(2.5e-9, 100e-9, 1101.5e-9, 1200e-9), self.path)
        self.assertEqual(steps.steps_of(self.path), [400])

    def test_falling_en_is_not_a_start(self):
        # en falls at 100 ns (inverted): the only rising edge of en is at t = 0+, never; must fail
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9, en_pol=-1), self.path)
        with self.assertRaises(steps.MeasureError):
            steps.steps_of(self.path)

    def test_two_windows(self):
        rows = ring_waves(5e-9, None, None, 2400e-9,
                          windows=[(100e-9, 603.5e-9), (1200e-9, 2203.5e-9)])
        write(rows, self.path)
        self.assertEqual(steps.steps_of(self.path), [100, 200])

    def test_code_error_both_orders(self):
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9), self.path)
        for code, err in (("203", "3"), ("198", "2")):
            with open(os.path.join(self.dir, "run.log"), "w") as f:
                f.write(f"some line\ncode = {code}\nTotal elapsed time (seconds) = 84.3 \n")
            out = subprocess.run([sys.executable, SCRIPT, "post"], capture_output=True, text=True,
                                 env=dict(os.environ, SIGNOFF_DIR=self.dir))
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertIn("steps = 200", out.stdout)
            self.assertIn(f"code_error_steps = {err}", out.stdout)
            self.assertIn("run_s = 84.3", out.stdout)

    def test_post_without_run_time_fails(self):
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9), self.path)
        with open(os.path.join(self.dir, "run.log"), "w") as f:
            f.write("code = 200\n")
        out = subprocess.run([sys.executable, SCRIPT, "post"], capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=self.dir))
        self.assertEqual(out.returncode, 1)

    def test_collapsed_domain_counts_nothing(self):
        # VDDA off until 50 ns, en and strobe carrying microvolt noise there: no window may start
        rows = ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9)
        for r in rows:
            if r[0] < 50e-9:
                r[3] = 1e-7
                r[1] = 2e-7 if int(r[0] / 1e-9) % 2 else 0.0
                r[2] = r[1]
        write(rows, self.path)
        self.assertEqual(steps.steps_of(self.path), [200])

    def test_missing_file_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, "count", os.path.join(self.dir, "none.txt")],
                             capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_garbled_line_fails(self):
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9), self.path)
        with open(self.path, "a") as f:
            f.write("1.3e-6 0.0 garbage\n")
        out = subprocess.run([sys.executable, SCRIPT, "count", self.path], capture_output=True, text=True)
        self.assertEqual(out.returncode, 1)

    def test_missing_tap_fails(self):
        rows = [r[:5] + r[6:] for r in ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9)]
        names = (["time", "v(en)", "v(strobe)", "v(vdda)", "v(vring)"] + [f"v(ph{k})" for k in range(1, N)])
        write(rows, self.path, names)
        with self.assertRaises(steps.MeasureError):
            steps.steps_of(self.path)

    def test_missing_rail_fails(self):
        rows = [r[:4] + r[5:] for r in ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9)]
        names = (["time", "v(en)", "v(strobe)", "v(vdda)"] + [f"v(ph{k})" for k in range(N)])
        write(rows, self.path, names)
        with self.assertRaises(steps.MeasureError):
            steps.steps_of(self.path)

    def test_missing_code_fails(self):
        write(ring_waves(5e-9, 100e-9, 1103.5e-9, 1200e-9), self.path)
        with open(os.path.join(self.dir, "run.log"), "w") as f:
            f.write("no figure here\n")
        out = subprocess.run([sys.executable, SCRIPT, "post"], capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=self.dir))
        self.assertEqual(out.returncode, 1)


if __name__ == "__main__":
    unittest.main()
