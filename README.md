# mamringtherm

A delay-line temperature-sensor hard macro on SKY130, one per lane of an optical-link transceiver, beside the
lane's ring-modulator heater and feeding its tuning loop. Woken by a pulse, it powers its analog half up,
counts the phase steps of a current-starved ring over a 16 us window of the host's 4 MHz clock, decodes the
ring's taps into fine bits (tab decoding), lands a 14-bit raw code within 25 us and falls back to leakage.
The ring's current comes from a beta-multiplier reference whose current rises with temperature (nfet
mobility falls), so the code rises about 0.3-0.45 %/C. Supply 1.62-1.98 V, 0-100 C.

## Block diagram

```
 VDD ─┬────────────────────────────────────────────────────┐  always-on: conversion control (SystemVerilog)
      │                                                    │  clk (4 MHz) rst_n wake    code[13:0] valid done err
  mrt_header: pfet_01v8 16/0.5 switch + driver <── pd ─────┤  clock gated while idle but for the wake synchroniser
      │ VDDA (switched; clamped to VSS while pd = 1)       │
  mrt_bias: beta multiplier (K = 4, res_high_po),          │
            start-up branch ── pb ──┬── mrt_ready ── rdy ──┤  (floor current of 16 long nfets)
                                    │                      │  boundary: kit isolation cells on VDD
  mrt_core ┌ mrt_ring: 15 stages on one rail fed by ───────┤  (lpflow_inputiso0p, SLEEP = pd), first cell
  (drawn)  │   a unit copy of pb   <── ring_en             │  of every VDDA -> VDD net
           ├ mrt_restore: 15 full-swing restorers ── ta, tb┤
           └ mrt_latch: 15 phase latches <── strobe ── q ──┴─> counters A, B (9 bit, sticky carry); tab decoder
```
Each analog block is one hand-written SPICE subcircuit in spice/. Its equation and design point are in a short
note in doc/ (mrt_bias.md, mrt_ready.md, mrt_header.md, mrt_ring.md, mrt_restore.md, mrt_latch.md). The ring,
the restorers and the latches are drawn in Magic by one short script each (layout/), and every bench
simulates their extracted layout. mrt_core and mrt_analog are the levels above, with the estimated wires
between the leaves and the isolation cells. The control is in rtl/ (doc/mrt_ctrl.md) and runs in ngspice
through d_cosim (Icarus), its outputs driving kit cells on VDD (bench/mrt_ctrl_io.spice).

![The drawn core](doc/core_layout.png)

## Results

