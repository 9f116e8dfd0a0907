* bias -- start-up of the reference (mrt_bias) and the bias-ready detector (mrt_ready), one transient
*
* Four instances side by side, each with its own supplies and its own next-stage loads:
*   (a) fast step: VDDA 0 -> vdd in 10 ns at 0.5 us; clamped to 0 V at 20 us for 1 us (as the header's
*       clamp does between two conversions) and stepped up again at 21 us;
*   (b) slow ramp: VDDA 0 -> vdd over 20 us from 0.5 us;
*   (c) forced start: constant supply, started by .ic at the operating point (nb, pb as stated below);
*   (d) stuck: mrt_bias_core alone (start-up branch cut) with mrt_ready, constant supply, started by .ic
*       at zero current (nb = 0, pb = VDDA); rdy must stay 0;
*   (e) trip: mrt_ready alone, its pb from a unit pfet diode fed by a bench current, swept in DC from
*       0.02 to 4 uA after the transient (nb, unused by the detector, at VSS); the current at which rdy
*       rises is its trip point.
* Supplies are sources with 10 ns edges through 100 ohm (the order of the header's on-resistance). The
* isolation cell after rdy sits on the always-on VDD, a constant {vdd} through 100 ohm.
* Loads on pb and nb: the ring's starving devices, nload unit pfets and nload unit nfets as saturated mirror
* copies (one instance with m = nload each: they load and are not matched here). The nfet copies' drains sit
* on the always-on VDD; the pfet copies hang from a load supply of their own with VDDA's waveform and
* impedance, so that their current (nload x I_u) does not pass through VDDA's 100 ohm.
* Each instance's reference current is read through a bench-side unit pfet copy of pb into a 0 V ammeter
* and a unit nfet diode.
* Figures (each printed as name = value):
*   startup_ok      1 when (a) before its clamp, (a) at the end and (b) at the end each average within 1% of
*                   (c)'s current, (c) is above 0.1 uA, else 0
*   i_ref_ua        (c)'s current, averaged over the last 2 us
*   i_bias_ua       supply current of mrt_bias in (c), start-up branch included
*   i_ready_ua      supply current of mrt_ready in (c)
*   t_start_us      (a): from VDDA at 50% to the last sample of the first window whose current is more than
*                   1% off (c)'s
*   t_rdy_us        (a): from VDDA at 50% to rdy at VDD/2
*   stuck_rdy_max_v (d): largest rdy after the first microsecond
*   rdy_false_max_v (a): largest rdy while VDDA is above 90% and the current is still under 20% of (c)'s,
*                   after the first step and after the re-power: a false or stale 1
*   rdy_trip_ratio  (e): the copied current at which rdy rises, over (c)'s current
*   rdy_ok          1 when rdy in (a) ends above 90% of VDD, (d)'s largest rdy is under 10% of VDD and so is
*                   rdy_false_max_v, else 0
* The averages are preset to failing values before they are measured; the times come from vector arithmetic
* and cannot fail to measure (a start that never settles gives a time of about the whole window).

* number of unit copies on each of pb and nb: the next stage's load. The ring (mrt_ring) feeds its shared
* rail from one unit pfet on pb and leaves nb free, so nload = 1 (the ready detector is instantiated as it
* is). A per-stage starving ring (30 units on each) put ~7 pF on pb and ~3.5 pF inside the reference's loop
* and slowed its start to 6.6-16 us; the shared rail avoids that.
.param nload=1

* ---------------- (a) fast step, clamp, re-power ----------------
Vsa sa 0 pwl(0 0 0.5u 0 0.51u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
Rsa sa va 100
Vla sla 0 pwl(0 0 0.5u 0 0.51u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
Rla sla vla 100
Voa soa 0 {vdd}
Roa soa vona 100
Xa_bias va 0 pba nba mrt_bias
Xa_rdy va 0 pba nba rdya mrt_ready
Xa_iso rdya 0 0 0 vona vona rdya_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XLa_n vona nba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
XLa_p 0 pba vla vla sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
XCa_p ama pba va va sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vama ama dna 0
XCa_n dna dna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads (plain C): pb, nb ~100 um of metal, 15 fF; rdy ~50 um, 8 fF; rdy_o ~60 um, 10 fF
CWa_pb pba 0 15f
CWa_nb nba 0 15f
CWa_rdy rdya 0 8f
CWa_rdyo rdya_o 0 10f

* ---------------- (b) slow ramp ----------------
Vsb sb 0 pwl(0 0 0.5u 0 20.5u {vdd})
Rsb sb vb 100
Vlb slb 0 pwl(0 0 0.5u 0 20.5u {vdd})
Rlb slb vlb 100
Vob sob 0 {vdd}
Rob sob vonb 100
Xb_bias vb 0 pbb nbb mrt_bias
Xb_rdy vb 0 pbb nbb rdyb mrt_ready
Xb_iso rdyb 0 0 0 vonb vonb rdyb_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XLb_n vonb nbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
XLb_p 0 pbb vlb vlb sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
XCb_p amb pbb vb vb sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vamb amb dnb 0
XCb_n dnb dnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWb_pb pbb 0 15f
CWb_nb nbb 0 15f
CWb_rdy rdyb 0 8f
CWb_rdyo rdyb_o 0 10f

* ---------------- (c) forced start at the operating point ----------------
* mrt_bias and mrt_ready take their supply through 0 V ammeters, for i_bias_ua and i_ready_ua.
Vsc sc 0 {vdd}
Rsc sc vc 100
Vlc slc 0 {vdd}
Rlc slc vlc 100
Voc soc 0 {vdd}
Roc soc vonc 100
Vibc vc vcb 0
Virc vc vcr 0
Xc_bias vcb 0 pbc nbc mrt_bias
Xc_rdy vcr 0 pbc nbc rdyc mrt_ready
Xc_iso rdyc 0 0 0 vonc vonc rdyc_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XLc_n vonc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
XLc_p 0 pbc vlc vlc sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
XCc_p amc pbc vc vc sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vamc amc dnc 0
XCc_n dnc dnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWc_pb pbc 0 15f
CWc_nb nbc 0 15f
CWc_rdy rdyc 0 8f
CWc_rdyo rdyc_o 0 10f
* stated state: the operating point at typical (nb = Vth + Vov of the unit nfet; pb = VDDA less the unit
* pfet's Vsg); the run lets it settle from there
.ic v(nbc)=0.84 v(pbc)={vdd-0.94}

* ---------------- (d) stuck: start-up branch cut, zero current ----------------
Vsd sd 0 {vdd}
Rsd sd vd 100
Vld sld 0 {vdd}
Rld sld vld 100
Vod sod 0 {vdd}
Rod sod vond 100
Xd_core vd 0 pbd nbd mrt_bias_core
Xd_rdy vd 0 pbd nbd rdyd mrt_ready
Xd_iso rdyd 0 0 0 vond vond rdyd_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XLd_n vond nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
XLd_p 0 pbd vld vld sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
XCd_p amd pbd vd vd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vamd amd dnd 0
XCd_n dnd dnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWd_pb pbd 0 15f
CWd_nb nbd 0 15f
CWd_rdy rdyd 0 8f
CWd_rdyo rdyd_o 0 10f
* stated state: zero current
.ic v(nbd)=0 v(pbd)={vdd}

* ---------------- (e) trip point of the ready detector ----------------
Vse se 0 {vdd}
Rse se ve 100
Voe soe 0 {vdd}
Roe soe vone 100
XPe pbe pbe ve ve sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vame pbe pbi 0
Ie pbi 0 0
Xe_rdy ve 0 pbe 0 rdye mrt_ready
Xe_iso rdye 0 0 0 vone vone rdye_o sky130_fd_sc_hd__lpflow_inputiso0p_1
CWe_pb pbe 0 15f
CWe_rdy rdye 0 8f
CWe_rdyo rdye_o 0 10f

.option method=gear
.control
set num_threads=1
save v(sc) v(va) v(rdya) v(rdyd) v(rdye) v(ve) i(vame) i(vama) i(vamb) i(vamc) i(vibc) i(virc)
tran 2n 40u 0 5n

* -- the forced start's current, the reference of every start-up figure
let ic = -1
meas tran ic avg i(vamc) from=38u to=40u
let ia_end = -1
meas tran ia_end avg i(vama) from=38u to=40u
let ia_pre = -1
meas tran ia_pre avg i(vama) from=19.5u to=20u
let ib_end = -1
meas tran ib_end avg i(vamb) from=38u to=40u
let ibias = 1
meas tran ibias avg i(vibc) from=38u to=40u
let iready = 1
meas tran iready avg i(virc) from=38u to=40u
let rdya_end = -1
meas tran rdya_end avg v(rdya) from=39u to=40u

let vddv = v(sc)[0]
let vh = vddv/2
let icok = ic gt 1e-7
* (a) settles within 1% of (c) before the clamp and again at the end; (b) at the end
let sa1 = abs(ia_pre/ic - 1) lt 0.01
let sa2 = abs(ia_end/ic - 1) lt 0.01
let sb = abs(ib_end/ic - 1) lt 0.01
let startup_ok = icok and sa1 and sa2 and sb

* times from vectors: t50 = first sample with VDDA above half; the settling time is the last sample in the
* first window (before the clamp at 20 us) whose current is more than 1% off (c)'s
let t50 = vecmin(time + (v(va) lt vh) + (time gt 20u))
let offband = (abs(i(vama) - ic) gt 0.01*abs(ic)) and (time lt 20u)
let tsettle = vecmax(time * offband)
let t_start_us = (tsettle - t50)*1e6
let trdy = vecmin(time + (v(rdya) lt vh) + (time gt 20u))
let t_rdy_us = (trdy - t50)*1e6

* (d): largest rdy after the first microsecond
let stuck_rdy_max_v = vecmax(v(rdyd) * (time gt 1u))
* (a): rdy while VDDA is up (above 90%) and the current is still under 20% of (c)'s, after the first step
* and after the re-power (while VDDA is clamped, the isolation cell holds the control's input at 0)
let low = (i(vama) lt 0.2*ic) and (v(va) gt 0.9*vddv) and ((time lt 20u) or (time gt 21u))
let rdy_false_max_v = vecmax(v(rdya) * low)

let rdy_ok = (rdya_end gt 0.9*vddv) and (stuck_rdy_max_v lt 0.1*vddv) and (rdy_false_max_v lt 0.1*vddv)


* (e): the swept current where rdy first passes VDD/2 (a sweep that never trips reads its end, 4 uA)
dc Ie 0.02u 4u 0.01u
let itrip = vecmin(i(vame) + 1 * (v(rdye) lt 0.5 * v(ve)))
let itrip = itrip - (itrip gt 4e-6) * (itrip - 4e-6)
setplot tran1
let rdy_trip_ratio = dc1.itrip / ic

let i_ref_ua = ic*1e6
let i_bias_ua = ibias*1e6
let i_ready_ua = iready*1e6
echo "startup_ok = $&startup_ok"
echo "i_ref_ua = $&i_ref_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_ready_ua = $&i_ready_ua"
echo "t_start_us = $&t_start_us"
echo "t_rdy_us = $&t_rdy_us"
echo "stuck_rdy_max_v = $&stuck_rdy_max_v"
echo "rdy_false_max_v = $&rdy_false_max_v"
echo "rdy_trip_ratio = $&rdy_trip_ratio"
echo "rdy_ok = $&rdy_ok"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
