* mrt_ready -- bias-ready detector (the design review, R6)
*
* Ports: VDDA VSS pb nb rdy. rdy drives the A input of a kit isolation cell on VDD; it is a full-swing
* VDDA-domain logic level. nb is not used (the copy is taken on the p side); it stays in the port list so
* that the interface is the plan's.
*
* A current comparator at node c: a copy of the reference (two unit pfets in series with their gates on pb,
* ~I_u/2) pulls c up against a floor current that does not come from the reference (a chain of long nfets
* gated by VDDA) pulling it down. At zero reference current only the floor acts, so c and rdy sit at 0: two
* copies of the same current never decide alone. c crosses the first inverter's threshold when
*     I_u / 2 ~ I_floor(c = V_inv)   ->   trip at I_u ~ 2 I_floor
* (tt, 1.8 V: copy 1.00 uA at c = 0.9 V with I_u = 2.06 uA; floor 0.41 uA; V_inv = 0.78 V).
* The floor scales with (VDDA - Vth)^2 and the mobility, so the trip follows the corners partly; simulated
* trip (rdy at VDDA/2, DC sweep of a bench reference current into unit diodes, VDDA = vdd):
*     tt 0.80 uA, ss 1.62 V 0 C 0.59 uA, ff 1.98 V 100 C 0.89 uA, sf 0.82 uA, fs 0.77 uA,
*     ss 1.98 V 0 C 1.00 uA, ff 1.62 V 100 C 0.54 uA;
* against I_u = 2.06 / 1.58 / 3.29 / 2.04 / 2.09 / 1.62 / 3.18 uA there: 37-40% of the lowest corner's
* current at 1.62 V, and never above 62% of a corner's own current (ss, 1.98 V, 0 C), so ss, 0 C does not
* time out.
* Static current: while ready, c sits at VDDA and only the floor flows (0.43 uA at tt, 27 C; 0.47 uA at
* ff, 1.98 V, 100 C; bias bench (c)); at zero reference current nothing flows. <= 1 uA.
*
* Power-up and re-power (VDDA from the header, or clamped to 0 V and released): three parts keep rdy at 0
* until the reference is really up:
*   - POR: a MIM capacitor from VDDA to por and a weak nfet chain from por to VSS make a ~0.3 us pulse on
*     every fast VDDA edge; it turns on a keeper that holds c at 0 while the floor chain's channels form
*     (their charge otherwise lifts c by several hundred millivolts, worst after a short clamp, when c is
*     left at ~0.45 V: a stale 1 seen at sf before the keeper was added). On a slow ramp por stays low, and
*     nothing needs it;
*   - a MIM capacitor on c (~0.2 pF) against coupling from the pfet copy's drain junction;
*   - a MIM capacitor from VDDA to cb, so that the output inverter's input rises with VDDA and rdy does not
*     start high while the first inverter is still charging cb.
* Checked with VDDA edges of 10 ns, 0.1, 0.3 and 1 us, a 1 us clamp and a re-power, at all five corners:
* rdy below 0.3 mV whenever VDDA is up and the reference copy is under 20% of its final current.

.subckt mrt_ready VDDA VSS pb nb rdy
* -- the reference copy: two unit pfets in series (~I_u/2, a count of units; 1.00 uA at c = 0.9 V and
*    0.91 uA at c = 1.5 V at tt with I_u = 2.06 uA)
XP1 p1 pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 c pb p1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -- the floor: eight nfets 0.5/20 in series (160 um of channel at Vgs = VDDA, 0.41 uA at tt); W = 0.5 um,
*    since nfet_01v8 0.42/20 has no converging operating point near Vds = 0 at ss in this kit's models
XF1 c VDDA f1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2 f1 VDDA f2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF3 f2 VDDA f3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF4 f3 VDDA f4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF5 f4 VDDA f5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF6 f5 VDDA f6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF7 f6 VDDA f7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF8 f7 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- c's capacitor, 10 x 10 um MIM (~0.2 pF): coupling from the copy's drain junction stays in millivolts;
*    the copy (~1 uA) still charges it past the trip in ~0.2 us
XCC c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* -- POR: 10 x 10 um MIM from VDDA (~0.2 pF) discharged by three nfets 0.5/20 in series (~1 uA): a pulse
*    of ~0.3 us after a fast VDDA edge; the keeper 1/0.5 then sinks tens of microamps from c
XCR VDDA por sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 por VDDA r1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 r1 VDDA r2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 r2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK c por VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- first inverter, skewed up (pfet 1/0.5 against nfet 0.42/2): threshold 0.78 V at tt, 1.8 V (the
*    pfet_01v8's |Vth| ~ 1 V keeps it under VDDA/2); its long nfet limits the crowbar while c passes slowly
XI1P cb c VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N cb c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* -- cb's capacitor to VDDA, 4 x 4 um MIM (~34 fF): cb follows a fast VDDA edge, so rdy starts at 0
XCB VDDA cb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* -- output inverter, minimum size: drives the isolation cell's A input (~2 fF) and ~50 um of wire (8 fF)
*    with a sub-nanosecond edge, full swing
XI2P rdy cb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N rdy cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mrt_ready
