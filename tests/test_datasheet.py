import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True, cwd=ROOT)


class Datasheet(unittest.TestCase):
    def test_missing_run_fails(self):
        self.assertEqual(run("/nonexistent/run").returncode, 1)

    def test_run_without_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            os.makedirs(os.path.join(d, "spec"))
            r = run(d)
            self.assertEqual(r.returncode, 1)
            self.assertIn("cannot read", r.stderr)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            os.makedirs(os.path.join(d, "spec"))
            open(os.path.join(d, "spec", "values.csv"), "w").write("row,where,value,unit,netlist\n")
            open(os.path.join(d, "spec", "table.md"), "w").write("| Row | Limit |\n|---|---|\n| x |\n")
            r = run(d)
            self.assertEqual(r.returncode, 1)


class DatasheetArguments(unittest.TestCase):
    def test_no_argument_fails(self):
        r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
