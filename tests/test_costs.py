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


ROWS = {"conv": [(False, True), (True, False)], "model": [(False, True)], "cal": [(False, False)],
        "trim": [(True, False), (True, False)]}


def rows_of(name):
    return ROWS


class Costs(unittest.TestCase):
    def test_known_table(self):
        with tempfile.TemporaryDirectory() as d:
            top = os.path.join(d, "mamringtherm")
            make_run(top, "conv", "tt_temp_0", "post.log", "steps = 2\nrun_s = 60.0\n")
            make_run(top, "conv", "ss_temp_0", "post.log", "run_s = 180.0\n")
            make_run(top, "conv", "tt_temp_27_sample_12", "post.log", "run_s = 90.0\n")
            make_run(top, "trim", "tt", "post.log", "run_s = 30.0\n")
            make_run(top, "model", "tt", "command.log", "agree_pct = 0.2\nrun_s = 600\n")
            make_run(os.path.join(top, "faults", "fault_x"), "cal", "ff", "command.log", "run_s = 120\n")
            lines, total = costs.table([top], rows_of)
        self.assertAlmostEqual(total["binding"], (60 + 180 + 600 + 120) / 60)
        self.assertAlmostEqual(total["stretch"], (90 + 30) / 60)
        self.assertIn("| mamringtherm | cal, fault fault_x | binding | 1 | 2.00 | 2.0 |", lines)
        self.assertIn("| mamringtherm | conv | binding | 2 | 1.00-3.00 | 4.0 |", lines)
        self.assertIn("| mamringtherm | conv | stretch | 1 | 1.50 | 1.5 |", lines)
        self.assertIn("| mamringtherm | trim | stretch | 1 | 0.50 | 0.5 |", lines)
        self.assertIn("| mamringtherm | model | binding | 1 | 10.00 | 10.0 |", lines)
        self.assertLess(lines.index("| mamringtherm | model | binding | 1 | 10.00 | 10.0 |"),
                        lines.index("| mamringtherm | conv | binding | 2 | 1.00-3.00 | 4.0 |"))

    def test_kind_of_a_run(self):
        self.assertEqual(costs.kind(ROWS, "conv", "tt_temp_27_sample_3"), "stretch")
        self.assertEqual(costs.kind(ROWS, "conv", "tt_temp_27"), "binding")
        self.assertEqual(costs.kind(ROWS, "cal, fault f", "tt"), "binding")
        with self.assertRaises(costs.CostError):
            costs.kind(ROWS, "phase", "tt")

    def test_guard_row_leaves_the_trim_bench_stretch(self):
        rows = costs.config_rows("mamringtherm")
        self.assertEqual(costs.kind(rows, "trim", "tt_sample_4"), "stretch")
        self.assertEqual(costs.kind(rows, "conv", "tt_temp_27_sample_4"), "stretch")
        self.assertEqual(costs.kind(rows, "conv", "ss_temp_0"), "binding")

    def test_missing_configuration_fails(self):
        with self.assertRaises(costs.CostError):
            costs.config_rows("no_such_design")

    def test_missing_run_s_fails(self):
        with tempfile.TemporaryDirectory() as d:
            make_run(d, "conv", "tt", "post.log", "steps = 2\n")
            with self.assertRaises(costs.CostError):
                costs.table([d], rows_of)

    def test_garbled_run_s_fails(self):
        with tempfile.TemporaryDirectory() as d:
            make_run(d, "conv", "tt", "post.log", "run_s = 1e\n")
            with self.assertRaises(costs.CostError):
                costs.table([d], rows_of)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(costs.CostError):
                costs.table([d], rows_of)

if __name__ == "__main__":
    unittest.main()
