* tc -- the ring's frequency against temperature, reference and core together, 0 to 100 C in 10 C steps
*
* The analog half (header, reference, ready, core; bench/mrt_analog_held.spice, the strobe held low) awake
* from the start (pd = 0), the ring started at 20 ns from its held state; the period of tap 14 is taken over
* five rises from 1.32 us, at half the ring's rail (the period is 3.5% short at the start and within 0.1% of
* its final value from 1.5 us on, rewake, tt; starting the five rises at 1.32 us instead moved f by under
* 0.02%, below) of each run (the ring's own waveform).
* Figures: f_0 ... f_100 (Hz); bench/slopes.py then prints tc_min_pct_per_c, the smallest local
* coefficient 100 d ln f/dT over the ten 10 C steps (a positive minimum also shows f monotonic),
* tc_max_pct_per_c, f0_mhz and f100_mhz.
.include spice/mrt_core.spice
.include bench/mrt_analog_held.spice
Vdd vdd 0 {vdd}
* -- pd, ring_en and strobe as the control drives them: sources with real edges (2 ns) through 200 ohm into
*    kit buffers on VDD (sky130_fd_sc_hd__buf_2 as transistors)
Vpd pd_src 0 pwl(0 0 1 0)
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy ta tb mrt_analog_held

.control
set num_threads=1
save v(vdd) v(xana.xcore.ph14) v(xana.xcore.xring.vp)
* largest step 1 ns: at 2 ns the period carried ~0.5% of numerical noise from run to run, as much as a
* 1.5 C step; at 1 ns the local coefficients run smoothly (tc, tt)
* KLU: the same figures as the default solver, the matrix work a third shorter
option klu
* The first run, at 0 C where the ring is slowest, ends after the sixth rise at the slowest ring of the
* crossings (~280 ns a period; against a 4 us run, f within 0.03% and tc_min 0.3167 against 0.3170 %/C, tt,
* 2026-12-24). The ring speeds up with temperature, so each later run ends 6.3 of the previous run's periods
* after 1.32 us; a ring that slowed by 5% over a 10 C step would leave its sixth rise out and fail the row.
* Against the deck of commit 8e1cebe (the whole analog half, the ring started at 0.2 us, every run to 3.3 us):
* f within 0.02% and tc_min 0.31671 against 0.31667 %/C, 145 s against 284 s of run time (tt, run side by
* side, working tree of 2026-12-25).
set tstop = 3.12e-6
foreach t 0 10 20 30 40 50 60 70 80 90 100
  option temp=$t
  tran 1n $tstop
  * the taps swing to the ring's rail, not to VDDA: time them at half the rail
  meas tran vr avg v(xana.xcore.xring.vp) from=1.32u to=$tstop
  let vth = vr/2
  meas tran r2 when v(xana.xcore.ph14)=$&vth rise=1 td=1.32u
  meas tran r8 when v(xana.xcore.ph14)=$&vth rise=6 td=1.32u
  let f = 5/(r8 - r2)
  echo "f_$t = $&f"
  let tnext = 1.32e-6 + 6.3/f
  set tstop = $&tnext
  destroy all
end
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
