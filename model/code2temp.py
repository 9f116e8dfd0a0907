#!/usr/bin/env python3
"""Temperature in C of raw codes through the fixed-point k: k_q = round(2^26 / D(50 C)) with C = 2^13, then
T = sum a_i u^i with u = k_q D / 2^26 - 1.

  code2temp.py [--fit FILE] --d50 D50 CODE [CODE ...]
  code2temp.py [--fit FILE] [--d50 D50] --runs FOLDER    every conversion of a signoff run of the conv bench;
                                                        D(50) defaults to the fit's typical d50

A fault code, a code or D(50) outside its valid window ends with a message and exit status 1. A reading
outside SANE_C is printed with a flag and a warning on stderr.
"""
import argparse
import glob
import math
import os
import re
import sys

FIT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fit.txt")
K_FRAC_BITS = 13    # k_q = round(C 2^13 / D(50)), unsigned, 16 bits

# VALID CODES
# Over every legal point a working part gives codes of 1727 (ff, res high, 0 C, 1.98 V) to 4659 (ss, res low,
# 100 C, 1.98 V), the conv runs of make crossings of 2026-12-24 (doc/crossings.md), and D(50) of about 2090
# (ff, res high, 1.98 V) to 3930 (ss, res low, 1.8 V), the crossings' ring frequencies at 0 and 100 C taken to
# 50 C as typical's are. Both windows are these extremes widened by 20%, over 8 sigma of the raw code's
# mismatch (mismatch_spread, 2.4-2.5% sigma/mean in the CI runs).
FAULT_CODES = (0, 0x3FFF)     # no period seen, 14-bit counter saturated
CODE_VALID = (1380, 5600)
D50_VALID = (1670, 4720)

# A reading below -40 C or above 150 C is beyond the widest junction range that CMOS parts are rated for, so it
# points at a wrong D(50) or a bad code rather than at the die. It is flagged, not refused, because the code
# itself lies in its window and the fit is only extrapolated out there.
SANE_C = (-40.0, 150.0)


class FitError(ValueError):
    pass


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FitError(f"cannot read {path}: {e.strerror}")


def read_fit(path):
    """(C, [a0, a1, ...]) from a fit file."""
    text = read_text(path)
    c = re.search(r"^C = (\d+)\s*$", text, re.M)
    a = re.findall(r"^a(\d+) = (\S+)\s*$", text, re.M)
    if not c or not a or [int(i) for i, _ in a] != list(range(len(a))) or int(c.group(1)) <= 0:
        raise FitError(f"{path}: expected 'C = N' and a0, a1, ... lines")
    try:
        coeffs = [float(x) for _, x in a]
    except ValueError:
        coeffs = []
    if not coeffs or not all(math.isfinite(x) for x in coeffs):
        raise FitError(f"{path}: expected 'C = N' and a0, a1, ... lines")
    return int(c.group(1)), coeffs


def read_d50(path):
    """The typical instance's code at 50 C, the fit's 'd50 = N' line."""
    text = read_text(path)
    d = re.search(r"^d50 = (\d+)\s*$", text, re.M)
    if not d or int(d.group(1)) <= 0:
        raise FitError(f"{path}: no 'd50 = N' line")
    return int(d.group(1))


def trim_factor(c, d50):
    """k = C / D(50 C), the instance's own factor."""
    if not d50 > 0:
        raise ValueError(f"D(50 C) = {d50}: a positive code is needed")
    return c / d50


def temperature(d, k, c, coeffs):
    u = k * d / c - 1
    return sum(a * u ** i for i, a in enumerate(coeffs))


# FIXED-POINT K

def check_code(d):
    if d == FAULT_CODES[0]:
        raise ValueError(f"code {d} is a fault code: no ring period was seen")
    if d == FAULT_CODES[1]:
        raise ValueError(f"code {d} (0x3FFF) is a fault code: the counter saturated")
    if not CODE_VALID[0] <= d <= CODE_VALID[1]:
        raise ValueError(f"code {d} is outside the valid codes {CODE_VALID[0]} to {CODE_VALID[1]}")


