* mrt_bias -- beta-multiplier current reference on res_high_po, K = 4, with its start-up branch
*
* Ports: VDDA VSS pb nb. nb is the gate of the diode-connected unit nfet (nfet_01v8 w=2 l=10) and pb the
* gate of the diode-connected unit pfet (pfet_01v8_lvt w=4 l=10); each carries I_u. A block that takes the
* current copies it with instances of exactly these unit devices, so its ratios are counts of units.
*
* Equation (square law, K = W2/W1 = 4, 1:1 p-mirror):
*     I R = Vov1 (1 - 1/sqrt(K)) - dVth2 = Vov1/2 - dVth2,    I = beta Vov1^2 / 2,  beta = un Cox W/L
*     so, without the body effect of the K side, I = 2 (1 - 1/sqrt(K))^2 / (beta R^2) = 1 / (2 beta R^2).
* Chosen: K = 4 (four unit instances), R = 4 x res_high_po_0p35 l=14.5 = 61.6 kohm at 27 C, Vov1 ~ 0.30 V
* (unit nfet, beta ~ 44 uA/V^2 from its simulated Vov), I R ~ 0.13 V.
* Expected current (hand): 1/(2 beta R^2) = 3.0 uA without body effect; the K side's source sits at I R and
* its Vth rises ~33 mV (dVth2), which brings I R = Vov1/2 - dVth2 to ~0.12 V and I to ~2.1 uA at 27 C.
* Temperature coefficient (hand, strong inversion; ute = -2.03 in the unit's bin, res_high_po tc1 = 5.14e-4,
* tc2 = 1.22e-6, tnom 30 C; the plan, Design relations):
*     d ln I/dT = -ute/T - 2 (tc1 + 2 tc2 (T - 30)):  0.66 %/C at 0 C, 0.58 %/C at 27 C, 0.41 %/C at 100 C,
*     I ~ 1.8 / 2.1 / 3.0 uA at 0 / 27 / 100 C.
* Simulated (operating-point sweep of mrt_bias alone with a unit pfet copy, VDDA = 1.8 V, tt):
*     I_u = 1.87 / 2.06 / 2.56 uA at 0 / 27 / 100 C; local TC 0.37 %/C at 0-10 C, 0.34 %/C at 20-30 C,
*     0.26 %/C at 90-100 C (smallest), monotonic. Over all five corners and ss 1.62 V / ff 1.98 V the
*     smallest local TC is 0.24-0.29 %/C, always on the 90-100 C step.
* The simulated TC is ~0.6 of the hand figure: the K side runs at a quarter of the unit's current per device
* (inversion coefficient ~4, Vov2 ~ 0.15 V), i.e. in moderate inversion, where the current is partly set by
* kT/q and loses the mobility term; with an ideal resistor of zero TC the transistor part alone gives only
* ~0.41 %/C at 90-100 C against -ute/T = 0.54 %/C. The 0.35 %/C aimed at for 90-100 C is not reached.
* Supply current (bias bench, forced start (c), tt, 27 C): 4.16 uA, start-up branch included (<= 6 uA).
* Headroom at ss, VDDA = 1.59 V, 0 C (operating point): M4 Vsd 0.77 V against Vdsat 0.30 V, M2 Vds 0.51 V
* against Vdsat 0.12 V (the design review, R12: the lvt p-mirror needs Vsg ~ 0.98 V there).
*
* The beta multiplier proper and its start-up branch are two subcircuits, so that the bias bench's stuck
* case can instantiate mrt_bias_core alone.

.subckt mrt_bias_core VDDA VSS pb nb
* M1: the unit nfet, diode-connected (nb); W 1-3 um / L 8-20 um is the bin with ute = -2.03, the mobility
*     exponent that sets the temperature coefficient; 20 um^2 keeps its Vth mismatch under 1 mV (sigma)
XM1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2a-d: the K side, four separate unit instances (K = 4; one mismatch draw each), sources on R
XM2a pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M3: the unit pfet, diode-connected (pb); lvt so that Vsg (~0.93 V at tt, 0.98 V at ss 0 C) plus the
*     K side's drain swing fits in 1.59 V (the design review, R12); L = 10 um for matching and low lambda
XM3 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M4: the mirror's other unit, feeding M1 (1:1)
XM4 nb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R: 61.6 kohm in four equal segments of res_high_po_0p35 (~15.4 kohm each, heads included): sets
*    I R ~ 0.13 V for I_u ~ 2 uA at tt, 27 C; segments of equal length for a common-centroid layout
XR1 ns r1 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR4 r3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=14.5
.ends mrt_bias_core

* Start-up: x = NOT(nb), a skewed inverter; while the reference sits at zero current (nb ~ 0) x follows
* VDDA and the injector pulls pb down, which turns the p-mirror on and lifts nb; once nb is up the unit nfet
* copy pulls x to ~0 (2 mV at tt, 27 C; 18 mV at ff, 1.98 V, 100 C) and the injector is off. Its static
* current is the pull-up's, which is nearly off at the operating point (Vsg = VDDA - nb, below the
* pfet_01v8's |Vth| except at fast, hot, high supply): 0.03 uA at tt, 27 C; ~0.3 uA at ff, 1.98 V, 100 C.
.subckt mrt_bias_su VDDA VSS pb nb
* SP: pull-up of x, standard-Vt pfet (|Vth| ~ 1 V) gated by nb: fully on at zero current, nearly off once
*     nb ~ 0.84 V; minimum width, L = 4 um keeps its current at fast corners well under SN's
XSP x nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SN: sense, a unit nfet copy of nb (up to I_u in saturation against SP's fraction of a microamp)
XSN x nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SI: injector on pb; weak (0.5/15, a few microamps at full gate drive) so that the loop is kicked out of
*     zero without a large overshoot (a 0.42/1 injector overshot to 3-5x I_u and settled later)
XSI pb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mrt_bias_su

.subckt mrt_bias VDDA VSS pb nb
Xcore VDDA VSS pb nb mrt_bias_core
Xsu VDDA VSS pb nb mrt_bias_su
.ends mrt_bias
