#!/usr/bin/env python3
"""The crossings table: rows that signoff printed at each crossing, and the one-point residual of the ring's
temperature curve at every device corner with each resistor corner.

  table.py LOG ...     reads the output of `signoff sim` runs and prints the table in Markdown

A figure line reads "BENCH POINT: name=value, ...", a row line "row NAME, VERDICT: FIGURE (LIMIT) at POINT", where
POINT is a corner and any settings (temp=0 vdd=1.98), and a row line may end in "; N values from A to B".
The table lists each bench's figures of KEYS at each point, then signoff's row lines (its verdicts).
The residual of a corner c takes x_c(T) = ln(f_c(T) / f_c(50)) at T = 0, 10, ... 100 C, fits T as a quadratic in x
over typical's points (tt), and gives the largest |fit(x_c(T)) - T|: the error left after a one-point ratio
correction at 50 C through a fixed typical fit. A log that cannot be read, a tc point without all eleven
temperatures, or no typical curve ends with a message and exit status 1.
"""
import math
import re
import sys

TEMPS = list(range(0, 101, 10))
DEVICES = ("tt", "ss", "ff", "sf", "fs")
KEYS = {"conv": ("code", "code_error_steps", "t_wake_us", "i_active_ua"),
        "bias": ("startup_ok", "i_ref_ua", "t_start_us", "rdy_trip_ratio", "stuck_rdy_max_v"),
        "pd": ("i_pd_na",), "tc": ("tc_min_pct_per_c", "f0_mhz", "f100_mhz")}
PASSIVES = (("rl", "res and cap low"), ("rn", "nominal"), ("rh", "res and cap high"))


class TableError(Exception):
    pass


def read_logs_text(text, figures=None, rows=None):
    figures = {} if figures is None else figures
    rows = [] if rows is None else rows
    bench = ""
    for line in text.splitlines():
        m = re.fullmatch(r"row (\S+), ([^:]+): (.+?) at (\S+(?: \w+=[^;\s]+)*)(?:; .*)?", line.strip())
        if m:
            rows.append((bench,) + m.groups())
            continue
        m = re.fullmatch(r"(\w+) (\S+(?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)", line.strip())
        if m:
            bench, point, items = m.groups()  # the rows printed next are this bench's
            vals = figures.setdefault((bench, point), {})
            for item in items.split(", "):
                k, v = item.split("=", 1)
                vals[k] = v
    return figures, rows


def read_logs(paths):
    figures, rows = {}, []
    for path in paths:
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise TableError(f"cannot read {path}: {e.strerror}")
        read_logs_text(text, figures, rows)
    return figures, rows


def curve(vals, point):
    try:
        f = [float(vals[f"f_{t}"]) for t in TEMPS]
    except KeyError as e:
        raise TableError(f"tc at {point}: no {e.args[0]}")
    except ValueError:
        raise TableError(f"tc at {point}: a frequency is not a number")
    if any(not (v > 0 and math.isfinite(v)) for v in f):
        raise TableError(f"tc at {point}: a frequency is not positive")
    return [math.log(v / f[TEMPS.index(50)]) for v in f]


def quadratic_fit(x, y):
    """Least-squares y = a + b x + c x^2."""
    s = [sum(xi ** k for xi in x) for k in range(5)]
    t = [sum(yi * xi ** k for xi, yi in zip(x, y)) for k in range(3)]
    m = [[s[0], s[1], s[2], t[0]], [s[1], s[2], s[3], t[1]], [s[2], s[3], s[4], t[2]]]
    for i in range(3):
        p = max(range(i, 3), key=lambda r: abs(m[r][i]))
        m[i], m[p] = m[p], m[i]
        if abs(m[i][i]) < 1e-300:
            raise TableError("typical's curve is flat: no fit")
        for r in range(3):
            if r != i:
                k = m[r][i] / m[i][i]
                m[r] = [a - k * b for a, b in zip(m[r], m[i])]
    a, b, c = (m[i][3] / m[i][i] for i in range(3))
    return lambda v: a + b * v + c * v * v


def residual(typical, other):
    fit = quadratic_fit(typical, TEMPS)
    return max(abs(fit(x) - t) for x, t in zip(other, TEMPS))


def main(argv):
    if len(argv) < 2:
        raise TableError("usage: table.py LOG ...")
    figures, rows = read_logs(argv[1:])
    out = ["| bench | point | figures |", "|---|---|---|"]
    for (bench, point), vals in sorted(figures.items()):
        keys = [k for k in KEYS.get(bench, ()) if k in vals]
        if keys:
            out.append(f"| {bench} | {point} | " + ", ".join(f"{k} {vals[k]}" for k in keys) + " |")
    out += ["", "| bench | row | worst figure | at | verdict |", "|---|---|---|---|---|"]
    for bench, name, verdict, figure, point in rows:
        out.append(f"| {bench} | {name} | {figure} | {point} | {verdict} |")
    tc = {p: v for (b, p), v in figures.items() if b == "tc"}
    curves = {p: curve(v, p) for p, v in tc.items()}
    if "tt" not in curves:
        raise TableError("no tc curve at tt, the typical corner")
    out += ["", "One-point residual of the ring's temperature curve (C), tc bench at 1.8 V:", "",
            "| devices | " + " | ".join(label for _, label in PASSIVES) + " |",
            "|---|" + "---|" * len(PASSIVES)]
    for d in DEVICES:
        cells = []
        for tag, _ in PASSIVES:
            point = d if (d == "tt" and tag == "rn") else f"{d}_{tag}"
            cells.append(f"{residual(curves['tt'], curves[point]):.2f}" if point in curves else "not run")
        out.append(f"| {d} | " + " | ".join(cells) + " |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TableError as e:
        print(f"table.py: {e}", file=sys.stderr)
        sys.exit(1)
