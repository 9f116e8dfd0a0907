* noise -- current noise of the ring's feed, for the code's noise over the count window
.include spice/mrt_core.spice
.include bench/mrt_analog_held.spice
.options sparse
* ac 1: the input source that .noise needs; only the output noise is used
Vdd vdd 0 dc {vdd} ac 1

* ---- pd, ring_en and strobe through kit buffers, as in tc
Vpd pd_src 0 pwl(0 0 1 0)
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Ven en_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
* the analog half with the strobe held low (bench/mrt_analog_held.spice)
Xana vdd 0 pd ring_en strobe rdy ta tb mrt_analog_held

* ---- replica of the ring's feed
* .noise linearises at a DC point, where the ring is held and its own feed sits in triode at VDDA. A second
* unit copy of pb (the feed's device and size) drives a source at the running ring's rail voltage instead.
* Its short-circuit noise current is the current that the ring sees, because the ring loads the rail with
* V_ring / I_ring ~ 0.5 Mohm or less against the feed's 24 Mohm (gds at tt).
Xrep rep xana.pb xana.vdda xana.vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsense rep rail 0
Vrail rail 0 1.1
Hsense isense 0 Vsense 1

* ---- thermal noise of the reference's resistor
* The kit's res_high_po is a behavioural resistor and makes no noise in .noise. Its thermal noise is added
* in Norton form, a current of density 4kT/R across the string (ns to VSS): rnoise, a plain resistor of the
* string's value shorted by vnoise, so it carries no DC current and its noise current flows in vnoise, and
* fnoise, which copies that current into ns. fnoise is noiseless and loads nothing, so the circuit and its
* operating point are unchanged. One source across the string stands for the four segments' sources below
* ~1 GHz, where the segments' few fF to the substrate are open. Poly 1/f noise is not modelled.
* rnoise takes the string's value at the corner and temperature from a replica of the four segments driven
* at V(ns) by erep.
Erep rrep 0 xana.xbias.xcore.ns 0 1
Vrep rrep rr0 0
XRrep1 rr0 rr1 0 sky130_fd_pr__res_high_po_0p35 l=14.5
XRrep2 rr1 rr2 0 sky130_fd_pr__res_high_po_0p35 l=14.5
XRrep3 rr2 rr3 0 sky130_fd_pr__res_high_po_0p35 l=14.5
XRrep4 rr3 0 0 sky130_fd_pr__res_high_po_0p35 l=14.5
Rnoise rn 0 61.6k
Vnoise rn 0 0
Fnoise xana.xbias.xcore.ns 0 Vnoise 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xana.xcore.ph14) v(xana.xcore.xring.vp)

* ---- ring running, 5 C either side of the corner: rail voltage and frequency (period of tap 14 as in tc)
let t_run = $temp
let t_lo = t_run - 5
let t_hi = t_run + 5
echo "t_lo = $&t_lo"
echo "t_hi = $&t_hi"
option temp=$&t_lo
tran 1n 4u
meas tran vr avg v(xana.xcore.xring.vp) from=1.5u to=4u
let vth = vr/2
meas tran r2 when v(xana.xcore.ph14)=$&vth rise=1 td=1.5u
meas tran r8 when v(xana.xcore.ph14)=$&vth rise=6 td=1.5u
let f = 5/(r8 - r2)
echo "f_lo = $&f"
set v_lo = $&vr
destroy all
option temp=$&t_hi
tran 1n 4u
meas tran vr avg v(xana.xcore.xring.vp) from=1.5u to=4u
let vth = vr/2
meas tran r2 when v(xana.xcore.ph14)=$&vth rise=1 td=1.5u
meas tran r8 when v(xana.xcore.ph14)=$&vth rise=6 td=1.5u
let f = 5/(r8 - r2)
echo "f_hi = $&f"
set v_hi = $&vr
destroy all

* ---- ring held, replica at the mean rail voltage, noise of its current from 1 Hz to 1 GHz
option temp=$&t_run
let v_ring = ($v_lo + $v_hi)/2
alter vrail dc=$&v_ring
echo "v_ring = $&v_ring"
save all
op
let i_feed_ua = i(vsense)*1e6
echo "i_feed_ua = $&i_feed_ua"
let r_string = v(xana.xbias.xcore.ns)/i(vrep)
let r_string_kohm = r_string/1e3
echo "r_string_kohm = $&r_string_kohm"
alter rnoise = $&r_string
noise v(isense) vdd dec 20 1 1g
* the spectrum is the plot before the integrated noise
setplot previous
wrdata noise.txt onoise_spectrum
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
