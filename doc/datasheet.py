#!/usr/bin/env python3
import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
sys.path.insert(0, os.path.join(ROOT, "model"))
import code2temp  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "bench"))
import costs  # noqa: E402

N2 = 30             # phase steps per ring period (2N, N = 15)
T_WINDOW = 16e-6    # count window, 64 periods of the 4 MHz clk
HOST_PINS = ["clk", "rst_n", "wake", "code", "valid", "done", "err"]
COLOURS = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SHORT = {
    "function_tt": "code error against the ring's own count, tt",
    "function": "code error against the ring's own count",
    "function_ss_hot": "code error at ss, 100 C, 1.98 V",
    "active_current": "active supply current of the analog half",
    "powerdown_current": "power-down supply current",
    "wake_time": "wake to code",
    "wake_time_ramp": "wake to code after a supply ramp",
    "ring_tc": "smallest local TC of the ring frequency",
    "resolution": "phase steps in one window at 0 C",
    "supply_sensitivity": "supply sensitivity before correction",
    "cal_error": "error after the one-point correction",
    "cal_error_stretch": "error after the one-point correction (stretch)",
    "model_agreement": "model against transistors",
    "mismatch_spread": "raw-code spread under mismatch (sigma/mean)",
    "bias_startup": "reference start-up",
    "logic_bench": "failed checks, logic bench",
    "logic_reset": "unknown outputs after reset",
    "logic_reset_values": "wrong values after reset",
    "flow_setup_slack": "setup slack of the control",
    "flow_hold_slack": "hold slack of the control",
    "flow_violations": "routing and antenna violations",
    "ready_stuck": "rdy with the start-up branch cut",
    "ready_margin": "ready trip over the reference current",
    "phase_sweep": "missing phase codes",
    "phase_order": "phase codes out of order",
    "rewake_repeat": "kept request, code difference",
    "rewake_function": "kept request, code error",
    "code_noise": "code noise, estimate",
    "logic_leakage": "idle leakage of the control, flow's fast corner",
    "trim_conversions_read": "conversions read in each trim-bench part",
    "model_ratio_agreement": "model against transistors, after the trim",
}
# one line a kind of trim row: its rows NAME_<T>c, and the supply at which the parts are read
TRIM_ROWS = {"trim_error": (r"trim_error_(\d+)c", "1.8 V"),
             "trim_error_supply_low": (r"trim_error_supply_low_(\d+)c", "1.62 V"),
             "trim_error_supply_high": (r"trim_error_supply_high_(\d+)c", "1.98 V"),
             "trim_error_noise": (r"trim_error_noise_(?:high_|low_)?(\d+)c",
                                  "1.8 V, with code noise at trim and reading")}
TRIM_SUPPLY = ["trim_error", "trim_error_supply_low", "trim_error_supply_high"]
TRIM_TITLE = {None: "1.8 V", "supply_low": "read at 1.62 V", "supply_high": "read at 1.98 V",
              "noise": "1.8 V, with code noise", "noise_high": "1.8 V, plus 3 sigma of code noise",
              "noise_low": "1.8 V, minus 3 sigma of code noise"}
K_INT_BITS = 3      # k < 8, so any D(50) above 1024
K_FRAC_BITS = 13    # with C = 2^13, k_q = round(2^26 / D(50))
T_TRIM = 50
SOURCE_OF_BENCH = {"model": "model", "cal": "model", "logic": "RTL (Icarus)",
                   "logic_reset": "RTL and netlist (Icarus)", "flow": "OpenROAD flow"}


class DataError(Exception):
    pass


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}")


def number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise DataError(f"{what}: {text!r} is not a number")
    if not math.isfinite(v):
        raise DataError(f"{what}: {text!r} is not a number")
    return v


def printed(path, names=None):
    """{name: value} of the lines 'name = number' of a log; a name printed twice is an error."""
    out = {}
    for name, text in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", read(path), re.M):
        if names is not None and not re.fullmatch(names, name):
            continue
        if name in out:
            raise DataError(f"{path}: {name} is printed twice")
        out[name] = number(text, f"{path}: {name}")
    return out


def folder_of(where):
    return where.split(",")[0].strip().replace(" ", "_").replace("=", "_")


def corner_of(where):
    return where.split()[0].rstrip(",")


def conditions_of(where):
    return dict(re.findall(r"(\w+)=([^\s,]+)", where.split(",")[0]))


# ---- RUN FOLDER: TABLE, VALUES, REPORT

class Row:
    def __init__(self, name, about, limit, unit, status, stretch, bench):
        self.name, self.about, self.limit, self.unit = name, about, limit, unit
        self.status, self.stretch, self.bench = status, stretch, bench
        self.points = []        # (where, value, netlist)
        self.reason = ""
        self.configured = True  # the configuration has a row of this name


def config_rows():
    """{name: spec} of the macro's configuration and what it includes."""
    try:
        return {spec["name"]: spec for spec in costs.config_specs("mamringtherm", ROOT)}
    except costs.CostError as e:
        raise DataError(str(e))


def read_table(run):
    path = os.path.join(run, "spec", "table.md")
    lines = [ln for ln in read(path).splitlines() if ln.startswith("|")]
    head = [c.strip() for c in re.split(r"(?<!\\)\|", lines[0])[1:-1]] if lines else []
    if head != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise DataError(f"{path}: not a signoff specification table")
    out = []
    for ln in lines[2:]:
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", ln)[1:-1]]
        if len(cells) != 8:
            raise DataError(f"{path}: a row with {len(cells)} cells: {ln[:80]}")
        out.append(dict(zip(head, cells)))
    if not out:
        raise DataError(f"{path}: no rows")
    return out


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    read(path)
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: columns {reader.fieldnames}, not row, where, value, unit, netlist")
        values = {}
        for n, rec in enumerate(reader, 2):
            values.setdefault(rec["row"], []).append(
                (rec["where"], number(rec["value"], f"{path} line {n}"), rec["netlist"]))
    return values


def agrees(cells, points):
    """Whether a table.md line and a row's values.csv values give the same least and greatest values."""
    if not cells["Worst"] or not points:
        return not cells["Worst"] and not points
    least, greatest = (number(cells[k], f"table.md {cells['Row'][:40]!r} {k}") for k in ("Least", "Greatest"))
    got = [v for _, v, _ in points]
    return close(min(got), least) and close(max(got), greatest)


