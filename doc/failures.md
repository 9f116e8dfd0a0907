# Design failures met, and what changed

Dated one-paragraph notes: what failed, why, what changed. Figures name the run that showed them; all are
schematic (no block is drawn yet).

## 2026-12-23

**Starved ring: the starving devices, not the current, set the delay.** A first 15-stage ring with a
per-stage starving pair of the reference's unit size (20-40 um^2 of gate) ran with a stage delay of
~0.25 ns at a 3 uA starving current, where ~4 ns was expected (a probe deck, tt). Cause: the idle starving
device falls into triode and its channel charge (~100-170 fF against a ~20 fF tap) is dumped onto the
output when the stage switches, so the delay no longer follows the current. Fix: one unit pfet_01v8_lvt
copy of pb feeds a rail shared by all stages and held by a MIM capacitor; the rail settles where the ring
draws exactly the fed current, td = C_tap V_ring / (2 I_u) (mrt_ring's header comment).

**Reference temperature coefficient under the aim at 90-100 C.** I_u's local coefficient on the 90-100 C
step is 0.24-0.29 %/C over the five corners (operating-point sweep of mrt_bias, 0-100 C in 10 C steps),
against an aim of 0.35 %/C. Cause: the K side runs each unit at I_u/4, in moderate inversion, where the
current partly follows kT/q; res_high_po takes another 0.14 %/C. Units of W/L 1/10 or 1/20 in the same bin
gained ~0.03 %/C and lost headroom at ss, 1.62 V. Not changed in the reference: the shared-rail ring adds
its own coefficient (V_ring falls ~1.2 mV/K as thresholds fall), and the tc bench's figure for reference and
core together is the one judged.

**Reference start-up slow under a heavy gate load.** With 30 unit nfets on nb and 30 unit pfets on pb (a
per-stage starving ring's load) the reference settled to 1% in 6.6-16 us (bias bench, nload = 30, all five
corners). Cause: ~7 pF on pb and ~3.5 pF on nb inside the beta multiplier's positive-feedback loop (loop
gain ~2/3, time constant ~3 us). Fix: the shared-rail ring loads pb with one unit pfet and leaves nb free:
1.1-3.0 us (bias bench, nload = 1).

**Reference start-up overshoot.** A 0.42/1 injector overshot to 3-5 x I_u and settled to 1% in 2.8 us at tt.
Cause: it pulled pb to ~0.25 V before the sense inverter released it. Fix: a weak 0.5/15 injector (1.2 us).

**Ready flag high on a fast VDDA step with the reference off.** rdy rose within 10 ns of a 10 ns VDDA step
(bias bench (a), tt). Cause: the floor chain's forming channels lifted the comparator node to 1.28 V, and the
output inverter's input started at 0. Fix: a 0.2 pF MIM on the comparator node and 34 fF from VDDA to the
output inverter's input.

**Stale ready after a clamp and re-power (sf).** rdy rose ~80 ns after VDDA came back with the reference off
(bias bench (a), sf). Cause: the clamp left the comparator node at ~0.45 V and the floor chain's nodes
dumped their charge into it on re-power. Fix: a power-on pulse (~0.3 us) gating a keeper on that node, and a
first inverter skewed up; rdy then stays under 0.3 mV while the current is under 20% (all five corners,
VDDA edges of 10 ns to 1 us).

**nfet_01v8 0.42/20 has no DC solution near Vds = 0 at ss.** The floor chain stopped every operating point at
ss. Cause: that model bin at the ss corner. Fix: w = 0.5 in the floor and power-on chains.

**Restorer pull-up bin at ss.** A pfet_01v8_hvt 0.42/0.5 pull-up conducted 70 nA at Vsg = 0 at ss, 0 C (DC
sweep of the device). Fix: l = 1.5, a bin checked monotonic at every corner.

**Phase latch did not write a 1 at ss, 0 C, 1.62 V.** latch_ok = 0 in the core bench. Cause: a minimum
transmission gate against a keeper of L = 1 um. Fix: gate twice minimum width, keeper L = 2 um; the write
takes 0.2-0.5 ns at the crossings.

**Restored rising and falling taps with unequal delays.** Rising minus falling delay 1.6 ns at tt and ~2.8 ns
at ff 100 C 1.98 V (core bench), against td ~ 5 ns: alternate fine steps long and short, and with a
difference near td, taps would switch in pairs and half the phase codes would vanish. Cause: the restorer's
first stage tripped above the taps' mid-swing. Fix: input nfet 3 x minimum width, output inverter tripping
high; 0.5-1.5 ns left over the corners. The strobe sweep that shows every phase code on the extracted core
is still to be built (signoff/pending, phase_sweep).

