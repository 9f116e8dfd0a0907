* mamringtherm core bench: ring, restorers and phase latches over one conversion window
*
* Fixture (outside the core): a 2 uA current into one diode-connected unit nfet (nb) and, through a unit
* nfet copy, one diode-connected unit pfet (pb), as the reference presents them; VDDA = {vdd} (the header's
* drop is not modelled here); en and strobe from PWL sources with 1.5 ns edges through 1 kohm into
* sky130_fd_sc_hd__buf_2 cells on VDD. The core is assembled from its leaves exactly as in mrt_core, each on
* its own supply source, so that each leaf's current is read. q0..q14, ta and tb each drive the A input of an
* isolation cell (sky130_fd_sc_hd__lpflow_inputiso0p_1, SLEEP = 0) on VDD over an estimated wire.
* en rises at ten, strobe tw later; the run ends 1 us after the strobe.
*
* Figures: td_ns (mean step over the window), steps (tap transitions between en and strobe, counted on the
* restored taps), f_mhz (ring frequency over the second half of the window), v_ring_v (the taps' high level,
* i.e. the ring's rail), i_ring_ua, i_restore_ua, i_latch_ua, i_core_ua (supply currents from 1 us after en to
* 250 ns after the strobe; i_core_ua includes the ta/tb drivers), latch_ok (the final q word is one that the
* restored taps held within 5 ns after the strobe, and every q sits at a rail 250 ns after it and stays),
* t_cap_ns (middle of that word's interval, after the strobe), skew_ns (stand-in for the capture skew: spread
* over the 15 taps of the restorer delay from the tap at half its swing to the restored tap, rising and
* falling edges alike; the latches themselves close on one shared gate pulse), restorer_rise_ns and
* restorer_fall_ns (that delay's mean for rising and for falling taps), hold_ok (taps in the held pattern and
* no transition before en rises), start_steps (steps beyond 2N f times the window: the fast start while the
* rail comes down from VDDA). A measurement that fails stops the run with an error.
*
.include spice/mrt_core.spice

.param iu=2u ten=0.5u tw=16u
.param tstr={ten+tw} tstop={ten+tw+1u}
.csparam vddv={vdd}
.csparam ten={ten}
.csparam tstr={tstr}
.csparam tstop={tstop}

* supplies: VDD for the kit cells, one VDDA source per leaf, one for the fixture
vvdd  vdd_n     0 {vdd}
vring vdda_ring 0 {vdd}
vrest vdda_rest 0 {vdd}
vlat  vdda_lat  0 {vdd}
vglue vdda_glue 0 {vdd}
vfix  vdda_fix  0 {vdd}

* reference fixture: unit devices as in mrt_bias
ibias vdda_fix nb {iu}
xnd nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc pb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pb pb vdda_fix vdda_fix sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* en and strobe: 1.5 ns edges, 1 kohm source impedance, kit buffers on VDD
ven en_s 0 pwl(0 0 {ten} 0 {ten+1.5n} {vdd})
ren en_s en_a 1k
xben en_a 0 0 vdd_n vdd_n en sky130_fd_sc_hd__buf_2
vst st_s 0 pwl(0 0 {tstr} 0 {tstr+1.5n} {vdd})
rst st_s st_a 1k
xbst st_a 0 0 vdd_n vdd_n strobe sky130_fd_sc_hd__buf_2

* the core by leaf, connected as in mrt_core
xring vdda_ring 0 pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 mrt_ring
xrest vdda_rest 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 mrt_restore
xlat vdda_lat 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 mrt_latch
xglue vdda_glue 0 en strobe ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 ta tb mrt_core_glue