def report_names(report, table):
    """The row name of each table.md line from report.json, which lists the binding rows by name as its spec
    items and the stretch rows in its spec notes, each in the table's order."""
    spec = report.get("checks", {}).get("spec", {})
    said = {False: [(item["name"], item.get("text", "")) for item in spec.get("items", [])],
            True: [m.groups() for note in spec.get("notes", [])
                   if (m := re.match(r"stretch row (\w+), (.*)", note))]}
    kinds = [cells["Status"].endswith("(stretch)") for cells in table]
    for stretch, listed in said.items():
        if kinds.count(stretch) != len(listed):
            raise DataError(f"report.json names {len(listed)} {'stretch' if stretch else 'binding'} rows and "
                            f"table.md has {kinds.count(stretch)}")
    names = []
    for cells, stretch in zip(table, kinds):
        name, text = said[stretch].pop(0)
        limit = re.search(r"\((at (?:least|most) [^)]*|no limit)\)", text)
        if limit and limit.group(1) != cells["Limit"]:
            raise DataError(f"report.json gives {name} the limit {limit.group(1)!r}, and table.md line "
                            f"{cells['Row'][:60]!r} at the same place {cells['Limit']!r}")
        names.append(name)
    return names


def table_names(table, values, report, known):
    """The row name of each table.md line, which gives a row's text and not its name.

    The names come from report.json. A run without one (signoff sim) is named by the configuration's text for
    a row, or else by the one values.csv row that agrees with the line."""
    if report:
        return report_names(report, table)
    about = {spec["about"]: name for name, spec in known.items() if spec.get("about")}
    names = []
    for cells in table:
        name = about.get(cells["Row"])
        if name is None:
            fits = [n for n, points in values.items() if n not in names and agrees(cells, points)]
            if len(fits) != 1:
                raise DataError(f"table.md line {cells['Row'][:60]!r} is not named: the configuration has no "
                                f"such row text and {len(fits)} values.csv rows agree with it")
            name = fits[0]
        names.append(name)
    return names


def run_rows(run, report):
    """The run's rows, named, and the configuration's rows that the run does not have."""
    known = config_rows()
    values = read_values(run)
    table = read_table(run)
    rows = []
    for cells, name in zip(table, table_names(table, values, report, known)):
        spec = known.get(name, {})
        status = re.sub(r" \(stretch\)$", "", cells["Status"])
        stretch = status != cells["Status"] or bool(spec.get("stretch"))
        bench = spec["figure"].split(".")[0] if "figure" in spec else None
        row = Row(name, cells["Row"], cells["Limit"], cells["Unit"], status, stretch, bench)
        row.configured = bool(spec)
        row.points = values.pop(name, [])
        if not agrees(cells, row.points):
            got = [v for _, v, _ in row.points]
            raise DataError(f"{name}: table.md gives {cells['Least'] or '-'} to {cells['Greatest'] or '-'}, "
                            f"values.csv " + (f"{min(got):g} to {max(got):g}" if got else "no value"))
        rows.append(row)
    if values:
        raise DataError(f"values.csv rows that table.md does not list: {', '.join(values)}")
    missing = [name for name in known if name not in [r.name for r in rows]]
    return rows, missing


def close(a, b):
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-300


def run_date(run):
    path = os.path.join(run, "spec", "values.csv")
    try:
        stamp = os.path.getmtime(path)
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}")
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def git(*args):
    try:
        done = subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True)
    except OSError as e:
        raise DataError(f"git {args[0]}: {e.strerror} (give --commit)")
    if done.returncode != 0:
        raise DataError(f"git {args[0]}: {done.stderr.strip() or 'failed'} (give --commit)")
    return done.stdout.strip()


def source_commit():
    """(commit, clean) of the project's checkout. The generator's own outputs do not count as changes."""
    commit = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  ":(exclude)doc/datasheet.md", ":(exclude)doc/ds_*.png")
    return commit, not changed


def run_name(folder):
    """The configuration a run folder is of, as its report.json or else the folder's name gives it."""
    return report_of(folder).get("name") or os.path.basename(os.path.normpath(folder))


def run_label(folder, date, commit=None, command=None):
    """The run as the datasheet names it: command, commit and date."""
    if not command:
        signed = os.path.exists(os.path.join(folder, "report.json"))
        command = f"`signoff run signoff/{run_name(folder)}.toml`" if signed else "`signoff sim`"
    if commit:
        return f"{command}, commit {commit}, {date}"
    commit, clean = source_commit()
    if clean:
        return f"{command}, commit {commit}, {date}"
    return f"{command}, working tree of {date} (commit {commit} with local changes)"


def report_of(run):
    path = os.path.join(run, "report.json")
    if not os.path.exists(path):
        return {}
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as e:
        raise DataError(f"{path}: {e}")


def reasons(rows, report):
    """Why a row was not measured: the run's own words, then the pending list's."""
    spec = report.get("checks", {}).get("spec", {})
    said = {item["name"]: item.get("text", "") for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), not measured: (.*)", note)
        if m:
            said[m.group(1)] = m.group(2)
    pending = {}
    for ln in read(os.path.join(ROOT, "signoff", "pending")).splitlines():
        m = re.match(r"mamringtherm:spec:(\w+)\s+(.*)", ln)
        if m:
            pending[m.group(1)] = m.group(2).strip()
    for row in rows:
        row.reason = "; ".join(x for x in (said.get(row.name, ""), pending.get(row.name, "")) if x)
    return pending


# ---- CHARACTERISTICS TABLE

def fmt(v):
    if v == 0:
        return "0"
    if abs(v) >= 1e4 or abs(v) < 1e-3:
        return f"{v:.3g}"
    return f"{v:.4g}"


def bounds(limit):
    """(low, high) of a limit 'at least A, at most B', None for an open side."""
    if limit == "no limit":
        return None, None
    m = re.fullmatch(r"(?:at least (\S+?))?(?:, )?(?:at most (\S+))?", limit)
    if not m or not (m.group(1) or m.group(2)):
        raise DataError(f"limit {limit!r} is neither 'at least A', 'at most B', both nor 'no limit'")
    return tuple(None if x is None else number(x, f"limit {limit!r}") for x in m.groups())


def beyond(value, low, high):
    """How far a value lies beyond its limit: positive outside, negative inside (minus its distance to the
    nearer bound). With no bound it is the value itself."""
    sides = ([low - value] if low is not None else []) + ([value - high] if high is not None else [])
    return max(sides) if sides else value


def worst(values, limit):
    """The value farthest beyond either bound or, when all are inside, the one closest to a bound. A one-sided
    limit gives the least or the greatest value, and no limit the greatest."""
    low, high = bounds(limit)
    return max(values, key=lambda v: beyond(v, low, high))


def samples_of(row):
    """The number of mismatch samples behind a row, from its values.csv places, or None."""
    found = {int(n) for w, _, _ in row.points for n in re.findall(r"(\d+) samples", w)}
    if len(found) > 1:
        raise DataError(f"{row.name}: values.csv gives {sorted(found)} samples")
    return found.pop() if found else None


def sigma3(row):
    """Whether the row is given as mean -+ 3 sigma over mismatch samples, two values at one place."""
    return any("3sigma" in w for w, _, _ in row.points)


def typical(row):
    """The tt value, at 27 C where the row runs at several temperatures, and otherwise the tt point worst against
    the limit. A row over mismatch samples (mean -+ 3 sigma) gives its mean."""
    tt = [(w, v) for w, v, _ in row.points if corner_of(w) == "tt"]
    if not tt:
        return None
    if sigma3(row):
        return sum(v for _, v in tt) / len(tt)
    at27 = [(w, v) for w, v in tt if conditions_of(w).get("temp", "27") == "27"]
    return worst([v for _, v in (at27 or tt)], row.limit)


