* mrt_restore: 15 full-swing restorers for the ring taps, same polarity (out_k follows in_k)
*
* The taps swing from VSS to the ring's rail V_ring (0.98-1.18 V over the corners), not to VDDA. Each slice
* is a ratioed first stage (strong nfet, weak long hvt pfet) and an inverter on VDDA:
* - in high (V_ring): the nfet wins; the pfet sees only Vsg = VDDA - V_ring (0.45-1.0 V over the corners),
*   below or near the hvt threshold, and its long channel caps what it conducts (a few tenths of a uA per high
*   tap at ff, 1.98 V, 100 C; pA at tt);
* - in low: the nfet is off and the pfet, at full Vsg, pulls x up within ~1 ns.
* Timing: a tap rising is seen when it passes the first stage's trip point (~Vtn + a little, near V_ring/2);
* a tap falling, when the weak pfet has lifted x past the output inverter's trip point. The output inverter
* is made to trip high (wide pfet) so that the slow rise of x is caught early; with the wide input nfet, which
* pulls the trip point down, the mean delays of rising and falling taps differ by less than 1 ns at the five
* corners and the 15 taps' delays spread by 0.13-1.6 ns (core bench: restorer_rise_ns, restorer_fall_ns,
* skew_ns), against td = 4.5-5.3 ns. The spread comes from the taps' swing (V_ring, set by the ring) and the
* trip point (set by VDDA and Vtn) moving apart over process and supply; it makes alternate fine steps
* slightly long and short, and does not reorder the taps.
* Every slice is identical and loads its tap alike (0.82 um^2 of gate, ~6 fF).
*
.subckt mrt_restore VDDA VSS in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
x0  VDDA VSS in0  out0  mrt_restore_slice
x1  VDDA VSS in1  out1  mrt_restore_slice
x2  VDDA VSS in2  out2  mrt_restore_slice
x3  VDDA VSS in3  out3  mrt_restore_slice
x4  VDDA VSS in4  out4  mrt_restore_slice
x5  VDDA VSS in5  out5  mrt_restore_slice
x6  VDDA VSS in6  out6  mrt_restore_slice
x7  VDDA VSS in7  out7  mrt_restore_slice
x8  VDDA VSS in8  out8  mrt_restore_slice
x9  VDDA VSS in9  out9  mrt_restore_slice
x10 VDDA VSS in10 out10 mrt_restore_slice
x11 VDDA VSS in11 out11 mrt_restore_slice
x12 VDDA VSS in12 out12 mrt_restore_slice
x13 VDDA VSS in13 out13 mrt_restore_slice
x14 VDDA VSS in14 out14 mrt_restore_slice
.ends mrt_restore

.subckt mrt_restore_slice VDDA VSS in out
* input nfet, 3 x minimum width: strong at Vgs = V_ring, and it pulls the trip point toward V_ring/2
xn1 x in VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* weak pull-up: hvt, L = 1.5 um. It also sets the crowbar while a slow tap passes the trip point: at L = 1 um
* the bank drew 15.0 uA at ff, 1.98 V, 100 C, at 1.5 um 12.3 uA (1.8 uA at tt; core bench); longer adds gate
* load to the tap. (A short
* hvt leaks microamps per high tap there; the 0.42/0.5 hvt bin conducts ~1.5 uA at Vsg = 0.3 V at ss and is
* avoided.)
xp1 x in VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter, tripping high (pfet 4 x the nfet): drives one latch input, the wire, and on tap 14 the
* ta/tb drivers
xn2 out x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out x VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends mrt_restore_slice
