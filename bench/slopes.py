#!/usr/bin/env python3
"""Slopes of the ring's frequency (and so of the raw code) for the tc and supply benches.

The deck prints raw figures into run.log; this script reads them and prints the derived figures.

  slopes.py tc [LOG]       reads f_0, f_10, ... f_100 (Hz, any 10 C steps from 0 to 100 C) and prints
                           tc_min_pct_per_c and tc_max_pct_per_c, the smallest and largest local
                           coefficient 100 (ln f2 - ln f1)/(T2 - T1) over neighbouring temperatures
                           (a positive minimum also shows f monotonic), f0_mhz, f100_mhz and the run's
                           time run_s (bench/runtime.py)
  slopes.py supply [DIR]   estimates the code of one conversion window (T_WINDOW from the ring's start) in
                           each of DIR/waves_v162.txt, waves_v180.txt, waves_v198.txt (27 C) and waves_t22.txt,
                           waves_t32.txt (1.8 V), prints them as code_v162 ... code_t32, then dcode_dmv (the
                           larger |slope| of the two supply segments, steps per mV), dcode_dc (steps per C at
                           1.8 V), c_per_mv = dcode_dmv / dcode_dc (C per mV) and the run's time run_s
                           (bench/runtime.py, from DIR/run.log); a temperature slope that is not positive fails
LOG and DIR default to $SIGNOFF_DIR/run.log and $SIGNOFF_DIR. A missing or repeated figure or file, a value
that is not a positive number, a waveform with other than one ring start or ending before T_COUNTED after it,
too few or uneven steps over the settled part, a step out of turn, or a missing column ends with a message and
exit status 1.

A supply window is counted on the ring's own taps (crossings of half the rail, as steps.py counts them) for
T_COUNTED after the ring's start, which holds the rail's settling. The steps from T_SETTLED on, a whole number
of ring periods, are fitted by least squares as t_k = a + k td, k being each step's number since the start,
and the fitted line carries the count to the window's end: code = (t_en + T_WINDOW - a) / td. This is the
steps counted up to T_COUNTED plus 2N (T_WINDOW - T_COUNTED) / T_settled, with the ring's phase at T_COUNTED
taken from the fit instead of rounded to a whole step.
"""
import math
import os
import re
import sys

import runtime
import steps

SUPPLY_RUNS = ("v162", "v180", "v198", "t22", "t32")
T_WINDOW = 64 * 250e-9   # count window, 64 periods of the 4 MHz clk
T_COUNTED = 2.5e-6       # counted from the ring's start
T_SETTLED = 1.5e-6       # settled from here on (the trim bench's window, doc/mrt_trim.md)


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


def supply_columns(names, cols):
    by = {}
    for n, col in zip(names[1:], cols[1:]):
        by.setdefault(steps._base(n), []).append(col)
    for need in ("en", "vdda", "vring"):
        if len(by.get(need, [])) != 1:
            raise MeasureError(f"{len(by.get(need, []))} columns end in {need}, not one")
    taps = sorted((int(k[2:]), v) for k, v in by.items() if re.fullmatch(r"ph\d+", k))
    if not taps or [k for k, _ in taps] != list(range(len(taps))) or any(len(v) != 1 for _, v in taps):
        raise MeasureError("tap columns are not ph0 ... ph<N-1>, each once")
    return by["en"][0], by["vdda"][0], by["vring"][0], [v[0] for _, v in taps]


def step_times(t, taps, vdda, vring, start, end):
    """Sorted (time, tap) in (start, end] where a tap crosses half the ring's rail, either way, while VDDA is up."""
    up = steps.awake(vdda)
    out = []
    for k, v in enumerate(taps):
        for i in range(1, len(t)):
            if t[i - 1] > end:
                break
            if t[i] <= start or not (up[i - 1] and up[i]):
                continue
            a = v[i - 1] - vring[i - 1] / 2
            b = v[i] - vring[i] / 2
            if (a < 0) == (b < 0):
                continue
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if start < tc <= end:
                out.append((tc, k))
    return sorted(out)


def check_order(times, n):
    """Step j flips tap (j - 1) mod n from the held state, so a lost or doubled crossing shows as a tap out of turn."""
    for j, (x, k) in enumerate(times, start=1):
        if k != (j - 1) % n:
            raise MeasureError(f"step {j} at {x:.4g} s is on tap {k}, not tap {(j - 1) % n}")


def window_code(t, en, vdda, vring, taps, window=T_WINDOW, counted=T_COUNTED, settled=T_SETTLED):
    """{code, counted, period}: the window's steps, counted up to `counted` after the ring's start and carried
    on by the settled period (the module's notes)."""
    starts = steps.rising_times(t, en, vdda)
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} ring starts, not one")
    t_en = starts[0]
    t1 = t_en + counted
    if t[-1] < t1:
        raise MeasureError(f"the run ends {(t1 - t[-1]) * 1e9:.4g} ns before the counted part does")
    on_taps = step_times(t, taps, vdda, vring, t_en, t1)
    check_order(on_taps, len(taps))
    times = [x for x, _ in on_taps]
    two_n = 2 * len(taps)
    first = next((i for i, x in enumerate(times) if x >= t_en + settled), len(times))
    whole = (len(times) - first) // two_n * two_n
    if whole < 3 * two_n:
        raise MeasureError(f"{len(times) - first} steps in the settled part, fewer than three ring periods")
    ks = list(range(len(times) - whole + 1, len(times) + 1))
    ts = times[-whole:]
    k_mean = sum(ks) / whole
    t_mean = sum(ts) / whole
    td = (sum((k - k_mean) * (x - t_mean) for k, x in zip(ks, ts))
          / sum((k - k_mean) ** 2 for k in ks))
    if not td > 0:
        raise MeasureError("the settled steps do not advance in time")
    a = t_mean - td * k_mean
    worst = max(abs(x - a - td * k) for k, x in zip(ks, ts))
    if worst > td / 2:
        raise MeasureError(f"a settled step lies {worst / td:.2f} steps off the fitted line")
    return {"code": (t_en + window - a) / td, "counted": len(times), "period": two_n * td}


def supply_counts(d):
    """The window's code estimated from each supply run's waveform."""
    c = {}
    for run in SUPPLY_RUNS:
        path = os.path.join(d, f"waves_{run}.txt")
        try:
            names, cols = steps.read_waves(path)
            en, vdda, vring, taps = supply_columns(names, cols)
            got = window_code(cols[0], en, vdda, vring, taps)
        except (steps.MeasureError, MeasureError) as e:
            raise MeasureError(f"waves_{run}.txt: {e}")
        c[f"code_{run}"] = got["code"]
    return c


def supply(c):
    sv = max(abs(c["code_v180"] - c["code_v162"]), abs(c["code_v198"] - c["code_v180"])) / 180.0
    st = (c["code_t32"] - c["code_t22"]) / 10.0
    if st <= 0:
        raise MeasureError(f"the code does not rise with temperature (slope {st:g} per C)")
    return dict(c, dcode_dmv=sv, dcode_dc=st, c_per_mv=sv / st)


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")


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
        try:
            res["run_s"] = runtime.cpu_seconds(read(os.path.join(path, "run.log")))
        except runtime.RuntimeMissing as e:
            raise MeasureError(str(e))
    else:
        text = read(path)
        res = tc(text)
        try:
            res["run_s"] = runtime.cpu_seconds(text)
        except runtime.RuntimeMissing as e:
            raise MeasureError(str(e))
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"slopes.py: {e}", file=sys.stderr)
        sys.exit(1)
