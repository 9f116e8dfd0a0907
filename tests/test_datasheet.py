import json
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


SAMPLED = "tt, 3sigma of 16 samples"
TWO_SIDED = {"trim_error_supply_low_0c": [(SAMPLED, 4.041), (SAMPLED, 0.3461)],
             "trim_error_supply_high_0c": [(SAMPLED, -0.5425), (SAMPLED, -4.012)]}


def fake_run(top, d50=None, report=True, extra=None):
    """A run of the tc, supply and cal benches at tt and ss. table.md gives each row a text that is not the
    configuration's, and report.json names the rows; without report.json the texts are the configuration's."""
    d50 = d50 or {"tt": 2781, "ss": 2301}
    config = datasheet.config_rows()
    values = {"ring_tc": [("tt", 0.317), ("ss", 0.297)],
              "supply_sensitivity": [("tt temp=27", 0.013), ("ss temp=27", 0.0106)],
              "cal_error": [("tt vdd=1.8", 0.091), ("ss vdd=1.8", 1.82)], **(extra or {})}
    csv = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    items, notes = [], []
    for name, points in values.items():
        spec = config.get(name, config["trim_error_0c"])
        limit = ", ".join(f"at {side} {spec[key]}" for side, key in (("least", "min"), ("most", "max")) if key in spec)
        csv += [f"{name},\"{w}\",{v},{spec['unit']},schematic" for w, v in points]
        got = [v for _, v in points]
        where, worst = max(points, key=lambda p: max(spec.get("min", -1e9) - p[1], p[1] - spec.get("max", 1e9)))
        met = spec.get("min", -1e9) <= worst <= spec.get("max", 1e9)
        status = ("met" if met else "missed") + " on the schematic"
        text = f"{name.replace('_', ' ')}, as this run words it" if report else spec["about"]
        table.append(f"| {text} | {limit} | {worst} | {spec['unit']} | {where} | {min(got)} | {max(got)} | {status}"
                     + (" (stretch) |" if spec.get("stretch") else " |"))
        said = f"{worst} {spec['unit']} ({limit}) at {where}"
        if spec.get("stretch"):
            notes.append(f"stretch row {name}, {status}: {said}")
        else:
            items.append({"name": name, "status": "pass" if met else "fail", "text": said})
    write(os.path.join(top, "spec", "values.csv"), "\n".join(csv) + "\n")
    write(os.path.join(top, "spec", "table.md"), "\n".join(table) + "\n")
    if report:
        write(os.path.join(top, "report.json"), json.dumps({"name": "mamringtherm", "verdict": "PASS",
                                                            "checks": {"spec": {"items": items, "notes": notes}}}))
    for corner, vdd, f0 in (("tt", "1.8", 4.71e6), ("ss", "1.62", 4.1e6)):
        write(os.path.join(top, "spec", "tc", corner, "run.sp"), f"* run at {corner}, {vdd} V, 27 C\n")
        write(os.path.join(top, "spec", "tc", corner, "run.log"),
              "".join(f"f_{t} = {f0 * (1 + 0.0036 * t):.6g}\n" for t in range(0, 101, 10)))
        write(os.path.join(top, "spec", "supply", f"{corner}_temp_27", "post.log"),
              "code_v162 = 2568\ncode_v180 = 2543\ncode_v198 = 2520\n")
        write(os.path.join(top, "spec", "cal", f"{corner}_vdd_1.8", "command.log"),
              f"t_est_0 = 0.4\nt_est_50 = 49.9\nt_est_100 = 100.2\ncode_50 = {d50[corner]}\nerror_c = 0.4\n")