| row (the specification's limit) | limit | worst, where | status |
|---|---|---|---|
| function_tt: code against the steps counted on the ring's own waveform, tt at 0/27/100 C | <= 2 steps | 0 | met |
| function: the same at every corner, 0/27/100 C | <= 2 steps | 1 (ss, 0 C) | met |
| active_current, analog half, at 1.8 V, 27 C, tt | <= 40 uA | 10.08 uA | met |
| powerdown_current, analog half with header | <= 200 nA | 4.73 nA (ff, 1.98 V, 100 C) | met |
| wake_time, from the wake pin to the first code | <= 25 us | 19.89 us (ss, 100 C) | met |
| wake_time_ramp, after a supply ramp from 0 V | <= 25 us | 19.64 us (ss) | met |
| ring_tc, smallest local TC over 0-100 C | >= 0.25 %/C | 0.297 %/C (ss, 1.62 V) | met |
| resolution, steps per window at 0 C, 1.62 and 1.98 V | >= 1600 | 1921 (ss, 1.98 V) | met |
| supply_sensitivity at 27 C, from counted windows | <= 0.4 C/mV | 0.015 C/mV (sf) | met |
| cal_error after the one-point correction at 50 C, 1.8 V (model) | <= 5 C | 2.02 C (ff) | met |
| model_agreement, model against transistors at 0 and 100 C (conversions at 2 ns, whose step error is -0.27 to +0.44 %; doc/mrt_model.md) | <= 1 % | 0.44 % (ff); 0.32 % (fs) against 1 ns conversions, once | met |
| bias_startup | >= 1 | 1 at every corner | met |
| logic_bench, failed checks around the model (4726 checks) | 0 | 0 | met |
| logic_reset, unknown outputs after reset, RTL and netlist | 0 | 0 | met |
| flow_setup_slack / flow_hold_slack, slow and fast corners, 5% derate | >= 0 ns | 17.9 ns / 0.193 ns | met |
| flow_violations, routing and antenna | 0 | 0 | met |
| cal_error_stretch (stretch) | <= 2 C | 2.02 C (ff, res low) | missed (stretch) |
| mismatch_spread (stretch), 30 samples at 27 C | <= 2 % | 2.46 % | missed (stretch) |
| function_ss_hot (own row): ss, 100 C, 1.98 V, where the taps swing farthest below VDDA | <= 2 steps | 1 | met |
| ready_stuck (own row): rdy with the start-up branch cut | <= 0.3 V | 14 uV (ff) | met |
| ready_margin (own row): ready trip over the reference's current | <= 0.6 | 0.21 (sf); 0.47 at the crossings | met |
| phase_sweep, phase_order (own rows): every phase code, in order, strobe swept at 0 C | 0 / 0 | 0 / 0 at every corner and supply end | met |
| rewake_repeat / rewake_function (own rows): kept request | <= 0.25 % / <= 2 steps | 0 % / 0 steps (tt) | met |
| logic_reset_values (own row): outputs at their reset values | 0 | 0 | met |
| cal_error_crossings (own row): the correction at ten device/passive crossings | <= 5 C | 2.80 C (ss, res low) | met |
| code_noise (own row, printed): code noise, estimate from .noise with the poly resistor's thermal noise | - | 0.095-0.100 C rms | printed |
| model_ratio_agreement (own row, stretch): the model against the transistors in the correction's terms, tt | <= 1 C | 0.41 C (100 C) | met (stretch) |
| trim_conversions_read (own row): every conversion of every trim part read, no step off its tap | 15 a part | 15 in all 16 parts | met |
| trim_error_* (own rows, stretch): trimmed error, 16 mismatch parts at tt, \|mean\| + 3 sigma, worst over 0-100 C | <= 1 C | 2.57 C (100 C); 4.45 C read at 1.98 V; 3.01 C with noise | missed (stretch) |
| logic_leakage (own row, printed): the control's idle leakage, flow's fast corner | - | 3739 nA | printed |

## Accuracy after the one-point trim

Each part is trimmed once at 50 C and 1.8 V: the host keeps k = C / D(50) and reads T from k D through the
committed typical fit (model/code2temp.py; the datasheet gives k's format and the procedure). Measured on
transistors over 16 fixed-seed mismatch parts at tt (trim bench, doc/mrt_trim.md), as |mean| + 3 sigma of
the trimmed error, worst over 0-100 C, the accuracy is +-4.4 C over the specified supply of 1.62-1.98 V and
+-2.6 C at 1.8 V (3 sigma, 16 samples, tt, one-point trim at 50 C):

| term | figure | aim |
|---|---|---|
| mismatch, read at 1.8 V | +-2.6 C (100 C; 2.1 C at 0 C) | 1 C, missed |
| with the code noise at trim and readout (3 sigma of 0.095 C rms each, added linearly) | +-3.0 C | 1 C, missed |
| over the supply: read at 1.62 V / 1.98 V after the trim at 1.8 V | +-4.2 C / +-4.4 C (mean +2.3 C / -2.4 C) | printed |
| resistor and capacitor corner, systematic (model, tt devices, res low / high) | 2.35 C / 1.77 C | printed |

The mismatch term grows towards both ends of the range, since a threshold offset in the reference is a
larger or smaller fraction of I R as the temperature moves from the trim point; the reference's redesign for
the trimmed error is the next step (signoff/pending). The supply term is the raw code's supply sensitivity
(0.011-0.015 C/mV) seen across 180 mV; a host that trims and reads at one supply does not see it, and the
reference's cascodes are to take it up (signoff/pending, supply_term). The resistor-corner term is the
correction's largest error over 0-100 C at tt devices with each resistor and capacitor corner
(cal_error_crossings at tt_rl and tt_rh, the model with its parameters from block runs there): the trim
removes a gain, not the change of the curve's shape that the poly sheet brings. The bench's own error is
stated in doc/mrt_trim.md: its 1 ns step leaves 0.04 C at 1.8 V and 0.13 C at the supply ends against
0.5 ns, and its extrapolation of the window from 1.5-2.5 us is within 0.04 C of a counted 16 us window
after the trim. Every figure in this section is from the CI run named below, but those two, which are from
one-off runs of a17793b outside CI.

Power-down current of the macro as a whole: the analog half draws 4.73 nA at ff, 1.98 V, 100 C and the
control leaks 3739 nA at the flow's fast corner (ff, 100 C, 1.95 V; the kit's hd cells, ~35 nW a
flip-flop), 3.74 uA in all. The macro is therefore not sub-microamp in power-down at that corner, though the
analog half is; the control's leakage is reported and not bound (review table, R25). The own row
logic_leakage prints it, and the locked goal on the control's leakage reads that row. In a conversion the
active_current figure is the analog half's; the control's own current is not simulated and not included.

Figures from `.ci/run` (`make test`) on a clean clone of c760051 with an empty HOME, 2026-12-25, `make test`
2283 s (38 min on 8 cores): every bench at the five corners tt, ss (1.62 V, 0 C, res and cap high), ff
(1.98 V, 100 C, res and cap low), sf and fs, 30 mismatch samples of the conversion and 16 of the trim bench.
Verdicts: SIGNOFF PASS for all six configurations (every binding row met, rebuilt and faults pass; the
lock is compared where the locked copy is present, `signoff lock` passes in the working tree). The commits
after it change documents (README, the datasheet and its plots, the notes in doc/, the review table and the
pending list), comments, one test's fixture, where the datasheet generator reads the configuration
(from bench/costs.py) and its wording of active_current; no deck, bench script, row or limit. The datasheet
is regenerated from the same command's run of a001755, 2026-12-25 (SIGNOFF PASS for all six, make test
2283 s); regenerated, it gives every figure as the run of c760051 gave it. Transistor figures are from the ring, the restorers and the latches extracted from
their drawn layout (C only), the reference, ready detector and header as schematics with junction areas, and
the kit cells extracted from the kit's layout; signoff prints "met on the schematic" for these rows because
part of the macro is still schematic. cal_error and model_agreement come from the real-number model
(doc/mrt_model.md) with its parameters from block runs on transistors at each corner. Each drawn leaf also
passes its own configuration (signoff/mrt_ring.toml, mrt_restore.toml, mrt_latch.toml: drc, lvs, pex and one
row); the reference and ready detector hold their rows at eight crossings of passives against transistors
(signoff/mrt_bias_crossings.toml) and the correction its row at ten (signoff/mrt_cal_crossings.toml). The
datasheet, doc/datasheet.md, is made from the same run (`make datasheet`). The crossings outside CI are in
doc/crossings.md, the review table in doc/design_review.rst, the failures met in doc/failures.md.

