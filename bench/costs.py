#!/usr/bin/env python3
"""The table of bench costs of signoff runs: runs, minutes a run and core-minutes for each bench.

Every run of a bench prints run_s into its folder's post.log or command.log: the time it held its core (a deck's
ngspice process time from start to end, bench/runtime.py), or for a command bench the CPU time of the simulations
it ran (they run side by side on several cores), or for the logic and flow scripts their time from start to end.
This script reads those of each run folder given (build/signoff/NAME) and prints a Markdown table, one row a
configuration, bench and kind of row, and the totals. The kind comes from signoff/NAME.toml and what it
includes: a run serves the rows of its bench with mismatch samples if its folder is a sample's (_sample_N),
else the rows without (or every row of the bench if it has none of that sort). It is "binding" if one of
those rows is, else "stretch"; a guard row (GUARD_ROWS, which only makes a crash of a stretch bench fail) does
not make it binding. Runs of planted faults are binding.

  costs.py RUN_FOLDER [RUN_FOLDER ...]

A run folder with no bench run, a bench run whose log has no run_s line or an unparsed one, or a bench that no
row of the configuration uses, ends with a message and exit status 1.
"""
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RUN_S = re.compile(r"^run_s = (\S+)\s*$", re.M)
LOGS = ("post.log", "command.log")
GUARD_ROWS = {"trim_conversions_read"}


class CostError(Exception):
    pass


def run_seconds(text, where):
    """The run_s figure of one run's log."""
    found = RUN_S.findall(text)
    if len(found) != 1:
        raise CostError(f"{where}: {len(found)} run_s lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise CostError(f"{where}: run_s is not a number: {found[0]}")
    if not value >= 0:
        raise CostError(f"{where}: run_s = {value}")
    return value


def config_specs(name, root=ROOT):
    """The [[spec]] rows of signoff/NAME.toml and the files it includes, in their order."""
    path = os.path.join(root, "signoff", f"{name}.toml")
    try:
        top = tomllib.loads(open(path).read())
        includes = top.get("include", [])
        parts = [top] + [tomllib.loads(open(os.path.join(root, inc)).read())
                         for inc in ([includes] if isinstance(includes, str) else includes)]
    except OSError as e:
        raise CostError(f"cannot read the configuration of {name}: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        raise CostError(f"{path}: {e}")
    return [row for part in parts for row in part.get("spec", [])]


def config_rows(name, root=ROOT):
    """{bench: [(sampled, binding)]} of the rows of signoff/NAME.toml and the files it includes."""
    out = {}
    for row in config_specs(name, root):
        binding = not row.get("stretch", False) and row["name"] not in GUARD_ROWS
        out.setdefault(row["figure"].split(".")[0], []).append(("samples" in row, binding))
    return out


def kind(rows, bench, run):
    """'binding' or 'stretch' for one run of bench (its folder name run), from {bench: [(sampled, binding)]}."""
    if " fault " in bench:
        return "binding"
    served = rows.get(bench)
    if not served:
        raise CostError(f"{bench}: no row of the configuration uses this bench")
    sampled = re.search(r"_sample_\d+$", run) is not None
    mine = [binding for s, binding in served if s == sampled] or [binding for _, binding in served]
    return "binding" if any(mine) else "stretch"


def bench_runs(folder, rows):
    """{(bench, kind): [seconds, ...]} of one signoff run folder: its spec/BENCH/RUN/ folders, and those of its
    planted faults (faults/FAULT/.../spec/BENCH/RUN/, counted as 'BENCH, fault FAULT')."""
    out = {}
    runs = sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "")))
    runs += sorted(glob.glob(os.path.join(folder, "faults", "*", "**", "spec", "*", "*", ""), recursive=True))
    for run in runs:
        name = os.path.basename(os.path.normpath(run))
        bench = os.path.basename(os.path.dirname(os.path.dirname(run)))
        fault = os.path.relpath(run, folder).split(os.sep)
        if fault[0] == "faults":
            bench = f"{bench}, fault {fault[1]}"
        logs = [os.path.join(run, log) for log in LOGS if os.path.exists(os.path.join(run, log))]
        if len(logs) != 1:
            raise CostError(f"{run}: {len(logs)} of {' and '.join(LOGS)}, one expected")
        key = (bench, kind(rows, bench, name))
        out.setdefault(key, []).append(run_seconds(open(logs[0]).read(), logs[0]))
    if not out:
        raise CostError(f"{folder}: no bench run (spec/BENCH/RUN/)")
    return out


def table(folders, rows_of=config_rows):
    """Markdown lines and {'binding': core-minutes, 'stretch': core-minutes}; rows_of(name) gives a
    configuration's rows."""
    lines = ["| configuration | bench | rows | runs | minutes a run | core-minutes |", "|---|---|---|---|---|---|"]
    total = {"binding": 0.0, "stretch": 0.0}
    found = []
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        for (bench, sort), secs in bench_runs(folder, rows_of(name)).items():
            found.append((-sum(secs), name, bench, sort, secs))
    for _, name, bench, sort, secs in sorted(found):
        core = sum(secs) / 60
        total[sort] += core
        low, high = min(secs) / 60, max(secs) / 60
        each = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f}-{high:.2f}"
        lines.append(f"| {name} | {bench} | {sort} | {len(secs)} | {each} | {core:.1f} |")
    for sort in ("binding", "stretch"):
        lines.append(f"| all | | {sort} | | | {total[sort]:.1f} |")
    lines.append(f"| all | | | | | {total['binding'] + total['stretch']:.1f} |")
    return lines, total


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines, total = table(argv[1:])
    except CostError as e:
        print(f"costs: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"bench time in all: {total['binding'] + total['stretch']:.1f} core-minutes, "
          f"{total['binding']:.1f} for binding rows and {total['stretch']:.1f} for stretch rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
