import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import costs  # noqa: E402
import runtime  # noqa: E402


def make_run(top, bench, run, log, text):
    folder = os.path.join(top, "spec", bench, run)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, log), "w").write(text)


class RunTime(unittest.TestCase):
    def test_last_rusage_line(self):
        log = "Total elapsed time (seconds) = 1.5 \nstuff\nTotal elapsed time (seconds) = 84.25 \n"
        self.assertAlmostEqual(runtime.cpu_seconds(log), 84.25)

    def test_missing_line_fails(self):
        with self.assertRaises(runtime.RuntimeMissing):
            runtime.cpu_seconds("Total analysis time (seconds) = 3\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(runtime.RuntimeMissing):
            runtime.cpu_seconds("Total elapsed time (seconds) = abc\n")


class Costs(unittest.TestCase):
    def test_known_table(self):
        with tempfile.TemporaryDirectory() as d:
            top = os.path.join(d, "mamringtherm")
            make_run(top, "conv", "tt_temp_0", "post.log", "steps = 2\nrun_s = 60.0\n")
            make_run(top, "conv", "ss_temp_0", "post.log", "run_s = 180.0\n")
            make_run(top, "model", "tt", "command.log", "agree_pct = 0.2\nrun_s = 600\n")
            make_run(os.path.join(top, "faults", "fault_x"), "cal", "ff", "command.log", "run_s = 120\n")
            lines, total = costs.table([top])
        self.assertAlmostEqual(total, (60 + 180 + 600 + 120) / 60)
        self.assertIn("| mamringtherm | cal, fault fault_x | 1 | 2.00 | 2.0 |", lines)
        self.assertIn("| mamringtherm | conv | 2 | 1.00-3.00 | 4.0 |", lines)
        self.assertIn("| mamringtherm | model | 1 | 10.00 | 10.0 |", lines)

    def test_missing_run_s_fails(self):
        with tempfile.TemporaryDirectory() as d:
            make_run(d, "conv", "tt", "post.log", "steps = 2\n")
            with self.assertRaises(costs.CostError):
                costs.table([d])

    def test_garbled_run_s_fails(self):
        with tempfile.TemporaryDirectory() as d:
            make_run(d, "conv", "tt", "post.log", "run_s = 1e\n")
            with self.assertRaises(costs.CostError):
                costs.table([d])

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(costs.CostError):
                costs.table([d])


if __name__ == "__main__":
    unittest.main()
