#!/usr/bin/env python3
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import code2temp  # noqa: E402
import runtime  # noqa: E402
from steps import MeasureError, read_waves  # noqa: E402

N_TAPS = 15
N2 = 2 * N_TAPS         # phase steps per ring period
T_WINDOW = 64 * 250e-9  # count window, 64 periods of the 4 MHz clk
FIT_SKIP = 1.5e-6       # steps before are counted, not fitted: the reference settles over ~2 us after the start
MIN_FIT = 4 * N2

TEMPS = (0, 25, 50, 75, 100)
VDDS = (1.62, 1.8, 1.98)
T_TRIM = 50
V_TRIM = 1.8

# Code noise at one conversion, in C rms: the noise bench's code_noise at tt (code_noise row). One constant
# at every temperature.
CODE_NOISE_C = 0.095

USAGE = "usage: trim.py post [DIR]   (DIR holds the deck's waves_t<T>_v<V>.txt; default $SIGNOFF_DIR)"


def wave_name(temp, vdd):
    return f"waves_t{temp:g}_v{vdd:g}.txt"


# ---- one conversion

def named_columns(names, cols):
    by = dict(zip(names, cols))
    need = ["en", "vdda", "vring"] + [f"ph{k}" for k in range(N_TAPS)]
    missing = [n for n in need if n not in by]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    return by["en"], by["vdda"], by["vring"], [by[f"ph{k}"] for k in range(N_TAPS)]


def start_time(t, en, vdda):
    """ring_en's first rise through VDDA/2."""
    for i in range(1, len(t)):
        a = en[i - 1] - vdda[i - 1] / 2
        b = en[i] - vdda[i] / 2
        if a < 0 <= b:
            return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
    raise MeasureError("ring_en never rises")


def crossings(t, taps, vring, start):
    """[(time, tap)] of every crossing of half the ring's rail after start, in time order."""
    out = []
    for k, v in enumerate(taps):
        for i in range(1, len(t)):
            a = v[i - 1] - vring[i - 1] / 2
            b = v[i] - vring[i] / 2
            if (a < 0) != (b < 0):
                x = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
                if x > start:
                    out.append((x, k))
    out.sort()
    return out


def check_order(steps):
    """Step j flips tap (j - 1) mod N from the held state, so a lost or doubled crossing shows as a tap out of turn."""
    for j, (x, k) in enumerate(steps, start=1):
        if k != (j - 1) % N_TAPS:
            raise MeasureError(f"step {j} at {x:.4g} s is on tap {k}, not tap {(j - 1) % N_TAPS}")


def window_code(t_en, steps, skip=FIT_SKIP, window=T_WINDOW):
    """Steps that the window from t_en would count: a least-squares line through (j, time of step j) for the
    steps after t_en + skip, extrapolated to t_en + window."""
    pts = [(j, x) for j, (x, _) in enumerate(steps, start=1) if x >= t_en + skip]
    if len(pts) < MIN_FIT:
        raise MeasureError(f"{len(pts)} steps after {skip * 1e6:g} us to fit, {MIN_FIT} needed")
    mj = sum(j for j, _ in pts) / len(pts)
    mx = sum(x for _, x in pts) / len(pts)
    slope = sum((j - mj) * (x - mx) for j, x in pts) / sum((j - mj) ** 2 for j, _ in pts)
    if not slope > 0:
        raise MeasureError("the steps do not advance in time")
    intercept = mx - slope * mj
    return (t_en + window - intercept) / slope


def conversion_code(path):
    names, cols = read_waves(path)
    en, vdda, vring, taps = named_columns(names, cols)
    t = cols[0]
    t_en = start_time(t, en, vdda)
    steps = crossings(t, taps, vring, t_en)
    check_order(steps)
    return window_code(t_en, steps)


# ---- the trim and the readings

def slope_c(u, coeffs):
    """dT/du of the fit at u."""
    return sum(i * a * u ** (i - 1) for i, a in enumerate(coeffs) if i > 0)


def noise_sigma_c(u, coeffs, noise_c=CODE_NOISE_C):
    """Standard deviation in C of a reading at u from the code noise of one conversion at the trim and one at
    the reading. The reading's own noise is noise_c. A trim code off by a fraction e moves u by -(1 + u) e, and
    noise_c at the trim is e = noise_c / slope(0)."""
    at_trim = noise_c * slope_c(u, coeffs) * (1 + u) / slope_c(0.0, coeffs)
    return math.hypot(noise_c, at_trim)


def trimmed_errors(codes, c, coeffs, noise_c=CODE_NOISE_C):
    """{figure: value} from the part's codes {(temp, vdd): D}: read with k = C / D(50 C, 1.8 V) through the fit,
    error = reading - temperature. The noise figures at 1.8 V are the error plus and minus three standard
    deviations of the code noise at trim and reading, so a row over parts adds the noise to the mismatch
    linearly."""
    for key in [(t, v) for t in TEMPS for v in VDDS]:
        if key not in codes:
            raise MeasureError(f"no code at {key[0]} C, {key[1]} V")
        if not codes[key] > 0:
            raise MeasureError(f"code {codes[key]} at {key[0]} C, {key[1]} V")
    d50 = codes[(T_TRIM, V_TRIM)]
    k = code2temp.trim_factor(c, d50)
    out = {}
    for t in TEMPS:
        def error(d):
            return code2temp.temperature(d, k, c, coeffs) - t
        out[f"error_c_{t}"] = error(codes[(t, 1.8)])
        out[f"error_supply_low_c_{t}"] = error(codes[(t, 1.62)])
        out[f"error_supply_high_c_{t}"] = error(codes[(t, 1.98)])
        sigma = noise_sigma_c(codes[(t, 1.8)] / d50 - 1, coeffs, noise_c)
        out[f"error_noise_high_c_{t}"] = out[f"error_c_{t}"] + 3 * sigma
        out[f"error_noise_low_c_{t}"] = out[f"error_c_{t}"] - 3 * sigma
    return out


def post(folder, fit_path=code2temp.FIT):
    try:
        c, coeffs = code2temp.read_fit(fit_path)
    except code2temp.FitError as e:
        raise MeasureError(str(e))
    codes = {}
    for t in TEMPS:
        for v in VDDS:
            name = wave_name(t, v)
            try:
                codes[(t, v)] = conversion_code(os.path.join(folder, name))
            except MeasureError as e:
                raise MeasureError(f"{name}: {e}")
    lines = [f"code_t{t:g}_v{v:g} = {d:.2f}" for (t, v), d in sorted(codes.items())]
    lines.append(f"conversions_read = {len(codes)}")
    for name, value in trimmed_errors(codes, c, coeffs).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        lines.append(f"{name} = {value:.4f}")
    return lines


def main(argv):
    if len(argv) not in (2, 3) or argv[1] != "post":
        raise MeasureError(USAGE)
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no DIR is given")
    for line in post(folder):
        print(line)
    try:
        runtime.print_run_seconds(folder)
    except runtime.RuntimeMissing as e:
        raise MeasureError(str(e))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"trim.py: {e}", file=sys.stderr)
        sys.exit(1)
