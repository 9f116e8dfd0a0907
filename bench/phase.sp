* phase -- the strobe swept across the ring's period: every phase code appears, in order
*
* The analog half awake (pd = 0), the ring started at 0.2 us. A first run measures the ring's period T_ring;
* the strobe then repeats every 0.382 T_ring from 3 us (245 captures), so successive captures step through
* the ring's period by the golden fraction and cover it evenly in steps of ~0.1 td. bench/phase.py reads the
* latched taps after the isolation cells, decodes them with the product's tab decoder (rtl/mrt_tapdec.sv in
* Icarus; d_cosim serves one analysis only, and this deck needs two) and prints captures, missing_codes,
* order_errors and widest_step_ratio.
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
.param tstb=60n
Vdd vdd 0 {vdd}
* -- pd, ring_en and strobe through 200 ohm into kit buffers on VDD, 1 ns edges
Vpd pd_src 0 0
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Ven en_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 pulse(0 {vdd} 3u 1n 1n {tstb/2-1n} {tstb})
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(strobe) v(xana.xcore.ph14) v(xana.xcore.xring.vp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
* ring period, once the rail has settled; the taps are timed at half the rail
tran 1n 3u
meas tran vr avg v(xana.xcore.xring.vp) from=1.5u to=3u
let vth = vr/2
meas tran t1 when v(xana.xcore.ph14)=$&vth rise=1 td=1.5u
meas tran t6 when v(xana.xcore.ph14)=$&vth rise=6 td=1.5u
let tring = (t6 - t1)/5
let ts = 0.381966*tring
* a strobe period under 40 ns would leave the latch bank too short a cycle: step by 1.382 periods then
if ts < 40e-9
  let ts = 1.381966*tring
end
let tstop = 3e-6 + 245*ts
let t_ring_ns = tring*1e9
echo "t_ring_ns = $&t_ring_ns"
alterparam tstb = $&ts
reset
tran 1n $&tstop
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
.endc
.end
