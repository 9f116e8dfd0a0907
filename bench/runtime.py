#!/usr/bin/env python3
"""A bench run's time, for the table of bench costs.

Each deck ends with `rusage totalcputime`, which ngspice prints as "Total elapsed time (seconds) = X": the wall
time of the ngspice process so far, not its CPU time (a deck that sleeps 3 s prints 3). A run holds one core
(one thread), so this is the time it occupies a core. The last such line of the run's log is the run's cost.

  runtime.py post      reads $SIGNOFF_DIR/run.log and prints run_s = X

A log without the line, or with a value that is not a number, ends with a message and exit status 1.
"""
import os
import re
import sys

LINE = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.M)


class RuntimeMissing(Exception):
    pass


def cpu_seconds(log_text):
    """Seconds the run occupied a core, from its log (the last rusage totalcputime line)."""
    found = LINE.findall(log_text)
    if not found:
        raise RuntimeMissing("no 'Total elapsed time (seconds) = X' line (rusage totalcputime) in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise RuntimeMissing(f"run time not a number: {found[-1]}")
    if not value >= 0:
        raise RuntimeMissing(f"run time {value} s")
    return value


def print_run_seconds(folder):
    """Prints run_s from folder/run.log; raises RuntimeMissing when it cannot."""
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read()
    except OSError as e:
        raise RuntimeMissing(f"cannot read {path}: {e.strerror}")
    print(f"run_s = {cpu_seconds(text):.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] != "post":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print_run_seconds(os.environ.get("SIGNOFF_DIR") or os.getcwd())
    except RuntimeMissing as e:
        print(f"runtime: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