def check_d50(d50):
    if not D50_VALID[0] <= d50 <= D50_VALID[1]:
        raise ValueError(f"D(50 C) = {d50} is outside the valid trim codes {D50_VALID[0]} to {D50_VALID[1]}")


def k_shift(c):
    """Bits of 2^26 = C 2^K_FRAC_BITS; C must be a power of 2."""
    if c <= 0 or c & (c - 1):
        raise ValueError(f"C = {c} is not a power of 2")
    return c.bit_length() - 1 + K_FRAC_BITS


def trim_q(c, d50):
    """k_q = round(C 2^K_FRAC_BITS / D(50 C)), the instance's own factor as the host keeps it."""
    check_d50(d50)
    return round((1 << k_shift(c)) / d50)


def temperature_q(d, k_q, c, coeffs):
    u = k_q * d / (1 << k_shift(c)) - 1
    return sum(a * u ** i for i, a in enumerate(coeffs))


def reading(d, k_q, c, coeffs):
    """(text, warning) of a valid code: its temperature, with a flag and a warning where it is outside SANE_C."""
    check_code(d)
    t = temperature_q(d, k_q, c, coeffs)
    if SANE_C[0] <= t <= SANE_C[1]:
        return f"{t:.2f} C", None
    flag = f"outside {SANE_C[0]:g} to {SANE_C[1]:g} C"
    return f"{t:.2f} C  [{flag}]", f"code {d} reads {t:.2f} C, {flag}"


def conv_runs(folder):
    """[(vdd, temp, code)] of the conv bench's runs in a signoff run folder, by supply."""
    out = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "conv", "*", ""))):
        title = read_text(os.path.join(run, "run.sp")).split("\n", 1)[0]
        at = re.match(r"\* run at \w+, (\S+) V, (\S+) C(?:, [^,]+)*\s*$", title)
        codes = re.findall(r"^code = (\d+)\s*$", read_text(os.path.join(run, "run.log")), re.M)
        if not at or len(codes) != 1:
            raise FitError(f"{run}: expected a '* run at CORNER, V V, T C' title and one 'code = N' line")
        out.append((float(at.group(1)), float(at.group(2)), int(codes[0])))
    if not out:
        raise FitError(f"{folder}: no conv runs under spec/conv")
    return sorted(out)


def main(argv):
    parser = argparse.ArgumentParser(description="Temperature in C of raw codes, after the one-point trim at 50 C.")
    parser.add_argument("--fit", default=FIT, help="fit file (default: model/fit.txt)")
    parser.add_argument("--d50", type=int, help="the instance's code at 50 C")
    parser.add_argument("--runs", metavar="FOLDER", help="a signoff run folder of the conv bench")
    parser.add_argument("codes", type=int, nargs="*", metavar="CODE")
    args = parser.parse_args(argv[1:])
    if bool(args.runs) == bool(args.codes) or (args.codes and args.d50 is None):
        parser.error("give --d50 and codes, or --runs")
    try:
        c, coeffs = read_fit(args.fit)
        d50 = read_d50(args.fit) if args.d50 is None else args.d50
        k_q = trim_q(c, d50)
        runs = conv_runs(args.runs) if args.runs else []
        lines = [(f"code {d} -> ", reading(d, k_q, c, coeffs)) for d in args.codes]
        lines += [(f"code {d} at {v:g} volts, {t:g} C -> ", reading(d, k_q, c, coeffs)) for v, t, d in runs]
    except ValueError as e:
        print(f"code2temp: {e}", file=sys.stderr)
        return 1

    if runs:
        temps = ", ".join(sorted({f"{t:g}" for _, t, _ in runs}))
        volts = ", ".join(f"{v:g}" for v in sorted({v for v, _, _ in runs}))
        print(f"{len(runs)} conversions at {temps} C and {volts} V, "
              f"read with D(50) = {d50}" + (" (the typical instance's, from the fit)" if args.d50 is None else ""))
    for head, (text, warning) in lines:
        print(head + text)
        if warning:
            print(f"code2temp: warning: {warning}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
