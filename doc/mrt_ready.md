# Bias-ready detector (mrt_ready)

The detector compares a copy of the reference with a floor current that does not come from the reference.
Two unit pfets in series with their gates on pb copy about I_u/2 into node c, and a chain of 16 long nfets
gated by VDDA pulls c down. At zero reference current only the floor acts, so c and rdy sit at 0, because
two copies of the same current never decide alone. c crosses the first inverter's threshold when

    I_u / 2 = I_floor(c = V_inv),   so the trip is at I_u ~ 2 I_floor.

rdy is a full-swing VDDA level and drives the A input of a kit isolation cell on VDD.

## Design point
The floor scales with (VDDA - Vth)^2 and the nfet mobility, so it is largest at fast devices, cold and high
supply. That is also where the reference gives its least current, with fast devices and high-resistance
poly. With the first cut's 8-device floor the trip sat at 92% of the reference's current there, so an
instance under mismatch could miss rdy. The floor now has 16 devices. The bias bench's instance (e) sweeps
a bench current into a unit pfet diode in DC and reads the current at which rdy rises, over the reference's
own current (rdy_trip_ratio):

| point | I_u (uA) | trip / I_u |
|---|---|---|
| tt | 2.06 | 0.20 |
| ss, 1.62 V, 0 C | 1.58 | 0.19 |
| ff, 1.98 V, 100 C | 3.29 | 0.14 |
| ff devices, res and cap high, 0 C, 1.98 V | 1.39 | 0.47 |
| ff devices, res and cap high, 0 C, 1.62 V | 1.36 | 0.28 |
| ss devices, res and cap low, 0 C, 1.62 V | 2.73 | 0.11 |

These come from `signoff sim crossings/crossings.toml bias` at those corners (schematic, reference of the
first cut). The rows ready_margin (every locked corner) and ready_margin_crossings (signoff/
mrt_bias_crossings.toml) hold the ratio under 0.6.

## Power-up
Three parts keep rdy at 0 until the reference is really up, when VDDA comes from the header or is released
from its clamp:
- A power-on pulse (a MIM capacitor from VDDA and a weak nfet chain to VSS, ~0.3 us after a fast VDDA edge)
  turns on a keeper that holds c at 0 while the floor chain's channels form. Without it their charge lifted
  c by several hundred millivolts after a short clamp, and a stale 1 was seen at sf.
- A MIM capacitor on c (~0.2 pF) holds off coupling from the copy's drain junction.
- A MIM capacitor from VDDA to cb makes the output inverter's input rise with VDDA, so rdy does not start
  high while the first inverter is still charging cb.

While ready, c sits at VDDA and only the floor flows (0.14 uA at tt, bias bench (c)). At zero reference
current nothing flows.