**Restorer bank current at ff, 100 C, 1.98 V: 15.0 uA.** Cause: crowbar through the pull-up while slow taps
pass the trip point. Fix: pull-up l = 1.5 (11.6 uA there, 2.5 uA at tt; core bench).

**Ring feed slightly out of saturation at ss, 0 C, 1.62 V.** Ring current 1.95 uA against a 2 uA fixture (core
bench). Fix (partial): ring pfet 1.8/0.6, rail 40-60 mV lower; ~1.5% of the current is lost there.

**The step count counted noise while the domain was off.** steps.py found three windows in one conversion
(conv, tt): with VDDA at 0 V, en and strobe at microvolts crossed VDDA/2, also near 0. Fix: crossings count
only while VDDA is above half its largest value; a test with that case was added.

**Conversion bench far over its run-time plan.** The first whole-macro conversion took 470 s on one thread
(conv, tt; 57k time points, 265k Newton iterations) against the plan's 45 s (the design review, R13). Cause:
ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which multiplied the time points; 2558
equations (~480 transistors, a third of them in the 18 isolation cells). Fix (partial): xtrtol = 7 and
reltol = 3e-3 in the conversion decks: ~110 s, the code within 0.2% of the slow run, still judged against
the ring's own waveform in the same run. Still over the plan; CI's run time is recorded in doc/design_review.rst (R13).

**Power-down current read negative.** i_pd_na = -3.7 nA (pd, tt): the charge integrated over 1 us after a
run carrying tens of uA was within the integration error. Fix: reltol 1e-5, abstol 1e-15 in the pd deck:
0.21 nA at tt.

**Frequency benches measured before the ring had settled.** The tc and supply benches took the period over
rises 2-8 after the start (~0.4-1.4 us), where it was still ~6% short of its settled value (conv, tt: period
150 ns at the start, 159-160 ns from ~2 us on). Fix: rises 20-30, from ~2.5 us after the start.

**Step count 80 steps off at ss, 100 C, 1.98 V (a crossing).** The taps swing from VSS to the ring's rail
(1.04 V there), and steps.py timed them at VDDA/2 (0.99 V), near the top of their swing, where the rail's
ripple crossed the threshold between edges. Fix: the threshold is half the ring's rail at each sample, in
steps.py and in the tc, supply and phase decks; a known-answer test with taps of 0 to 1.04 V under 1.98 V.

**Ready trip at 92% of the least reference current.** Fast devices with high-resistance poly give the least
reference current (1.39 uA at 0 C, 1.98 V) while the floor current, which follows the nfet mobility and
VDDA, is largest there. Fix: a floor chain of 16 devices instead of 8: the trip sits at 0.47 of the
reference's own current there and at 0.11-0.20 elsewhere (bias bench, DC sweep of the trip). A first
measurement with a current ramp read 0.33 at tt against 0.13 in DC: the ramp's lag on the 0.2 pF node,
not the trip. The trip is now taken in DC.

**A second timeout in a row gave no new err edge, and a short reset cut the power-down.** err stayed 1 from
the first timeout; the hold count of three edges allowed a request 770 ns after a 10 ns reset. Fix: err is
cleared when a request is accepted, and a request needs four whole periods with pd = 1 (tests/ctrl cases
for both, which fail on the previous RTL).

**The drawn ring runs a third slower than its schematic.** Extracted, each tap carries 6.3-6.7 fF of wire
against the 3 fF estimated, of which 2.8 fF to the VSS sheet on metal3 that evens out the taps under the
MIM. At tt the ring bench gives 5.59 MHz against 8.20 MHz on the schematic, and conv at tt, 27 C gives
2539 steps (schematic: ~3300). The fewest steps then fall to 1927 at ss, 0 C, 1.98 V and 1727 at ff
devices with high-resistance poly, 0 C, 1.98 V (conv, extracted ring and latches).

**The drawn latch pulse is 45% wider than on the schematic.** 2.0 ns at tt against 1.4 ns: the pn line
(19.7 fF) is pulled up by a 0.42 um pfet. The capture instant moves by 0.6 ns, the same for every tap, so
no phase code is lost (phase sweep at tt, 0 C, 1.98 V: every code, in order).

