#!/usr/bin/env python3
"""The table of bench costs of signoff runs: runs, minutes a run and core-minutes for each bench.

Every run of a bench prints run_s, its CPU time in seconds (bench/runtime.py for decks, the command benches
themselves), into its folder's post.log or command.log. This script reads those of each run folder given
(build/signoff/NAME) and prints a Markdown table, one row a configuration and bench, and the total.

  costs.py RUN_FOLDER [RUN_FOLDER ...]

A run folder with no bench run, or a bench run whose log has no run_s line or an unparsed one, ends with a
message and exit status 1.
"""
import glob
import os
import re
import sys

RUN_S = re.compile(r"^run_s = (\S+)\s*$", re.M)
LOGS = ("post.log", "command.log")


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


def bench_runs(folder):
    """{bench: [seconds, ...]} of one signoff run folder: its spec/BENCH/RUN/ folders, and those of its planted
    faults (faults/FAULT/.../spec/BENCH/RUN/, counted as 'BENCH, fault FAULT')."""
    out = {}
    runs = sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "")))
    runs += sorted(glob.glob(os.path.join(folder, "faults", "*", "**", "spec", "*", "*", ""), recursive=True))
    for run in runs:
        bench = os.path.basename(os.path.dirname(os.path.dirname(run)))
        fault = os.path.relpath(run, folder).split(os.sep)
        if fault[0] == "faults":
            bench = f"{bench}, fault {fault[1]}"
        logs = [os.path.join(run, name) for name in LOGS if os.path.exists(os.path.join(run, name))]
        if len(logs) != 1:
            raise CostError(f"{run}: {len(logs)} of {' and '.join(LOGS)}, one expected")
        out.setdefault(bench, []).append(run_seconds(open(logs[0]).read(), logs[0]))
    if not out:
        raise CostError(f"{folder}: no bench run (spec/BENCH/RUN/)")
    return out


def table(folders):
    """Markdown lines and the total core-minutes."""
    lines = ["| configuration | bench | runs | minutes a run | core-minutes |", "|---|---|---|---|---|"]
    total = 0.0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        for bench, secs in sorted(bench_runs(folder).items()):
            core = sum(secs) / 60
            total += core
            low, high = min(secs) / 60, max(secs) / 60
            each = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f}-{high:.2f}"
            lines.append(f"| {name} | {bench} | {len(secs)} | {each} | {core:.1f} |")
    lines.append(f"| all | | | | {total:.1f} |")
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
    print(f"bench CPU time in all: {total:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
