* mrt_ring bench: ring fed by the reference, taps loaded by the restorers and latches
.include spice/mrt_bias.spice
.include spice/mrt_restore.spice
.include spice/mrt_latch.spice

.param ten=0.2u t1=2u t2=4u tstop=4u
.csparam vddv={vdd}
.csparam ten={ten}
.csparam t1={t1}
.csparam t2={t2}

* SUPPLIES
vvdd  vdd_n     0 {vdd}
vring vdda_ring 0 {vdd}
vrest vdda_rest 0 {vdd}

* REFERENCE
xbias vdda_rest 0 pb nb mrt_bias

* EN DRIVER
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_s en_a 200
xben en_a 0 0 vdd_n vdd_n en sky130_fd_sc_hd__buf_2

* RING AND ITS LOADS
xring vdda_ring 0 pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 mrt_ring
xrest vdda_rest 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 mrt_restore
xlat vdda_rest 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 mrt_latch

.control
set num_threads=1
save v(en) v(ph0) v(r0) i(vring)
tran 1n $&t2 0 1n
let th = vddv/2

* f over t1..t2 from the rising edges of the restored tap 0
let ta = -1
let tb = -1
meas tran ta when v(r0)=$&th rise=1 from=$&t1
meas tran tb when v(r0)=$&th rise=last to=$&t2
if (ta < t1) or (tb < ta + 0.5u)
  echo "error: the ring did not run"
  quit 1
end
let n = length(time)
let tt = time[1,n-1]
let b = v(r0) gt th
let d = abs(b[1,n-1] - b[0,n-2])
let w = (tt gt (ta + 1n)) and (tt lt (tb - 1n))
let periods = (mean(d*w)*length(d) + 1)/2
let f_mhz = periods/(tb - ta)*1e-6
let steps = 2*15*f_mhz*1e6*16e-6

let v_ring_v = -1
let i_ring = 1
meas tran v_ring_v max v(ph0) from=$&t1 to=$&t2
meas tran i_ring avg i(vring) from=$&t1 to=$&t2
if (v_ring_v < 0.2) or (i_ring > 0)
  echo "error: rail or ring current not measured"
  quit 1
end
let i_ring_ua = -i_ring*1e6

echo "steps = $&steps"
echo "f_mhz = $&f_mhz"
echo "v_ring_v = $&v_ring_v"
echo "i_ring_ua = $&i_ring_ua"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