## Bench costs
Minutes each bench run held a core in that CI run, as bench/costs.py prints them at the end of `make test`.
A deck's figure is its ngspice process's time from start to end (`rusage totalcputime`, which prints elapsed
time, not CPU time), so it grows with the machine's load: a 2 ns conversion at tt, 0 C took 79 s of CPU
alone (one-off run of a17793b, doc/mrt_model.md) and printed 266-302 s inside the CI run of a17793b. A command bench (model, agree, cal) prints the CPU time of
the simulations it runs on several cores at once. Each bench's runs are split by the rows they serve: binding, or stretch only (the
trim bench's row trim_conversions_read only guards its stretch rows).

| configuration | bench | rows | runs | minutes a run | core-minutes |
|---|---|---|---|---|---|
| mamringtherm | trim | stretch | 16 | 2.66-3.36 | 50.1 |
| mamringtherm | conv | stretch | 30 | 1.07-4.54 | 45.6 |
| mamringtherm | conv | binding | 27 | 1.33-2.52 | 44.0 |
| mamringtherm | model | binding | 5 | 6.46-7.32 | 34.1 |
| mamringtherm | phase | binding | 10 | 2.17-3.86 | 30.0 |
| mamringtherm | tc | binding | 5 | 2.54-3.02 | 14.0 |
| mrt_cal_crossings | cal | binding | 10 | 1.12-1.41 | 12.4 |
| mamringtherm | agree | stretch | 1 | 12.08 | 12.1 |
| mamringtherm | supply | binding | 5 | 1.36-1.94 | 8.1 |
| mamringtherm | ramp | binding | 5 | 1.21-1.63 | 7.1 |
| mamringtherm | cal | binding | 5 | 1.25-1.58 | 7.1 |
| mamringtherm | cal, fault fault_circuit_model | binding | 5 | 1.21-1.45 | 6.8 |
| mrt_restore | restore | binding | 3 | 1.28-1.51 | 4.3 |
| mamringtherm | flow | binding | 1 | 4.22 | 4.2 |
| mamringtherm | noise | stretch | 5 | 0.76-1.00 | 4.2 |
| mamringtherm | pd | binding | 5 | 0.56-0.85 | 3.6 |
| mamringtherm | rewake | binding | 1 | 3.49 | 3.5 |
| mrt_bias_crossings | bias, fault ready_floor_short | binding | 8 | 0.29-0.46 | 3.0 |
| mrt_ring | ring | binding | 3 | 0.80-1.02 | 2.7 |
| mamringtherm | bias | binding | 5 | 0.33-0.50 | 2.1 |
| mrt_bias_crossings | bias | binding | 8 | 0.24-0.28 | 2.0 |
| mrt_latch | latch | binding | 3 | 0.24-0.39 | 1.0 |
| mamringtherm | logic | binding | 1 | 0.75 | 0.8 |
| mamringtherm | logic, fault fault_logic | binding | 1 | 0.42 | 0.4 |
| mamringtherm | logic_reset | binding | 1 | 0.05 | 0.1 |
| all | | binding | | | 191.1 |
| all | | stretch | | | 112.0 |
| all | | | | | 303.1 |

