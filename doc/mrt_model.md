# Real-number model and the one-point correction

The model (model/mrt_model.sv) is the whole macro as the host sees it: the product's control, rtl/mrt_ctrl.sv,
unchanged, around a real-number analog half (model/mrt_analog_model.sv). Its code therefore comes out of the
same counters, decoder and seam rule as the macro's. It runs in Icarus.

## Equations
The analog half takes three figures from a table at the operating point (temperature T, supply VDD), by
bilinear interpolation, when pd falls:

| figure | meaning |
|---|---|
| f(T, VDD) | ring frequency; one period is 2N = 30 phase steps |
| dt(T, VDD) | start offset: the ring's rail starts at VDDA and settles to V_ring, so the first periods are short |
| t_ready(T, VDD) | pd falling to rdy rising, through the header, reference and ready detector |

- rdy rises t_ready after pd falls and is held at 0 while pd = 1 (isolation cells).
- From ring_en's rise at t_en, step j falls at t_en + max(j / 2, j - 2N f dt) / (2N f) and flips
  normalised tap (j - 1) mod 15. ta and tb are tap 14 and its inverse.
- For dt > 0 the 2N f dt steps that the offset puts before t_en are made at twice the ring's rate over the
  first dt after t_en, where they meet the ring's own line. Every step keeps its own instant, so the counters
  see each ring period even when the offset reaches one period or more (2N f dt >= 30). For dt <= 0 the steps
  keep to the ring's line, which starts |dt| after t_en.
- The latches take the taps at strobe's rise, which comes Tw = 64 clk periods (16 us) after ring_en. The raw
  code is then floor(2N f (Tw + dt)) for any dt shorter than Tw, saturated by the control.
- The wake time is the request's synchronisation (three clk edges), t_ready rounded up to whole clk periods,
  and 72 periods (the rdy synchroniser, SETTLE, the window and DECODE).

Each step is placed at its own absolute time, so the 1 ps time precision does not add up over ~2300 steps.

## Parameters from block runs
bench/blocks.sp runs the analog half on transistors at the corner: header, reference, ready detector and the
core (drawn leaves, extracted) with the isolation cells of ta, tb and rdy and the kit buffers that carry pd
and ring_en (bench/mrt_analog_held.spice: the strobe is held low, so the 15 isolation cells of the latched
taps are left out). The control is not simulated. At each point a first run, pd released at 0.25 us with the ring held (10 ns
steps), finds t_ready. A second starts awake from the operating point, with the reference settled as SETTLE
leaves it and the ring held, starts the ring at 50 ns and runs 2.5 us of it. model/bench.py fits the rising
edges of ta after the first 1 us: f is the slope and dt the intercept, since the k-th rise is step 2N k.

The second run used to start from power-down and start the ring where the control would (6 clk periods
after the clk edge that follows rdy), which simulated the bias start-up again at 1 ns steps. Started from
the operating point it costs under half. At tt, 1.8 V, 0-100 C in 25 C steps the two methods give f within
0.01-0.04% (0.10% at 25 C, within the 0.02-0.11% that the step size alone moves it), dt within 4 ns
(7 ns at 100 C, 1.4 steps) and t_ready within 5 ns (cal bench at tt, `signoff sim ... cal --corner tt`,
commit 66b80f0 against the working tree of 2026-12-24).

Leaving the 15 isolation cells of the latched taps out of the block runs (bench/mrt_analog_held.spice) cut
the cal bench's run time from 144-163 s to 84 s and moved, at tt, 1.8 V, 0-100 C in 25 C steps, f by
0.00-0.07%, dt by up to 2.3 ns (0.4 steps) and t_ready by up to 1.0% (4.5 ns), within the spread that the
step size alone gives; the committed fit was rebuilt from them (make fit; a0, a1, a2 from 49.9572, 274.312,
-13.0701 to 49.9204, 273.792, -12.2863 and d50 from 2780 to 2779; cal bench at tt, commit 8e1cebe against
the working tree of 2026-12-25).

- Largest step 1 ns, default tolerances. At 0.5 ns the frequency moves by 0.02-0.11% (block runs at tt,
  1.8 V, 0/50/100 C with both steps, outside CI, 2026-12-24).
- The model bench runs 0 and 100 C at 1.62, 1.8 and 1.98 V; the cal bench runs 0-100 C in 25 C steps at
  1.8 V. Between 25 C nodes, linear interpolation departs from the curve by ~0.03% (0.1 C), estimated from
  the bend of those 0/50/100 C points (0.13% at 50 C over 50 C nodes).

At tt (model bench in the clean-clone CI run of 2026-12-24), f runs from 4.71 MHz at 0 C to 6.81 MHz at
100 C (1.8 V) and falls by ~1% from 1.62 to 1.98 V. dt is +81 to +150 ns, 15 to 23 steps, longer at high supply, where the rail has further
to fall. t_ready is 0.40-0.70 us.

