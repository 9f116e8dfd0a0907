* phase -- the strobe swept across the ring's period: every phase code appears, in order
*
* The analog half awake (pd = 0), the ring started at 0.2 us. One transient: it halts at 3.2 us, where the
* ring's period T_ring is measured on the settled ring, and the strobe then repeats every
* (1/4 + 1.3/640) T_ring from 3.25 us, 160 captures. Successive captures fall in four lanes a quarter period
* apart, and each lane moves on by 1.3/160 of a period a lap, so the lanes cover their quarters with 30%
* overlap and neighbours in phase lie 0.24 of a code's mean width apart. The overlap keeps the cover whole
* for an error in T_ring of up to 0.19%; a golden-fraction step with as few captures leaves gaps of 0.35-0.55
* code widths at an error of 0.05%, and the even codes are only 0.25-0.45 code widths wide (tt, 0 C, 1.98 V).
* widest_step_ratio is resolved to that spacing, about +-0.25, and phase.py prints the run's own
* widest_gap_ratio. bench/phase.py reads the latched taps after the isolation cells, decodes them with the
* product's tab decoder (rtl/mrt_tapdec.sv in Icarus; d_cosim serves one analysis only) and prints captures,
* missing_codes, order_errors, widest_step_ratio, widest_gap_ratio and run_s. The run goes on one ring period
* past the sweep, so that the last capture has a ring edge after it, and phase.py fails on fewer than 160.
* A ring period under 158.7 ns would bring the strobe period under 40 ns, too short a cycle for the latch
* bank, so the strobe then repeats every (5/4 + 1.3/640) T_ring, the same lanes a lap later. That sweep ends
* by 35.3 us, within the transient's final time of 36 us.
*
* Checked once against the sweep of commit 66b80f0 (245 captures at a golden-fraction step, two runs) at tt,
* 0 C, 1.98 V (signoff sim signoff/mamringtherm.toml phase --corner tt --samples 0 --at temp=0 --at vdd=1.98,
* extracted core, working tree of 2026-12-24): missing_codes 0 and 0, order_errors 0 and 0,
* widest_step_ratio 1.71 and 1.74, widest capture gap 0.22 and 0.25, 304 s and 116 s of run time. Without KLU
* this deck gave 0, 0, 1.80 and 0.26 in 179 s: the rows' figures stay, and the ring's phase drifts by
* round-off within the sweep's resolution.
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
Vdd vdd 0 {vdd}
* -- pd, ring_en and strobe through 200 ohm into kit buffers on VDD, 1 ns edges
Vpd pd_src 0 0
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Ven en_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
* the strobe's period is set from the ring's at 3.2 us, before its first edge
Vstb stb_src 0 pulse(0 {vdd} 3.25u 1n 1n 29n 60n)
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(strobe) v(xana.xcore.ph14) v(xana.xcore.xring.vp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
option klu

* ---- ring period over the rises from 2 us to the halt; the taps are timed at half the rail
* At the halt ngspice repeats the operating point's last gmin-stepping message ("Too many iterations without
* convergence"); the transient is not failing, and resume carries it on.
stop when time > 3.2u
* the final time covers the longer sweep at a period just under 158.7 ns; the stop at tstop ends every run
tran 1n 36u
meas tran vr avg v(xana.xcore.xring.vp) from=2u to=3.2u
let vth = vr/2
meas tran ta when v(xana.xcore.ph14)=$&vth rise=1 td=2u
meas tran tb when v(xana.xcore.ph14)=$&vth rise=2 td=2u
meas tran tl when v(xana.xcore.ph14)=$&vth rise=last td=2u
let periods = floor((tl - ta)/(tb - ta) + 0.5)
let tring = (tl - ta)/periods
let t_ring_ns = tring*1e9
echo "t_ring_ns = $&t_ring_ns"

* ---- strobe sweep, 160 captures from 3.25 us
* a strobe period under 40 ns would leave the latch bank too short a cycle: one more period then
let ts = (0.25 + 1.3/640)*tring
if ts < 40e-9
  let ts = (1.25 + 1.3/640)*tring
end
let vhigh = v(vdd)[length(v(vdd)) - 1]
let thigh = ts/2 - 1n
let tstop = 3.25e-6 + 160.5*ts + tring
alter @vstb[pulse] = [ 0 $&vhigh 3.25u 1n 1n $&thigh $&ts ]
delete all
stop when time > $&tstop
resume
let strobe = v(strobe)
let vring = v(xana.xcore.xring.vp)
let ph14 = v(xana.xcore.ph14)
let vdd = v(vdd)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
wrdata phase.txt vdd strobe vring ph14 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