**d_cosim serves one analysis only.** The phase bench measures the ring's period in a first transient and
sets the strobe period from it; after `reset` the co-simulated decoder came back with no ports (ngspice:
mismatched input counts 15/0). Fix: the deck writes the latched words, and bench/phase.py decodes them
with rtl/mrt_tapdec.sv in Icarus.

**Relaxed tolerances moved the supply slope by 25%.** With reltol 3e-3 and 2 ns steps the supply bench ran in
5.5 min instead of 9.7 min, but the codes moved by ~1% and the supply slope from 0.033 to 0.025 C/mV (tt,
schematic). The bench keeps 1 ns and the default reltol.

**Residual of the one-point correction above 2 C at the resistor corners (attempt 1).** K = 3, nfet units
2.5/20, pfet_01v8_lvt units 12/12 brought the worst residual from 3.52 C to 2.72 C (schematic), but the
reference then settled in 3.3 / 4.8 / 6.6 us at tt / ss / ff, after the window opens. Cause: the gate charge
of every unit copy on pb inside the start-up loop. Not adopted.

**Residual above 2 C (attempt 2).** K = 3, nfet units 1.5/15, pfet units 8/4: start-up 1.0-1.9 us, but 3.49 C
at ff with res high and 2.45 C at fs with res low (schematic). Cause: at high R the K side stays in moderate
inversion at 0 C, and at low R, 100 C the p unit nears its Vdsat. Not adopted; the residual stays open for
the model's correction (doc/mrt_bias.md).

**ring_tc nearly missed at ss devices with low-resistance poly, 1.62 V.** 0.253 %/C on the 90-100 C step
(make crossings), where the reference's current is highest and the ring's 4/10 feed nears saturation. Met,
with 1% margin; a wider p unit is the fix when the reference is next resized.

**The control's crossings were unconstrained for the flow.** OpenSTA on a Yosys netlist with only clk
declared found the wake capture flop and the ta and tb counters unclocked (21 pins) and the sampled counters
and the request synchroniser unconstrained. Fix: ta, tb and wake are clocks of their own in flow/mrt_ctrl.sdc,
and every crossing is bounded (20 ns, no hold check) with its reason; check_setup then lists nothing.

**The model bench's conversion read code 0.** The deck that the bench assembles from bench/conv.sp included
bench/mrt_ctrl_io.spice by path, so its $ROOT (set by signoff in its own decks only) reached d_cosim as text:
Icarus loaded nothing and the code lines stayed 0. The failed measures stopped the bench. Fix: the bench
writes the included file in place with the project's root filled in.

**Block runs at 2 ns steps with the conversion's tolerances scattered the frequency by 0.9%.** With
xtrtol = 7, reltol = 3e-3 and 2 ns steps, the ring's frequency at tt, 0 C came out 0.87% above the value at
1 ns and 0.5 ns (which agree within 0.1%), against ~0.1% at 50 and 100 C. The block runs keep 1 ns steps and
the default tolerances (block runs at tt, 0/50/100 C, outside CI, 2026-12-24).

**The control leaks ~3.7 uA at ff, 100 C.** The flow's power report at the fast corner (ff_100C_1v95, CI run of 2026-12-24) gives
7.3 uW for the 498 placed cells, ~35 nW for each of the 85 flip-flops. The analog half's power-down current
is 4.7 nA at ff, 1.98 V, 100 C, so the macro as a whole is not sub-microamp in power-down at that corner,
though it is at tt. Not fixed: the code and valid registers must hold while idle. Open in the review table
(R25).

**Residual of the one-point correction above 2 C (attempt 3).** K = 4 with nfet units 2/20 and the resistor
lengthened to 4 x 20.5 um, for deeper inversion at the same current. With its own typical fit the cal bench
(model from block runs on the drawn core) left 15.0 C at ss with res low, 6.7 C at tt with res low and
5.0 C at sf with res low. At low R the code at 50 C came out 34% above typical (3965 against 2966 at tt);
the ring's feed nearing the end of its saturation when hot, as seen before at ss with low R, is the likely
cause but was not checked in this run. Not adopted; cal_error_stretch stays missed (2.08 C at ff, res low) with three attempts.

## 2026-12-24 (CI budget)

**The conversion deck narrows the code's span by 0.5% at its 2 ns step.** At tt, 1.8 V the conv deck gives
2285 at 0 C and 3279 at 100 C at its largest step of 2 ns, and 2275 and 3282 at 1 ns; the real-number model,
from block runs at 1 ns, gives 2278 and 3291. Compared in the correction's terms (each set trimmed with its
own D(50) and mapped through the fit) the model and the 2 ns conversions differ by 1.44 C at 0 C, the model
and the 1 ns conversions by 0.30 C at most (agree bench at tt, `signoff sim ... agree --corner tt`, working
tree of 2026-12-24). The rows on the raw code (function, resolution, model_agreement, mismatch_spread) are
unaffected: they compare within one run, hold a bound with percents of margin, or compare samples at one
temperature. Fix: the agree bench runs its conversions at 1 ns; conv keeps 2 ns, where it costs half.

