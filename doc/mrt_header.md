# Power header (mrt_header)

A pfet_01v8 switch (16/0.5, four fingers) connects VDDA to VDD, and an nfet clamps VDDA to VSS in power-down,
so no VDDA net rests at mid-supply. Every driver device sits on VDD, the always-on supply. A delayed copy
pd_d of pd makes the switching break-before-make:

| signal | function | effect |
|---|---|---|
| hg (switch gate) | pd OR pd_d | on wake the switch turns on only after pd_d has fallen and the clamp is off |
| cg (clamp gate) | pd AND pd_d | on sleep the clamp turns on only after pd_d has risen and the switch is off |

## Design point
- Drop budget 30 mV at the ~25 uA mean load, so R_on <= 1.2 kohm. At ss, 1.62 V, 0 C, |Vov| ~ 0.8 V and
  uCox_p ~ 50 uA/V^2 give R_on = L / (uCox W Vov), so W >= 10 um. 16 um leaves margin for the ring's
  current peaks.
- L = 0.5 um keeps the switch's off-current within its 60 nA budget at ff, 1.98 V, 100 C.
- The switch has 8 um^2 of gate, driven by a 1/0.5 inverter with edges of a few ns.
- A 30 x 30 um MIM capacitor (~1.9 pF) on VDDA holds it through the ring's and restorers' current peaks.
  The 2/0.15 clamp empties it in a few ns.
