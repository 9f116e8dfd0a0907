* restore -- restorer bank between the ring and the latch bank, taps driven by the ring from the reference
.include spice/mrt_bias.spice
.include spice/mrt_ring.spice
.include spice/mrt_latch.spice
.include spice/mrt_core.spice

.param ten=0.2u tstop=2u
.csparam vddv={vdd}
.csparam tstop={tstop}

* SUPPLIES
vvdd  vdd_n     0 {vdd}
vring vdda_ring 0 {vdd}
vrest vdda_rest 0 {vdd}
vlat  vdda_lat  0 {vdd}

* REFERENCE
xbias vdda_lat 0 pb nb mrt_bias

* EN DRIVER
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_s en_a 200
xben en_a 0 0 vdd_n vdd_n en sky130_fd_sc_hd__buf_2

* CORE, STROBE HELD LOW
xring vdda_ring 0 pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 mrt_ring
xrest vdda_rest 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 mrt_restore
xlat vdda_lat 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 mrt_latch
xglue vdda_lat 0 en strobe ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 ta tb mrt_core_glue
rstb strobe 0 1k

.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12)
+ v(ph13) v(ph14) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12)
+ v(r13) v(r14)
tran 0.1n $&tstop 0 0.2n
let th = vddv/2
let tend = tstop - 20n
let tbegin = tend - 400n

* tap high level
let v_ring_v = -1
meas tran v_ring_v max v(ph0) from=$&tbegin to=$&tend
if v_ring_v < 0.2
  echo "error: no tap level"
  quit 1
end
let thr = v_ring_v/2

* restorer delay, last rising and falling edge of every tap
* The delay runs from the tap at half its swing to the restored tap at mid-supply. The restored edge is
* searched from 10 ns before the tap's edge, so that a restorer that trips early is still caught.
let dmax = -1
let dmin = 1
let sum_rise = 0
let sum_fall = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach edge rise fall
    let tp = -1
    let tr = -1
    meas tran tp when v(ph$k)=$&thr $edge=last to=$&tend
    let tp0 = tp - 10n
    meas tran tr when v(r$k)=$&th $edge=1 from=$&tp0
    if (tp < tbegin) or (tr < tp0)
      echo "error: tap $k $edge edge not found"
      quit 1
    end
    let dk = tr - tp
    let sum_$edge = sum_$edge + dk
    if dk > dmax
      let dmax = dk
    end
    if dk < dmin
      let dmin = dk
    end
  end
end
let skew_ns = (dmax - dmin)*1e9
let restorer_rise_ns = sum_rise/15*1e9
let restorer_fall_ns = sum_fall/15*1e9

echo "skew_ns = $&skew_ns"
echo "restorer_rise_ns = $&restorer_rise_ns"
echo "restorer_fall_ns = $&restorer_fall_ns"
echo "v_ring_v = $&v_ring_v"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
