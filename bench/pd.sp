* pd -- power-down current of the analog half, entered from a conversion (the design review, R7)
*
* pd, ring_en and strobe as the control drives them (sources with 2 ns edges through 200 ohm into kit
* buffers on VDD): awake at 0.2 us, ring started at 3.5 us, strobe at 5 us, then at 6 us pd = 1 and ring_en =
* strobe = 0 together, as the control's IDLE does. The isolation cells are the kit's, as transistors. The
* current is the supply current of the analog half (header, its driver, reference, ready, core,
* isolation cells) in that power-down state, after VDDA has collapsed.
* Figures: vdda_pd_mv (VDDA at 9.5 us, from the transient), i_awake_ua (mean current over 4-5 us, ring
* running), i_pd_na and vdda_op_mv (from the operating point of the power-down state, see below).
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
Vdd vdd 0 {vdd}
Vana vdd vdd_ana 0
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 6u 0 6.002u {vdd})
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Ven en_src 0 pwl(0 0 3.5u 0 3.502u {vdd} 6u {vdd} 6.002u 0)
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd_ana 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog
.control
set num_threads=1
save v(vdd) v(xana.vdda) i(vana)
tran 2n 10u
meas tran vdda_pd find v(xana.vdda) at=9.5u
meas tran q_aw integ i(vana) from=4u to=5u
let vdda_pd_mv = vdda_pd*1000
let i_awake_ua = q_aw/1e-6*1e6
echo "vdda_pd_mv = $&vdda_pd_mv"
echo "i_awake_ua = $&i_awake_ua"
* the leakage itself: nA out of a run that carried uA lies within a transient's integration error
* (-3.7 nA read at tt), so it is taken from the operating point of the same state, pd = 1 with ring_en =
* strobe = 0 (every source's value at t = 0). With VDDA clamped there is no stored state to lose: the
* operating point's VDDA is compared with the transient's to show it is the state the run arrived at.
op
let i_pd_na = i(vana)*1e9
let vdda_op_mv = v(xana.vdda)*1000
echo "i_pd_na = $&i_pd_na"
echo "vdda_op_mv = $&vdda_op_mv"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
