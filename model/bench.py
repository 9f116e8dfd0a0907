#!/usr/bin/env python3
"""The model's command benches: block runs at the corner, the real-number model, and the one-point correction.

  bench.py model    block runs at 0 and 100 C and 1.62/1.8/1.98 V, the model at 0 and 100 C at the corner's
                    supply, and the whole macro on transistors (bench/conv.sp) at the same points; prints
                    both codes, the model's t_wake and agree_pct
  bench.py agree    the model in the correction's terms: block runs over 0-100 C in 25 C steps at the corner's
                    supply, the model and the transistors (bench/conv.sp at the block runs' 1 ns step) at 0,
                    35, 50 and 100 C; each set of codes corrected
                    with its own k = C / D(50 C) and mapped through model/fit.txt; prints ratio_error_c_T
                    (model less transistors, in C) and agree_ratio_c, the largest magnitude
  bench.py cal      block runs over 0-100 C in 25 C steps at 1.8 V, the model over 0-100 C in 5 C steps, the one-point
                    correction with model/fit.txt; prints error_c. It first writes fit.txt, the fit of these
                    runs, in its folder: at tt that is the committed fit's fresh build (make fit)

Run by signoff in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD set. Any failed run,
missing file or unparsed line ends with a message and exit status 1.
"""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from steps import read_waves, MeasureError  # noqa: E402
import code2temp  # noqa: E402

N2 = 30                 # phase steps per ring period (2N, N = 15)
T_WINDOW = 64 * 250e-9  # count window, 64 periods of the 4 MHz clk
FIT_SKIP = 1.0e-6       # the ring's rail settles within ~1 us of ring_en; the frequency is fitted after it
MIN_RISES = 4

TEMPS_MODEL = [0, 100]
VDDS_MODEL = [1.62, 1.8, 1.98]
TEMPS_AGREE = [0, 35, 50, 100]     # in the correction's terms: both ends, off the grid, the trim point
TEMPS_CAL = [0, 25, 50, 75, 100]
TEMPS_ERROR = list(range(0, 101, 5))
T_CAL = 50


# ---- waveform measurements

def crossings(t, v, level, rising):
    """Times where v crosses level (upwards if rising), linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a = v[i - 1] - level
        b = v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def column(names, cols, want):
    for name, col in zip(names, cols):
        if re.fullmatch(rf"(v\()?{want}\)?", name.strip().lower()):
            return col
    raise MeasureError(f"no column {want}")


def ready_time(names, cols, vdd):
    """pd falling to rdy rising, both at vdd/2."""
    t = cols[0]
    pd, rdy = (column(names, cols, n) for n in ("pd", "rdy"))
    half = vdd / 2
    pd_fall = crossings(t, pd, half, False)
    rdy_rise = crossings(t, rdy, half, True)
    if len(pd_fall) != 1:
        raise MeasureError(f"{len(pd_fall)} pd falls, one expected")
    rdy_rise = [x for x in rdy_rise if x > pd_fall[0]]
    if not rdy_rise:
        raise MeasureError("rdy never rises")
    return rdy_rise[0] - pd_fall[0]


def ring_fit(names, cols, vdd):
    """(f, dt): f is the least-squares slope of the rising edges of ta after FIT_SKIP, one per period; dt the
    start offset, so that steps(t) = 2N f (t - t_en + dt), since the k-th rise of ta after ring_en is step 2N k."""
    t = cols[0]
    en, ta = (column(names, cols, n) for n in ("ring_en", "ta"))
    half = vdd / 2
    en_rise = crossings(t, en, half, True)
    if len(en_rise) != 1:
        raise MeasureError(f"{len(en_rise)} ring_en rises, one expected")
    t_en = en_rise[0]
    rises = [x for x in crossings(t, ta, half, True) if x > t_en]
    pts = [(k, x) for k, x in enumerate(rises, start=1) if x > t_en + FIT_SKIP]
    if len(pts) < MIN_RISES:
        raise MeasureError(f"{len(pts)} rises of ta to fit, {MIN_RISES} needed")
    mk = sum(k for k, _ in pts) / len(pts)
    mx = sum(x for _, x in pts) / len(pts)
    slope = sum((k - mk) * (x - mx) for k, x in pts) / sum((k - mk) ** 2 for k, _ in pts)
    intercept = mx - slope * mk
    return 1 / slope, t_en - intercept


def fit_point(names, cols, vdd):
    """(t_ready, f, dt) of one waveform that holds pd, rdy, ring_en and ta."""
    return (ready_time(names, cols, vdd),) + ring_fit(names, cols, vdd)


def read_points(log_text, folder):
    """Table rows (temp, vdd, f, dt, t_ready) from the 'point N temp T vdd V' lines and the files ready_N
    (pd, rdy) and ring_N (ring_en, ta) of each point."""
    rows = []
    for m in re.finditer(r"^point (\d+) temp (\S+) vdd (\S+)\s*$", log_text, re.M):
        n, temp, vdd = int(m.group(1)), float(m.group(2)), float(m.group(3))
        names, cols = read_waves(os.path.join(folder, f"ready_{n}"))
        t_ready = ready_time(names, cols, vdd)
        names, cols = read_waves(os.path.join(folder, f"ring_{n}"))
        f, dt = ring_fit(names, cols, vdd)
        rows.append((temp, vdd, f, dt, t_ready))
    if not rows:
        raise MeasureError("the block runs printed no point")
    return sorted(rows)


def table_text(rows):
    lines = ["# temp_c vdd_v f_hz dt_s t_ready_s"]
    lines += [f"{t:g} {v:g} {f:.7e} {dt:.5e} {tr:.5e}" for t, v, f, dt, tr in rows]
    return "\n".join(lines) + "\n"


# ---- simulations

def run(cmd, cwd, log):
    with open(os.path.join(cwd, log), "w") as out:
        rc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(cwd, log)).read()
    if rc != 0:
        raise MeasureError(f"{' '.join(cmd)} exited {rc} ({log})")
    return text


def spice_failed(text):
    return re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*Transient solution failed)", text, re.M | re.I)


def deck_head(title, header, temp=None):
    """Title, the corner's model header (its .temp replaced when temp is given), the cells and the levels."""
    lines = [f"* {title}"]
    for ln in open(header).read().splitlines():
        if temp is not None and ln.strip().lower().startswith(".temp"):
            ln = f".temp {temp:g}"
        lines.append(ln)
    lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    lines.append(f".include {ROOT}/spice/mrt_core.spice")
    lines.append(f".include {ROOT}/spice/mrt_analog.spice")
    return "\n".join(lines) + "\n"