def conditions_text(row, corners):
    seen = [corner_of(w) for w, _, _ in row.points]
    names = [c for c in corners if c in seen]
    text = f"{len(names)} corners" if len(names) == len(corners) > 1 else " ".join(names)
    temps = sorted({float(conditions_of(w)["temp"]) for w, _, _ in row.points if "temp" in conditions_of(w)})
    vdds = sorted({float(conditions_of(w)["vdd"]) for w, _, _ in row.points if "vdd" in conditions_of(w)})
    if temps:
        text += ", " + "/".join(f"{t:g}" for t in temps) + " C"
    if vdds:
        text += ", " + "/".join(f"{v:g}" for v in vdds) + " V"
    samples = re.search(r"(\d+) samples", " ".join(w for w, _, _ in row.points))
    if samples:
        text += f", {samples.group(1)} samples"
    return text


def source_text(row, extracted):
    if row.bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[row.bench]
    kinds = {n for _, _, n in row.points}
    if kinds == {"schematic"}:
        return "extracted core" if extracted else "schematic"
    if kinds <= {"layout", "configured"}:
        return "extracted"
    raise DataError(f"{row.name}: netlist column {sorted(kinds)} not understood")


def limit_text(limit, unit=""):
    if limit == "no limit":
        return "-"
    text = limit.replace("at most ", "<= ").replace("at least ", ">= ")
    return f"{text} {unit}".strip()


def scaled(row):
    """Values and unit for the table: volts under 1 mV are given in uV."""
    got = [v for _, v, _ in row.points]
    if row.unit == "V" and got and max(abs(v) for v in got) < 1e-3:
        return 1e6, "uV"
    return 1.0, row.unit


def title_of(row):
    m = re.fullmatch(r"trim_error(?:_(supply_low|supply_high|noise|noise_high|noise_low))?_(\d+)c", row.name)
    if m:
        return f"error after the trim at {m.group(2)} C, {TRIM_TITLE[m.group(1)]}"
    return SHORT.get(row.name, row.about)


def characteristics(rows, corners, extracted, date):
    out = ["| parameter | row | conditions | min | typ | max | unit | limit | status | source | run |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        title = title_of(row)
        status = row.status.replace(" on the schematic", "") + (" (stretch)" if row.stretch else "")
        scale, unit = scaled(row)
        if row.points:
            got = [v * scale for _, v, _ in row.points]
            typ = typical(row)
            cells = [conditions_text(row, corners), fmt(min(got)), "-" if typ is None else fmt(typ * scale),
                     fmt(max(got))]
        else:
            cells = ["-", "-", "-", "-"]
        source = source_text(row, extracted) if row.points else SOURCE_OF_BENCH.get(row.bench, "-")
        out.append("| " + " | ".join([title, f"`{row.name}`", *cells, unit, limit_text(row.limit, row.unit),
                                      status, source, date if row.points else "-"]) + " |")
    return "\n".join(out)


# ---- CURVES

def tc_codes(run, rows):
    """{corner: [(T, code)]} from the tc bench's frequencies, code = 2N f Tw."""
    row = next((r for r in rows if r.name == "ring_tc"), None)
    if row is None or not row.points:
        raise DataError("the run has no ring_tc row, so no tc bench to draw the code against temperature from")
    out = {}
    for where, _, _ in row.points:
        path = os.path.join(run, "spec", "tc", folder_of(where), "run.log")
        f = printed(path, r"f_\d+")
        temps = sorted(int(k[2:]) for k in f)
        if not temps or temps[0] != 0 or temps[-1] != 100:
            raise DataError(f"{path}: the frequencies do not run from f_0 to f_100")
        out[corner_of(where)] = [(t, N2 * T_WINDOW * f[f"f_{t}"]) for t in temps]
    return out


def conv_codes(run, rows):
    """{corner: [(T, code)]}: the conversions of the function row, each its own run folder's code."""
    row = next((r for r in rows if r.name == "function"), None)
    out = {}
    for where, _, _ in (row.points if row else []):
        path = os.path.join(run, "spec", "conv", folder_of(where), "run.log")
        code = printed(path, r"code").get("code")
        if code is None:
            raise DataError(f"{path}: no code printed")
        out.setdefault(corner_of(where), []).append((float(conditions_of(where)["temp"]), code))
    return out


def supply_codes(run, rows):
    row = next((r for r in rows if r.name == "supply_sensitivity"), None)
    if row is None or not row.points:
        raise DataError("the run has no supply_sensitivity row, so no supply bench")
    out = {}
    for where, _, _ in row.points:
        path = os.path.join(run, "spec", "supply", folder_of(where), "post.log")
        got = printed(path, r"code_v\d+")
        if sorted(got) != ["code_v162", "code_v180", "code_v198"]:
            raise DataError(f"{path}: expected code_v162, code_v180 and code_v198")
        out[corner_of(where)] = [(int(k[6:]) / 100, v) for k, v in sorted(got.items())]
    return out


def cal_errors(run, rows):
    row = next((r for r in rows if r.name == "cal_error"), None)
    if row is None or not row.points:
        return None
    out = {}
    for where, _, _ in row.points:
        path = os.path.join(run, "spec", "cal", folder_of(where), "command.log")
        est = printed(path, r"t_est_\d+")
        if len(est) < 3:
            raise DataError(f"{path}: fewer than three t_est_ figures")
        out[corner_of(where)] = sorted((int(k[6:]), v - int(k[6:])) for k, v in est.items())
    return out


def cal_d50(run, rows):
    """{corner: D(50)}, the code_50 that the cal bench prints at each corner of the cal_error row."""
    row = next((r for r in rows if r.name == "cal_error"), None)
    out = {}
    for where, _, _ in (row.points if row else []):
        path = os.path.join(run, "spec", "cal", folder_of(where), "command.log")
        got = printed(path, r"code_50")
        if "code_50" not in got:
            raise DataError(f"{path}: no code_50 printed")
        out[corner_of(where)] = got["code_50"]
    return out


def crossing_d50(folder):
    """{crossing: D(50)} from a run of the cal bench at the crossings (signoff/mrt_cal_crossings.toml)."""
    out = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "cal", "*", "command.log"))):
        got = printed(path, r"code_50")
        if "code_50" not in got:
            raise DataError(f"{path}: no code_50 printed")
        out[re.sub(r"_(vdd|temp)_.*$", "", os.path.basename(os.path.dirname(path)))] = got["code_50"]
    if not out:
        raise DataError(f"{folder}: no cal runs under spec/cal")
    return out


