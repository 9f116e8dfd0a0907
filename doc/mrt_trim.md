# Accuracy after the one-point trim (trim bench)

The trim bench gives the sensor's error after the one-point trim over a batch of parts, on transistors. Each
fixed-seed mismatch sample at tt is one part. Its analog half is run as conv runs it, with the strobe held
low: header, reference, ready detector, the drawn core extracted, the isolation cells of ta, tb and rdy, and
kit buffers driving pd, ring_en and strobe through 200 ohm (bench/mrt_analog_held.spice). The control is not
simulated. The 15 isolation cells of the latched taps are left out: they sit on VDD behind latches held
shut, and carry 660 of the 2510 equations. Against the whole analog half (deck of commit 8e1cebe, run side by
side at tt without mismatch, working tree of 2026-12-25) the 15 codes moved by 0.01-0.34 steps but one,
25 C at 1.98 V, by 2.0 steps (0.07%, ~0.2 C), the reading that KLU against the default solver also moved
most (below): the bench's numerical spread. The run took 204 s against 364 s.

## Method
One deck run (bench/trim.sp) is one part. It makes 15 conversions: the trim at 50 C and 1.8 V, and readings
at 0, 25, 50, 75 and 100 C at 1.62, 1.8 and 1.98 V (the 50 C, 1.8 V reading is the trim itself). Each
conversion is a transient from the operating point, where the reference has settled and the ring is held,
and ring_en rises 20 ns in.

bench/trim.py times every tap crossing at half the ring's rail, as steps.py does, and checks that step j
falls on tap (j - 1) mod 15, so a lost or doubled crossing stops the run. A least-squares line through
(j, time of step j) over the steps after 1.5 us gives D, the step count at 16 us after ring_en. The steps
before the fit are counted, so D includes the start offset. Then

    k = C / D(50 C, 1.8 V),   T = a0 + a1 u + a2 u^2,   u = k D / C - 1

through model/code2temp.py and the committed fit, and the error is T minus the run's temperature.

