"""Short tests of the result parsing in bench/logic.sh (sh bench/logic.sh parse LOG)."""
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "logic.sh")


def parse(text):
    with tempfile.TemporaryDirectory() as folder:
        log = os.path.join(folder, "logic.log")
        with open(log, "w") as f:
            f.write(text)
        done = subprocess.run(["sh", SCRIPT, "parse", log], capture_output=True, text=True)
    return done.returncode, done.stdout


class LogicLogTest(unittest.TestCase):
    def test_known_failure_count(self):
        rc, out = parse("FAIL seam sweep at 3000 steps: code 3052, 3022 steps, f 6.295833 MHz (at 120.500 us)\n"
                        "FAIL overflow: code 15360 at 16100 steps (at 130.000 us)\n"
                        "checks = 3511\nfailures = 2\nlogic_tb.sv:369: $finish called at 23553502000 (1ps)\n")
        self.assertEqual(rc, 0)
        self.assertEqual(out.splitlines(), ["checks = 3511", "failures = 2"])

    def test_clean_run(self):
        rc, out = parse("checks = 12\nfailures = 0\n")
        self.assertEqual(rc, 0)
        self.assertIn("failures = 0", out.splitlines())

    def test_missing_failures_line(self):
        rc, out = parse("FAIL reset in COUNT: outputs on reset (at 1.000 us)\nchecks = 40\n")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("failures =", out)

    def test_missing_checks_line(self):
        rc, _ = parse("failures = 0\n")
        self.assertNotEqual(rc, 0)

    def test_fatal_before_the_result(self):
        rc, _ = parse("FATAL: model/mrt_analog_model.sv:44: mrt_analog_model: cannot open table x.txt\n")
        self.assertNotEqual(rc, 0)

    def test_two_result_lines(self):
        rc, _ = parse("checks = 10\nfailures = 0\nchecks = 10\nfailures = 3\n")
        self.assertNotEqual(rc, 0)

    def test_not_a_count(self):
        rc, _ = parse("checks = 10\nfailures = x\n")
        self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
