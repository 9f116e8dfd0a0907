* rewake -- a request kept while busy: two conversions, the second served from a wake during the first
*
* The first wake (0.61 us) starts a conversion; a second wake pulse at 12 us, while the first is counting,
* is kept and served after the first code lands. The second conversion must power up afresh and wait for a
* fresh bias-ready (no stale ready flag from the first), so both codes agree. Each code is compared with the
* steps counted on the ring's own waveform in its own window (bench/steps.py).
* Figures: code, code2, code_diff_pct = 100 |code2 - code| / code, t_wake_us and t_wake2_us (each wake
* pin's edge to its done), t_pd_done2_us (second pd release to second done), and from steps.py: steps, steps2, code_error_steps, code_error_steps2.
*
* -- levels above the listed leaves, and the control's co-simulation harness
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
.include bench/mrt_ctrl_io.spice

* -- supply: the macro's only supply; a 0 V source in series measures the analog half's current
Vdd vdd 0 {vdd}
Vana vdd vdd_ana 0
* -- host signals with real edges (2 ns) through a 200 ohm source impedance into the kit input buffers
*    inside the harness: 4 MHz clock, reset released at 0.3 us, 50 ns wake pulses at 0.61 and 12 us
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk_in 200
Vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vdd})
Rrst rst_src rst_n_in 200
Vwake wake_src 0 pwl(0 0 0.61u 0 0.612u {vdd} 0.66u {vdd} 0.662u 0 12u 0 12.002u {vdd} 12.05u {vdd} 12.052u 0)
Rwake wake_src wake_in 200

* -- the macro
Xctrl vdd 0 clk_in rst_n_in wake_in rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb pd ring_en strobe done valid err code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 mrt_ctrl_io
Xana vdd_ana 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog

.control
set num_threads=1
save v(vdd) v(wake_in) v(pd) v(done) v(valid) v(err) v(xana.vdda) v(ring_en) v(strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(xana.xcore.ph0) v(xana.xcore.ph1) v(xana.xcore.ph2) v(xana.xcore.ph3) v(xana.xcore.ph4) v(xana.xcore.ph5) v(xana.xcore.ph6) v(xana.xcore.ph7) v(xana.xcore.ph8) v(xana.xcore.ph9) v(xana.xcore.ph10) v(xana.xcore.ph11) v(xana.xcore.ph12) v(xana.xcore.ph13) v(xana.xcore.ph14) v(xana.xcore.xring.vp)
* timestep control: XSPICE devices make ngspice cut trtol to 1 (seven times tighter); 7 is its usual value.
* reltol 3e-3 moves the code by under 0.2% against 1e-3 (runs at tt) and halves the run time; the code is
* judged against the ring's own waveform in the same run.
option xtrtol=7 reltol=3e-3
* KLU: the same figures as the default solver, the matrix work a third shorter
option klu
tran 2n 47u
let vh = v(vdd)[0]/2
let len = length(time)
* - first code: read 50 ns after the first done; second code: at the end
meas tran t_wk when v(wake_in)=$&vh rise=1
meas tran t_wk2 when v(wake_in)=$&vh rise=2
meas tran t_pd when v(pd)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1
meas tran t_pd2 when v(pd)=$&vh fall=2
meas tran t_done2 when v(done)=$&vh rise=2
let tq = t_done + 50e-9
let code = 0
let w = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran b$k find v(code$k) at=$&tq
  let code = code + (b$k gt vh)*w
  let w = w*2
end
let cdb = (v(code0)[len-1] gt vh)*1 + (v(code1)[len-1] gt vh)*2 + (v(code2)[len-1] gt vh)*4 + (v(code3)[len-1] gt vh)*8 + (v(code4)[len-1] gt vh)*16 + (v(code5)[len-1] gt vh)*32 + (v(code6)[len-1] gt vh)*64 + (v(code7)[len-1] gt vh)*128 + (v(code8)[len-1] gt vh)*256 + (v(code9)[len-1] gt vh)*512 + (v(code10)[len-1] gt vh)*1024 + (v(code11)[len-1] gt vh)*2048 + (v(code12)[len-1] gt vh)*4096 + (v(code13)[len-1] gt vh)*8192
let code_diff_pct = 100*abs(cdb - code)/code
* wake-up times from the wake pin's edges; the second request is kept and served after the first code
let t_wake_us = (t_done - t_wk)*1e6
let t_wake2_us = (t_done2 - t_wk2)*1e6
let t_pd_done2_us = (t_done2 - t_pd2)*1e6
echo "code = $&code"
echo "code2 = $&cdb"
echo "code_diff_pct = $&code_diff_pct"
echo "t_wake_us = $&t_wake_us"
echo "t_wake2_us = $&t_wake2_us"
echo "t_pd_done2_us = $&t_pd_done2_us"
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
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