* loads: boundary isolation cells on VDD, open (SLEEP = 0), each over ~20 um of wire (3 fF, estimate)
xi0  q0  0 0 0 vdd_n vdd_n y0  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi1  q1  0 0 0 vdd_n vdd_n y1  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi2  q2  0 0 0 vdd_n vdd_n y2  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi3  q3  0 0 0 vdd_n vdd_n y3  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi4  q4  0 0 0 vdd_n vdd_n y4  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi5  q5  0 0 0 vdd_n vdd_n y5  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi6  q6  0 0 0 vdd_n vdd_n y6  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi7  q7  0 0 0 vdd_n vdd_n y7  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi8  q8  0 0 0 vdd_n vdd_n y8  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi9  q9  0 0 0 vdd_n vdd_n y9  sky130_fd_sc_hd__lpflow_inputiso0p_1
xi10 q10 0 0 0 vdd_n vdd_n y10 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi11 q11 0 0 0 vdd_n vdd_n y11 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi12 q12 0 0 0 vdd_n vdd_n y12 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi13 q13 0 0 0 vdd_n vdd_n y13 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi14 q14 0 0 0 vdd_n vdd_n y14 sky130_fd_sc_hd__lpflow_inputiso0p_1
xita ta  0 0 0 vdd_n vdd_n yta sky130_fd_sc_hd__lpflow_inputiso0p_1
xitb tb  0 0 0 vdd_n vdd_n ytb sky130_fd_sc_hd__lpflow_inputiso0p_1
cw_q0  q0  0 3f
cw_q1  q1  0 3f
cw_q2  q2  0 3f
cw_q3  q3  0 3f
cw_q4  q4  0 3f
cw_q5  q5  0 3f
cw_q6  q6  0 3f
cw_q7  q7  0 3f
cw_q8  q8  0 3f
cw_q9  q9  0 3f
cw_q10 q10 0 3f
cw_q11 q11 0 3f
cw_q12 q12 0 3f
cw_q13 q13 0 3f
cw_q14 q14 0 3f
cw_ta  ta  0 3f
cw_tb  tb  0 3f

* stated start: the latches hold the pattern opposite to the ring's held state (odd 1, even 0)
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd} v(q8)=0
+ v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)=0 v(q13)={vdd} v(q14)=0

.control
set num_threads=1
save v(en) v(strobe) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
+ v(ph11) v(ph12) v(ph13) v(ph14) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
+ v(r11) v(r12) v(r13) v(r14) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) i(vring) i(vrest) i(vlat) i(vglue)
* 1 ns largest step: f is within ~0.3 % of a 0.3 ns run; 2 ns moved it by 1 %
tran 1n $&tstop 0 1n
let th = vddv/2
let n = length(time)
let tt = time[1,n-1]
let hold_ok = 1
let latch_ok = 1

* every measurement starts from a value it cannot return, and is checked before use (a failed meas keeps
* its old value)
let t_en = -1
let t_str = -1
meas tran t_en when v(en)=$&th rise=1
meas tran t_str when v(strobe)=$&th rise=1
if (t_en < ten) or (t_str < tstr)
  echo "error: en or strobe edge not found"
  quit 1
end

* steps: transitions of the 15 restored taps between en and strobe
let win = (tt gt t_en) and (tt lt t_str)
let pre = (tt gt 10n) and (tt lt t_en)
let steps = 0
let hold_moves = 0
let n_ring = 15
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let b = v(r$k) gt th
  let d = abs(b[1,n-1] - b[0,n-2])
  let steps = steps + mean(d*win)*length(d)
  let hold_moves = hold_moves + mean(d*pre)*length(d)
end
if steps < 30
  echo "error: the ring did not run"
  quit 1
end
let td_ns = (t_str - t_en)/steps*1e9

* ring frequency over the second half of the window, on restored tap 0 (rising edges t1, t2)
let t1 = -1
let t2 = -1
let tmid = (t_en + t_str)/2
meas tran t1 when v(r0)=$&th rise=1 from=$&tmid
meas tran t2 when v(r0)=$&th rise=last to=$&t_str
if (t1 < tmid) or (t2 < t1 + 100n)
  echo "error: too few periods for f"
  quit 1
end
let b = v(r0) gt th
let d = abs(b[1,n-1] - b[0,n-2])
let w2 = (tt gt (t1 + 1n)) and (tt lt (t2 - 1n))
let periods = (mean(d*w2)*length(d) + 1)/2
let f_mhz = periods/(t2 - t1)*1e-6
* steps beyond 2N f (t_str - t_en): the ring starts with its rail at VDDA (held) and runs fast until the
* rail has come down to V_ring; this offset is the model's dt term in units of steps
let start_steps = steps - 2*n_ring*f_mhz*1e6*(t_str - t_en)

* rail (tap high level) near the strobe
let tv = t_str - 200n
let v_ring_v = -1
meas tran v_ring_v max v(ph0) from=$&tv to=$&t_str
if v_ring_v < 0.2
  echo "error: no tap level"
  quit 1
end

* supply currents from 1 us after en to 250 ns after the strobe (the latch bank's only activity is the
* capture; outside it, it draws leakage)
let ta1 = t_en + 1u
let ta2 = t_str + 250n
let i_ring = 1
let i_rest = 1
let i_lat = 1
let i_glue = 1
meas tran i_ring avg i(vring) from=$&ta1 to=$&ta2
meas tran i_rest avg i(vrest) from=$&ta1 to=$&ta2
meas tran i_lat avg i(vlat) from=$&ta1 to=$&ta2
meas tran i_glue avg i(vglue) from=$&ta1 to=$&ta2
if (i_ring > 0.5) or (i_rest > 0.5) or (i_lat > 0.5) or (i_glue > 0.5)
  echo "error: supply current not measured"
  quit 1
