#!/usr/bin/env python3
import bisect
import math
import os
import sys

import runtime
from slopes import MeasureError, figures

N2 = 30                 # phase steps per ring period (2N, N = 15)
T_WINDOW = 64 * 250e-9  # count window, 64 periods of the 4 MHz clk
LOBES = 20              # window lobes integrated point by point; the envelope's mean above them
K_B = 1.380649e-23
USAGE = "usage: noise.py post [DIR]   (DIR holds run.log and noise.txt; default $SIGNOFF_DIR)"


def read_psd(path):
    """[(f, S)]: one-sided current PSD in A^2/Hz from the deck's wrdata file of onoise_spectrum in A/rtHz."""
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    if lines and lines[0][0] == "frequency":
        if lines[0] != ["frequency", "onoise_spectrum"]:
            raise MeasureError(f"{path}: columns {' '.join(lines[0])}, not frequency onoise_spectrum")
        lines = lines[1:]
    psd = []
    for n, words in enumerate(lines, 1):
        try:
            f, v = (float(w) for w in words)
        except ValueError:
            raise MeasureError(f"{path}: sample {n} is not two numbers: {' '.join(words)}")
        if not (math.isfinite(f) and math.isfinite(v) and f > 0 and v >= 0):
            raise MeasureError(f"{path}: sample {n} holds f = {f:g}, {v:g} A/rtHz")
        if psd and f <= psd[-1][0]:
            raise MeasureError(f"{path}: frequency does not rise at sample {n}")
        psd.append((f, v * v))
    if len(psd) < 20:
        raise MeasureError(f"{path}: {len(psd)} samples, fewer than 20")
    return psd


def psd_at(psd, f):
    """S(f), straight lines on log-log axes between the samples."""
    freqs = [p[0] for p in psd]
    k = bisect.bisect_right(freqs, f)
    if f == freqs[-1]:
        return psd[-1][1]
    if k == 0 or k == len(psd):
        raise MeasureError(f"{f:g} Hz lies outside the spectrum")
    (f1, s1), (f2, s2) = psd[k - 1], psd[k]
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    a = math.log(f / f1) / math.log(f2 / f1)
    return math.exp(math.log(s1) + a * math.log(s2 / s1))


def sinc2(f, tw):
    x = math.pi * f * tw
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def trapezoid(xs, ys):
    return sum((x2 - x1) * (y1 + y2) / 2 for x1, x2, y1, y2 in zip(xs, xs[1:], ys, ys[1:]))


def windowed_variance(psd, tw=T_WINDOW, top=None):
    """Variance of the window's mean of the current, int S(f) |sin(pi f tw)/(pi f tw)|^2 df over the spectrum
    (or up to top, if below LOBES/tw).

    Up to LOBES/tw the weight is taken point by point (64 points a lobe, 200 a decade); above, where the
    spectrum cannot resolve the lobes, sin^2 is replaced by its mean of 1/2.
    """
    f_lo, f_hi = psd[0][0], psd[-1][0]
    f_c = LOBES / tw
    if f_lo > 0.01 / tw or f_hi < 10 * f_c:
        raise MeasureError(f"the spectrum runs {f_lo:g} to {f_hi:g} Hz; it must span {0.01 / tw:g} to {10 * f_c:g} Hz")
    stop = f_c if top is None else min(top, f_c)

    decades = math.log10(stop / f_lo)
    grid = {f_lo * 10 ** (i / 200) for i in range(int(200 * decades) + 1)}
    grid |= {i / (64 * tw) for i in range(1, 64 * LOBES + 1)}
    grid = sorted(f for f in grid if f_lo <= f <= stop) + [stop]
    low = trapezoid(grid, [psd_at(psd, f) * sinc2(f, tw) for f in grid])
    if stop < f_c:
        return low

    ln_grid = [math.log(f_c) + i * (math.log(f_hi) - math.log(f_c)) / 2000 for i in range(2001)]
    envelope = [psd_at(psd, math.exp(u)) * math.exp(u) / (2 * (math.pi * math.exp(u) * tw) ** 2) for u in ln_grid]
    return low + trapezoid(ln_grid, envelope)


def code_noise(log_text, psd):
    """The code's noise, with the ring's frequency taken proportional to its feed current."""
    g = figures(log_text, ["t_lo", "t_hi", "f_lo", "f_hi", "i_feed_ua", "r_string_kohm"], positive=False)
    if g["r_string_kohm"] <= 0:
        raise MeasureError(f"r_string_kohm = {g['r_string_kohm']:g}: the resistor's noise source has no value")
    if min(g["f_lo"], g["f_hi"]) <= 0:
        raise MeasureError("a frequency is not positive")
    # the unit current is 1.5-3.5 uA over the corners; far below, the reference sat at its zero-current point
    if g["i_feed_ua"] < 0.5:
        raise MeasureError(f"feed current {g['i_feed_ua']:g} uA: the reference did not start at the operating point")
    if g["t_hi"] <= g["t_lo"]:
        raise MeasureError("t_hi is not above t_lo")
    code = N2 * T_WINDOW * (g["f_lo"] + g["f_hi"]) / 2
    slope = N2 * T_WINDOW * (g["f_hi"] - g["f_lo"]) / (g["t_hi"] - g["t_lo"])
    if slope <= 0:
        raise MeasureError(f"the code does not rise with temperature (slope {slope:g} per C)")
    variance = windowed_variance(psd)
    rel = math.sqrt(variance) / (g["i_feed_ua"] * 1e-6)
    # the resistor's own white noise over the window, before the loop's gain of 1 (weak) to 2 (strong inversion)
    kelvin = (g["t_lo"] + g["t_hi"]) / 2 + 273.15
    r_thermal = math.sqrt(4 * K_B * kelvin / (g["r_string_kohm"] * 1e3) / (2 * T_WINDOW)) / (g["i_feed_ua"] * 1e-6)
    return {"feed_noise_ppm": 1e6 * rel, "r_thermal_ppm": 1e6 * r_thermal, "below_1khz_pct": 100 * windowed_variance(psd, top=1e3) / variance,
            "code_est": code, "dcode_dc": slope,
            "code_noise_rms_steps": rel * code, "code_noise_rms_c": rel * code / slope}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] != "post":
        raise MeasureError(USAGE)
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no DIR is given")
    try:
        with open(os.path.join(folder, "run.log")) as fh:
            text = fh.read()
    except OSError as e:
        raise MeasureError(f"cannot read {os.path.join(folder, 'run.log')}: {e.strerror}")
    res = code_noise(text, read_psd(os.path.join(folder, "noise.txt")))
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
        print(f"noise.py: {e}", file=sys.stderr)
        sys.exit(1)
