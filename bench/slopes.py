#!/usr/bin/env python3
"""Slopes of the ring's frequency (and so of the raw code) for the tc and supply benches.

The deck prints raw figures into run.log; this script reads them and prints the derived figures.

  slopes.py tc [LOG]       reads f_0, f_10, ... f_100 (Hz, any 10 C steps from 0 to 100 C) and prints
                           tc_min_pct_per_c and tc_max_pct_per_c, the smallest and largest local
                           coefficient 100 (ln f2 - ln f1)/(T2 - T1) over neighbouring temperatures
                           (a positive minimum also shows f monotonic), f0_mhz, f100_mhz
  slopes.py supply [DIR]   counts the steps of the one window in each of DIR/waves_v162.txt, waves_v180.txt,
                           waves_v198.txt (27 C) and waves_t22.txt, waves_t32.txt (1.8 V) on the ring's own taps
                           (steps.py), prints them as code_v162 ... code_t32, then dcode_dmv (the larger |slope|
                           of the two supply segments, steps per mV), dcode_dc (steps per C at 1.8 V) and
                           c_per_mv = dcode_dmv / dcode_dc (C per mV); a temperature slope that is not positive
                           fails
LOG and DIR default to $SIGNOFF_DIR/run.log and $SIGNOFF_DIR. A missing or repeated figure or file, a value
that is not a positive number, a file with other than one window, or a missing step ends with a message and
exit status 1.
"""
import math
import os
import re
import sys

import steps

SUPPLY_RUNS = ("v162", "v180", "v198", "t22", "t32")


class MeasureError(Exception):
    pass


def figures(text, names, positive=True):
    """{name: value} of the lines 'name = number', each printed exactly once (and above 0, if positive)."""
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise MeasureError(f"{len(m)} lines print {n}, not one")
        try:
            v = float(m[0])
        except ValueError:
            raise MeasureError(f"{n} = {m[0]} is not a number")
        if not math.isfinite(v):
            raise MeasureError(f"{n} = {m[0]} is not a number")
        if positive and not v > 0:
            raise MeasureError(f"{n} = {m[0]} is not a positive number")
        out[n] = v
    return out


def tc(text):
    temps = sorted(int(t) for t in re.findall(r"^\s*f_(\d+)\s*=", text, re.M))
    if not temps or temps[0] != 0 or temps[-1] != 100:
        raise MeasureError("the frequencies must run from f_0 to f_100")
    if any(b - a > 10 or b <= a for a, b in zip(temps, temps[1:])):
        raise MeasureError(f"temperature steps over 10 C or repeated: {temps}")
    f = figures(text, [f"f_{t}" for t in temps])
    local = [100 * (math.log(f[f"f_{b}"]) - math.log(f[f"f_{a}"])) / (b - a)
             for a, b in zip(temps, temps[1:])]
    return {"tc_min_pct_per_c": min(local), "tc_max_pct_per_c": max(local),
            "f0_mhz": f["f_0"] / 1e6, "f100_mhz": f["f_100"] / 1e6}


def supply_counts(d):
    """Steps counted in the one window of each supply run's waveform."""
    c = {}
    for run in SUPPLY_RUNS:
        try:
            counts = steps.steps_of(os.path.join(d, f"waves_{run}.txt"))
        except steps.MeasureError as e:
            raise MeasureError(str(e))
        if len(counts) != 1:
            raise MeasureError(f"waves_{run}.txt holds {len(counts)} windows, not one")
        if counts[0] <= 0:
            raise MeasureError(f"waves_{run}.txt: no steps in the window")
        c[f"code_{run}"] = float(counts[0])
    return c


def supply(c):
    sv = max(abs(c["code_v180"] - c["code_v162"]), abs(c["code_v198"] - c["code_v180"])) / 180.0
    st = (c["code_t32"] - c["code_t22"]) / 10.0
    if st <= 0:
        raise MeasureError(f"the code does not rise with temperature (slope {st:g} per C)")
    return dict(c, dcode_dmv=sv, dcode_dc=st, c_per_mv=sv / st)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("tc", "supply"):
        raise MeasureError("usage: slopes.py tc [LOG] | slopes.py supply [DIR]")
    if len(argv) == 3:
        path = argv[2]
    else:
        path = os.environ.get("SIGNOFF_DIR")
        if not path:
            raise MeasureError("SIGNOFF_DIR is not set and no LOG or DIR is given")
        if argv[1] == "tc":
            path = os.path.join(path, "run.log")
    if argv[1] == "supply":
        if not os.path.isdir(path):
            raise MeasureError(f"{path} is not a folder")
        res = supply(supply_counts(path))
    else:
        try:
            with open(path) as fh:
                text = fh.read()
        except OSError as e:
            raise MeasureError(f"cannot read {path}: {e.strerror}")
        res = tc(text)
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"slopes.py: {e}", file=sys.stderr)
        sys.exit(1)