def body(path):
    """A deck's lines after its title, its includes of spice/ dropped (the cells come from the corner) and
    those of bench/ written in place, with $ROOT, which signoff sets in its own decks, filled in."""
    out = []
    for ln in open(os.path.join(ROOT, path)).read().splitlines()[1:]:
        m = re.match(r"\.include\s+(\S+)", ln, re.I)
        if m and m.group(1).startswith("spice/"):
            continue
        if m and m.group(1).startswith("bench/"):
            out.append(open(os.path.join(ROOT, m.group(1))).read().replace("$ROOT", ROOT))
            continue
        out.append(ln.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def block_runs(folder, temps, vdds):
    deck = deck_head("blocks", os.environ["SIGNOFF_HEADER"]) + body("bench/blocks.sp")
    deck = deck.replace("@TEMPS@", " ".join(f"{t:g}" for t in temps))
    deck = deck.replace("@VDDS@", " ".join(f"{v:g}" for v in vdds))
    open(os.path.join(folder, "blocks.sp"), "w").write(deck)
    text = run(["ngspice", "-b", "blocks.sp"], folder, "blocks.log")
    if spice_failed(text):
        raise MeasureError("the block runs failed (blocks.log)")
    rows = read_points(text, folder)
    if len(rows) != len(temps) * len(vdds):
        raise MeasureError(f"{len(rows)} block points, {len(temps) * len(vdds)} expected")
    open(os.path.join(folder, "table.txt"), "w").write(table_text(rows))
    return rows


CONV_TRAN = "tran 3n 23.5u"


def conv_code(folder, temp, step="2n"):
    """The whole macro's raw code on transistors at temp (bench/conv.sp at the corner's supply), at a largest
    time step finer than the deck's 3 ns: the model bench keeps 2 ns, where model_agreement has been judged
    since it was first met, and the agree bench 1 ns."""
    name = f"conv_{temp:g}"
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    deck = deck_head(f"conv at {temp:g} C", os.environ["SIGNOFF_HEADER"], temp) + body("bench/conv.sp")
    if deck.count(CONV_TRAN) != 1:
        raise MeasureError(f"bench/conv.sp: no single '{CONV_TRAN}' line to run at a {step} step")
    deck = deck.replace(CONV_TRAN, f"tran {step} 23.5u")
    open(os.path.join(sub, "conv.sp"), "w").write(deck)
    text = run(["ngspice", "-b", "conv.sp"], sub, "run.log")
    if spice_failed(text):
        raise MeasureError(f"the conversion at {temp:g} C failed ({name}/run.log)")
    codes = re.findall(r"^code = (\d+)\s*$", text, re.M)
    if len(codes) != 1:
        raise MeasureError(f"{name}/run.log: {len(codes)} code lines, one expected")
    return int(codes[0])


def model_codes(folder, table, points):
    """[(temp, vdd, code, t_wake_us)] from the real-number model, one conversion per point."""
    vvp = os.path.join(folder, "model.vvp")
    src = [os.path.join(ROOT, p) for p in (
        "rtl/mrt_clkgate.sv", "rtl/mrt_sync2.sv", "rtl/mrt_coarse.sv", "rtl/mrt_tapdec.sv",
        "rtl/mrt_ctrl.sv", "model/mrt_analog_model.sv", "model/mrt_model.sv", "model/model_tb.sv")]
    run(["iverilog", "-g2012", "-s", "model_tb", "-o", vvp] + src, folder, "model_build.log")
    plist = os.path.join(folder, "model_points.txt")
    open(plist, "w").write("".join(f"{t:g} {v:g}\n" for t, v in points))
    text = run(["vvp", "-n", vvp, f"+table={table}", f"+points={plist}"], folder, "model.log")
    out = [(float(a), float(b), int(c), float(d)) for a, b, c, d in
           re.findall(r"^model temp (\S+) vdd (\S+) code (\d+) t_wake_us (\S+)\s*$", text, re.M)]
    if len(out) != len(points):
        raise MeasureError(f"model.log: {len(out)} conversions, {len(points)} expected")
    return out


# ---- figures

def agree_pct(pairs):
    """Worst |model - transistors| / transistors in %, over (model, transistors) pairs."""
    if not pairs:
        raise MeasureError("no conversion to compare")
    for _, ref in pairs:
        if ref <= 0:
            raise MeasureError(f"transistor code {ref}: no conversion")
    return max(100 * abs(m - r) / r for m, r in pairs)


def read_fit(path):
    """C, and the polynomial T = sum a_i u^i in u = k D / C - 1, from a fit file."""
    try:
        return code2temp.read_fit(path)
    except ValueError as e:
        raise MeasureError(str(e))


def corrected_temps(codes, c, coeffs):
    """[(T, T_est)]: k = C / D(50 C), then T_est = sum a_i (k D / C - 1)^i."""
    by_t = dict(codes)
    if T_CAL not in by_t:
        raise MeasureError(f"no code at {T_CAL} C to correct with")
    try:
        k = code2temp.trim_factor(c, by_t[T_CAL])
    except ValueError as e:
        raise MeasureError(str(e))
    return [(t, code2temp.temperature(d, k, c, coeffs)) for t, d in codes]


def error_c(pairs):
    """Largest |T_est - T| over (T, T_est) pairs."""
    if not pairs:
        raise MeasureError("no corrected point")
    return max(abs(e - t) for t, e in pairs)


def fit_poly(codes, order):
    """Least-squares a_i of T = sum a_i u^i, u = D / D(50 C) - 1 (the typical instance's k D / C - 1)."""
    by_t = dict(codes)
    d50 = by_t[T_CAL]
    us = [d / d50 - 1 for _, d in codes]
    ts = [t for t, _ in codes]
    n = order + 1
    m = [[sum(u ** (i + j) for u in us) for j in range(n)] for i in range(n)]
    r = [sum(t * u ** i for t, u in zip(ts, us)) for i in range(n)]
    for i in range(n):                       # Gauss-Jordan, partial pivoting
        p = max(range(i, n), key=lambda row: abs(m[row][i]))
        m[i], m[p], r[i], r[p] = m[p], m[i], r[p], r[i]
        for row in range(n):
            if row != i:
                f = m[row][i] / m[i][i]
                m[row] = [x - f * y for x, y in zip(m[row], m[i])]
                r[row] -= f * r[i]
    return [r[i] / m[i][i] for i in range(n)]


FIT_C = 8192    # stored constant: the corrected code at 50 C, 2^13 so that k D / C is a shift
FIT_ORDER = 2


def fit_text(coeffs, corner, d50):
    lines = [f"# made by model/bench.py fit (make fit) from the real-number model at {corner}, 1.8 V,",
             "# 0-100 C in 5 C steps; the corrected code k D with k = C / D(50 C) maps to",
             "# T = sum a_i u^i, u = k D / C - 1, in C; d50 is the typical instance's D(50 C)",
             f"C = {FIT_C}"]
    lines += [f"a{i} = {a:.6g}" for i, a in enumerate(coeffs)]
    lines.append(f"d50 = {d50}")
    return "\n".join(lines) + "\n"


# ---- benches

def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"${name} is not set")
    return v