def fake_crossings(top, errors):
    """A run of the cal bench at the crossings: {crossing: (error, D(50))}."""
    write(os.path.join(top, "spec", "values.csv"), "row,where,value,unit,netlist\n" + "".join(
        f"cal_error_crossings,{c} vdd=1.8,{e},C,schematic\n" for c, (e, _) in errors.items()))
    for c, (_, d50) in errors.items():
        write(os.path.join(top, "spec", "cal", f"{c}_vdd_1.8", "command.log"), f"code_50 = {d50}\n")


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
        self.assertRegex(r.label, r"^`signoff run signoff/mamringtherm.toml`, (commit [0-9a-f]{12}, 2026-12-24|"
                                  r"working tree of 2026-12-24 \(commit [0-9a-f]{12} with local changes\))$")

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
        self.assertIn("The accuracy after the trim is not stated", text)
        self.assertNotRegex(text, r"\+-\d")
        self.assertIn("capacitor corners, was not in the runs read.", text)

    def add_trim_rows(self, r, name, errors):
        for temp, low, high in errors:
            row = datasheet.Row(f"{name}_{temp}c", "error after the trim", "at least -1, at most 1", "C",
                                "met" if -1 <= low and high <= 1 else "missed", True, "trim")
            row.points = [(SAMPLED, low, "schematic"), (SAMPLED, high, "schematic")]
            r.by_name[row.name] = row

    def test_trim_rows_when_present(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        self.add_trim_rows(r, "trim_error", ((0, -1.83, 1.99), (100, -2.47, 1.71), (25, -0.91, 0.97)))
        self.add_trim_rows(r, "trim_error_supply_low", ((0, 0.35, 4.04), (100, -1.8, 3.16)))
        self.add_trim_rows(r, "trim_error_supply_high", ((0, -4.01, -0.54), (100, -4.39, -0.2)))
        self.add_trim_rows(r, "trim_error_noise_high", ((0, -1.5, 2.3), (100, -2.1, 1.9)))
        self.add_trim_rows(r, "trim_error_noise_low", ((0, -2.2, 1.6), (100, -2.6, 1.4)))
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("| `trim_error_*` | 1.8 V | 2.47 | 100 C | C |", text)
        self.assertIn("| missed (stretch) |", text)
        self.assertIn("| `trim_error_noise_high_*`, `trim_error_noise_low_*` | 1.8 V, with code noise at trim and "
                      "reading | 2.6 | 100 C |", text)
        self.assertIn("each of 16 fixed-seed mismatch parts at tt is trimmed at 50 C and 1.8 V and read at 0, 25 "
                      "and 100 C", text)
        self.assertIn("the accuracy is +-4.4 C over the specified supply of 1.62-1.98 V, and +-2.5 C at 1.8 V "
                      "(3 sigma, 16 samples, tt, one-point trim at 50 C)", text)
        self.assertIn("here at 1.98 V and 100 C", text)

    def test_trim_noise_rows_of_an_older_run(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        self.add_trim_rows(r, "trim_error_noise", ((0, -1.88, 2.12), (100, -2.44, 1.66)))
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("| `trim_error_noise_*` | 1.8 V, with code noise at trim and reading | 2.44 | 100 C |", text)

    def test_crossings_widen_the_range(self):
        crossings = os.path.join(self.folder.name, "crossings")
        fake_crossings(crossings, {"ss_rl": (2.7, 2250), "ff_rn": (0.4, 3390), "tt_rh": (1.9, 2700)})
        r = datasheet.Run(self.top, crossings, "2026-12-24", "0123abcd", "`make test`")
        text = "\n".join(datasheet.section_trim(r))
        self.assertIn("from 2250 (ss_rl) to 3390 (ff_rn) over the run's corners and the crossings", text)
        self.assertIn("runs from 0.4 C (ff_rn) to 2.7 C (ss_rl) over the 3 crossings of the device corners with "
                      "the resistor and capacitor corners, and is 1.9 C (tt_rh) with tt devices "
                      "(`cal_error_crossings`, 1.8 V, the crossings run of `make test`, commit 0123abcd, 2026-12-24).", text)

    def test_crossings_without_code_fail(self):
        crossings = os.path.join(self.folder.name, "crossings")
        fake_crossings(crossings, {"ss_rl": (2.7, 2250)})
        write(os.path.join(crossings, "spec", "cal", "ss_rl_vdd_1.8", "command.log"), "error_c = 2.8\n")
        with self.assertRaises(datasheet.DataError):
            datasheet.Run(self.top, crossings, "2026-12-24", "0123abcd", "`make test`")
        with self.assertRaises(datasheet.DataError):
            datasheet.crossing_d50(os.path.join(self.folder.name, "nothing"))
        write(os.path.join(crossings, "spec", "values.csv"), "row,where,value,unit,netlist\n")
        with self.assertRaises(datasheet.DataError):
            datasheet.crossing_errors(crossings)

    def test_two_sided_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_run(folder, extra=TWO_SIDED)
            text = document(datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`"))
        self.assertIn("| `trim_error_supply_low_0c` | tt, 16 samples | 0.3461 | 2.194 | 4.041 | C |", text)
        self.assertIn("| `trim_error_supply_high_0c` | tt, 16 samples | -4.012 | -2.277 | -0.5425 | C |", text)
        self.assertIn("- `trim_error_supply_low_0c` is missed (stretch): 4.041 C at worst", text)
        self.assertIn("- `trim_error_supply_high_0c` is missed (stretch): -4.012 C at worst", text)

    def test_rows_named_by_report_not_by_text(self):
        r = datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        self.assertEqual([row.name for row in r.rows], ["ring_tc", "supply_sensitivity", "cal_error"])
        self.assertEqual(r.by_name["ring_tc"].about, "ring tc, as this run words it")
        self.assertIn("`function`", " ".join(f"`{m}`" for m in r.missing))

    def test_rows_named_without_a_report(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_run(folder, report=False)
            path = os.path.join(folder, "spec", "table.md")
            with open(path) as f:
                table = f.read()
            write(path, table.replace(datasheet.config_rows()["ring_tc"]["about"], "a text of an older run"))
            r = datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`")
            self.assertEqual(r.by_name["ring_tc"].points, [("tt", 0.317, "schematic"), ("ss", 0.297, "schematic")])
            write(path, table.replace(datasheet.config_rows()["ring_tc"]["about"], "a text of an older run")
                  .replace("| 0.297 | 0.317 |", "| 0.29 | 0.317 |"))
            with self.assertRaises(datasheet.DataError):
                datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`")

    def test_rows_the_configuration_lacks_are_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_run(folder, extra={"trim_error_old_0c": [(SAMPLED, -0.5), (SAMPLED, 0.6)]})
            text = document(datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`"))
        self.assertIn("| `trim_error_old_0c` | tt, 16 samples | -0.5 | 0.05 | 0.6 | C |", text)
        self.assertIn("The run also holds `trim_error_old_0c`, which the configuration no longer has.", text)

    def test_report_and_table_that_differ_fail(self):
        path = os.path.join(self.top, "report.json")
        with open(path) as f:
            report = json.load(f)
        items = report["checks"]["spec"]["items"]
        items[0]["text"] = items[0]["text"].replace("at least 0.25", "at least 0.2")
        write(path, json.dumps(report))
        with self.assertRaises(datasheet.DataError):
            datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")
        items.pop(0)
        write(path, json.dumps(report))
        with self.assertRaises(datasheet.DataError):
            datasheet.Run(self.top, None, "2026-12-24", "0123abcd", "`make test`")

    def test_d50_outside_the_integer_bits_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_run(folder, {"tt": 2781, "ss": 1000})
            r = datasheet.Run(folder, None, "2026-12-24", "0123abcd", "`make test`")
            with self.assertRaises(datasheet.DataError):
                datasheet.section_trim(r)


class Worst(unittest.TestCase):
    def test_two_sided_both_orders(self):
        for values, expected in (([4.04, 0.35], 4.04), ([0.35, 4.04], 4.04), ([-0.54, -4.01], -4.01),
                                 ([-4.01, -0.54], -4.01), ([0.2, -0.9, 0.5], -0.9), ([-0.9, 0.95], 0.95)):
            self.assertEqual(datasheet.worst(values, "at least -1, at most 1"), expected, values)

    def test_one_sided_and_none(self):
        self.assertEqual(datasheet.worst([0.31, 0.29], "at least 0.25"), 0.29)
        self.assertEqual(datasheet.worst([0.29, 0.31], "at least 0.25"), 0.29)
        self.assertEqual(datasheet.worst([1.8, 0.09], "at most 5"), 1.8)
        self.assertEqual(datasheet.worst([0.09, 1.8], "no limit"), 1.8)

    def test_garbled_limit_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.worst([1.0], "between 1 and 2")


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
