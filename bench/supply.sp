* supply -- supply sensitivity of the raw code at 27 C, before correction (the design review, R5)
*
* The analog half awake (pd = 0), the ring started at 0.2 us; the period of tap 14 over rises 10 to 16
* (from ~1.5 us after the start, once the ring's rail has settled: the period is 3.5% short at the start,
* within 0.1% of its final value from 1.5 us on; rewake, tt) at
* 1.62, 1.8 and 1.98 V (27 C) and at 22 and 32 C (1.8 V), all in this run. The raw code is proportional to
* the ring frequency (code = 2N f Tw), so the code slopes are those of f scaled by the same factor.
* Figures: code_v162, code_v180, code_v198 (27 C), code_t22, code_t32 (1.8 V); bench/slopes.py then prints
* c_per_mv = the larger |dcode/dVDD| of the two supply segments divided by dcode/dT, in C per mV, with
* dcode_dmv (steps per mV) and dcode_dc (steps per C).
.include spice/mrt_core.spice
.include spice/mrt_analog.spice
* the supply starts at the corner's value; the runs below set it to each value of the sweep
Vdd vdd 0 {vdd}
* -- pd, ring_en and strobe as the control drives them: sources with real edges (2 ns) through 200 ohm into
*    kit buffers on VDD (sky130_fd_sc_hd__buf_2 as transistors)
Vpd pd_src 0 pwl(0 0 1 0)
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
* the enable source swings 1.62 V, a full logic level for the kit buffer at every supply of the sweep
Ven en_src 0 pwl(0 0 0.2u 0 0.202u 1.62)
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog

.control
set num_threads=1
save v(vdd) v(xana.xcore.ph14)
* largest step 1 ns: at 2 ns the period carried ~0.5% of numerical noise from run to run, as much as a
* 1.5 C step; at 1 ns the local coefficients run smoothly (tc, tt)
* code = 2N f Tw with N = 15, Tw = 16 us; f from the period of tap 14 over rises 10 to 16
* (from ~1.5 us after the start, once the ring's rail has settled: the period is 3.5% short at the start,
* within 0.1% of its final value from 1.5 us on; rewake, tt)
set names = ( v162 v180 v198 t22 t32 )
set volts = ( 1.62 1.8 1.98 1.8 1.8 )
set temps = ( 27 27 27 22 32 )
foreach i 1 2 3 4 5
  set nm = $names[$i]
  set vv = $volts[$i]
  set tt = $temps[$i]
  option temp=$tt
  alter vdd dc=$vv
  tran 1n 4u
  let vh = v(vdd)[0]/2
  meas tran r2 when v(xana.xcore.ph14)=$&vh rise=10
  meas tran r8 when v(xana.xcore.ph14)=$&vh rise=16
  let c = 30*16e-6*6/(r8 - r2)
  echo "code_$nm = $&c"
  destroy all
end
.endc
.end
