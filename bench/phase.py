#!/usr/bin/env python3
"""Phase codes of a strobe swept across the ring's period, for the phase bench.

Input: an ngspice `wrdata` file (set wr_singlescale, wr_vecnames) with columns time, vdd, strobe, vring, ph14
and q0 ... q14 (the latched taps, full-swing). Each rising edge of strobe (at vdd/2) is one capture. Its phase
in the ring's period is the time since the last rise of ph14 (at vring/2) over the time between that rise and
the next. Its code is the latched word, read at 45% of the way to the next capture, decoded by the product's
tab decoder (rtl/mrt_tapdec.sv, compiled and run in Icarus by this script).
Sorted by phase, the codes must run once through 0 ... 29 in order: from one capture to the next the code
stays or moves up by one step, modulo 30.

  phase.py count WAVES   prints captures, missing_codes (codes 0 ... 29 never seen), order_errors (steps
                         between neighbours in phase other than 0 or +1, modulo 30; an invalid code counts
                         too) and widest_step_ratio (the widest code's share of the period over 1/30; each
                         code's width runs between the midpoints of its first and last neighbours) and
                         widest_gap_ratio (the widest phase gap between neighbouring captures over 1/30,
                         the resolution of the sweep: a code narrower than it may be missed)
  phase.py post          the same for $SIGNOFF_DIR/phase.txt, and the run's time on its core run_s (bench/runtime.py)

A missing file or column, an unparsed line, or fewer than MIN_CAPTURES captures with a ring edge on both
sides ends with a message and exit status 1.
"""
import os
import re
import subprocess
import sys
import tempfile

import runtime
import steps

CODES = 30
MIN_CAPTURES = 160   # the sweep of bench/phase.sp
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class MeasureError(Exception):
    pass


def crossings(t, v, ref, rising=True):
    out = []
    for i in range(1, len(t)):
        a = v[i - 1] - ref[i - 1] / 2
        b = v[i] - ref[i] / 2
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def value_at(t, v, when):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    return v[lo]


def captures(path):
    try:
        names, cols = steps.read_waves(path)
    except steps.MeasureError as e:
        raise MeasureError(str(e))
    by = {steps._base(n): c for n, c in zip(names[1:], cols[1:])}
    need = ["vdd", "strobe", "vring", "ph14"] + [f"q{k}" for k in range(15)]
    for n in need:
        if n not in by:
            raise MeasureError(f"no column ending in {n}")
    t = cols[0]
    strobes = crossings(t, by["strobe"], by["vdd"])
    rises = crossings(t, by["ph14"], by["vring"])
    out = []
    for s, s_next in zip(strobes, strobes[1:]):
        before = [r for r in rises if r <= s]
        after = [r for r in rises if r > s]
        if not before or not after:
            continue
        phase = (s - before[-1]) / (after[0] - before[-1])
        when = s + 0.45 * (s_next - s)
        half = value_at(t, by["vdd"], when) / 2
        word = sum((value_at(t, by[f"q{k}"], when) > half) << k for k in range(15))
        out.append((phase, word))
    if len(out) < MIN_CAPTURES:
        raise MeasureError(f"only {len(out)} captures with a ring edge on both sides")
    codes = decode([w for _, w in out])
    return [(ph, c) for (ph, _), c in zip(out, codes)]


def decode(words):
    """Phase codes of latched words, by rtl/mrt_tapdec.sv in Icarus."""
    with tempfile.TemporaryDirectory() as d:
        vvp = os.path.join(d, "tapdec.vvp")
        src = [os.path.join(ROOT, "rtl", "mrt_tapdec.sv"), os.path.join(ROOT, "bench", "tapdec_words.sv")]
        try:
            r = subprocess.run(["iverilog", "-g2012", "-s", "tapdec_words", "-o", vvp] + src,
                               capture_output=True, text=True)
        except OSError as e:
            raise MeasureError(f"iverilog: {e.strerror}")
        if r.returncode:
            raise MeasureError(f"iverilog failed: {r.stderr.strip()[:200]}")
        path = os.path.join(d, "words.txt")
        with open(path, "w") as f:
            f.write("".join(f"{w:015b}\n" for w in words))
        r = subprocess.run(["vvp", "-n", vvp, f"+words={path}", f"+n={len(words)}"],
                           capture_output=True, text=True)
        codes = [int(x) for x in re.findall(r"^p = (\d+)$", r.stdout, re.M)]
        if r.returncode or len(codes) != len(words):
            raise MeasureError(f"the decoder gave {len(codes)} codes for {len(words)} words")
        return codes


def judge(caps):
    caps = sorted(caps)
    codes = [c for _, c in caps]
    missing = CODES - len({c for c in codes if 0 <= c < CODES})
    errors = 0
    for a, b in zip(codes, codes[1:] + codes[:1]):
        if not (0 <= a < CODES and 0 <= b < CODES) or (b - a) % CODES not in (0, 1):
            errors += 1
    # boundaries between neighbours of different code, cyclic; each code's width between its two boundaries
    n = len(caps)
    bounds = []
    for i in range(n):
        (pa, ca), (pb, cb) = caps[i], caps[(i + 1) % n]
        if ca != cb:
            pb = pb + 1 if i == n - 1 else pb
            bounds.append(((pa + pb) / 2) % 1.0)
    widths = [((b - a) % 1.0) for a, b in zip(bounds, bounds[1:] + bounds[:1])] if len(bounds) > 1 else [1.0]
    phases = [p for p, _ in caps]
    gaps = [b - a for a, b in zip(phases, phases[1:] + [phases[0] + 1])]
    return {"captures": n, "missing_codes": missing, "order_errors": errors,
            "widest_step_ratio": max(widths) * CODES, "widest_gap_ratio": max(gaps) * CODES}


def main(argv):
    if len(argv) == 3 and argv[1] == "count":
        path, folder = argv[2], None
    elif len(argv) == 2 and argv[1] == "post":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        path = os.path.join(folder, "phase.txt")
    else:
        raise MeasureError("usage: phase.py count WAVES | phase.py post")
    for k, v in judge(captures(path)).items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if folder:
        try:
            runtime.print_run_seconds(folder)
        except runtime.RuntimeMissing as e:
            raise MeasureError(str(e))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"phase.py: {e}", file=sys.stderr)
        sys.exit(1)
