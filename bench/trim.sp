* trim -- one part's analog half on transistors, trimmed at 50 C and 1.8 V and read at 0-100 C, 1.62/1.8/1.98 V
.include spice/mrt_core.spice
.include bench/mrt_analog_held.spice

* SUPPLY AND STIMULI
Vdd vdd 0 {vdd}
* pd, ring_en and strobe through 200 ohm into kit buffers on VDD, as in tc; ring_en is a unit step scaled to
* the supply, so that it follows alter
Vpd pd_src 0 0
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Venu enu 0 pwl(0 0 20n 0 22n 1)
Ben en_src 0 v = v(vdd)*v(enu)
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* THE ANALOG HALF
Xana vdd 0 pd ring_en strobe rdy ta tb mrt_analog_held

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(ring_en) v(xana.vdda) v(xana.xcore.xring.vp) v(xana.xcore.ph0) v(xana.xcore.ph1) v(xana.xcore.ph2) v(xana.xcore.ph3) v(xana.xcore.ph4) v(xana.xcore.ph5) v(xana.xcore.ph6) v(xana.xcore.ph7) v(xana.xcore.ph8) v(xana.xcore.ph9) v(xana.xcore.ph10) v(xana.xcore.ph11) v(xana.xcore.ph12) v(xana.xcore.ph13) v(xana.xcore.ph14)

* CONVERSIONS
* Each transient starts from the operating point, with the reference settled and the ring held, and runs
* 2.5 us past ring_en. bench/trim.py fits the crossings after the first 1.5 us and extrapolates them to the
* 16 us window. The largest step stays at 1 ns: at 2 ns the readings of the part without mismatch moved by
* up to 1 C, more than the mismatch being measured. The first conversion, 50 C at 1.8 V, is the trim.
foreach t 50 0 25 75 100
  option temp=$t
  foreach v 1.8 1.62 1.98
    alter vdd dc = $v
    tran 1n 2.52u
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
    wrdata waves_t{$t}_v{$v}.txt en vdda vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
    destroy all
  end
end
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
