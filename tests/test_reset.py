import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SUM = os.path.join(ROOT, "bench", "reset_sum.awk")
TB = os.path.join(ROOT, "bench", "reset_tb.sv")


def case(name):
    return os.path.join(CASES, name)


def summed(*logs):
    run = subprocess.run(["awk", "-f", SUM, *logs], capture_output=True, text=True)
    figures = dict((m.group(1), int(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (\d+)$", run.stdout, re.M))
    return run.returncode, figures, run.stdout


class SumTest(unittest.TestCase):
    def test_clean_runs(self):
        with tempfile.TemporaryDirectory() as tmp:
            logs = [os.path.join(tmp, run + ".log") for run in ("rtl", "netlist")]
            for log in logs:
                shutil.copy(case("reset_clean.log"), log)
            rc, figures, out = summed(*logs)
        self.assertEqual(rc, 0)
        self.assertEqual(figures, {"unknown_outputs": 0, "wrong_values": 0, "checks": 98})
        self.assertIn("netlist  case 3bx checks 28 unknown 0 wrong 0", out)

    def test_two_unknown_outputs(self):
        rc, figures, out = summed(case("reset_clean.log"), case("reset_two_unknown.log"))
        self.assertEqual(rc, 0)
        self.assertEqual(figures, {"unknown_outputs": 2, "wrong_values": 1, "checks": 98})
        self.assertIn("reset_two_unknown unknown case 3bx: code", out)

    def test_missing_result_line(self):
        rc, figures, _ = summed(case("reset_clean.log"), case("reset_no_result.log"))
        self.assertNotEqual(rc, 0)
        self.assertEqual(figures, {})

    def test_missing_case_line(self):
        rc, figures, _ = summed(case("reset_clean.log"), case("reset_missing_case.log"))
        self.assertNotEqual(rc, 0)
        self.assertEqual(figures, {})

    def test_unfinished_case(self):
        rc, figures, _ = summed(case("reset_clean.log"), case("reset_unfinished.log"))
        self.assertNotEqual(rc, 0)
        self.assertEqual(figures, {})

    def test_missing_log(self):
        rc, figures, _ = summed(case("reset_clean.log"), case("no_such.log"))
        self.assertNotEqual(rc, 0)
        self.assertEqual(figures, {})


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus")
class PlantedUnknownTest(unittest.TestCase):
    # err is x in the stand-in, so exactly one of the seven outputs is unknown at every check.
    def test_every_check_counts_err(self):
        with tempfile.TemporaryDirectory() as tmp:
            vvp = os.path.join(tmp, "plant.vvp")
            log = os.path.join(tmp, "plant.log")
            subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", vvp, case("reset_plant.sv"), TB],
                           check=True)
            with open(log, "w") as f:
                subprocess.run(["vvp", "-n", vvp], stdout=f, check=True)
            with open(log) as f:
                text = f.read()
            rc, figures, _ = summed(log)

        lines = re.findall(r"^case (\w+) checks (\d+) unknown (\d+) wrong (\d+)", text, re.M)
        self.assertEqual(len(lines), 14)
        for label, checks, unknown, _ in lines:
            self.assertGreater(int(checks), 0, label)
            self.assertEqual(int(unknown) * 7, int(checks), label)
        self.assertEqual(rc, 0)
        self.assertEqual(figures["unknown_outputs"] * 7, figures["checks"])
        self.assertIn("unknown case 1x: err = x at 1145.000 ns, 20 ns after the first clk rise in reset", text)


if __name__ == "__main__":
    unittest.main()
