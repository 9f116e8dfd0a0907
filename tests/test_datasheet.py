import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

LINEAR = [50.0, 250.0]      # T = 50 + 250 u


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


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def fake_run(top, d50=None):
    """A run of the tc, supply and cal benches at tt and ss, its rows named as the configuration names them."""
    d50 = d50 or {"tt": 2781, "ss": 2301}
    about = {name: text for text, (name, _, _) in datasheet.config_rows().items()}
    values = {"ring_tc": [("tt", 0.317), ("ss", 0.297)],
              "supply_sensitivity": [("tt temp=27", 0.013), ("ss temp=27", 0.0106)],
              "cal_error": [("tt vdd=1.8", 0.091), ("ss vdd=1.8", 1.82)]}
    units = {"ring_tc": "%/C", "supply_sensitivity": "C/mV", "cal_error": "C"}
    limits = {"ring_tc": "at least 0.25", "supply_sensitivity": "at most 0.4", "cal_error": "at most 5"}
    csv = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, points in values.items():
        csv += [f"{name},{w},{v},{units[name]},schematic" for w, v in points]
        got = [v for _, v in points]
        worst = min(points, key=lambda p: p[1]) if limits[name].startswith("at least") else max(points, key=lambda p: p[1])
        table.append(f"| {about[name]} | {limits[name]} | {worst[1]} | {units[name]} | {worst[0]} | {min(got)} | "
                     f"{max(got)} | met on the schematic |")
    write(os.path.join(top, "spec", "values.csv"), "\n".join(csv) + "\n")
    write(os.path.join(top, "spec", "table.md"), "\n".join(table) + "\n")
    for corner, vdd, f0 in (("tt", "1.8", 4.71e6), ("ss", "1.62", 4.1e6)):
        write(os.path.join(top, "spec", "tc", corner, "run.sp"), f"* run at {corner}, {vdd} V, 27 C\n")
        write(os.path.join(top, "spec", "tc", corner, "run.log"),
              "".join(f"f_{t} = {f0 * (1 + 0.0036 * t):.6g}\n" for t in range(0, 101, 10)))
        write(os.path.join(top, "spec", "supply", f"{corner}_temp_27", "post.log"),
              "code_v162 = 2568\ncode_v180 = 2543\ncode_v198 = 2520\n")
        write(os.path.join(top, "spec", "cal", f"{corner}_vdd_1.8", "command.log"),
              f"t_est_0 = 0.4\nt_est_50 = 49.9\nt_est_100 = 100.2\ncode_50 = {d50[corner]}\nerror_c = 0.4\n")


def document(r):
    lines = []
    for section in (datasheet.section_pins, datasheet.section_conversion, datasheet.section_characteristics,
                    datasheet.section_curves, datasheet.section_trim, datasheet.section_resolution,
                    datasheet.section_layout, datasheet.section_limitations):
        lines += section(r)
    return "\n".join(lines)


class FakeRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.top = os.path.join(self.folder.name, "build", "signoff", "mamringtherm")
        fake_run(self.top)

    def tearDown(self):
        self.folder.cleanup()

    def test_run_named_by_command_commit_and_date(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`.ci/run` (make test) on a clean clone")
        text = document(r)
        self.assertIn("`.ci/run` (make test) on a clean clone, commit 0123abcd, 2026-12-24", text)
        self.assertNotIn(self.folder.name, text)
        self.assertNotIn("build/signoff", text)

    def test_whole_document(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        saved = datasheet.DOC, datasheet.plot_code_temp, datasheet.plot_code_supply, datasheet.plot_cal
        try:
            datasheet.DOC = self.folder.name
            datasheet.plot_code_temp = datasheet.plot_code_supply = datasheet.plot_cal = lambda *args: None
            datasheet.write(r)
        finally:
            datasheet.DOC, datasheet.plot_code_temp, datasheet.plot_code_supply, datasheet.plot_cal = saved
        with open(os.path.join(self.folder.name, "datasheet.md")) as f:
            text = f.read()
        self.assertTrue(text.startswith("<!-- generated by doc/datasheet.py from `make test`, commit 0123abcd, "
                                        "2026-12-24. Edit the generator, not this file. -->\n"))
        self.assertIn("## Trim and temperature", text)
        self.assertNotIn(self.top, text)

    def test_default_label_from_git(self):
        r = datasheet.Run(self.top, date="2026-12-24")
        self.assertRegex(r.label, r"^`signoff sim`, (commit [0-9a-f]{12}, 2026-12-24|working tree of 2026-12-24 "
                                  r"\(commit [0-9a-f]{12} with local changes\))$")

    def test_trim_section(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("16 bits, 3 integer and 13 fraction bits", text)
        self.assertIn("from 2301 (ss) to 2781 (tt)", text)
        self.assertIn("k runs from 2.946 to 3.560", text)
        self.assertIn("The crossings of devices and passives are not in this run.", text)
        self.assertIn("- Supply 1.8 V.", text)
        self.assertIn("clk 4 MHz from the same clock source", text)
        for name in datasheet.TRIM_ROWS:
            self.assertIn(f"| `{name}_*` | - | not in this run |", text)
        self.assertNotRegex(text, r"`trim_error\w*` \| [^|]* \| 0 \|")

    def test_trim_rows_when_present(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        for temp, low, high, status in ((0, -1.83, 1.99, "missed"), (100, -2.47, 1.71, "missed"),
                                        (25, -0.91, 0.97, "met")):
            row = datasheet.Row(f"trim_error_{temp}c", "error after the trim", "at least -1, at most 1", "C",
                                status, True, "trim")
            row.points = [("tt, 3sigma of 16 samples", low, "schematic"), ("tt, 3sigma of 16 samples", high, "schematic")]
            r.by_name[row.name] = row
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("| `trim_error_*` | 1.8 V | 2.47 | 100 C | C |", text)
        self.assertIn("| missed (stretch) |", text)
        self.assertIn("| `trim_error_noise_*` | - | not in this run |", text)

    def test_crossings_widen_the_range(self):
        crossings = os.path.join(self.folder.name, "crossings")
        write(os.path.join(crossings, "spec", "cal", "ss_rl_vdd_1.8", "command.log"), "code_50 = 2250\n")
        write(os.path.join(crossings, "spec", "cal", "ff_rn_vdd_1.8", "command.log"), "code_50 = 3390\n")
        r = datasheet.Run(self.top, crossings, "2026-12-24", "0123abcd", "`make test`")
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("from 2250 (ss_rl) to 3390 (ff_rn) over the run's corners and the crossings", text)

    def test_crossings_without_code_fail(self):
        crossings = os.path.join(self.folder.name, "crossings")
        write(os.path.join(crossings, "spec", "cal", "ss_rl_vdd_1.8", "command.log"), "error_c = 2.8\n")
        with self.assertRaises(datasheet.DataError):
            datasheet.Run(self.top, crossings, "2026-12-24", "0123abcd", "`make test`")
        with self.assertRaises(datasheet.DataError):
            datasheet.crossing_d50(os.path.join(self.folder.name, "nothing"))

    def test_d50_outside_the_integer_bits_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_run(folder, {"tt": 2781, "ss": 1000})
            r = datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`")
            with self.assertRaises(datasheet.DataError):
                datasheet.section_trim(r)


class TrimFigures(unittest.TestCase):
    def test_u_of_inverts_the_fit(self):
        self.assertAlmostEqual(datasheet.u_of(75.0, LINEAR), 0.1, places=9)
        self.assertAlmostEqual(datasheet.u_of(0.0, [49.9196, 275.098, -7.75141]), -0.18054, places=4)

    def test_reference_error_both_ends(self):
        # trimmed at 51 C taken as 50 C: u' = (1 + u) / 1.004 - 1
        self.assertAlmostEqual(datasheet.reference_shift(100, 1.0, LINEAR), 250 * (1.2 / 1.004 - 1.2), places=6)
        self.assertAlmostEqual(datasheet.reference_shift(0, 1.0, LINEAR), 250 * (0.8 / 1.004 - 0.8), places=6)
        self.assertAlmostEqual(datasheet.reference_shift(50, -1.0, LINEAR), 250 * (1 / 0.996 - 1), places=6)

    def test_clock_and_lsb(self):
        self.assertAlmostEqual(datasheet.clock_shift(50, 1 + 1e-4, LINEAR), 250 * (1 / 1.0001 - 1), places=9)
        self.assertAlmostEqual(datasheet.lsb_shift(LINEAR, 2.0), 250 * 1.2 * 2.0 ** -14 / 2.0, places=9)

    def test_fit_out_of_reach_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.u_of(500.0, LINEAR)


class DatasheetArguments(unittest.TestCase):
    def test_no_argument_fails(self):
        r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