make test took 38 min (2283 s), against an aim of 30 min on this host (signoff/pending, ci_budget). The
machine's eight cores were busy for 262 CPU-minutes of that run (user time), so even a perfect packing of
today's work would take 33 min. On a host where a conversion takes ~7 min with eight side by side, about
three times slower than this one, make test would take ~115 min against an aim of 80. The same work
varies with the host's load: the clean-clone CI of 4da9ed4 (2026-12-25, no deck or bench changed since
c760051) took 3083 s (51 min), its binding conversions 2.3 min on average against 1.6 min in c760051's run;
scaled by that conversion time to ~7 min, both runs give ~155-165 min, beyond the 120-minute landing limit. Of the 303 core-minutes, 191 serve binding rows and 112 stretch rows. The
locked rows' 57 conversions take 90 (44 binding, and 46 for the 30 mismatch samples of the stretch row
mismatch_spread), the trim bench 50 and the agree bench 12.

![One conversion at typical](doc/conv_tt.png)

The conversion at typical (tt, 1.8 V, 27 C, core extracted), from `make plot`: pd falls, VDDA rises, rdy
comes, the ring runs 64 clock periods, the strobe latches the taps and done marks the code.

## Use

    make conv     the main job: one conversion of the whole macro at typical (tt, 1.8 V, 27 C), its code
                  read as a temperature at the typical D(50) (model/code2temp.py)
    make test     the tests, what CI runs (.ci/run): the measurement scripts' and the control's short tests,
                  then `signoff run` on every configuration in signoff/, and the table of bench costs
    make plot     doc/conv_tt.png from a fresh conversion at typical
    make bench B=NAME C=CORNER    one bench at one corner while designing
    make layout   the drawn ring, restorers and latches (build/layout/, never committed)
    make layout-plot   doc/core_layout.png from the built GDS (KLayout's Python module)
    make crossings     each block's bench at the crossings of the ranges, once, outside CI
    make fit      model/fit.txt, the one-point correction's typical fit, from the cal bench at tt
    make datasheet [RUN=build/signoff/mamringtherm] [CROSSINGS=build/signoff/mrt_cal_crossings]
                  doc/datasheet.md and its curves from a signoff run and the cal run at the crossings
    sh flow/run.sh     the control through the kit's stock OpenROAD flow alone (build/flow)
    python3 model/code2temp.py --d50 D50 CODE ...   a host's reading: the temperature of each code for a part
                  whose code at 50 C is D50, through the fixed-point k; fault codes (0, 0x3FFF) and codes
                  or D(50) outside the valid window are refused

`signoff` is the project's sign-off tool and the project needs it (with ngspice 45 and its Icarus bridge,
Icarus Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 and the SKY130
kit under $PDK_ROOT). Its last line is the verdict: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list, signoff/pending.

