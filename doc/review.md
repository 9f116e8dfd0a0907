# Review table

One row for each finding of the design review of the plan (R1-R13), and for each case of its second
reading (C1, C2): the bench, test or run that covers it, and its result. "Schematic" means the analog blocks
as hand-written subcircuits with junction areas and estimated wire loads; nothing is drawn yet.

| finding | covered by | result |
|---|---|---|
| R1 coarse/fine seam | conv (code_error_steps against the steps counted on the ring's own waveform, 0/27/100 C, every corner); tests/ctrl (every phase across seams at three counter skews); logic bench sweeping frequency (later part) | ran: conv at every corner, 0/27/100 C: code within 0-1 step of the waveform's count (make test, schematic); tests/ctrl: 3874 checks, 0 failures. Logic bench: not built |
| R2 temperature coefficient at 100 C | tc (tc_min_pct_per_c, 0-100 C in 10 C steps, every corner); reference sweep 0-100 C at every corner and at ss 1.62 V / ff 1.98 V | ran: tc smallest local coefficient 0.274 %/C (ss) to 0.304 %/C (ff), monotonic at all five corners (make test, schematic). The reference alone gives 0.24-0.29 %/C on the 90-100 C step; the shared-rail ring adds ~0.06-0.09 %/C. Extracted core: not built |
| R3 steps at slow, cold, high supply | conv at 0 C, 1.62 and 1.98 V, every corner (resolution row, judged on the extracted core once drawn) | ran: fewest steps 2495 at ss, 0 C, 1.98 V; 2597 at 1.62 V (make test, schematic); extracted core not built |
| R4 counters wrap | tests/ctrl (9-bit counters, sticky carry: saturation at 15356, 16100 and 31000 steps); conv at ff, 100 C, 1.62 V among the crossings (not run yet) | ran: tests/ctrl saturation cases pass; the ff, 100 C, 1.62 V crossing not run yet (pending with the crossings) |
| R5 supply figure's unit | supply (code slopes over 1.62/1.8/1.98 V and 22/32 C in the same run, C per mV); tests/test_slopes.py (known slopes, worse segment in both orders, wrong-sign and garbled input fail) | ran: c_per_mv 0.023-0.031 C/mV at the five corners (make test, schematic); test_slopes.py passes (11 tests) |
| R6 ready detector | bias (fast step, slow ramp, forced start, and the stuck case with the start-up branch cut: ready_stuck row); tests/ctrl (rdy never comes: err at the 24th cycle, no done, code unchanged) | ran: bias startup_ok = 1 and ready_stuck 7 nV-14 uV at all five corners (make test, schematic); tests/ctrl timeout cases pass |
| R7 power-down crowbar | pd (power-down entered from a conversion, the kit's isolation cells as transistors, VDDA clamped) | ran: pd from a conversion, VDDA 4-10 uV after the clamp, i_pd 0.12-4.66 nA over the five corners, worst ff (make test, schematic) |
| R8 mismatch | mismatch_spread (30 fixed-seed samples of conv at 27 C, stretch) | ran: sigma/mean 2.06% over 30 samples at 27 C, tt (make test, schematic): missed, stretch; nfet units are 20 um^2 against the 50 um^2 of the plan |
| R9 power-down and idle budgets | pd at ff (header L = 0.5 um); the flow's idle power report (later part); the model's block runs through the header (later part) | ran: pd at ff 4.66 nA with the header at L = 0.5 um; flow idle power and the model: not built |
| R10 short wake pulse | tests/ctrl (1 ns wake pulses at random phase, a request during DECODE); conv and ramp wake with 50 ns pulses | ran: tests/ctrl 1 ns pulses and a request during DECODE pass; conv and ramp wake with 50 ns pulses at every corner |
| R11 timeout shorter than its budget | tests/ctrl (rdy just before and after the 24-cycle timeout); conv and ramp at ss | ran: tests/ctrl rdy before and after the timeout pass; conv and ramp at ss land at 19.0 us |
| R12 reference headroom at ss, 1.62 V, 0 C | bias at the ss corner (1.62 V, 0 C): start-up and operating point | ran: bias at ss (1.62 V, 0 C) starts (startup_ok = 1); the lvt p-mirror has Vsd 0.77 V against Vdsat 0.30 V there |
| R13 CI run time | CI's own run time; conv's time per run | open: conv takes ~140 s a run on one thread (the plan says 45 s); .ci/run on a clean clone took 22 min on 8 cores (157 core-minutes) |
| C1 stale ready flag lets a kept request start before the bias is up | the control holds the rdy synchroniser cleared while pd = 1 and keeps pd = 1 for 4 cycles before a kept request is served; rewake (a second conversion from a request kept during the first, compared with the first: rewake_repeat and rewake_function rows); tests/ctrl (back-to-back conversions, each waiting for a fresh rdy) | fixed from the first cut of the control: rewake at tt: second code 3296 against 3297, error 1 step (rewake_repeat, rewake_function met, schematic); tests/ctrl back-to-back case passes |
| C2 unequal restorer delays make phase codes vanish | the strobe sweep across one ring period on the extracted core at 0 C, every corner and both supply ends (not built: signoff/pending, phase_sweep); core bench's restorer rise and fall delays (schematic) | not built yet (the sweep needs the drawn core): listed as phase_sweep in signoff/pending. On the schematic the restorers' rise and fall delays differ by 0.5-1.6 ns against td 4.5-5.3 ns (core bench, every corner and the two supply crossings) |
