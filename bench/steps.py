#!/usr/bin/env python3
"""Count the ring's phase steps on its own waveform, for the conversion benches.

A phase step is one threshold crossing of one tap: with N taps the ring makes 2N steps per period, and
the decoded code counts exactly these from the ring's start (en rising) to the phase latches' capture
(strobe rising). The taps swing from VSS to the ring's rail, not to VDDA, so a tap's threshold is half of the
rail at each sample (the taps' own mid-swing); en and strobe, driven from full-swing logic, are taken at VDDA/2.

Input: an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`, whose columns are
time, then vectors whose names end in en, strobe, vdda, vring (the ring's rail) and ph0 ... ph<N-1> (any hierarchical prefix,
e.g. v(xana.xcore.ph3)). One window is counted for every rising edge of en, up to the next rising edge of
strobe; the i-th window's count is printed as steps (i = 1) or steps<i> (i > 1). Crossings count only while
VDDA is above half its largest value: with the domain off, its threshold sits in the noise.

  steps.py count WAVES                 prints steps = N for each window
  steps.py post                        reads $SIGNOFF_DIR/waves.txt and $SIGNOFF_DIR/run.log, prints the
                                       steps and code_error_steps = |code - steps| for each window, where
                                       code (code2, ...) is what the deck printed, and the run's time on its core
                                       run_s (bench/runtime.py)

Any missing file, column, edge or figure, or an unparsed line, ends with a message and exit status 1.
"""
import os
import re
import sys

import runtime


class MeasureError(Exception):
    pass


def read_waves(path):
    """Return (names, columns) of a wrdata file with one time column and named vectors."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    cols = [[] for _ in names]
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} values where {len(names)} columns are named")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {ln.strip()[:60]}")
        for c, v in zip(cols, vals):
            c.append(v)
    t = cols[0]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return names, cols


def _base(name):
    """v(xana.xcore.ph3) -> ph3 ; en -> en"""
    m = re.fullmatch(r"(?:v\()?(.*?)\)?", name.strip().lower())
    return re.split(r"[.:]", m.group(1))[-1]


def pick_columns(names, cols):
    by = {}
    for name, col in zip(names[1:], cols[1:]):
        b = _base(name)
        if b in by:
            raise MeasureError(f"two columns end in {b}")
        by[b] = col
    for need in ("en", "strobe", "vdda", "vring"):
        if need not in by:
            raise MeasureError(f"no column ending in {need}")
    taps = sorted((int(k[2:]), v) for k, v in by.items() if re.fullmatch(r"ph\d+", k))
    if not taps:
        raise MeasureError("no tap columns ph0 ... ph<N-1>")
    if [k for k, _ in taps] != list(range(len(taps))):
        raise MeasureError("tap columns are not ph0 ... ph<N-1> without gaps")
    return by["en"], by["strobe"], by["vdda"], by["vring"], [v for _, v in taps]


def awake(vdda):
    """Per sample: VDDA is up (above half its largest value). While the domain is down (VDDA near 0 V)
    its half-supply threshold sits in the noise, so no crossing there counts."""
    top = max(vdda)
    if top <= 0:
        raise MeasureError("VDDA never rises")
    return [v > top / 2 for v in vdda]


def rising_times(t, v, vdda):
    """Times where v crosses vdda/2 upwards while VDDA is up, linearly interpolated."""
    up = awake(vdda)
    out = []
    for i in range(1, len(t)):
        if not (up[i - 1] and up[i]):
            continue
        a = v[i - 1] - vdda[i - 1] / 2
        b = v[i] - vdda[i] / 2
        if a < 0 <= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def windows(t, en, strobe, vdda):
    """(start, end) for each rising edge of en and the first rising edge of strobe after it."""
    starts = rising_times(t, en, vdda)
    ends = rising_times(t, strobe, vdda)
    if not starts:
        raise MeasureError("en never rises")
    out = []
    for s in starts:
        later = [e for e in ends if e > s]
        if not later:
            raise MeasureError(f"no strobe rises after en at {s:.4g} s")
        out.append((s, later[0]))
    return out


def count_steps(t, taps, vdda, vring, start, end):
    """Crossings of half the ring's rail by all taps, either direction, at times in (start, end], while VDDA
    is up."""
    up = awake(vdda)
    lo = next((i for i in range(len(t)) if t[i] > start), len(t))
    hi = next((i for i in range(1, len(t)) if t[i - 1] > end), len(t))
    n = 0
    for v in taps:
        for i in range(max(1, lo), hi):
            if not (up[i - 1] and up[i]):
                continue
            a = v[i - 1] - vring[i - 1] / 2
            b = v[i] - vring[i] / 2
            if (a < 0) == (b < 0):
                continue
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if start < tc <= end:
                n += 1
    return n


def steps_of(path):
    names, cols = read_waves(path)
    en, strobe, vdda, vring, taps = pick_columns(names, cols)
    t = cols[0]
    return [count_steps(t, taps, vdda, vring, s, e) for s, e in windows(t, en, strobe, vdda)]


def printed_codes(log_path, count):
    try:
        with open(log_path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {log_path}: {e.strerror}")
    codes = []
    for i in range(1, count + 1):
        key = "code" if i == 1 else f"code{i}"
        m = re.findall(rf"^\s*{key}\s*=\s*(\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise MeasureError(f"{log_path}: {len(m)} lines print {key}, not one")
        try:
            codes.append(float(m[0]))
        except ValueError:
            raise MeasureError(f"{log_path}: {key} = {m[0]} is not a number")
    return codes


def name(base, i):
    return base if i == 1 else f"{base}{i}"


def main(argv):
    if len(argv) == 3 and argv[1] == "count":
        for i, s in enumerate(steps_of(argv[2]), start=1):
            print(f"{name('steps', i)} = {s}")
        return 0
    if len(argv) == 2 and argv[1] == "post":
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            raise MeasureError("SIGNOFF_DIR is not set")
        steps = steps_of(os.path.join(d, "waves.txt"))
        codes = printed_codes(os.path.join(d, "run.log"), len(steps))
        for i, (s, c) in enumerate(zip(steps, codes), start=1):
            print(f"{name('steps', i)} = {s}")
            print(f"{name('code_error_steps', i)} = {abs(c - s):g}")
        try:
            runtime.print_run_seconds(d)
        except runtime.RuntimeMissing as e:
            raise MeasureError(str(e))
        return 0
    raise MeasureError("usage: steps.py count WAVES | steps.py post")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"steps.py: {e}", file=sys.stderr)
        sys.exit(1)