The noise rows add the code noise of one conversion at the trim and one at the reading, 0.095 C rms each
(the noise bench's code_noise at tt). A reading at u moves by the reading's own noise, and by the trim's
through k: a trim code off by a fraction e moves u by -(1 + u) e. So a part's noise at u is

    sigma_n(u) = 0.095 C * sqrt(1 + (s(u) (1 + u) / s(0))^2),   s(u) = dT/du of the fit,

0.124 C at 0 C, 0.134 C at 50 C and 0.146 C at 100 C with the committed fit. Every part prints its error plus
and minus 3 sigma_n, and the noise rows judge those values over the parts as the other rows do. The noise is
thereby added to the mismatch term linearly, |mean| + 3 sigma + 3 sigma_n, which bounds the root-sum-square
from above. So the noise rows never read below the rows without noise, and no figure depends on a noise draw.

| rows | figure | reading |
|---|---|---|
| trim_error_0c ... _100c | trim.error_c_T | at 1.8 V |
| trim_error_supply_low_0c ... _100c | trim.error_supply_low_c_T | at 1.62 V |
| trim_error_supply_high_0c ... _100c | trim.error_supply_high_c_T | at 1.98 V |
| trim_error_noise_high_0c ... _100c | trim.error_noise_high_c_T | at 1.8 V, plus 3 sigma_n |
| trim_error_noise_low_0c ... _100c | trim.error_noise_low_c_T | at 1.8 V, minus 3 sigma_n |
| trim_conversions_read | trim.conversions_read | 15 a part (binding) |

The error rows are stretch rows at tt with 16 samples, judged as mean -+ 3 sigma within -1 to +1 C. There is
one row a temperature because one run covers all five, and the worst row is the figure. At 50 C and 1.8 V
every part reads a0 exactly, so that row is left out, and so are the noise rows there (each part then prints
the same +-0.40 C). trim_conversions_read binds: a part whose deck fails, or whose conversion has a step off
its tap, or a missing or unreadable wave file, prints no figure, and the run fails.

## The transient behind D
When the ring starts, its rail falls from VDDA to V_ring within the first period (80 ns against 174 ns
settled, 50 C), and the reference's pb rises by ~16 mV and settles with a time constant of ~0.5 us. The
period runs from 172.4 ns at 0.8 us to 174.2 ns from 2.5 us on. A fit window that starts too early reads
the unsettled frequency. We compared windows on long runs of the part without mismatch (1 ns, 0/50/100 C at
1.62/1.8/1.98 V, each read through the fit against a fit over 3-4.5 us):

| fit window after ring_en | largest difference, nine points |
|---|---|
| 1.0-1.8 us | 0.25 C |
| 1.2-2.0 us | 0.13 C |
| 1.5-2.5 us (used) | 0.10 C |
| 2.0-3.0 us | 0.09 C |

The 3-4.5 us references themselves scatter by ~0.05 C, so the window used is at that floor. An exponential
settling term fitted from 0.3 us was tried and dropped: the fitted time constant moved D by 0.1-0.3%.

The start offset cannot be left out. It is 136, 123 and 115 ns at 0, 50 and 100 C (1.8 V), and 2N f Tw
alone would read 0.18 C low at 0 C and 0.16 C high at 100 C (the part without mismatch at 1 ns, read
through the committed fit), where the offset is larger and smaller than at the trim.

The fit's extrapolation was checked once against a counted window. The part without mismatch was run at
50, 0 and 100 C, 1.8 V, to 16.2 us at 1 ns, and the steps in (t_en, t_en + 16 us] were counted, with the
fraction of the step that holds the window's end interpolated. The bench's D from the same waveforms cut at
2.52 us reads 0.10-0.13% high, as the ring still runs slightly fast over 1.5-2.5 us, and a fit over
1.5-16.2 us matches the count within 0.1 step. The trim takes out most of it:

| T | counted to 16 us | bench's D | reading, counted | reading, bench | difference |
|---|---|---|---|---|---|
| 50 C | 2775.61 | 2778.85 | (trim) | (trim) | - |
| 0 C | 2274.52 | 2276.78 | +0.091 C | +0.051 C | -0.040 C |
| 100 C | 3283.85 | 3288.07 | -0.357 C | -0.320 C | +0.037 C |

The largest step is 1 ns. The part without mismatch was run once at 0.5 ns (all 15 conversions) and at
0.25 ns (50 and 0 C, 1.8 V). At 1 ns the raw codes read 1.4-2.5 steps (0.05-0.09%) above 0.5 ns, nearly
the same everywhere, so the trim removes most of it. The residual of the 1 ns readings against 0.5 ns is
0.04 C at most at 1.8 V and 0.13 C at most over the 14 readings (100 C, 1.98 V); at 0 C, 1.8 V the 1 ns
reading is 0.06 C from 0.25 ns, and 0.5 ns is 0.02 C from 0.25 ns. The 1 ns step is kept: the residual is
under 0.1 C at 1.8 V, where the headline is read, and 0.13 C at the supply ends, beside a supply term of
~2 C; 0.5 ns would double the bench's 16 parts.

| T, supply | error at 1 ns | error at 0.5 ns | 1 ns less 0.5 ns |
|---|---|---|---|
| 0 C, 1.62 / 1.8 / 1.98 V | +2.214 / +0.051 / -2.278 | +2.117 / +0.009 / -2.338 | +0.096 / +0.042 / +0.060 |
| 25 C | +2.191 / -0.072 / -2.492 | +2.156 / -0.062 / -2.379 | +0.035 / -0.010 / -0.113 |
| 50 C | +2.036 / (trim) / -2.290 | +2.008 / (trim) / -2.306 | +0.027 / - / +0.016 |
| 75 C | +1.615 / -0.119 / -2.240 | +1.621 / -0.124 / -2.200 | -0.006 / +0.005 / -0.040 |
| 100 C | +0.774 / -0.320 / -2.279 | +0.849 / -0.283 / -2.152 | -0.075 / -0.037 / -0.127 |

Earlier probes at coarser steps moved the 0 C, 1.8 V reading by 1.0 C at 2 ns and 0.43 C at 1.5 ns, and
Gear integration at 2 ns read 0.6% low. KLU against the default solver at 1 ns is our measure of the
numerical spread: over the 14 readings that mismatch moves, the two runs differ by 0.06 C rms and 0.17 C at
most (25 C, 1.98 V), 0.05 C at most at 1.8 V. That is ~0.04 C rms a run, against a mismatch sigma of
0.3-0.7 C.

The step and extrapolation runs are from commit a17793b, 2026-12-25, outside CI: `signoff sim
signoff/mamringtherm.toml trim --corner tt --samples 0` for 1 ns, and that run's deck with its tran line (and
for the 0.25 ns and 16.2 us runs its temperature and supply lists) changed, run by ngspice in signoff's
environment. A 1 ns part took 150 s of CPU, a 0.5 ns part 274 s.

