# Review table

One row for each finding of the design review of the plan (R1-R13), and for each case of its second
reading (C1, C2): the bench, test or run that covers it, and its result. "Schematic" means the analog blocks
as hand-written subcircuits with junction areas and estimated wire loads; nothing is drawn yet.

| finding | covered by | result |
|---|---|---|
| R1 coarse/fine seam | conv (code_error_steps against the steps counted on the ring's own waveform, 0/27/100 C, every corner); tests/ctrl (every phase across seams at three counter skews); logic bench sweeping frequency (later part) | R1_RESULT |
| R2 temperature coefficient at 100 C | tc (tc_min_pct_per_c, 0-100 C in 10 C steps, every corner); reference sweep 0-100 C at every corner and at ss 1.62 V / ff 1.98 V | R2_RESULT |
| R3 steps at slow, cold, high supply | conv at 0 C, 1.62 and 1.98 V, every corner (resolution row, judged on the extracted core once drawn) | R3_RESULT |
| R4 counters wrap | tests/ctrl (9-bit counters, sticky carry: saturation at 15356, 16100 and 31000 steps); conv at ff, 100 C, 1.62 V among the crossings (not run yet) | R4_RESULT |
| R5 supply figure's unit | supply (code slopes over 1.62/1.8/1.98 V and 22/32 C in the same run, C per mV); tests/test_slopes.py (known slopes, worse segment in both orders, wrong-sign and garbled input fail) | R5_RESULT |
| R6 ready detector | bias (fast step, slow ramp, forced start, and the stuck case with the start-up branch cut: ready_stuck row); tests/ctrl (rdy never comes: err at the 24th cycle, no done, code unchanged) | R6_RESULT |
| R7 power-down crowbar | pd (power-down entered from a conversion, the kit's isolation cells as transistors, VDDA clamped) | R7_RESULT |
| R8 mismatch | mismatch_spread (30 fixed-seed samples of conv at 27 C, stretch) | R8_RESULT |
| R9 power-down and idle budgets | pd at ff (header L = 0.5 um); the flow's idle power report (later part); the model's block runs through the header (later part) | R9_RESULT |
| R10 short wake pulse | tests/ctrl (1 ns wake pulses at random phase, a request during DECODE); conv and ramp wake with 50 ns pulses | R10_RESULT |
| R11 timeout shorter than its budget | tests/ctrl (rdy just before and after the 24-cycle timeout); conv and ramp at ss | R11_RESULT |
| R12 reference headroom at ss, 1.62 V, 0 C | bias at the ss corner (1.62 V, 0 C): start-up and operating point | R12_RESULT |
| R13 CI run time | CI's own run time; conv's time per run | R13_RESULT |
| C1 stale ready flag lets a kept request start before the bias is up | the control holds the rdy synchroniser cleared while pd = 1 and keeps pd = 1 for 4 cycles before a kept request is served; rewake (a second conversion from a request kept during the first, compared with the first: rewake_repeat and rewake_function rows); tests/ctrl (back-to-back conversions, each waiting for a fresh rdy) | C1_RESULT |
| C2 unequal restorer delays make phase codes vanish | the strobe sweep across one ring period on the extracted core at 0 C, every corner and both supply ends (not built: signoff/pending, phase_sweep); core bench's restorer rise and fall delays (schematic) | C2_RESULT |
