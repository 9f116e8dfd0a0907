* ramp -- wake-up after the supply has ramped up from 0 V
*
* The supply rises from 0 V to its corner value in 2 us (from 0.1 us); the host holds rst_n low until 2.5 us
* and starts its clock at 2.2 us, then wakes the macro with a 50 ns pulse at 2.81 us.
* Figures: t_wake_us (the wake pin's edge to done rising), t_pd_done_us (pd falling to done rising), code,
* valid, err.
*
* -- levels above the listed leaves, and the control's co-simulation harness
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
.include bench/mrt_ctrl_io.spice

* -- supply: the macro's only supply; a 0 V source in series measures the analog half's current
Vdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
Vana vdd vdd_ana 0
* -- host signals with real edges (2 ns) through a 200 ohm source impedance into the kit input buffers
*    inside the harness
Vclk clk_src 0 pulse(0 {vdd} 2.2u 2n 2n 123n 250n)
Rclk clk_src clk_in 200
Vrst rst_src 0 pwl(0 0 2.5u 0 2.502u {vdd})
Rrst rst_src rst_n_in 200
Vwake wake_src 0 pwl(0 0 2.81u 0 2.812u {vdd} 2.86u {vdd} 2.862u 0)
Rwake wake_src wake_in 200

* -- the macro
Xctrl vdd 0 clk_in rst_n_in wake_in rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb pd ring_en strobe done valid err code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 mrt_ctrl_io
Xana vdd_ana 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog
* -- the host's view of done, 46-68 ns late (100 kohm, 1 pF): the run stops there, once the code has settled
Rdone_host done done_host 100k
Cdone_host done_host 0 1p

.control
set num_threads=1
save v(vdd) v(wake_in) v(pd) v(done) v(done_host) v(valid) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13)
* timestep control: XSPICE devices make ngspice cut trtol to 1 (seven times tighter); 7 is its usual value.
* reltol 3e-3 moves the code by under 0.2% against 1e-3 (runs at tt) and halves the run time; the code is
* judged against the ring's own waveform in the same run.
option xtrtol=7 reltol=3e-3
* KLU: the same figures as the default solver, the matrix work a third shorter
option klu
* the run ends once the host has seen done (0.8 V, under half the lowest supply); without a done it runs
* to 25.5 us and the done measure fails
* largest step 4 ns, twice conv's: the row on this bench, t_wake, is set by clk edges and by the reference's
* start-up, which the truncation control times at any largest step; the code, printed and bound by no row,
* reads ~1% low against 1 ns at 4 ns (conv at tt, 0-100 C). Against the deck of commit 8e1cebe at 2 ns (ss,
* run side by side, working tree of 2026-12-25): t_wake 19.641 us in both, code 1957 against 1969, 81 s
* against 145 s of run time.
stop when v(done_host) > 0.8
tran 4n 25.5u
let len = length(time)
let vh = v(vdd)[len-1]/2
* - the code lands on done and is held: read it at the end
let code = (v(code0)[len-1] gt vh)*1 + (v(code1)[len-1] gt vh)*2 + (v(code2)[len-1] gt vh)*4 + (v(code3)[len-1] gt vh)*8 + (v(code4)[len-1] gt vh)*16 + (v(code5)[len-1] gt vh)*32 + (v(code6)[len-1] gt vh)*64 + (v(code7)[len-1] gt vh)*128 + (v(code8)[len-1] gt vh)*256 + (v(code9)[len-1] gt vh)*512 + (v(code10)[len-1] gt vh)*1024 + (v(code11)[len-1] gt vh)*2048 + (v(code12)[len-1] gt vh)*4096 + (v(code13)[len-1] gt vh)*8192
* - wake-up time: the wake pin's edge (before the input buffer) to done rising; pd falling to done apart
meas tran t_wk when v(wake_in)=$&vh rise=1
meas tran t_pd when v(pd)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1
let t_wake_us = (t_done - t_wk)*1e6
let t_pd_done_us = (t_done - t_pd)*1e6
let valid_end = v(valid)[len-1] gt vh
let err_end = v(err)[len-1] gt vh
echo "code = $&code"
echo "t_wake_us = $&t_wake_us"
echo "t_pd_done_us = $&t_pd_done_us"
echo "valid = $&valid_end"
echo "err = $&err_end"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
