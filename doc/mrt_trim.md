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

0.124 C at 0 C, 0.134 C at 50 C and 0.146 C at 100 C with the committed fit. Every part prints its error plus and minus 3 sigma_n, and the noise
rows judge those values over the parts as the other rows do. The noise is thereby added to the mismatch term
linearly, |mean| + 3 sigma + 3 sigma_n, which bounds the root-sum-square from above. So the noise rows never
read below the rows without noise, and no figure depends on a noise draw.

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
alone would read 0.22 C low at 0 C and 0.13 C high at 100 C, where the offset is larger and smaller than at
the trim.

The largest step is 1 ns. At 2 ns the bench's readings of the part without mismatch moved by up to 1.0 C
(0 C, 1.8 V), and in probe runs at 1.5 ns by 0.43 C (0 C) against 1 ns. Gear integration at 2 ns read 0.6%
low. KLU against the default solver at 1 ns is our measure of the numerical spread: over the 14 readings
that mismatch moves, the two runs differ by 0.06 C rms and 0.17 C at most (25 C, 1.98 V), 0.05 C at most
at 1.8 V. That is ~0.04 C rms a run, against a mismatch sigma of 0.3-0.7 C.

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
16 parts at tt (`signoff sim signoff/mamringtherm.toml trim --corner tt --samples 16 -j 2`, working tree of
2026-12-24, with the fit then committed: a0 = 49.9572, a1 = 274.312, a2 = -13.0701). The ring, restorers
and latches are extracted from their layout, the kit cells from the kit's layout, and the header, reference
and ready detector are schematics. D(50 C) spreads by 1.66% (sigma over mean).

| reading | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.8 V: mean / sigma | +0.08 / 0.64 | +0.03 / 0.32 | -0.04 / 0 | -0.17 / 0.35 | -0.38 / 0.70 |
| 1.8 V: abs(mean) + 3 sigma | 1.99 | 0.97 | - | 1.21 | **2.47** |
| 1.62 V: mean / sigma | +2.19 / 0.62 | +2.22 / 0.31 | +2.05 / 0.07 | +1.56 / 0.42 | +0.68 / 0.83 |
| 1.62 V: abs(mean) + 3 sigma | 4.04 | 3.16 | 2.27 | 2.82 | 3.16 |
| 1.98 V: mean / sigma | -2.28 / 0.58 | -2.34 / 0.25 | -2.30 / 0.06 | -2.23 / 0.38 | -2.29 / 0.70 |
| 1.98 V: abs(mean) + 3 sigma | 4.01 | 3.08 | 2.49 | 3.38 | 4.39 |
| 1.8 V with noise: mean / sigma | +0.12 / 0.67 | +0.02 / 0.32 | -0.06 / 0.14 | -0.15 / 0.39 | -0.39 / 0.68 |
| 1.8 V with noise: abs(mean) + 3 sigma | 2.12 | 0.98 | 0.49 | 1.31 | 2.44 |

All figures are in C. The headline is 2.47 C at 100 C, against the aim of 1 C. Mismatch alone gives
sigma 0.64 C at 0 C and 0.70 C at 100 C, and the error grows away from the trim point on both sides. The
supply adds ~2.2 C of mean error at either end with little change of sigma. The noise adds little beside
mismatch except at the trim point.

A part costs ~250 s of CPU here (15 conversions of ~2600 time points at ~6 ms each), 16 parts 66
core-minutes (3953 s).

## Not in this bench
The resistor and capacitor corners are not run here. The crossings of devices against passives are
(`make crossings`, which prints the one-point residual there): 2.41 C at tt devices with low-resistance poly
and 1.68 C with high-resistance poly. Gradients across the macro are not modelled.