## Ports (host side)
| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V, the only supply |
| clk | in | 4 MHz reference; defines the window; gated inside while idle |
| rst_n | in | asynchronous reset; forces power-down |
| wake | in | a rising edge of any width requests one conversion; captured asynchronously; a request while busy is kept and served next |
| code[13:0] | out | raw code: phase steps from ring start to strobe; held until the next code; saturates at all ones. 0 and 0x3FFF are fault codes, a valid code lies in 1380-5600, and a host drops any other |
| valid | out | high once a code has landed since reset |
| done | out | one clk period high when a new code lands |
| err | out | high when the last request failed (bias-ready timeout, 24 cycles); code keeps its old value |

## Files
- spice/: the analog blocks, one subcircuit a file (leaves: mrt_header, mrt_bias, mrt_ready, mrt_ring,
  mrt_restore, mrt_latch; levels above: mrt_core, mrt_analog).
- layout/: one Magic script a drawn leaf (mrt_ring, mrt_restore, mrt_latch) and plot.py for the picture.
- rtl/: the conversion control; bench/mrt_ctrl_io.spice: its co-simulation harness for ngspice.
- model/: the real-number model (mrt_model.sv around the control, mrt_analog_model.sv), the model, agree
  and cal benches (bench.py, with bench/blocks.sp for the block runs), the correction's fit (fit.txt, made by
  `make fit`) and code2temp.py, which applies it. doc/mrt_model.md has its equations, doc/mrt_trim.md the
  trim bench.
- flow/: the control's OpenROAD flow script, its configuration and constraints.
- bench/: plain ngspice decks (conv, ramp, pd, tc, supply, bias, phase, rewake, noise, trim, blocks, and
  the leaves' own ring, restore, latch, core) and mrt_analog_held.spice, the analog half as the frequency
  benches run it with the strobe held low (less the isolation cells of the latched taps); steps.py (the step
  count on the ring's own waveform), slopes.py (tc and supply slopes), phase.py (the phase sweep), noise.py (the code's noise), trim.py (the
  trimmed error of each part), runtime.py (each run's time on its core) and costs.py (the table of bench costs), with
  their tests in tests/; the logic bench (logic_tb.sv, logic.sh) and the reset test (reset_tb.sv, reset.sh).
- crossings/: the crossing corners (outside CI) and table.py, which makes the crossings table.
- signoff/: the macro's configuration (mamringtherm.toml), an unchanged copy of the locked limits, the
  drawn leaves' configurations, the reference's and the correction's configurations at the crossings of
  devices against passives, and the pending list.
- tests/: the measurement scripts' tests, the control's Icarus test (tests/ctrl) and the planted faults
  (tests/faults).
- doc/: a note for each block and the model, the layout, the crossings, the failures met, the review table,
  and the datasheet (datasheet.md, made by datasheet.py from a signoff run, with its curves ds_*.png).