def ratio_error_c(model, transistors, c, coeffs):
    """[(T, error in C)]: each set of codes {T: D} corrected with its own k = C / D(50 C) and mapped through the
    fit; the error is the model's temperature less the transistors'."""
    if T_CAL not in model or T_CAL not in transistors or set(model) != set(transistors):
        raise MeasureError(f"model and transistor codes at different temperatures, or none at {T_CAL} C")
    k_m = code2temp.trim_factor(c, model[T_CAL])
    k_t = code2temp.trim_factor(c, transistors[T_CAL])
    out = []
    for t in sorted(transistors):
        out.append((t, code2temp.temperature(model[t], k_m, c, coeffs)
                    - code2temp.temperature(transistors[t], k_t, c, coeffs)))
    return out


def model_and_transistors(folder, temps, vdds, points, step="2n"):
    """Block runs on (temps x vdds), the model at each (temp, vdd) of points, and bench/conv.sp on transistors
    at each temp of points (the corner's supply, largest time step step), which runs beside the block runs,
    each on one thread. Returns [(temp, model code, transistor code, model t_wake_us)]."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as pool:
        convs = {t: pool.submit(conv_code, folder, t, step) for t, _ in points}
        block_runs(folder, temps, vdds)
        transistors = {t: job.result() for t, job in convs.items()}
    model = model_codes(folder, os.path.join(folder, "table.txt"), points)
    return [(t, code, transistors[t], t_wake) for t, _, code, t_wake in model]


def bench_model(folder):
    vdd = float(env("SIGNOFF_VDD"))
    ends = [TEMPS_MODEL[0], TEMPS_MODEL[-1]]
    out = model_and_transistors(folder, TEMPS_MODEL, VDDS_MODEL, [(t, vdd) for t in ends])
    for t, code, ref, t_wake in out:
        print(f"code_model_{t:g} = {code}")
        print(f"code_transistors_{t:g} = {ref}")
        print(f"t_wake_model_us_{t:g} = {t_wake:.3f}")
    print(f"agree_pct = {agree_pct([(code, ref) for _, code, ref, _ in out]):.3f}")


def bench_agree(folder):
    vdd = float(env("SIGNOFF_VDD"))
    # The conversions run at the block runs' 1 ns step: at 2 ns the code's span from 0 to 100 C is ~0.5%
    # narrower (tt), ~1.5 C after the trim, which the raw-code rows do not see.
    out = model_and_transistors(folder, TEMPS_CAL, [vdd], [(t, vdd) for t in TEMPS_AGREE], step="1n")
    for t, code, ref, _ in out:
        print(f"code_model_{t:g} = {code}")
        print(f"code_transistors_{t:g} = {ref}")
    c, coeffs = read_fit(os.path.join(ROOT, "model/fit.txt"))
    errors = ratio_error_c({t: code for t, code, _, _ in out}, {t: ref for t, _, ref, _ in out}, c, coeffs)
    for t, e in errors:
        print(f"ratio_error_c_{t:g} = {e:.3f}")
    print(f"agree_ratio_c = {max(abs(e) for _, e in errors):.3f}")


def cal_codes(folder):
    block_runs(folder, TEMPS_CAL, [1.8])
    model = model_codes(folder, os.path.join(folder, "table.txt"), [(t, 1.8) for t in TEMPS_ERROR])
    return [(int(t), code) for t, _, code, _ in model]


def bench_cal(folder):
    codes = cal_codes(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    open(os.path.join(folder, "fit.txt"), "w").write(fit_text(fit_poly(codes, FIT_ORDER), corner, dict(codes)[T_CAL]))
    c, coeffs = read_fit(os.path.join(ROOT, "model/fit.txt"))
    est = corrected_temps(codes, c, coeffs)
    for t, e in est:
        print(f"t_est_{t:g} = {e:.3f}")
    print(f"code_50 = {dict(codes)[T_CAL]}")
    print(f"error_c = {error_c(est):.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agree", "cal"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        if argv[1] == "model":
            bench_model(folder)
        elif argv[1] == "agree":
            bench_agree(folder)
        else:
            bench_cal(folder)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"run_s = {used.ru_utime + used.ru_stime:.1f}")    # CPU of every simulation it ran
    except MeasureError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
