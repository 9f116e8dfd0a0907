* supply -- supply sensitivity of the raw code at 27 C, before correction
*
* The analog half awake (pd = 0; bench/mrt_analog_held.spice, the strobe held low); in each run the ring
* starts at 20 ns from its held state, as in a conversion whose 16 us window opens there. Runs at 1.62, 1.8
* and 1.98 V (27 C) and at 22 and 32 C (1.8 V). Each run writes its waveform (waves_NAME.txt) up to 2.56 us.
* bench/slopes.py counts the ring's steps on its own taps for the first 2.5 us after the start, which hold
* the rail's settling, fits the step times from 1.5 us on (the trim bench's window), and carries the count
* to the window's end at the settled period. It prints code_v162, code_v180, code_v198, code_t22, code_t32,
* dcode_dmv, dcode_dc, c_per_mv (the larger supply slope over the temperature slope) and run_s.
*
* Checked against whole windows (tt, 27 C, extracted core, signoff sim signoff/mamringtherm.toml supply
* --corner tt --samples 0): the deck of commit 66b80f0 counted 2567, 2544, 2520, 2493 and 2595 steps in the
* whole 16 us windows (c_per_mv = 0.01307, 830 s of CPU); the deck of commit 8e1cebe (counted to 4.5 us,
* fitted from 2.5 us, run to 5.1 us) gave 2567.3, 2544.6, 2521.1, 2493.3 and 2594.9 (c_per_mv = 0.01289,
* 237 s); this deck gives 2569.3, 2546.6, 2522.6, 2494.9 and 2596.8 (c_per_mv = 0.01306, 101 s; both run side
* by side, working tree of 2026-12-25). Its codes lie 1.8-2.6 steps (under 0.1%) above the whole windows',
* alike in every run, from the ~0.1% of settling left in the period at 1.5 us, so c_per_mv keeps within
* 0.1%. The bench holds the codes within 3 steps of a whole-window count and c_per_mv within 2%.
* The default solver stays: KLU moved the codes by up to 0.23 steps for ~12% less time. The strobe is not
* simulated; its buffer drives the same net as in a conversion, held low.
.include spice/mrt_core.spice
.include bench/mrt_analog_held.spice
* the supply starts at the corner's value; the runs below set it to each value of the sweep
Vdd vdd 0 {vdd}
* -- pd, ring_en and strobe as the control drives them: sources with real edges (2 ns) through 200 ohm into
*    kit buffers on VDD (sky130_fd_sc_hd__buf_2 as transistors)
Vpd pd_src 0 pwl(0 0 1 0)
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
* the enable source swings 1.62 V, a full logic level for the kit buffers at every supply of the sweep
Ven en_src 0 pwl(0 0 20n 0 22n 1.62)
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy ta tb mrt_analog_held

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ring_en) v(xana.vdda) v(xana.xcore.xring.vp) v(xana.xcore.ph0) v(xana.xcore.ph1) v(xana.xcore.ph2) v(xana.xcore.ph3) v(xana.xcore.ph4) v(xana.xcore.ph5) v(xana.xcore.ph6) v(xana.xcore.ph7) v(xana.xcore.ph8) v(xana.xcore.ph9) v(xana.xcore.ph10) v(xana.xcore.ph11) v(xana.xcore.ph12) v(xana.xcore.ph13) v(xana.xcore.ph14)
set files = ( waves_v162.txt waves_v180.txt waves_v198.txt waves_t22.txt waves_t32.txt )
set volts = ( 1.62 1.8 1.98 1.8 1.8 )
set temps = ( 27 27 27 22 32 )
foreach i 1 2 3 4 5
  set wf = $files[$i]
  set vv = $volts[$i]
  set tt = $temps[$i]
  option temp=$tt
  alter vdd dc=$vv
  * largest step 1 ns and the default reltol: at 2 ns and 3e-3 the codes moved by ~1% and the supply
  * slope by ~25% (tt)
  tran 1n 2.56u
  let en = v(ring_en)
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
  wrdata $wf en vdda vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
  destroy all
end
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
