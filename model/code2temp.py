#!/usr/bin/env python3
"""Temperature in C of raw codes: k = C / D(50 C), then T = sum a_i u^i with u = k D / C - 1.

  code2temp.py [--fit FILE] --d50 D50 CODE [CODE ...]
  code2temp.py [--fit FILE] [--d50 D50] --runs FOLDER    every conversion of a signoff run of the conv bench;
                                                        D(50) defaults to the fit's typical d50
"""
import argparse
import glob
import math
import os
import re
import sys

FIT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fit.txt")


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
        k = trim_factor(c, d50)
        runs = conv_runs(args.runs) if args.runs else []
    except ValueError as e:
        print(f"code2temp: {e}", file=sys.stderr)
        return 1

    for d in args.codes:
        print(f"code {d} -> {temperature(d, k, c, coeffs):.2f} C")
    if runs:
        temps = ", ".join(sorted({f"{t:g}" for _, t, _ in runs}))
        volts = ", ".join(f"{v:g}" for v in sorted({v for v, _, _ in runs}))
        print(f"{len(runs)} conversions at {temps} C and {volts} V, "
              f"read with D(50) = {d50}" + (" (the typical instance's, from the fit)" if args.d50 is None else ""))
        for v, t, d in runs:
            print(f"code {d} at {v:g} volts, {t:g} C -> {temperature(d, k, c, coeffs):.2f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
