Design review
=============

The plan was reviewed once before design work (R1-R13), and the first cut on transistors was reviewed again
(C1, C2 from a second reading, R14-R24 from the review of the first cut; R25 from the flow's first run). The
built macro and the plan beyond the specification were reviewed once more (R26-R40), and the trim bench and
the CI budget's landing once more (R41-R51); R52 narrows one statement of the datasheet. Each finding is listed with its
failing case, its severity (O ordinary operation, L limits and crossings, B budgets), the fix or the reason
for none, and the test or run that covers it with its result. "Schematic" means hand-written subcircuits with
junction areas and wire estimates, "extracted" the drawn ring, restorers and latches extracted by signoff.
The runs named are the clean-clone CI run of c760051 of 2026-12-25 (CI) and the crossings run (make
crossings) of 2026-12-24, unless another run is named; rows written before then give the figures of their own
CI run where they differ.

.. list-table::
   :header-rows: 1
   :widths: 6 30 5 30 29

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - R1
     - Coarse/fine seam off by one period: the counted tap edge falls at step 1 or N+1, so the code reads
       2N steps high over part of each period.
     - O
     - Phase origin at the ring's start; counter A on the edge at step 2N, counter B half a period later;
       counters cleared after isolation opens.
     - conv code_error_steps at every corner, 0/27/100 C (CI: code within 0-1 step of the waveform everywhere);
       tests/ctrl seam sweeps at
       three counter skews (pass). The logic bench around the model is not built.
   * - R2
     - Ring coefficient below 0.25 %/C at 100 C from moderate inversion, res_high_po's tc2 and the swing
       term.
     - O, B
     - Unit devices in the ute ~ -2 bin; shared-rail ring whose swing term adds to the coefficient.
     - tc at every corner (CI, extracted core: smallest local coefficient 0.297 %/C at ss to 0.319 %/C at ff; 0.253
       %/C at ss devices with low-resistance poly, 1.62 V, in the crossings).
   * - R3
     - Too few steps at slow, cold, high supply.
     - B, L
     - Design point S ~ 3000 at tt; resolution judged at both supply ends.
     - conv at 0 C, 1.62 and 1.98 V, every corner (CI, extracted: fewest 1927 at ss, 0 C, 1.98 V); crossings: 1727
       at ff devices with res and cap high, 0 C, 1.98 V.
   * - R4
     - 8-bit counters wrap at fast, hot, low supply and read coldest.
     - O, L
     - 9-bit counters with a sticky carry that saturates the code.
     - tests/ctrl saturation at 15356, 16100 and 31000 steps (pass); conv at ff, 100 C, 1.62 V among the
       crossings: code 3107, error 0; the most steps of the crossings, 4659 at ss devices with low-resistance poly, 100 C, 1.98 V, are far under the counters' 15359.
   * - R5
     - Supply figure in the wrong unit.
     - O
     - The supply bench measures the code's supply and temperature slopes in one run and prints C per mV.
     - tests/test_slopes.py (pass); supply at every corner (CI: 0.011-0.015 C/mV).
   * - R6
     - Ready detector: a fixed threshold times out at ss, or two copies of one current read ready at zero
       current.
     - O, L
     - Floor current not taken from the reference; power-on keeper; start-up judged against a forced start.
     - bias at every corner: startup_ok 1, ready_stuck 7 nV to 14 uV (CI); tests/ctrl timeout cases (pass).
   * - R7
     - Crowbar through mid-level VDDA nets in power-down.
     - L
     - VDDA clamp with break-before-make; kit isolation cell first on every VDDA to VDD net.
     - pd from a conversion at every corner (CI: 0.12-4.73 nA, worst ff, kit cells extracted).
   * - R8
     - Mismatch spread over 2% with 25 um^2 units.
     - B
     - Larger units where the current is set, each a separate instance.
     - mismatch_spread, 30 fixed-seed samples at tt, 27 C (CI: 2.43%, missed (stretch); it was 2.06% with the
       schematic core. Two resizings with larger units were tried on the reference (doc/mrt_bias.md) and not
       adopted).
   * - R9
     - Header off-current and idle clock over budget; the header's drop moves the code.
     - B
     - Header pfet_01v8 at L = 0.5 um; clock gated behind the request synchroniser.
     - pd at ff (CI: 4.73 nA). The flow's idle power report and the model are not built.
   * - R10
     - A short wake pulse is lost by a sampling synchroniser.
     - L
     - Asynchronous capture of the wake edge, cleared on acceptance; a request while busy is kept.
     - tests/ctrl: 1 ns pulses at random phase, a request during DECODE (pass); rewake (CI: second code equal to
       the first, 0 steps from the waveform).
   * - R11
     - The ready timeout is shorter than its budget at ss, 0 C.
     - L
     - Timeout of 24 periods.
     - tests/ctrl rdy just before and after the timeout (pass); conv and ramp at ss (CI: wake_time 19.9 us at ss,
       100 C; no timeout at any corner).
   * - R12
     - Reference headroom at ss, 1.62 V, 0 C with a standard-Vt p-mirror.
     - B
     - pfet_01v8_lvt p-mirror.
     - bias at ss, 1.62 V, 0 C (startup_ok 1, CI); bias at the passive crossings (signoff/
       mrt_bias_crossings.toml, CI: pass).
   * - R13
     - CI run time over budget.
     - B
     - Block benches for slopes; faults aimed at block benches; conv at relaxed tolerances.
     - CI's own run time: open: 49 min on 8 cores (make test 2923 s, 2026-12-24) against the 30-minute aim, after
       the model, correction, logic, flow and noise benches came in (42 min before them). Per run: conv ~2 min (57
       runs, 112 core-minutes), supply 10-12 min, tc 7-8 min, phase 3.6 min (10 runs), model 6-7 min, cal 3.5 min,
       ramp 2.5 min, noise ~1 min, flow 2.3 min, logic 20 s, reset 2 s; the fresh fit 3 min before the macro's run;
       the smaller configurations run beside it. The binding rows alone need ~310 core-minutes, so the aim needs
       shorter conversion decks.
   * - C1
     - A stale ready flag lets a kept request start before the bias is up.
     - O
     - rdy synchroniser held clear while pd = 1; pd high for 4 whole periods before a request is accepted.
     - rewake rows (CI: second code equal to the first, 0 steps from the waveform); tests/ctrl back-to-back case
       (pass).
   * - C2
     - Unequal restorer delays make phase codes vanish.
     - L
     - Restorer first stage trips near the taps' mid-swing; phase sweep on the extracted core.
     - phase_sweep and phase_order at 0 C, every corner, 1.62 and 1.98 V (CI, extracted: every code, in order, at
       all ten points; widest step 1.58-1.92 times the mean).
   * - R14
     - The step count thresholds the taps at VDDA/2, which sits near the top of their swing at ss, 100 C,
       1.98 V: 80 steps of false error.
     - O
     - Threshold at half the ring's rail (the taps' own mid-swing) in steps.py and the tc and supply decks.
     - tests/test_steps.py known answer with taps 0 to 1.04 V under 1.98 V and 80 mV of ripple (pass; the
       old threshold counts 2268 against 200); conv at ss, 100 C, 1.98 V in the crossings: the row function_ss_hot keeps that point (ss, 100 C, 1.98 V): 0 steps (signoff sim conv there, extracted core); the crossing ss devices with low-resistance poly, 100 C, 1.98 V gives 0 steps of error.
   * - R15
     - Ready trip at 92% of the reference's current at ff devices with res_high, 0 C, 1.98 V.
     - L
     - Floor chain of 16 devices: trip near half the least reference current.
     - bias rdy_trip_ratio, ready_margin rows at the five corners and the eight passive crossings
       (CI: 0.14-0.21 at the five corners, 0.06-0.47 at the crossings); planted fault ready_floor_short caught.
   * - R16
     - Fewest steps and lowest coefficient move to fast devices with res_high.
     - L
     - Judged at the crossings.
     - make crossings: resolution 1727 at ff devices with res and cap high, 0 C, 1.98 V, ring_tc 0.253 %/C at ss
       devices with low-resistance poly, 1.62 V (met, thin).
   * - R17
     - A second timeout in a row gives no new err edge.
     - O
     - err cleared when a request is accepted.
     - tests/ctrl two timeouts in a row (pass; fails on the old RTL).
   * - R18
     - A 10 ns reset in COUNT cuts the power-down to 770 ns.
     - L
     - The hold count needs four whole periods with pd = 1 after any reset.
     - tests/ctrl short reset released 10 ns before a clk edge with a wake right after (pass; the old RTL
       gives 770 ns).
   * - R19
     - Wake-up measured from pd, not from the wake pin.
     - O
     - conv, ramp and rewake measure t_wake_us from wake_in at VDD/2 to done; pd to done is t_pd_done_us.
     - wake_time and wake_time_ramp (CI, extracted: 19.4-19.9 us from the wake pin, worst ss, 100 C; after a ramp
       19.4-19.6 us).
   * - R20
     - The supply figure came from a settled period, not from the raw code.
     - O
     - The supply bench counts each 16 us window from the ring's start to the strobe on the ring's taps.
     - tests/test_slopes.py counted windows (pass); supply_sensitivity (CI: 0.011-0.015 C/mV).
   * - R21
     - Kit cells without junction areas.
     - O
     - Isolation cells and buf_2 simulated from the kit's layout, extracted with junctions.
     - pd at ff: 4.73 nA with the extracted cells against 4.66 nA from the kit's SPICE (signoff sim pd, ff).
   * - R22
     - Unconstrained crossings for the flow.
     - B
     - ta, tb and wake are clocks of their own in flow/mrt_ctrl.sdc; each crossing is bounded at 20 ns with
       no hold check, with its reason.
     - flow: check_setup lists no unconstrained endpoint on the Yosys netlist or the routed design
       (unconstrained_endpoints 0); flow_setup_slack, flow_hold_slack, flow_violations (CI).
   * - R23
     - A reset test that never sees a reset edge.
     - L
     - bench/reset_tb.sv drives rst_n from 1 or x to 0, with clk running, stopped low and stopped high, and
       checks after the reset edge and after the first clk edge in reset, on the RTL and on the netlist.
     - logic_reset and logic_reset_values (CI); a missing reset of done is counted in all 14 cases on
       the netlist and only in the clk-stopped ones on the RTL (scratch copy, outside CI).
   * - R24
     - The coefficient follows the reference's current level, so the resistor corner moves it (residual up
       to 3.5 C).
     - L
     - Not fixed. Two resizings of the reference (doc/mrt_bias.md) did not bring every corner within 2 C without
       slowing its start-up, and the design is unchanged. On the drawn core the residual fell without a change. The
       one-point correction on the model is judged at every device corner with each resistor corner
       (signoff/mrt_cal_crossings.toml).
     - make crossings, one-point residual at every device corner with each resistor corner: worst 2.74 C (ss
       devices, res low), 1.68-2.74 C at res low or high, within 0.84 C at nominal (before: 3.52 C on the
       schematic). On the model with the fixed typical fit (CI): cal_error 0.09-2.08 C at the five corners (met;
       stretch missed at ff, res low), cal_error_crossings 0.43-2.83 C at the ten crossings (met). A third resizing
       (doc/mrt_bias.md) was worse.
   * - R25
     - The control leaks ~3.7 uA at ff, 100 C (flow's power report at ff_100C_1v95: 7.3 uW for 498 cells,
       85 flip-flops), so the macro as a whole is not sub-microamp in power-down at that corner.
     - B
     - Not fixed: the code and valid registers hold while idle, and the kit's hd cells leak ~35 nW a
       flip-flop there. The specification reports the logic's leakage and binds only the analog half's.
     - logic_leakage, read by the locked goal (CI: 3738.5 nA); the sum with pd's figure is in the README.
   * - R26
     - Matching sizes at today's current slow the start-up past the wake budget (attempt 1 of the reference
       started in 3.3/4.8/6.6 us at tt/ss/ff).
     - B
     - Not built yet: the reference's current is to rise with its gate area and the ring to be fed from a
       fraction of it, with bias_startup, t_start and wake_time rerun at every corner before layout.
     - signoff/pending (reference_for_trim). bias_startup and wake_time hold the present reference (CI).
   * - R27
     - A longer R lowers I R (I R = 1/(2 beta R) at K = 4); a higher K at fixed R raises the current and
       counter A's range at the ss/res-low crossing.
     - B, O
     - Not built yet: K and R raised together so the current holds, ring_tc at the ss/res-low crossing and
       headroom at 1.62 V cold and hot checked.
     - signoff/pending (reference_for_trim); make crossings' tc and bias rows when it is built.
   * - R28
     - A stopped clock in COUNT lands a code ~150 C high with valid = 1, err = 0; stopped in POWER or SETTLE
       it leaves the analog half on.
     - L
     - Not built yet: a watchdog on VDD that needs no clk, and a floor on the code.
     - signoff/pending (clock_watchdog).
   * - R29
     - The planned trim bench covered mismatch only, at 1.8 V and without noise.
     - O
     - The trim bench: each fixed-seed mismatch sample trimmed at 50 C, 1.8 V with its own k and read at 0-100 C
       at 1.62, 1.8 and 1.98 V through the committed typical fit; rows for 1.8 V, for each supply end and with
       the noise estimate added at trim and readout. The resistor corners are judged by make crossings.
     - trim bench (CI, 16 parts at tt): \|mean\| + 3 sigma 2.47 C at 1.8 V (100 C), 4.04 / 4.39 C read at
       1.62 / 1.98 V, 2.44 C with noise; aim 1 C missed (signoff/pending). Resistor corners: 1.68-2.74 C
       (make crossings, doc/crossings.md); doc/mrt_trim.md.
   * - R30
     - The always-on domain would draw ~1.2 uA, not 0.7, with the free clock's switching counted.
     - B
     - Not built yet: fewer always-on bits, small clock buffers, the figure stated with the clock running.
     - signoff/pending (two_domains).
   * - R31
     - Uneven fine steps come from the ring stage (pull-up with ~0.2 V of drive), not the restorers.
     - O
     - Not built yet: both sides starved or the stage sized for equal rise and fall, with a widest-step row.
     - signoff/pending (even_fine_steps); phase.widest_step_ratio is printed (CI).
   * - R32
     - The noise estimate left out the poly resistor, which is noiseless in ngspice.
     - O
     - The noise bench adds the resistor's thermal noise as an explicit source; poly 1/f noise is not
       modelled, and the row says so.
     - code_noise (CI): 0.095-0.100 C rms, against 0.093-0.098 C without the resistor; +2.5% at tt, as 4kT/R
       estimated by hand (44.6 ppm of the feed, taken to the feed ~1.9 times).
   * - R33
     - The model's agreement did not bound what the correction uses: at tt the model and the conversions
       differed by 0.65% in span, ~1.8 C after a 50 C trim.
     - O
     - The agree bench compares D(T)/D(50 C) of the model and of the whole macro on transistors at 0, 35, 50
       and 100 C, each mapped through the fit, in C. Most of the span difference was the conversion deck's own
       2 ns step (doc/failures.md): the agree bench's conversions run at the block runs' 1 ns.
     - model_ratio_agreement (CI): 0.30 C at tt (1.44 C against the conversions at 2 ns).
   * - R34
     - The model placed every step before the ring's start offset at one instant, losing 30 steps once
       2N f dt reached 30.
     - L
     - Steps before the offset are spread over the first dt at twice the rate; the code is unchanged.
     - logic bench case "start offset of 28-62 steps" (17 conversions; 16 fail on the old model, 0 on the new);
       logic_bench (CI): 0 failures of 4726 checks.
   * - R35
     - The control's clock tree is all clkbuf_16 (~510 nA at ff).
     - B
     - Not built yet: small clock buffers in CTS_BUF_LIST with the two domains.
     - signoff/pending (two_domains).
   * - R36
     - The ring's feed is drawn ~100 um from the device it mirrors; 1 mV of gradient is ~2 C.
     - O
     - Not built yet: one interdigitated pfet array in the reference, vp and its MIM carried to the ring.
     - signoff/pending (mrt_bias_layout, reference_for_trim).
   * - R37
     - CI failed on a slow host (165 min, the supply bench past signoff's time-out).
     - B
     - The conversion stops once done is seen, KLU in every transient deck, block runs from the operating point,
       the supply windows counted to the rail's settling and carried on by the settled period, the phase sweep
       in one transient with fewer captures, the frequency benches on the analog half with the strobe held,
       conv at 3 ns and ramp at 4 ns, every bench printing its run time, and the table of bench costs from
       the CI run (README).
     - CI: make test 2283 s (38 min on 8 cores, 303 core-minutes occupied, 262 CPU-minutes, against 53 and
       44 min before), every configuration SIGNOFF PASS; the 30-minute aim is missed after three recorded
       attempts (doc/failures.md; signoff/pending, ci_budget). README, bench costs.
   * - R38
     - A locked goal named a figure that a models run never has.
     - O
     - The locked goal reads spec.logic_leakage, the own row; the 'tool:' row is gone from signoff/pending.
     - signoff's goals check (CI): spec.logic_leakage read, 3738.5 nA, no bound.
   * - R39
     - The datasheet named its run by a folder of the machine that made it.
     - O
     - doc/datasheet.py names the run by command, commit and date.
     - tests/test_datasheet.py (pass); doc/datasheet.md.
   * - R40
     - A user could not get a temperature.
     - O
     - model/code2temp.py applies k = C / D(50) and the committed fit; make conv prints its code's
       temperature at the typical D(50); the datasheet gives k's format and the trim procedure.
     - tests/test_code2temp.py (pass); make conv.
   * - R41
     - Trimmed at 1.8 V and read at 1.62 / 1.98 V the mean error is about +2.2 / -2.3 C, as large as the
       mismatch term: the drains of M2, M4 and the ring's feed follow VDD.
     - O
     - Not built yet: low-voltage cascodes on M2, M4 and the ring's feed, with headroom at 1.62 V, ss, 0 C,
       come with the reference's redesign for the trimmed error.
     - signoff/pending (supply_term); trim_error_supply_* rows (CI: 4.16 C at 1.62 V and 4.45 C at 1.98 V, abs(mean) +
       3 sigma, missed).
   * - R42
     - The host's program turned any code into a temperature (code 0 read -237 C, 16383 read +1079 C) and
       took any D(50); k was computed in floating point.
     - L
     - Codes 0 and 0x3FFF are fault codes and a valid code lies in 1380-5600, D(50) in 1670-4720 (the
       crossings' extremes widened by 20%); model/code2temp.py refuses anything else with exit status 1,
       computes through k_q = round(2^26 / D(50)) and flags a reading outside -40 to 150 C. The datasheet's
       pin table gives the fault codes and the window.
     - tests/test_code2temp.py: D(50) 2780 gives k_q 24140, a known code, refusals of bad D(50) and fault
       codes, a flagged reading (pass).
   * - R43
     - The datasheet read a two-sided limit as a minimum (trim_error_supply_low_0c printed 0.35 C where the
       worst is 4.0 C); typ of a sampled row showed mean - 3 sigma; one test assertion could not fail.
     - O
     - The worst is the value farthest beyond either bound; typ of a sampled row is its mean; the assertion
       is replaced by checks that fail on a wrong accuracy paragraph.
     - tests/test_datasheet.py with a two-sided row in both orders (fails on the old generator, passes now).
   * - R44
     - The accuracy headline was stated at 1.8 V only, and the resistor-corner term was typed into the
       generator from a run with no commit.
     - O
     - The datasheet states the accuracy over 1.62-1.98 V with the 1.8 V figure beside it, and the resistor
       term from the cal bench's run at the crossings (mrt_cal_crossings) of the same CI run, each with its
       run's command, commit and date.
     - make datasheet on the CI run: +-4.4 C over 1.62-1.98 V and +-2.6 C at 1.8 V; resistor and capacitor term 2.3
       C (tt_rl) and 1.8 C (tt_rh), model.
   * - R45
     - README and datasheet did not match the commit they described, and the datasheet matched rows by their
       description, so it could not be rebuilt from the run it named.
     - O
     - Rows are matched by name (report.json's items and notes, checked against table.md and values.csv);
       README, datasheet, pending and this table are written from the CI run of the commit before the
       documents' own commit, which changes documents only.
     - make datasheet RUN=... on the named CI run; tests/test_datasheet.py (pass).
   * - R46
     - The cost table called CPU time what was the ngspice process's elapsed time (rusage totalcputime), and
       did not separate the stretch rows' runs.
     - B
     - The figure is named for what it is, minutes a run held its core (command benches: CPU time of their
       simulations), and bench/costs.py splits every bench's runs into binding and stretch rows from the
       configuration (the trim bench's health row only guards it).
     - tests/test_costs.py (pass); README, bench costs (CI: 191 core-minutes for binding rows, 112 for stretch
       rows).
   * - R47
     - model_agreement was judged against conversions at a 2 ns step that read 0.44% high at tt, 0 C against
       1 ns; at the other corners the step's error was never measured.
     - O
     - The 2 ns error is measured once at every corner against 1 ns and stated beside the row
       (doc/mrt_model.md); the model bench keeps 2 ns, where a conversion costs 0.7 of one at 1 ns.
     - conv at 1 ns against 2 ns at 0 and 100 C at every corner, once (commit a17793b, outside CI;
       doc/mrt_model.md): the 2 ns step moves the code by -0.27 to +0.44%; model_agreement 0.17-0.32% against 1 ns,
       0.16-0.44% against 2 ns (CI), both within 1%.
   * - R48
     - The trim bench's 1 ns step was not shown converged.
     - O
     - The part without mismatch run once at 0.5 ns, and at 0.25 ns at 0 and 50 C (doc/mrt_trim.md).
     - 1 ns against 0.5 ns: 0.04 C at most at 1.8 V and 0.13 C at the supply ends (100 C, 1.98 V); 0.06 C against
       0.25 ns at 0 C, 1.8 V; a counted 16 us window within 0.04 C of the extrapolated one after the trim (commit
       a17793b, outside CI). The step is kept and its residual stated.
   * - R49
     - The noise rows drew one noise sample a part, so they could read below the rows without noise.
     - O
     - Each part prints its error plus and minus 3 sigma of the code noise at trim and reading, computed
       through the fit's local slope; the noise adds to the mismatch term linearly.
     - tests/test_trim.py (the analytic sigma against 4000 draws, pass); CI: the noise rows read 3.01 C at worst
       against 2.57 C without noise.
   * - R50
     - A crash, a lost step or a dead ring in any trim part ended PASS, every trim row being a stretch row.
     - L
     - The binding row trim_conversions_read: each part must read its 15 conversions with every step on its
       tap in turn, or the run fails.
     - tests/test_trim.py (a part with a lost step fails and prints no count, pass); CI: 15 in all 16 parts.
   * - R51
     - The phase sweep's branch for a ring period under 158.7 ns needed ~35 us of a 20 us transient; the trim
       note gave the start offset's sign reversed; the supply bench's window_code had no tap-order check.
     - L
     - The phase transient runs to 36 us and stops one ring period past the sweep, phase.py fails under 160
       captures; the note's sign corrected; slopes.py checks that every step falls on its tap in turn.
     - tests/test_phase.py (the deck's final time against the long branch), tests/test_slopes.py (a lost
       crossing fails) (pass); CI: phase_sweep and phase_order 0 at all ten points.
   * - R52
     - The datasheet called the analog half's conversion current the active supply current.
     - O
     - Labelled the analog half's; the control's own current is stated as not simulated.
     - Documents only; no run.
