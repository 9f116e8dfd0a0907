# Reference (mrt_bias)

The reference is a beta multiplier on res_high_po. One diode-connected unit nfet (M1) faces K = 4 unit
nfets in parallel (M2a-d) whose common source sits on R, and a 1:1 mirror of unit pfet_01v8_lvt devices
(M3, M4) closes the loop. pb and nb each carry the unit current I_u. A block that takes the current copies
it with instances of exactly these unit devices (nfet_01v8 2/10, pfet_01v8_lvt 4/10), so its ratios are
counts of units. The beta multiplier and its start-up branch are two subcircuits, so that the bias bench's
stuck case can instantiate mrt_bias_core alone.

## Equations
With the square law, a 1:1 mirror and the K side's threshold raised by dVth2 (body effect, source at I R):

    I R = Vov1 (1 - 1/sqrt(K)) - dVth2 = Vov1/2 - dVth2,    I = beta Vov1^2 / 2

so that, without the body effect, I = 1 / (2 beta R^2). In strong inversion the coefficient comes from the
nfet mobility and the resistor:

    d ln I / dT = -ute/T - 2 (tc1 + 2 tc2 (T - 30))

with ute = -2.03 in the unit's bin (W 1-3 um, L 8-20 um) and res_high_po tc1 = 5.14e-4, tc2 = 1.22e-6
(tnom 30 C). By hand this is 0.66 %/C at 0 C, 0.58 %/C at 27 C and 0.41 %/C at 100 C.

## Design point
- R = 4 x res_high_po_0p35 l=14.5 (61.6 kohm at 27 C), Vov1 ~ 0.30 V, I R ~ 0.12 V.
- By hand 1/(2 beta R^2) = 3.0 uA without body effect, ~2.1 uA with dVth2 ~ 33 mV.
- The first cut's operating-point sweep (mrt_bias with a unit pfet copy, 1.8 V, tt, schematic) gave
  I_u = 1.87 / 2.06 / 2.56 uA at 0 / 27 / 100 C. Its local coefficient was 0.37 %/C at 0-10 C and 0.26 %/C
  at 90-100 C, about 0.6 of the hand figure.
- The K side runs at a quarter of the unit's current density (inversion coefficient ~4, Vov2 ~ 0.15 V),
  in moderate inversion, where part of the current follows kT/q and loses the mobility term.
- Headroom at ss, VDDA = 1.59 V, 0 C: M4 has Vsd 0.77 V against Vdsat 0.30 V, M2 Vds 0.51 V against
  Vdsat 0.12 V.
- Supply current 4.16 uA at tt, 27 C with the start-up branch (bias bench, forced start).

## Start-up
The start-up branch is a skewed inverter x = NOT(nb). While the reference sits at zero current, x follows
VDDA and a weak injector pulls pb down, which turns the p-mirror on and lifts nb. Once nb is up, a unit
nfet copy pulls x to a few millivolts and the injector is off. Its static current is the pull-up's, 0.03 uA
at tt and ~0.3 uA at ff, 1.98 V, 100 C. The bias bench shows a start within 1% of a forced start after a
fast step and after a slow ramp at every corner, and t_start_us of 1.0-2.1 us.

## Coefficient against the resistor corner
The one-point correction removes a spread of gain, not of coefficient, so the normalised curve
f(T)/f(50 C) must keep its shape at every corner. Because the K side is in moderate inversion, its
coefficient follows the current density, and res_high_po's sheet spread moves that density.
The design review's run (R24, schematic) left up to 3.52 C after the correction. With the drawn core
(make crossings, extracted ring, restorers and latches) the tc bench leaves:

| devices | res and cap low | nominal | res and cap high |
|---|---|---|---|
| tt | 2.41 C | 0.23 C | 1.68 C |
| ss | 2.74 C | 0.60 C | 1.71 C |
| ff | 1.97 C | 0.29 C | 2.00 C |
| sf | 2.55 C | 0.47 C | 1.85 C |
| fs | 1.85 C | 0.84 C | 1.82 C |

The aim is 2 C at every corner. Three resizing attempts, each in a scratch copy, did
not reach it, and the design above stays:

| attempt | sizes | start-up, t_start_us (tt / ss / ff) | residual, worst corners | outcome |
|---|---|---|---|---|
| 1 | K = 3, nfet 2.5/20, pfet_01v8_lvt 12/12, R 4 x l=15.5 | 3.3 / 4.8 / 6.6 us | 1.1-1.2 C at res low, 2.1-2.5 C at res high, 2.72 C at fs with res low | start-up too slow for the window, which opens ~2 us after VDDA rises |
| 2 | K = 3, nfet 1.5/15, pfet_01v8_lvt 8/4, R 4 x l=17.9 | 1.0 / 1.1 / 1.7 us | 2.07 C at tt with res low and high, 2.45 C at fs with res low, 3.49 C at ff with res high | start-up fixed, residual worse at ff with res high |
| 3 | K = 4, nfet 2/20 (M1, M2, SN), pfet_01v8_lvt 4/10, R 4 x l=20.5 | not run | with its own typical fit, on the model (cal bench, drawn core): 15.0 C at ss with res low, 6.7 C at tt with res low, 5.0 C at sf with res low; 1.3-2.0 C at ss, ff and the high-R corners | worse: at low R the code at 50 C is 34% above typical; the cause (likely the ring's feed near the end of saturation when hot) was not checked |

- Deeper inversion alone (W/L 0.05-0.2 at K = 4) moved the coefficient's dependence on the current only
  slowly, and below W/L 0.1 nb rose to 1.1-1.5 V when hot, taking M4 out of saturation.
- A p unit of W/L 0.4 or less bends the curve down above 80 C at low R, where nb is highest. W/L = 1 to 2
  removes most of the bend, but its gate area on pb (mirror, ring feed, ready detector) slows the start-up
  loop, and a short unit is poorer in matching.
- K = 2 brought I R to ~80 mV and the current's spread under mismatch to 3.3-3.9%.
- The ring's own coefficient falls as its current rises (0.099 %/C at 1.3 uA, 0.060 %/C at 3.6 uA, tt),
  so the ring cancels part of the reference's dependence on the current level. On the drawn ring the
  residual at high R fell from 2.1-2.6 C to 1.7-2.0 C.

Attempts 1 and 2 were judged by the tc bench's one-point residual, attempt 3 by the cal bench on the
real-number model (doc/mrt_model.md). With the design above the cal bench leaves 0.25-2.08 C at the five
corners (cal_error_stretch missed only at ff, whose passives are low: 2.08 C) and 0.43-2.83 C at the ten crossings
of devices against passives (signoff/mrt_cal_crossings.toml, worst ss with res low). A wider p unit
(W/L ~3) with the short-L nfet of attempt 2 is the remaining direction; it needs the ring's feed redrawn.
