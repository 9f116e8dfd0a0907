# Ring oscillator (mrt_ring)

The ring has 15 identical NAND2 stages on one shared rail vp. Stage 0's spare input is en, and the spare
inputs of stages 1 to 14 are tied to VDDA. With en = 0 the ring holds ph_k = 1 for even k and 0 for odd k,
and it starts from that state when en rises. Stage k drives ph_k, with ph0 = NOT(en AND ph14).

One unit pfet_01v8_lvt copy of the reference's pb feeds the rail, and an 8 x 8 um MIM capacitor holds it
quasi-static. The rail settles at the voltage V_ring at which the ring draws exactly the fed current:

    I_ring = N C_tap V_ring f,    td = 1 / (2 N f) = C_tap V_ring / (2 I_ring)

with I_ring = I_u. The taps swing from VSS to V_ring, not to VDDA, so every step count times them at half of
the rail.

## Design point
- C_tap ~ 25 fF by hand (the next stage's gates ~13 fF, the restorer's input ~6 fF, wire and junctions).
  The core bench of the first cut (schematic, tt, 27 C, 1.8 V, fixture current 2 uA) gave td = 4.97 ns,
  an effective 20 fC per tap and period, and 9.18 ns at 1 uA.
- V_ring is set by the stage devices (|Vtp| of the pfet_01v8 plus a small overdrive), not by VDDA. The same
  run gave -0.012 %/mV of f against VDDA, through the restorers' input charge.
- V_ring falls ~1.5 mV/K as the thresholds fall (1.16 V at 0 C, 1.01 V at 100 C in that run). That adds
  +0.05 to +0.095 %/C to the coefficient of f at a fixed current.
- The stage pfets' n-well is tied to vp, so V_ring does not depend on VDDA through the body effect.
- Headroom: V_ring = 1.18 V at ss, 0 C leaves ~0.4 V across the feed at VDDA = 1.59 V.
- The rail settles within ~2.5 us of ring_en: on the drawn core the period fitted over 2.5-4.5 us is within
  0.02% of that over 10-16 us (supply bench, tt, 27 C). The supply bench counts the steps of the first
  2.5 us, fits the settled period to the steps from 1.5 us on (the trim bench's window) and carries the rest
  of the 16 us window at that period.

A starving device per stage was tried first and dropped: at the reference's unit size (20-40 um^2 of gate)
it falls into triode while its stage is idle and dumps ~100-170 fF of channel charge onto a ~20 fF tap
when the stage switches, so the delay no longer follows the current. nb stays in the port list, unused.