## Agreement with the whole macro
We compared the bench's D at 0, 50 and 100 C (1.8 V, no mismatch) with conv's codes, read through the fit
with each side's own D(50). conv as the specification's bench runs it (2 ns, reltol 3e-3) reads 1.5 C high
at 0 C. The same conv deck at 1 ns with the default reltol agrees with the bench within 0.16 C, about 1.5
of conv's whole steps (one step is 0.10 C at 0 C).

| | D(0) | D(50) | D(100) | reading at 0 C | reading at 100 C |
|---|---|---|---|---|---|
| trim bench | 2276.4 | 2778.7 | 3288.0 | -0.05 | 99.80 |
| conv, 1 ns, default reltol | 2275 | 2775 | 3282 | 0.11 | 99.64 |
| conv, 2 ns, reltol 3e-3 | 2285 | 2771 | 3279 | 1.44 | 99.81 |

conv's own code at 0 C is therefore 0.4% high. The block runs at the conversion's tolerances showed the same
sign, a frequency 0.87% high at 0 C (Design failures met, and what changed, 2026-12-24). The figures here came from
`signoff sim signoff/mamringtherm.toml conv --corner tt --samples 0 --at temp=T` and from that run's deck with
the step and reltol changed, outside CI.

## Results
16 parts at tt, from the clean-clone CI run of c760051, 2026-12-25 (`.ci/run`, `signoff run`), with the
committed fit (a0 = 49.9204, a1 = 273.792, a2 = -12.2863). The ring, restorers and latches are extracted
from their layout, the kit cells from the kit's layout, and the header, reference and ready detector are
schematics. D(50 C) spreads by 1.66% (sigma over mean). Every part read its 15 conversions
(trim_conversions_read 15 in all 16).

| reading | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.8 V: mean / sigma | +0.18 / 0.63 | +0.07 / 0.31 | -0.08 / 0 | -0.23 / 0.33 | -0.47 / 0.70 |
| 1.8 V: abs(mean) + 3 sigma | 2.06 | 1.00 | - | 1.21 | **2.57** |
| 1.62 V: mean / sigma | +2.28 / 0.63 | +2.24 / 0.29 | +2.01 / 0.08 | +1.49 / 0.42 | +0.60 / 0.82 |
| 1.62 V: abs(mean) + 3 sigma | 4.16 | 3.10 | 2.24 | 2.74 | 3.05 |
| 1.98 V: mean / sigma | -2.19 / 0.57 | -2.28 / 0.27 | -2.30 / 0.06 | -2.32 / 0.38 | -2.39 / 0.69 |
| 1.98 V: abs(mean) + 3 sigma | 3.91 | 3.09 | 2.48 | 3.46 | 4.45 |
| 1.8 V with noise: largest abs(mean -+ 3 sigma) of the rows plus and minus 3 sigma_n | 2.43 | 1.39 | (0.40) | 1.63 | 3.01 |

All figures are in C. The headline is 2.57 C at 100 C, against the aim of 1 C; over the specified supply
the worst is 4.45 C (1.98 V, 100 C). Mismatch alone gives sigma 0.63 C at 0 C and 0.70 C at 100 C, and the
error grows away from the trim point on both sides. The supply adds ~2.3 C of mean error at either end with
little change of sigma. The noise adds 3 sigma_n, 0.37-0.44 C, to the mismatch term; at 50 C, where
mismatch leaves nothing, that is 0.40 C. The offset of -0.08 C at 50 C is the fit's own residual there
(a0 - 50).

A part held its core for 159-202 s in that run, 16 parts 50 core-minutes (README, bench costs); alone, a
part without mismatch takes 150 s of CPU.

## Not in this bench
The resistor and capacitor corners are not run here. The cal bench at the crossings of devices against
passives (signoff/mrt_cal_crossings.toml, in CI) gives the one-point residual there on the model: 2.35 C at
tt devices with low-resistance poly and 1.77 C with high-resistance poly (CI run of c760051). Gradients
across the macro are not modelled.