**The run time was the step limit, not the tolerances.** The conv deck's transient sat at its largest step
of 2 ns almost everywhere (13109 time points in 23.5 us at tt); reltol 1e-3 against 3e-3 changed neither
the points nor the code (2543), and a larger step moved the code (2531 at 3 ns, 2466 at 6 ns). Fix: what
costs nothing in accuracy. KLU in every transient deck (the same code, the matrix work a third shorter),
the conversion stopped once the host has seen done (~3.4 us of 23.5 us), the block runs started from the
operating point instead of simulating the bias start-up again at 1 ns, and the tc deck stopped after its
sixth rise at the slowest ring (3.3 us instead of 4 us): f within 0.03% and tc_min 0.3167 against
0.3170 %/C at tt (tc bench, commit 66b80f0 against the working tree of 2026-12-24).

**The supply bench passed the 30-minute time-out on a slow host.** Five whole 16.7 us windows at 1 ns took
830 s of CPU here at tt (signoff sim ... supply --corner tt, commit 66b80f0). Fix: each run stops at 5.1 us.
The steps of the first 4.5 us after the ring's start, which hold the rail's settling, are counted as before,
and the period fitted to the steps from 2.5 us on carries the count to the window's end (bench/slopes.py).
On the same runs' waveforms the whole windows counted 2567, 2544, 2520, 2493 and 2595 steps (c_per_mv
0.01307), the new arithmetic gave 2567.26, 2544.64, 2521.08, 2493.34 and 2594.92 (0.01289), and the new
deck reproduces those figures exactly in 191 s (tt, working tree of 2026-12-24). KLU moved the codes by up
to 0.23 steps and saved ~12%, so this deck keeps the default solver.

**The phase sweep's narrowest codes were under the planned capture spacing.** The codes come in pairs of
unequal width, the even ones 0.25-0.45 of the mean and the odd ones 1.5-1.7 (phase bench, tt, 0 C, 1.98 V,
245 captures). A golden-fraction sweep of ~120 captures leaves gaps of 0.35-0.55 of a mean code width
between neighbouring captures once the measured period is 0.05% off, and the ring still settles by ~0.1%
where the period is measured. A trial with 128 captures at a
step of 0.2764 periods left gaps of 0.42, an 18% chance for each 0.25-wide code to be missed. Fix: four
vernier lanes, a strobe every (1/4 + 1.3/640) of the period, 160 captures, whose 30% overlap between lanes
holds the spacing to 0.25 for a period error up to 0.19%. One transient halts at 3.2 us to measure the
period and sets the strobe before it resumes, where two runs were needed. At tt, 0 C, 1.98 V the old sweep
gave missing_codes 0, order_errors 0 and widest_step_ratio 1.71 (widest capture gap 0.22) in 304 s, the new
one 0, 0 and 1.74 (gap 0.25) in 116 s with KLU. Without KLU it gave 0, 0 and 1.80 (gap 0.26) in 179 s: the
ring's phase drifts by round-off, and widest_step_ratio is resolved only to the capture spacing. At all ten
points of the rows (five corners, 0 C, 1.62 and 1.98 V) the new sweep gave 0 missing codes and 0 order
errors, widest_step_ratio 1.54-1.85, gaps 0.24-0.29 and 94-142 s a run (working tree of 2026-12-24).

**The noise estimate left out the reference's resistor.** The kit's res_high_po is a behavioural resistor
and makes no noise in .noise, so code_noise was a lower bound. Fix: the noise bench adds the string's
thermal noise as a current 4kT/R across it (a plain resistor of the string's value, taken from a replica of
its segments, shorted by a 0 V source whose current a unit current-controlled source copies into the
string). Poly 1/f noise is not modelled. At tt the feed's noise over the window rose from 380.6 to 389.7 ppm
and code_noise from 0.0931 to 0.0954 C rms. By hand, 4kT/R at 27 C and 61.56 kohm over the 16 us window is
44.6 ppm of the 2.06 uA feed, which reaches the feed times 1 in weak and 2 in strong inversion of the K
side; 83.8 ppm added in quadrature is a gain of 1.88 (noise bench, tt, working tree of 2026-12-24). The
code and its slope from the ring runs moved by under 0.1%, by round-off.