def crossing_errors(folder):
    """{crossing: error} of the row cal_error_crossings of a run of the cal bench at the crossings."""
    points = read_values(folder).get("cal_error_crossings")
    if not points:
        raise DataError(f"{folder}: values.csv has no cal_error_crossings row")
    out = {}
    for where, value, _ in points:
        if corner_of(where) in out:
            raise DataError(f"{folder}: cal_error_crossings is given twice at {corner_of(where)}")
        out[corner_of(where)] = value
    return out


def noise_figures(run):
    """{corner: figures} of the noise bench, if the run has it."""
    base = os.path.join(run, "spec", "noise")
    if not os.path.isdir(base):
        return {}
    out = {}
    for sub in sorted(os.listdir(base)):
        path = os.path.join(base, sub, "post.log")
        got = printed(path, r"feed_noise_ppm|below_1khz_pct|code_est|dcode_dc|code_noise_rms_steps|code_noise_rms_c")
        if len(got) != 6:
            raise DataError(f"{path}: the noise figures are not all there")
        out[sub] = got
    return out


def slope_at(codes, t):
    pts = sorted(codes)
    for (t1, c1), (t2, c2) in zip(pts, pts[1:]):
        if t1 <= t <= t2:
            return (c2 - c1) / (t2 - t1)
    raise DataError(f"no tc points around {t} C")


def figure():
    # matplotlib lives in the plot venv; the run folder is read and checked without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.grid(True, lw=0.4, alpha=0.5)
    return fig, ax


STAMP = {}


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, name), dpi=100, metadata=STAMP)
    fig.clf()


def plot_code_temp(tc, conv, corners):
    fig, ax = figure()
    for c in corners:
        if c in tc:
            t, code = zip(*tc[c])
            ax.plot(t, code, "-", color=COLOURS.get(c), lw=1.2, label=c)
        if c in conv:
            t, code = zip(*sorted(conv[c]))
            ax.plot(t, code, "o", color=COLOURS.get(c), ms=4, mfc="none")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("raw code (steps)")
    ax.set_title("raw code against temperature; lines 2N f Tw, circles conversions", fontsize=9)
    ax.legend(fontsize=8)
    save(fig, "ds_code_temp.png")


def plot_corners(data, corners, xlabel, ylabel, title, name, **legend):
    """One line with markers for each corner's (x, y) points."""
    fig, ax = figure()
    for c in corners:
        if c in data:
            x, y = zip(*data[c])
            ax.plot(x, y, "o-", color=COLOURS.get(c), lw=1.2, ms=4, label=c)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8, **legend)
    save(fig, name)


def plot_code_supply(supply, corners):
    plot_corners(supply, corners, "VDD (V)", "raw code (steps), 27 C",
                 "raw code against supply at 27 C, counted windows", "ds_code_supply.png",
                 loc="center left", bbox_to_anchor=(1.0, 0.5))


def plot_cal(errors, corners):
    plot_corners(errors, corners, "temperature (C)", "corrected error (C)",
                 "error after the one-point correction at 50 C, 1.8 V (model)", "ds_cal_error.png")


# ---- PROJECT SOURCES: README, RTL, FIT

def readme_parts():
    text = read(os.path.join(ROOT, "README.md"))
    intro = re.search(r"^# mamringtherm\n\n(.*?)\n\n", text, re.S | re.M)
    diagram = re.search(r"^## Block diagram\n\n(```\n.*?\n```)", text, re.S | re.M)
    if not intro or not diagram:
        raise DataError("README.md: the opening paragraph or the block diagram is not where expected")
    return intro.group(1), diagram.group(1)


def pins():
    path = os.path.join(ROOT, "rtl", "mrt_ctrl.sv")
    found = {}
    for d, width, name, note in re.findall(
            r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+),?\s*//\s*(.*)$", read(path), re.M):
        found[name] = (d, width, note.strip())
    if missing := [p for p in HOST_PINS if p not in found]:
        raise DataError(f"{path}: no port declaration with a comment for {', '.join(missing)}")
    return [(f"{p}{found[p][1]}", found[p][0], found[p][2]) for p in HOST_PINS]


