* mrt_ring: 15-stage current-fed ring oscillator on one shared starved rail
*
* Every stage is the same NAND2 cell between the rail vp and VSS; its spare input b is tied to VDDA, except
* in stage 0, where b = en (the gated stage). Tap convention: stage k drives ph_k; ph0 = NOT(en AND ph14),
* ph_k = NOT ph_(k-1). With en = 0 the ring holds ph_k = 1 for even k, 0 for odd k.
*
* Why one shared rail and not a starving device per stage: a per-stage starving device as large as the
* reference's unit (20-40 um^2 of gate) falls into triode while its stage is idle, and its channel charge
* (~100-170 fF against a ~20 fF tap) is dumped onto the output when the stage switches, so the delay no longer
* follows the starving current. Here one unit pfet_01v8_lvt copy of pb feeds the rail vp, which all stages
* share and a MIM capacitor holds quasi-static; the rail settles at the voltage V_ring at which the ring
* draws exactly the fed current (charge per period = N C_tap V_ring):
*     I_ring = N C_tap V_ring f   ->   td = 1/(2 N f) = C_tap V_ring / (2 I_ring)
* I_ring = 1 x I_u (a count of units). By hand, C_tap ~ 25 fF (the next stage's gates ~13 fF, the restorer's
* input ~6 fF, wire 3 fF, junctions) and V_ring ~ 1.1 V give td ~ 7 ns; the core bench gives td = 4.97 ns at
* I_u = 2 uA (tt, 27 C, 1.8 V), i.e. an effective 2 I_ring td = 20 fC per tap and period (the gate
* capacitance of a device that is off is below its oxide value), and 9.18 ns at I_u = 1 uA (ratio 1.85: V_ring
* drops from 1.12 to 1.05 V at the lower current).
* V_ring is set by the stage devices (|Vtp| of the pfet_01v8 plus a small overdrive), not by VDDA; f moves by
* -0.012 %/mV with VDDA (core bench, tt, 27 C, 1.62 vs 1.98 V), through the restorers' input charge: with
* the restorers' and latches' supply held at 1.8 V, the same change of the ring's VDDA moves f by +0.6 %.
* V_ring falls ~1.5 mV/K as thresholds fall (1.16 V at 0 C, 1.01 V at 100 C), which adds +0.05 to +0.095 %/C to
* the temperature coefficient of f (core bench, tt, fixture current held at 2 uA, 10 C steps) instead of
* taking from it. Headroom: V_ring = 1.18 V at ss, 0 C leaves ~0.4 V across the feed device at VDDA = 1.59 V;
* at 1.62 V the ring current is 1.6 % below the fixture's 2 uA (core bench, ss, 0 C).
* The stage pfets' n-well is tied to vp (source = body), so V_ring does not depend on VDDA through body effect.
* nb is not used by this topology (the rail is fed from the p side only; the stages' nfets return to VSS);
* it stays in the port list so that the core's interface is that of the plan.
*
.subckt mrt_ring VDDA VSS pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
* rail feed: one reference unit (pfet_01v8_lvt 4/10, the bias's p unit), so I_ring = I_u
xfeed vp pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail capacitor, 8 x 8 um MIM (~0.13 pF): rail ripple ~1-2 % of V_ring; 4 x 4 um gave the same f, a larger
* one only lengthens the rail's settling from VDDA (held) to V_ring after en rises
xcrail vp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
x0  vp VSS ph14 en   ph0  mrt_ring_stage
x1  vp VSS ph0  VDDA ph1  mrt_ring_stage
x2  vp VSS ph1  VDDA ph2  mrt_ring_stage
x3  vp VSS ph2  VDDA ph3  mrt_ring_stage
x4  vp VSS ph3  VDDA ph4  mrt_ring_stage
x5  vp VSS ph4  VDDA ph5  mrt_ring_stage
x6  vp VSS ph5  VDDA ph6  mrt_ring_stage
x7  vp VSS ph6  VDDA ph7  mrt_ring_stage
x8  vp VSS ph7  VDDA ph8  mrt_ring_stage
x9  vp VSS ph8  VDDA ph9  mrt_ring_stage
x10 vp VSS ph9  VDDA ph10 mrt_ring_stage
x11 vp VSS ph10 VDDA ph11 mrt_ring_stage
x12 vp VSS ph11 VDDA ph12 mrt_ring_stage
x13 vp VSS ph12 VDDA ph13 mrt_ring_stage
x14 vp VSS ph13 VDDA ph14 mrt_ring_stage
.ends mrt_ring

* one stage: y = NOT(a AND b), supplied from the rail vp
.subckt mrt_ring_stage vp VSS a b y
* ring input pair, L = 0.6 um: their gates (1.56 um^2, ~13 fF) are most of the timing capacitor, sized for
* td ~ 5 ns. The pfet is the wider one: the rail settles near the pull-up's |Vtp| + overdrive, and a wide pfet
* keeps V_ring ~40-60 mV lower than a 1/1 um pair (headroom for the feed at ss, 0 C, 1.59 V)
xpa y a vp vp sky130_fd_pr__pfet_01v8 w=1.8 l=0.6 ad=0.522 as=0.522 pd=4.18 ps=4.18
xna y a m VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.6 ad=0.232 as=0.232 pd=2.18 ps=2.18
* spare input: off (gate at VDDA above the rail) in stages 1-14; holds the ring in stage 0 while en = 0.
* Minimum pfet; the series nfet is short and wide so that it barely adds to the pull-down.
xpb y b vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mrt_ring_stage