**CI over its 30-minute aim: the frequency benches carried cells that do nothing in them.** make test took 44
min on 8 cores (clean-clone CI of aabb93a). Cause: every frequency bench (tc, supply, trim, noise and the
block runs behind the model, cal and agree benches) simulated the whole analog half, whose 15 isolation cells
of the latched taps carry 660 of its 2510 equations, though the strobe is held low there and those cells, on
VDD behind shut latches, reach nothing the ring does; supply ran 5.1 us and tc 3.3 us at every temperature,
more than their fits need; conv and ramp sat at a 2 ns largest step. Fix: bench/mrt_analog_held.spice (the
analog half less those cells) for the frequency benches: the trim bench's part ran in 204 s against 364 s with
its codes within the numerical spread (doc/mrt_trim.md), the cal bench in 84 s against 144-163 s (the fit
rebuilt, doc/mrt_model.md); supply counts 2.5 us and fits from 1.5 us (101 s against 237 s, c_per_mv within
0.1% of whole windows); tc starts the ring at 20 ns and ends each run 6.3 of the previous run's periods after
1.32 us (145 s against 284 s, f within 0.02%); conv runs at 3 ns (code within 0.6% of 1 ns, ~20% fewer Newton
iterations, 472 s against 537 s for three conversions at 27 C) and ramp at 4 ns (t_wake unchanged, 81 s
against 145 s); and the rows with the longest runs come first in signoff/mamringtherm.toml, since signoff
starts runs in the rows' order. Each figure is from runs at tt (ramp at ss) side by side with the decks of
8e1cebe, working tree of 2026-12-25.

## 2026-12-25 (the trim bench as a judge)

**The noise rows drew one noise sample a part.** Each part added one Gaussian draw of the code noise at the
trim and one at the reading, so 16 draws moved the rows by ~0.1 C (design review of the trim bench's
landing) and could read below the rows without noise (sigma 0.68 C with noise against 0.70 C without at
100 C, CI of aabb93a). Fix: each part prints its
error plus and minus three standard deviations of the noise at trim and reading, taken through the fit's
local slope (doc/mrt_trim.md); the rows add the noise to the mismatch term linearly and can no longer read
below the rows without it.

**A crash of the trim bench signed off.** Every trim row is a stretch row, and a stretch row's failure is a
note, so a lost step or a dead ring in any part ended PASS. Fix: the binding row trim_conversions_read.

**The phase sweep's long branch did not fit its transient.** Below a ring period of 158.7 ns the strobe
repeats every 5/4 periods and the sweep needs ~35 us, in a 20 us transient. The sweep also stopped half a
strobe period after its last capture, which could leave the last captures without a ring edge after them.
Fix: a 36 us final time (the stop ends every run where its sweep ends) and one more ring period after the
sweep; phase.py fails under 160 captures. At tt, 0 C the sweep read 163 and 164 captures (`signoff sim
signoff/mamringtherm.toml phase --corner tt`, working tree of 2026-12-25 as committed in c760051).

**The supply windows had no tap-order check.** A lost crossing would have shifted the code by a step.
Fix: slopes.py checks that every step falls on its tap in turn, as the trim bench does.

**The trim note gave the start offset's sign reversed.** Leaving the offset out reads low at 0 C (the offset
is larger there than at the trim) and high at 100 C; the note now says so, 0.18 C and 0.16 C.

**CI still over its 30-minute aim after the held analog half (third attempt).** make test took 2282 s (38
min) in the clean-clone CI of a17793b, against 44 min before it, with 301 core-minutes occupied and 261
CPU-minutes of user time on 8 cores. The runs kept seven to ten cores busy from the second minute to the
thirty-fourth, so the time is the work itself, not its packing: 261 CPU-minutes need 33 min on 8 cores even
when packed perfectly. Tried: the short own rows (phase, rewake, noise, bias, flow) ahead of the trim bench's
16 parts, so that the run ends on parts of ~3 min rather than on one long run. The clean-clone CI of c760051
took 2283 s, the same. Not reached: what is left is the locked rows' 57 conversions (90 core-minutes, their
count fixed by the locked samples), the trim bench's 16 parts (50, at the 1 ns step the bench's own error
needs), the model bench's conversions (34) and the phase sweep (30). A further cut needs a conversion deck
that runs faster within its stated tolerance; ci_budget stays pending with 38 min.
