* conv -- one conversion of the whole macro on transistors, woken from power-down
*
* The macro (analog half as transistors, conversion control in Icarus through d_cosim) is woken once from
* reset; the code it lands is compared with the phase steps counted on the ring's own waveform between the
* ring's start (en at the ring) and the latches' capture (strobe at the latches), by bench/steps.py.
* Figures: code, t_wake_us (the wake pin's edge to done rising), t_pd_done_us (pd falling at the header to
* done rising), i_active_ua (mean current of the analog half from pd falling to done rising), and from steps.py: steps, code_error_steps.
*
* -- levels above the listed leaves, and the control's co-simulation harness
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
.include bench/mrt_ctrl_io.spice

* -- supply: the macro's only supply; a 0 V source in series measures the analog half's current
Vdd vdd 0 {vdd}
Vana vdd vdd_ana 0
* -- host signals with real edges (2 ns) through a 200 ohm source impedance into the kit input buffers
*    inside the harness: 4 MHz clock, reset released at 0.3 us, a 50 ns wake pulse at 0.61 us
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk_in 200
Vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vdd})
Rrst rst_src rst_n_in 200
Vwake wake_src 0 pwl(0 0 0.61u 0 0.612u {vdd} 0.66u {vdd} 0.662u 0)
Rwake wake_src wake_in 200

* -- the macro
Xctrl vdd 0 clk_in rst_n_in wake_in rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb pd ring_en strobe done valid err code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 mrt_ctrl_io
Xana vdd_ana 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog
* -- the host's view of done, 46-68 ns late (100 kohm, 1 pF): the run stops there, once the code has settled
Rdone_host done done_host 100k
Cdone_host done_host 0 1p

.control
set num_threads=1
save v(vdd) v(wake_in) v(rdy) v(pd) v(done) v(done_host) v(valid) v(err) v(xana.vdda) v(ring_en) v(strobe) i(vana) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(xana.xcore.ph0) v(xana.xcore.ph1) v(xana.xcore.ph2) v(xana.xcore.ph3) v(xana.xcore.ph4) v(xana.xcore.ph5) v(xana.xcore.ph6) v(xana.xcore.ph7) v(xana.xcore.ph8) v(xana.xcore.ph9) v(xana.xcore.ph10) v(xana.xcore.ph11) v(xana.xcore.ph12) v(xana.xcore.ph13) v(xana.xcore.ph14) v(xana.xcore.xring.vp)
* timestep control: XSPICE devices make ngspice cut trtol to 1 (seven times tighter); 7 is its usual value.
* reltol 3e-3 moves the code by under 0.2% against 1e-3 (runs at tt) and halves the run time; the code is
* judged against the ring's own waveform in the same run.
option xtrtol=7 reltol=3e-3
* KLU: the same figures as the default solver, the matrix work a third shorter
option klu
* the run ends once the host has seen done (0.8 V, under half the lowest supply); without a done it runs
* to 23.5 us and the done measure fails
* largest step 3 ns: the run time is the step limit (the transient sits at it while the ring runs). Against
* 1 ns with the same tolerances (tt, outside CI, working tree of 2026-12-25) the code reads 0.57%, 0.51% and
* 0.37% low at 0, 27 and 100 C (2262, 2531, 3270 against 2275, 2544, 3282) with ~20% fewer Newton
* iterations than at 2 ns, whose codes read 0.44% high, 0.04% and 0.09% low. The deck holds its code within
* 0.6% of a 1 ns run, and its span D(100)/D(0) within 0.3% (2 ns: 0.5%). The rows on this bench compare the
* code with the ring's own waveform in the same run, hold a bound with percents of margin, or compare
* samples at one temperature; the model and agree benches run this deck at their own finer steps.
stop when v(done_host) > 0.8
tran 3n 23.5u
let vh = v(vdd)[0]/2
let len = length(time)
* - the code lands on done and is held: read it at the end
let code = (v(code0)[len-1] gt vh)*1 + (v(code1)[len-1] gt vh)*2 + (v(code2)[len-1] gt vh)*4 + (v(code3)[len-1] gt vh)*8 + (v(code4)[len-1] gt vh)*16 + (v(code5)[len-1] gt vh)*32 + (v(code6)[len-1] gt vh)*64 + (v(code7)[len-1] gt vh)*128 + (v(code8)[len-1] gt vh)*256 + (v(code9)[len-1] gt vh)*512 + (v(code10)[len-1] gt vh)*1024 + (v(code11)[len-1] gt vh)*2048 + (v(code12)[len-1] gt vh)*4096 + (v(code13)[len-1] gt vh)*8192
* - wake-up time: the wake pin's edge (before the input buffer) to done rising; pd falling to done apart
meas tran t_wk when v(wake_in)=$&vh rise=1
meas tran t_pd when v(pd)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1
let t_wake_us = (t_done - t_wk)*1e6
let t_pd_done_us = (t_done - t_pd)*1e6
meas tran q_ana integ i(vana) from=t_pd to=t_done
let i_active_ua = q_ana/(t_done - t_pd)*1e6
let valid_end = v(valid)[len-1] gt vh
let err_end = v(err)[len-1] gt vh
echo "code = $&code"
echo "t_wake_us = $&t_wake_us"
echo "t_pd_done_us = $&t_pd_done_us"
echo "i_active_ua = $&i_active_ua"
echo "valid = $&valid_end"
echo "err = $&err_end"
* - the ring's own waveform, for the step count (bench/steps.py)
let en = v(ring_en)
let strobe = v(strobe)
let vdda = v(xana.vdda)
let vring = v(xana.xcore.xring.vp)
let ph0 = v(xana.xcore.ph0)
let ph1 = v(xana.xcore.ph1)
let ph2 = v(xana.xcore.ph2)
let ph3 = v(xana.xcore.ph3)
let ph4 = v(xana.xcore.ph4)
let ph5 = v(xana.xcore.ph5)
let ph6 = v(xana.xcore.ph6)
let ph7 = v(xana.xcore.ph7)
let ph8 = v(xana.xcore.ph8)
let ph9 = v(xana.xcore.ph9)
let ph10 = v(xana.xcore.ph10)
let ph11 = v(xana.xcore.ph11)
let ph12 = v(xana.xcore.ph12)
let ph13 = v(xana.xcore.ph13)
let ph14 = v(xana.xcore.ph14)
set wr_singlescale
set wr_vecnames
wrdata waves.txt en strobe vdda vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
* - the sequence, for the datasheet's plot (make plot)
let pd = v(pd)
let rdy = v(rdy)
let done = v(done)
let i_ana = i(vana)
wrdata seq.txt pd vdda rdy en strobe done i_ana
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