def sequence_constants():
    path = os.path.join(ROOT, "rtl", "mrt_ctrl.sv")
    text = read(path)
    out = {}
    for name in ("W", "T_RDY", "T_SETTLE"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise DataError(f"{path}: no localparam {name}")
        out[name] = int(m.group(1))
    return out


def read_fit():
    """(C, coeffs, typical D(50)) of model/fit.txt, or None before it is built."""
    path = os.path.join(ROOT, "model", "fit.txt")
    if not os.path.exists(path):
        return None
    try:
        c, coeffs = code2temp.read_fit(path)
        return c, coeffs, code2temp.read_d50(path)
    except ValueError as e:
        raise DataError(str(e))


def corner_titles(run, tc):
    """{corner: 'ss, 1.62 V, 0 C, res high, cap high'} from each tc run's title line."""
    out = {}
    for c in tc:
        first = read(os.path.join(run, "spec", "tc", c, "run.sp")).splitlines()[0]
        m = re.match(r"\* run at (.*)$", first)
        if not m:
            raise DataError(f"{run}/spec/tc/{c}/run.sp: no '* run at' title")
        out[c] = re.sub(r"(\d) c\b", r"\1 C", re.sub(r"(\d) v\b", r"\1 V", m.group(1)))
    return out


# ---- DOCUMENT

class Run:
    """What the datasheet reads: the run folder's rows and curves, and the project's own sources."""

    def __init__(self, folder, crossings=None, date=None, commit=None, command=None):
        self.report = report_of(folder)
        self.rows, self.missing = run_rows(folder, self.report)
        self.by_name = {r.name: r for r in self.rows}
        self.pending = reasons(self.rows, self.report)
        self.date = date or run_date(folder)
        self.label = run_label(folder, self.date, commit, command)
        self.crossing_errors = crossing_errors(crossings) if crossings else {}
        self.name = run_name(folder)
        self.crossing_label = self.crossing_name = None
        if crossings:
            self.crossing_label = run_label(crossings, date or run_date(crossings), commit, command)
            self.crossing_name = run_name(crossings)
        self.corners = []
        for row in self.rows:
            for where, _, _ in row.points:
                if corner_of(where) not in self.corners:
                    self.corners.append(corner_of(where))

        netlists = os.path.join(folder, "netlists")
        names = sorted(os.listdir(netlists)) if os.path.isdir(netlists) else []
        self.extracted = [n[:-6] for n in names if n.startswith("mrt_") and n.endswith(".spice")
                          and not n.endswith(".schematic.spice")]
        self.schematic = [n[:-16] for n in names if n.endswith(".schematic.spice")]

        self.tc = tc_codes(folder, self.rows)
        self.conv = conv_codes(folder, self.rows)
        self.supply = supply_codes(folder, self.rows)
        self.cal = cal_errors(folder, self.rows)
        self.d50 = cal_d50(folder, self.rows)
        self.crossing_d50 = crossing_d50(crossings) if crossings else {}
        self.noise = noise_figures(folder)
        self.titles = corner_titles(folder, self.tc)
        self.fit = read_fit()
        self.intro, self.diagram = readme_parts()
        self.pins = pins()
        self.sequence = sequence_constants()


def section_pins(r):
    vdds = [float(re.search(r"([\d.]+) V", t).group(1)) for t in r.titles.values()]
    out = ["## Pins\n", "| pin | direction | function |", "|---|---|---|",
           f"| VDD | supply | {min(vdds):g} to {max(vdds):g} V, the only supply |", "| VSS | supply | ground |"]
    for name, d, note in r.pins:
        if name.startswith("code["):
            note = f"{note}. {code_text(name)}"
        out.append(f"| {name} | {d} | {note} |")
    return out + [""]


def valid_window(name):
    """(low, high) of a valid-code window of model/code2temp.py."""
    window = getattr(code2temp, name, None)
    if not (isinstance(window, tuple) and len(window) == 2 and 0 < window[0] < window[1]):
        raise DataError(f"model/code2temp.py: {name} is not a (low, high) window of codes: {window!r}")
    return window


def code_text(pin):
    """The fault codes and the valid window of the code, as the host reads them (model/code2temp.py)."""
    m = re.fullmatch(r"code\[(\d+):0\]", pin)
    if not m:
        raise DataError(f"the code pin {pin!r} does not give its width")
    ones = (1 << (int(m.group(1)) + 1)) - 1
    meaning = {0: "no period seen", ones: "counter saturated"}
    faults = getattr(code2temp, "FAULT_CODES", None)
    if not isinstance(faults, tuple) or sorted(faults) != sorted(meaning):
        raise DataError(f"model/code2temp.py: FAULT_CODES {faults!r} is not 0 and all ones ({ones:#X})")
    low, high = valid_window("CODE_VALID")
    if not 0 < low < high < ones:
        raise DataError(f"model/code2temp.py: CODE_VALID {low}-{high} does not lie between the fault codes")
    return (f"Codes 0 ({meaning[0]}) and 0x{ones:X}, all ones ({meaning[ones]}), are fault codes. A valid code "
            f"lies in {low}-{high}, and a host drops any code outside it")


def wave(levels, widths):
    """One text trace: levels[i] (0 or 1) over widths[i] characters, '|' at every change."""
    out = ""
    for i, (level, width) in enumerate(zip(levels, widths)):
        edge = i > 0 and level != levels[i - 1]
        out += ("|" if edge else "") + ("~" if level else "_") * (width - edge)
    return out


def timing_diagram():
    states = ["IDLE", "", "POWER", "", "SETTLE", "COUNT (64)", "DECODE", "IDLE", ""]
    widths = [4, 3, 6, 6, 8, 22, 8, 3, 6]
    traces = {"wake":    [0, 1, 0, 0, 0, 0, 0, 0, 0],
              "pd":      [1, 1, 0, 0, 0, 0, 0, 1, 1],
              "rdy":     [0, 0, 0, 1, 1, 1, 1, 0, 0],
              "ring_en": [0, 0, 0, 0, 0, 1, 1, 0, 0],
              "strobe":  [0, 0, 0, 0, 0, 0, 1, 0, 0],
              "done":    [0, 0, 0, 0, 0, 0, 0, 1, 0]}
    label = ""
    for i, (name, width) in enumerate(zip(states, widths)):
        bar = "|" if i > 0 and name else ""
        label += (bar + name).ljust(width)
    lines = ["state    " + label.rstrip()]
    lines += [f"{name:<9}" + wave(levels, widths) for name, levels in traces.items()]
    return lines


def section_conversion(r):
    seq = r.sequence
    out = ["## Conversion\n",
           "A rising edge on wake starts one conversion. The control runs on clk and steps through the states "
           "below, and the code lands with a one-period pulse on done. A request that comes while a conversion "
           "runs is kept and served next.\n",
           "| state | pd | ring_en | strobe | clk periods |", "|---|---|---|---|---|",
           "| IDLE | 1 | 0 | 0 | at least 4 since the last conversion, then 2 to synchronise the request |",
           f"| POWER | 0 | 0 | 0 | until rdy passes its 2-flop synchroniser; after {seq['T_RDY']}, err and back "
           "to IDLE |",
           f"| SETTLE | 0 | 0 | 0 | {seq['T_SETTLE']} |",
           f"| COUNT | 0 | 1 | 0 | {seq['W']}, the window ({seq['W'] * 0.25:g} us at 4 MHz) |",
           "| DECODE | 0 | 1 | 1 | 2, then code, valid and done |", "",
           "```", *timing_diagram(), "```\n"]
    wake = r.by_name.get("wake_time")
    if wake and wake.points:
        got = [v for _, v, _ in wake.points]
        out.append(f"From the wake edge to the code the run measured {fmt(min(got))} to {fmt(max(got))} us "
                   f"({conditions_text(wake, r.corners)}, row `wake_time`). One conversion at typical, from "
                   "`make plot`:\n")
    return out + ["![One conversion at typical](conv_tt.png)\n"]


def section_characteristics(r):
    out = ["## Electrical characteristics\n",
           f"Every figure below is from one sign-off run, {r.label}"
           + (f" (verdict {r.report['verdict']})" if r.report.get("verdict") else "") + ", at these corners:\n"]
    out += [f"- {r.titles[c]}" for c in r.corners if c in r.titles]
    out.append("")
    text = ("Min and max are over every corner and condition at which a row ran. Typ is the tt value, at "
            "27 C where the row runs at several temperatures and otherwise the tt point worst against the limit. "
            "A row over mismatch samples gives mean -+ 3 sigma as its min and max, and their mean as typ.")
    if r.extracted:
        text += (f" \"Extracted core\" is transistors, with {', '.join(r.extracted)} extracted from their "
                 f"drawn layout (C only) and {', '.join(r.schematic)} as schematics. The run's values.csv "
                 "calls this \"schematic\", because part of the macro is still a schematic.")
    out += [text, "", characteristics(r.rows, r.corners, r.extracted, r.date), ""]
    if r.missing:
        out.append("The configuration also holds " + ", ".join(f"`{m}`" for m in r.missing)
                   + ", which this run does not have.\n")
    if extra := [row.name for row in r.rows if not row.configured]:
        out.append("The run also holds " + ", ".join(f"`{m}`" for m in extra)
                   + ", which the configuration no longer has. They are given as the run gives them.\n")
    analog, logic = r.by_name.get("powerdown_current"), r.by_name.get("logic_leakage")
    if analog and logic and analog.points and logic.points:
        pd_ff = [v for where, v, _ in analog.points if corner_of(where) == "ff"]
        if not pd_ff or len(logic.points) != 1:
            raise DataError("powerdown_current at ff or the one logic_leakage value is missing")
        total = pd_ff[0] + logic.points[0][1]
        out.append(f"Power-down current of the macro as a whole: the analog half draws {fmt(pd_ff[0])} nA at ff, "
                   f"1.98 V, 100 C (`powerdown_current`) and the control leaks {fmt(logic.points[0][1])} nA at the "
                   f"flow's fast corner, ff, 100 C, 1.95 V (`logic_leakage`, the flow's power report), "
                   f"{fmt(total / 1000)} uA in all. The control's hd cells set it, so the macro is not "
                   "sub-microamp in power-down at that corner. In a conversion the active supply current "
                   "(`active_current`) is the analog half's; the control's own current is not simulated and not "
                   "included.\n")
    return out


def section_curves(r):
    supplies = ", ".join(r.titles[c].split(",")[0] + " " + r.titles[c].split(",")[1].strip()
                         for c in r.corners if c in r.titles)
    out = ["## Curves\n", "![Raw code against temperature](ds_code_temp.png)\n",
           f"Raw code against temperature, from the tc and conv benches of the run of {r.date} (extracted "
           f"core), each corner at its own supply ({supplies}). The lines are the ring's frequency times the "
           "window, 2N f Tw with 2N = 30 and Tw = 16 us, every 10 C. The circles are the codes of whole "
           "conversions at 0, 27 and 100 C. A conversion also counts the faster steps made while the ring's "
           "rail comes down from VDDA, so it reads a little above the line.\n",
           "![Raw code against supply](ds_code_supply.png)\n",
           f"Raw code against VDD at 27 C, steps counted over one window on the ring's own taps, from the "
           f"supply bench of the run of {r.date} (extracted core).\n"]
    if r.cal:
        out += ["![Corrected error](ds_cal_error.png)\n",
                f"Error of the corrected temperature at 1.8 V, from the cal bench of the run of {r.date} "
                "(model).\n"]
    else:
        why = r.by_name["cal_error"].reason if "cal_error" in r.by_name else "the run has no cal_error row"
        out.append(f"The corrected error against temperature is not measured in this run ({why}).\n")
    return out


def fit_reads(u, coeffs):
    """The fit's temperature at u itself (D = 1 + u with k = C = 1)."""
    return code2temp.temperature(1.0 + u, 1.0, 1.0, coeffs)


def u_of(t, coeffs):
    """u at which the fit reads t, by bisection over |u| <= 0.5."""
    lo, hi = -0.5, 0.5
    if not fit_reads(lo, coeffs) < t < fit_reads(hi, coeffs):
        raise DataError(f"the fit does not reach {t:g} C for |u| <= 0.5")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fit_reads(mid, coeffs) < t else (lo, mid)
    return (lo + hi) / 2


def reference_shift(t, error, coeffs):
    """Change of the reading at t when the part sat at T_TRIM + error during the trim."""
    ratio = 1 + u_of(t, coeffs)
    return (fit_reads(ratio / (1 + u_of(T_TRIM + error, coeffs)) - 1, coeffs)
            - fit_reads(ratio / (1 + u_of(T_TRIM, coeffs)) - 1, coeffs))


def clock_shift(t, ratio, coeffs):
    """Change of the reading at t when clk runs ratio times faster in use than at the trim."""
    u = u_of(t, coeffs)
    return fit_reads((1 + u) / ratio - 1, coeffs) - fit_reads(u, coeffs)


def lsb_shift(coeffs, k_min):
    """Largest change of the reading over 0-100 C for half an LSB of k, at the smallest k."""
    half = 2.0 ** -(K_FRAC_BITS + 1)
    worst = 0.0
    for t in (0, T_TRIM, 100):
        u = u_of(t, coeffs)
        worst = max(worst, abs(fit_reads((1 + u) * (1 + half / k_min) - 1, coeffs) - t))
    return worst


def lsb_text(r, coeffs, k_min):
    shift = lsb_shift(coeffs, k_min)
    text = (f"The LSB of k is 2^-{K_FRAC_BITS}. Rounding k moves a reading over 0-100 C by at most "
            f"{shift:.4f} C, at the smallest k ({k_min:.3f})")
    if "tt" not in r.tc:
        return text + "."
    step = 1 / slope_at(r.tc["tt"], 27)
    return text + f", {shift / step:.2f} of a phase step ({step:.2g} C at tt, 27 C)."


def d50_text(r, c):
    """The D(50) codes of the run and of the crossings, and what they leave of k's integer bits."""
    found = dict(r.d50)
    found.update(r.crossing_d50)
    if not found:
        return (f"This run has no cal bench, so the range of D(50) over the corners is not given here. "
                f"{K_INT_BITS} integer bits hold any D(50) above {c >> K_INT_BITS}.")
    low = min(found, key=found.get)
    high = max(found, key=found.get)
    k_max = c / found[low]
    if k_max >= 2 ** K_INT_BITS or found[high] >= 2 ** 14:
        raise DataError(f"D(50) = {found[low]:g} ({low}) gives k = {k_max:.3f}, outside "
                        f"{K_INT_BITS} integer bits")
    where = "the run's corners" + (" and the crossings" if r.crossing_d50 else "")
    text = (f"D(50) runs from {found[low]:g} ({low}) to {found[high]:g} ({high}) over {where} (cal bench, "
            f"model, 1.8 V), so k runs from {c / found[high]:.3f} to {k_max:.3f}. "
            f"{K_INT_BITS} integer bits hold any D(50) above {c >> K_INT_BITS}, "
            f"{100 * (1 - (c >> K_INT_BITS) / found[low]):.0f}% below the lowest, which leaves room for an "
            "instance's mismatch.")
    if not r.crossing_d50:
        text += " The crossings of devices and passives are not in this run."
    return text


def trim_family(r, kind):
    """{name: (temperature, row)} of the run's rows of one kind of trim row, under the names the run has."""
    out = {}
    for name, row in r.by_name.items():
        m = re.fullmatch(TRIM_ROWS[kind][0], name)
        if m:
            out[name] = (int(m.group(1)), row)
    return out


def trim_worst(r, kind):
    """(largest |mean -+ 3 sigma|, its temperature, its row) over one kind of trim row, or None."""
    found = [(abs(v), t, row) for t, row in trim_family(r, kind).values() for _, v, _ in row.points]
    return max(found, key=lambda x: x[0]) if found else None


def trim_rows_table(r):
    """One line a kind of trim row: the rows NAME_<T>c hold the error at T (mean -+ 3 sigma over the samples),
    so the line gives the largest magnitude over them and its temperature."""
    out = ["| rows | reading | worst over temperature, \\|mean\\| + 3 sigma | at | unit | limit | status |",
           "|---|---|---|---|---|---|---|"]
    for kind, (_, reading) in TRIM_ROWS.items():
        got = trim_worst(r, kind)
        if got is None:
            out.append(f"| `{kind}_*` | - | not in this run | - | - | - | - |")
            continue
        size, temp, row = got
        family = trim_family(r, kind)
        names = ", ".join(f"`{n}`" for n in sorted({re.sub(r"_\d+c$", "_*", n) for n in family}))
        statuses = {x.status for _, x in family.values()}
        status = "missed" if any("missed" in x for x in statuses) else "; ".join(sorted(statuses))
        status = status.replace(" on the schematic", "") + (" (stretch)" if row.stretch else "")
        out.append(f"| {names} | {reading} | {fmt(size)} | {temp} C | {row.unit} | "
                   f"{limit_text(row.limit, row.unit)} | {status} |")
    return out


def trim_bench_text(r):
    rows = [row for kind in TRIM_ROWS for _, row in trim_family(r, kind).values() if row.points]
    if not rows:
        return "The run has no trim bench rows, so the error after the trim is not given here.\n"
    counts = {samples_of(row) for row in rows}
    temps = sorted({t for kind in TRIM_ROWS for t, row in trim_family(r, kind).values() if row.points})
    parts = "each fixed-seed mismatch part"
    if len(counts) == 1 and None not in counts:
        parts = f"each of {counts.pop()} fixed-seed mismatch parts"
    return (f"The trim bench's rows give the error that remains after this trim: {parts} at tt is trimmed at "
            f"{T_TRIM} C and 1.8 V and read at {spoken(temps)} C, on transistors (see Accuracy after the "
            "one-point trim).\n")


def spoken(items):
    items = [f"{x:g}" if isinstance(x, float) else str(x) for x in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def accuracy_text(r):
    """The accuracy as the field states it, the mismatch term over the supply and at 1.8 V, and the
    resistor-corner term of the crossings run beside it."""
    lines = {kind: trim_worst(r, kind) for kind in TRIM_SUPPLY}
    nominal = lines["trim_error"]
    if nominal is None:
        text = "The accuracy after the trim is not stated, because the run has no `trim_error_*` rows."
    else:
        counts = {samples_of(row) for kind in TRIM_SUPPLY if lines[kind]
                  for _, row in trim_family(r, kind).values() if row.points}
        if len(counts) != 1 or None in counts:
            raise DataError(f"the trim rows do not give one number of samples ({counts})")
        basis = f"3 sigma, {counts.pop()} samples, tt, one-point trim at {T_TRIM} C"
        if all(lines.values()):
            volts = [float(TRIM_ROWS[kind][1].split()[0]) for kind in TRIM_SUPPLY]
            kind = max(TRIM_SUPPLY, key=lambda k: lines[k][0])
            size, temp, _ = lines[kind]
            text = (f"Stated as the field states it, the accuracy is +-{size:.1f} C over the specified supply of "
                    f"{min(volts):g}-{max(volts):g} V, and +-{nominal[0]:.1f} C at 1.8 V ({basis}). The first is "
                    f"the worst of the lines at {spoken(volts)} V, here at {TRIM_ROWS[kind][1]} and {temp} C. "
                    "A host that trims and reads at one supply sees the 1.8 V figure.")
        else:
            text = (f"Stated as the field states it, the accuracy is +-{nominal[0]:.1f} C at 1.8 V ({basis}). "
                    "The run does not have the lines at the ends of the supply, so the accuracy over the "
                    "supply is not stated.")
        text += " Both figures come from mismatch at tt, with the poly resistors and capacitors at nominal."
    if not r.crossing_errors:
        return text + ("\n\nThe resistor-corner term, the one-point residual at the crossings of the device "
                       "corners with the resistor and capacitor corners, was not in the runs read.")
    errors = r.crossing_errors
    low, high = min(errors, key=errors.get), max(errors, key=errors.get)
    text += ("\n\nThe resistor-corner term is stated beside them. It is the systematic residual of the curve's shape "
             "that a one-point trim leaves when the resistors and capacitors sit at a corner. After the same "
             f"trim, the model's largest error over 0-100 C runs from {errors[low]:.1f} C ({low}) to "
             f"{errors[high]:.1f} C ({high}) over the {len(errors)} crossings of the device corners with the "
             "resistor and capacitor corners")
    at_tt = [f"{v:.1f} C ({c})" for c, v in errors.items() if c.startswith("tt_")]
    if at_tt:
        text += f", and is {spoken(at_tt)} with tt devices"
    return text + f" (`cal_error_crossings`, 1.8 V, the {r.crossing_name} run of {r.crossing_label})."


def section_trim(r):
    out = ["## Trim and temperature\n",
           "The macro returns the raw code D and stores no trim. The host keeps one factor k for each instance, "
           "measured once at a known 50 C, and computes the temperature from it with a fixed fit made at "
           "typical:\n",
           "    k = C / D(50 C)", "    u = k D / C - 1", "    T = a0 + a1 u + a2 u^2\n"]
    if r.fit is None:
        return out + ["C and a_i come from model/fit.txt, which is not built yet.\n"]
    c, coeffs, d50 = r.fit
    frac = 2 ** K_FRAC_BITS
    k_min = c / max([*r.d50.values(), *r.crossing_d50.values(), d50])
    out += [f"model/fit.txt gives C = {c} and the coefficients below. The fit is made from the model's codes "
            "at tt and 1.8 V over 0-100 C in 5 C steps (cal bench, `make fit`). "
            "`python3 model/code2temp.py --d50 D50 CODE ...` applies it.\n",
            "| i | a_i (C) |", "|---|---|"]
    out += [f"| {i} | {a:.6g} |" for i, a in enumerate(coeffs)]
    out += ["",
            "### Format of k\n",
            f"k is an unsigned fixed-point number of {K_INT_BITS + K_FRAC_BITS} bits, {K_INT_BITS} integer and "
            f"{K_FRAC_BITS} fraction bits. With C = 2^{c.bit_length() - 1} the host computes it as "
            f"k_q = round(2^{c.bit_length() - 1 + K_FRAC_BITS} / D(50)), and then "
            f"u = k_q D / 2^{c.bit_length() - 1 + K_FRAC_BITS} - 1. "
            f"The typical instance has D(50) = {d50} (model at tt, in model/fit.txt), so k = {c / d50:.4f} and "
            f"k_q = {round(c * frac / d50)}.\n",
            d50_text(r, c) + "\n",
            lsb_text(r, coeffs, k_min) + "\n",
            "### Trim procedure\n",
            "- Supply 1.8 V.",
            "- clk 4 MHz from the same clock source as in use. D counts over 64 clk periods, so a clock that "
            f"runs 100 ppm faster in use than at the trim moves the reading at 50 C by "
            f"{clock_shift(T_TRIM, 1 + 1e-4, coeffs):+.3f} C.",
            "- One conversion at a known 50 C, or the mean of several, gives D(50). k_q is computed from it and "
            "kept by the host.",
            "- model/code2temp.py refuses a D(50) outside {}-{} as a trim.".format(*valid_window("D50_VALID"))]
    noise = r.by_name.get("code_noise")
    if noise and noise.points:
        got = [v for _, v, _ in noise.points]
        out.append(f"- One conversion's code noise is {fmt(min(got))}-{fmt(max(got))} C rms (`code_noise`, an "
                   "estimate), and it enters k as a fixed error of the instance. The mean of several "
                   "conversions lowers it.")
    shifts = {t: reference_shift(t, 1.0, coeffs) for t in (0, T_TRIM, 100)}
    out += ["",
            f"An error of the reference temperature moves every reading. If the part sits at 51 C while it is "
            f"taken as 50 C, the reading moves by {shifts[0]:+.2f} C at 0 C, {shifts[T_TRIM]:+.2f} C at 50 C and "
            f"{shifts[100]:+.2f} C at 100 C, in proportion for other small errors. These figures come from the "
            "fit alone: the code ratio D(T) / D(51 C) is read through the fit and compared with "
            "D(T) / D(50 C).\n",
            "### Error after the trim\n",
            trim_bench_text(r),
            *trim_rows_table(r), "",
            accuracy_text(r) + "\n"]
    return out


def section_resolution(r):
    out = ["## Resolution and noise\n"]
    if "tt" in r.tc:
        s27 = slope_at(r.tc["tt"], 27)
        slopes = [(c, (c2 - c1) / (t2 - t1)) for c in r.tc for (t1, c1), (t2, c2) in zip(r.tc[c], r.tc[c][1:])]
        low_c, low = min(slopes, key=lambda x: x[1])
        out.append(f"At tt and 27 C the code rises {s27:.1f} steps per C (tc bench), so one phase step is "
                   f"{1 / s27:.2g} C, a quantisation noise of {1 / s27 / math.sqrt(12):.2g} C rms. The "
                   f"smallest slope over 0-100 C at any corner is {low:.1f} steps per C ({low_c}), a step of "
                   f"{1 / low:.2g} C.\n")
    if not r.noise:
        return out + ["The code's noise is not measured in this run, which has no noise bench "
                      "(bench/noise.sp).\n"]
    out += ["The code's noise is an estimate. The noise bench takes the .noise spectrum of the ring's feed "
            "current (the unit copy of pb, with the reference's transistors' noise and the thermal noise of its "
            "poly resistor, which the bench adds because the kit's resistor is noiseless in ngspice) from 1 Hz to "
            "1 GHz and weights it "
            "by the window's filter |sin(pi f Tw)/(pi f Tw)|^2, because the count averages the frequency over "
            "the window. It assumes the ring's frequency proportional to its feed current, and takes the "
            "code and its slope from the ring run 5 C either side of the corner. The ring's own jitter and "
            "the poly resistor's 1/f noise are not included.\n",
            "| corner | feed noise (ppm rms) | below 1 kHz (% of variance) | code | steps per C | "
            "code noise (steps rms) | (C rms) |",
            "|---|---|---|---|---|---|---|"]
    order = {c: i for i, c in enumerate(r.corners)}
    for sub, g in sorted(r.noise.items(), key=lambda item: (order.get(corner_of(item[0].replace("_", " ")), 99), item[0])):
        out.append(f"| {sub} | {g['feed_noise_ppm']:.3g} | {g['below_1khz_pct']:.2g} | {g['code_est']:.0f} | "
                   f"{g['dcode_dc']:.3g} | {g['code_noise_rms_steps']:.2g} | {g['code_noise_rms_c']:.2g} |")
    return out + [""]


def section_layout(r):
    out = ["## Layout\n", "![The drawn core](core_layout.png)\n"]
    if r.schematic:
        out.append(f"The ring, the restorers and the latches are drawn in Magic (layout/). "
                   f"{', '.join(r.schematic)} are not drawn yet.\n")
    return out


def section_limitations(r):
    out = ["## Limitations\n"]
    for row in r.rows:
        if not row.status.startswith(("missed", "not measured")):
            continue
        stretch = " (stretch)" if row.stretch else ""
        if row.points:
            got = [v for _, v, _ in row.points]
            scale, unit = scaled(row)
            why = f"; {r.pending[row.name]}" if row.name in r.pending else ""
            out.append(f"- `{row.name}` is {row.status.replace(' on the schematic', '')}{stretch}: "
                       f"{fmt(worst(got, row.limit) * scale)} {unit}".rstrip()
                       + f" at worst against {limit_text(row.limit, row.unit)}{why}.")
        else:
            out.append(f"- `{row.name}` is not measured{stretch}: {row.reason or 'the run gives no reason'}.")
    out += [f"- `{m}` is not in this run." for m in r.missing]
    if r.noise:
        out.append("- The code's noise is an estimate from the feed current alone, without the ring's own jitter "
                   "and without 1/f noise below 1 Hz.")
    else:
        out.append("- The code's noise is not in this run.")
    return out + [""]


def write(r):
    source = r.label
    if r.crossing_label:
        source = (f"the {r.name} and {r.crossing_name} runs of {r.label}" if r.crossing_label == r.label else
                  f"the {r.name} run of {r.label} and the {r.crossing_name} run of {r.crossing_label}")
    STAMP.update({"Software": "doc/datasheet.py",
                  "Description": f"generated by doc/datasheet.py from {source}"})
    plot_code_temp(r.tc, r.conv, r.corners)
    plot_code_supply(r.supply, r.corners)
    stale = os.path.join(DOC, "ds_cal_error.png")
    if r.cal:
        plot_cal(r.cal, r.corners)
    elif os.path.exists(stale):
        os.remove(stale)

    lines = [f"<!-- generated by doc/datasheet.py from {source}. "
             "Edit the generator, not this file. -->",
             "# mamringtherm datasheet\n", r.intro + "\n", r.diagram + "\n"]
    for section in (section_pins, section_conversion, section_characteristics, section_curves,
                    section_trim, section_resolution, section_layout, section_limitations):
        lines += section(r)
    with open(os.path.join(DOC, "datasheet.md"), "w") as fh:
        fh.write("\n".join(lines))


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="doc/datasheet.md and its curves from a signoff run folder (e.g. build/signoff/mamringtherm).")
    parser.add_argument("run", metavar="RUN", help="the macro's signoff run folder")
    parser.add_argument("--crossings", metavar="FOLDER",
                        help="a signoff run folder of signoff/mrt_cal_crossings.toml, for the range of D(50) and "
                             "the one-point residual at the crossings")
    parser.add_argument("--command", default=os.environ.get("DATASHEET_COMMAND"),
                        help="the command that made the runs, as the datasheet names it ($DATASHEET_COMMAND; "
                             "default `signoff run` of each run's configuration)")
    parser.add_argument("--commit", default=os.environ.get("DATASHEET_COMMIT"),
                        help="the commit they ran on ($DATASHEET_COMMIT; default git rev-parse HEAD)")
    parser.add_argument("--date", default=os.environ.get("DATASHEET_DATE"),
                        help="the date of the runs ($DATASHEET_DATE; default the date of each run's values.csv)")
    return parser.parse_args(argv[1:])


def main(argv):
    args = arguments(argv)
    for folder in (args.run, args.crossings):
        if folder and not os.path.isdir(folder):
            raise DataError(f"{folder} is not a folder")
    write(Run(args.run, args.crossings, args.date, args.commit, args.command))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except DataError as e:
        print(f"datasheet.py: {e}", file=sys.stderr)
        sys.exit(1)