end
let i_ring_ua = -i_ring*1e6
let i_restore_ua = -i_rest*1e6
let i_latch_ua = -i_lat*1e6
let i_core_ua = -(i_ring + i_rest + i_lat + i_glue)*1e6

* held state before en: even taps high, odd taps low, on the ring and restored taps, nothing moving
let th0 = t_en - 10n
if hold_moves > 0
  let hold_ok = 0
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vph = -1
  let vr = -1
  meas tran vph find v(ph$k) at=$&th0
  meas tran vr find v(r$k) at=$&th0
  if (vph < -0.5) or (vr < -0.5)
    echo "error: held level not measured"
    quit 1
  end
  let odd = $k - 2*floor($k/2)
  if odd = 0
    if (vph < 0.9*vddv) or (vr < 0.9*vddv)
      let hold_ok = 0
    end
  else
    if (vph > 0.1*vddv) or (vr > 0.1*vddv)
      let hold_ok = 0
    end
  end
end

* latch: the final q word against the restored taps within 5 ns after the strobe; q resolved to the rails
* 250 ns after it and unchanged to the end
let tq = t_str + 250n
let m = tt*0 + 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vq = -1
  let vqe = v(q$k)[n-1]
  meas tran vq find v(q$k) at=$&tq
  if vq < -0.5
    echo "error: q not measured"
    quit 1
  end
  if (vq > 0.1*vddv) and (vq < 0.9*vddv)
    let latch_ok = 0
  end
  let qf = vqe gt th
  let qa = vq gt th
  if qf <> qa
    let latch_ok = 0
  end
  let b = v(r$k) gt th
  let m = m*(1 - abs(b[1,n-1] - qf))
end
let wc = (tt ge t_str) and (tt le (t_str + 5n))
let hit = m*wc
if vecmax(hit) < 1
  let latch_ok = 0
  let t_cap_ns = -1
else
  let tfirst = vecmin(tt*hit + (1 - hit)*1)
  let tlast = vecmax(tt*hit)
  let t_cap_ns = ((tfirst + tlast)/2 - t_str)*1e9
end

* skew stand-in: each tap's restorer delay, from the tap at half its swing (v_ring_v/2) to the restored
* tap at VDDA/2, on the last edge of each tap in the ring period that ends 20 ns before the strobe (the 15
* taps give rising and falling edges); the spread over the taps is the spread of the sampling instants in
* ring phase, since the latches close on one shared gate pulse
let ts2 = t_str - 20n
let ts1 = ts2 - 1e-6/f_mhz
let thr = v_ring_v/2
let dmax = -1
let dmin = 1
let sr = 0
let nr = 0
let sf = 0
let nf = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp = -1
  let tr = -1
  meas tran tp when v(ph$k)=$&thr cross=last from=$&ts1 to=$&ts2
  let tp0 = tp - 10n
  meas tran tr when v(r$k)=$&th cross=1 from=$&tp0
  if (tp < ts1) or (tr < tp0)
    echo "error: tap $k edge not found near the strobe"
    quit 1
  end
  let dk = tr - tp
  let tq1 = tp + 3n
  let vafter = -1
  meas tran vafter find v(ph$k) at=$&tq1
  if vafter > thr
    let sr = sr + dk
    let nr = nr + 1
  else
    let sf = sf + dk
    let nf = nf + 1
  end
  if dk > dmax
    let dmax = dk
  end
  if dk < dmin
    let dmin = dk
  end
end
if (nr < 1) or (nf < 1)
  echo "error: no rising or no falling tap edge near the strobe"
  quit 1
end
let skew_ns = (dmax - dmin)*1e9
let rdel_rise_ns = sr/nr*1e9
let rdel_fall_ns = sf/nf*1e9

echo "td_ns = $&td_ns"
echo "steps = $&steps"
echo "f_mhz = $&f_mhz"
echo "start_steps = $&start_steps"
echo "v_ring_v = $&v_ring_v"
echo "i_ring_ua = $&i_ring_ua"
echo "i_restore_ua = $&i_restore_ua"
echo "i_latch_ua = $&i_latch_ua"
echo "i_core_ua = $&i_core_ua"
echo "latch_ok = $&latch_ok"
echo "t_cap_ns = $&t_cap_ns"
echo "skew_ns = $&skew_ns"
echo "restorer_rise_ns = $&rdel_rise_ns"
echo "restorer_fall_ns = $&rdel_fall_ns"
echo "hold_ok = $&hold_ok"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