## One-point ratio correction
The host keeps, for each instance, its code at 50 C, D(50), as the factor k = C / D(50). The macro stores no
trim. A code D then reads

    u = k D / C - 1 = D / D(50) - 1
    T = a0 + a1 u + a2 u^2

with C = 8192 and the coefficients in model/fit.txt. The fit is made at tt, 1.8 V, from the model's codes over
0-100 C in 5 C steps, by the cal bench (`make fit`); signoff's rebuilt check compares it on every run with
the fit of that run. A second order leaves 0.09 C at tt (cal bench, CI run of 66b80f0, 2026-12-24; 0.07 C in the CI run of aabb93a); on the same codes a first order
leaves 0.17 C and a third 0.08 C (outside CI), so the second is used.

model/fit.txt also holds d50, the typical instance's D(50) from the same cal run: 2781 (model at tt, 1.8 V,
`make fit` on the working tree of 2026-12-24). model/code2temp.py holds the correction once. The model and
cal benches import it, `python3 model/code2temp.py --d50 D50 CODE ...` reads codes for a host, and `make conv`
reads its conversions with the typical d50. The datasheet gives k's format and the trim procedure.

The correction removes the instance's gain but not a change of the coefficient's shape. What remains is
the difference between the corner's normalised curve and typical's: ss reads high at 0 C, ff low at 0 C
and high at 100 C, since the reference's coefficient grows with its current (doc/mrt_bias.md).

## Results
Model against the whole macro on transistors (model bench: the model's parameters from block runs at the
corner, conv on transistors with the drawn core extracted, at the corner's supply and a 2 ns largest step,
finer than the conv deck's own 3 ns):

| corner | 0 C: model / transistors | 100 C: model / transistors | agree_pct |
|---|---|---|---|
| tt, 1.8 V | 2276 / 2285 | 3291 / 3279 | 0.39 |
| ss, 1.62 V | 1966 / 1969 | 2800 / 2791 | 0.32 |
| ff, 1.98 V | 2772 / 2765 | 4085 / 4067 | 0.44 |
| sf, 1.8 V | 2177 / 2175 | 3150 / 3145 | 0.16 |
| fs, 1.8 V | 2381 / 2371 | 3434 / 3421 | 0.42 |

The model bench keeps the 2 ns step, where a conversion took 79 s of CPU against 113 s at 1 ns (tt,
0 C). Its error was measured once at every corner against 1 ns: the conv deck with its tran line at 1 ns,
`signoff sim signoff/mamringtherm.toml conv --corner C --samples 0 --at temp=T --at vdd=V`, commit a17793b,
2026-12-25, outside CI, with the model's codes and the 2 ns codes from the CI run of that commit (the same
as in the CI run of c760051 above).

| corner | 0 C: 2 ns / 1 ns | 100 C: 2 ns / 1 ns | 2 ns against 1 ns | agree_pct at 2 ns / at 1 ns |
|---|---|---|---|---|
| tt, 1.8 V | 2285 / 2275 | 3279 / 3282 | +0.44 / -0.09 % | 0.39 / 0.27 |
| ss, 1.62 V | 1969 / 1964 | 2791 / 2793 | +0.25 / -0.07 % | 0.32 / 0.25 |
| ff, 1.98 V | 2765 / 2770 | 4067 / 4078 | -0.18 / -0.27 % | 0.44 / 0.17 |
| sf, 1.8 V | 2175 / 2175 | 3145 / 3143 | 0.00 / +0.06 % | 0.16 / 0.22 |
| fs, 1.8 V | 2371 / 2377 | 3421 / 3423 | -0.25 / -0.06 % | 0.42 / 0.32 |

The 2 ns step moves the code by -0.27 to +0.44%, with a sign that changes between corners, so
model_agreement read at 2 ns carries up to ~0.45% of step error beside its 1% limit. Against the 1 ns
conversions the model reads high at all ten points, by 0.04-0.32%, and model_agreement would be 0.32% at
worst (fs). All ten 1 ns conversions had code_error_steps 0.

The model's wake time is 19.14-19.64 us, against 19.39-19.89 us from the transistors (conv), which also
count the wake pin's buffer and the d_cosim bridge.

In the correction's terms (agree bench, tt, 1.8 V; each set of codes trimmed with its own D(50) and read
through the fit; the conversions at the block runs' 1 ns step) the model and the transistors differ by
-0.23, -0.08 and +0.41 C at 0, 35 and 100 C: model 2276 / 2628 / 2779 / 3291 against 2275 / 2625 / 2775 /
3282 at 0 / 35 / 50 / 100 C. Against conv's codes at 2 ns the difference was 1.44 C at 0 C
(doc/failures.md).

The correction leaves 0.08 C at tt, 1.82 C at ss, 2.02 C at ff, 0.37 C at sf and 0.74 C at fs (cal bench,
1.8 V), and 0.33-2.80 C at the ten crossings of devices against passives (signoff/mrt_cal_crossings.toml,
worst ss with res low). Every figure here but the step study above is from the clean-clone CI run of
c760051, 2026-12-25 (`.ci/run`, `signoff run`).
