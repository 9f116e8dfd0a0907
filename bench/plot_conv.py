#!/usr/bin/env python3
"""Plot one conversion of the conv bench (make plot): the wake sequence, the current, and the ring's first
taps. Reads seq.txt and waves.txt from the bench's run folder; writes a small PNG."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for ln in f:
            for c, v in zip(cols, ln.split()):
                c.append(float(v))
    return dict(zip(names, cols))


def main(run_dir, out):
    s = read(f"{run_dir}/seq.txt")
    w = read(f"{run_dir}/waves.txt")
    t = [x * 1e6 for x in s["time"]]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=False)
    for k, off in (("pd", 0), ("vdda", 0), ("rdy", 0), ("en", 0), ("strobe", 0), ("done", 0)):
        ax[0].plot(t, [v + off for v in s[k]], label=k, lw=1)
    ax[0].set_ylabel("V")
    ax[0].legend(ncol=6, fontsize=7, loc="upper right")
    ax[0].set_title("conv bench at tt, 1.8 V, 27 C (core extracted): wake, ready, count, code")
    # mean current over each 250 ns clock period (the raw current is a train of switching spikes)
    tb, ib = [], []
    k0 = 0
    for k in range(1, len(t)):
        if t[k] - t[k0] >= 0.25 or k == len(t) - 1:
            q = sum((t[j] - t[j - 1]) * (s["i_ana"][j] + s["i_ana"][j - 1]) / 2 for j in range(k0 + 1, k + 1))
            tb.append((t[k0] + t[k]) / 2)
            ib.append(q / (t[k] - t[k0]) * 1e6)
            k0 = k
    ax[1].plot(tb, ib, lw=1)
    ax[1].set_ylabel("analog current (uA),\nmean per clock period")
    ax[1].set_xlabel("time (us)")
    tw = [x * 1e6 for x in w["time"]]
    top = max(w["vdda"])
    t0 = next(tt for tt, v, a in zip(tw, w["en"], w["vdda"]) if a > top / 2 and v > a / 2)
    sel = [i for i, tt in enumerate(tw) if t0 - 0.02 <= tt <= t0 + 0.35]
    for k in range(0, 15, 2):
        ax[2].plot([(tw[i] - t0) * 1e3 for i in sel], [w[f"ph{k}"][i] for i in sel],
                   lw=1, label=f"ph{k}")
    ax[2].set_xlabel("time from ring start (ns)")
    ax[2].set_ylabel("tap (V)")
    ax[2].legend(ncol=8, fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
