* latch -- phase latch bank capturing a word and its complement

.param t1=20n t2=80n
.csparam vddv={vdd}
.csparam t1={t1}
.csparam t2={t2}

vvdd vdd 0 {vdd}

* strobe: 2 ns edges through 200 ohm into a kit buffer
vstb stb_src 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+40n} {vdd} {t1+42n} 0 {t2} 0 {t2+2n} {vdd})
rstb stb_src stb_in 200
xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* word sources: even taps high in the word, odd taps high in its complement
* The word moves at the start of each strobe edge, about 1 ns before strobe crosses mid-supply,
* and away again 10 ns later while the latches must hold.
vev xe 0 pwl(0 {vdd} {t1} {vdd} {t1+0.5n} 0 {t1+10n} 0 {t1+10.5n} {vdd} {t1+50n} {vdd} {t1+50.5n} 0
+ {t2} 0 {t2+0.5n} {vdd} {t2+10n} {vdd} {t2+10.5n} 0)
vod xo 0 pwl(0 0 {t1} 0 {t1+0.5n} {vdd} {t1+10n} {vdd} {t1+10.5n} 0 {t1+50n} 0 {t1+50.5n} {vdd}
+ {t2} {vdd} {t2+0.5n} 0 {t2+10n} 0 {t2+10.5n} {vdd})

* restorer output stages and their wires
.subckt driver in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw out 0 1.5f
.ends driver
xr0  xe d0  vdd driver
xr1  xo d1  vdd driver
xr2  xe d2  vdd driver
xr3  xo d3  vdd driver
xr4  xe d4  vdd driver
xr5  xo d5  vdd driver
xr6  xe d6  vdd driver
xr7  xo d7  vdd driver
xr8  xe d8  vdd driver
xr9  xo d9  vdd driver
xr10 xe d10 vdd driver
xr11 xo d11 vdd driver
xr12 xe d12 vdd driver
xr13 xo d13 vdd driver
xr14 xe d14 vdd driver

xlat vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 mrt_latch

* isolation cells, open, over 3 fF of wire
.subckt load q vdd
xi q 0 0 0 vdd vdd y sky130_fd_sc_hd__lpflow_inputiso0p_1
cw q 0 3f
.ends load
xl0  q0  vdd load
xl1  q1  vdd load
xl2  q2  vdd load
xl3  q3  vdd load
xl4  q4  vdd load
xl5  q5  vdd load
xl6  q6  vdd load
xl7  q7  vdd load
xl8  q8  vdd load
xl9  q9  vdd load
xl10 q10 vdd load
xl11 q11 vdd load
xl12 q12 vdd load
xl13 q13 vdd load
xl14 q14 vdd load

* start from the complement, as d presents it
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd} v(q8)=0
+ v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)=0 v(q13)={vdd} v(q14)=0

.control
set num_threads=1
save v(strobe) v(xlat.p) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14)
tran 20p 120n
let th = vddv/2
let latch_ok = 1

* gate pulse of the first capture
let pulse_rise = -1
let pulse_fall = -1
meas tran pulse_rise when v(xlat.p)=$&th rise=1
meas tran pulse_fall when v(xlat.p)=$&th fall=1
if (pulse_rise < t1) or (pulse_fall < pulse_rise)
  echo "error: no gate pulse"
  quit 1
end
let pulse_ns = (pulse_fall - pulse_rise)*1e9

* word held against the opposite d (strobe high, then low), complement held likewise
let ta = t1 + 39n
let tb = t1 + 49n
let tc = t2 + 39n
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let odd = $k - 2*floor($k/2)
  let word = (1 - odd)*vddv
  let complement = odd*vddv
  let va = -1
  let vb = -1
  let vc = -1
  meas tran va find v(q$k) at=$&ta
  meas tran vb find v(q$k) at=$&tb
  meas tran vc find v(q$k) at=$&tc
  if (va < -0.5) or (vb < -0.5) or (vc < -0.5)
    echo "error: q not measured"
    quit 1
  end
  if (abs(va - word) > 0.1*vddv) or (abs(vb - word) > 0.1*vddv) or (abs(vc - complement) > 0.1*vddv)
    let latch_ok = 0
  end
end

echo "latch_ok = $&latch_ok"
echo "pulse_ns = $&pulse_ns"
* the run's time on its core, for the table of bench costs (bench/runtime.py)
rusage totalcputime
.endc
.end
