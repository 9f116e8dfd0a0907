* blocks -- the analog half's parameters for the real-number model: ready time, ring frequency, start offset
*
* Header, reference, ready detector and core (extracted leaves) with the isolation cells and the kit buffers
* that carry pd and ring_en; the control is not simulated. model/bench.py includes the corner's models and
* cells, fills in the grid (@TEMPS@, @VDDS@) and fits each point's waveform (model/fit_blocks.py).
* Each point: a first run with the ring held finds the ready time; the second starts the ring where the
* control would, 6 clk periods after the clk edge that follows rdy (two synchroniser flops, one edge to
* SETTLE, four in SETTLE), with pd released on a clk edge, and runs 2.5 us of it.
Vdd vdd 0 {vdd}
* -- pd and ring_en as the control drives them: unit sources scaled to the supply, 2 ns edges, through
*    200 ohm into kit buffers on VDD (sky130_fd_sc_hd__buf_2 as transistors)
Vpdu pdu 0 pwl(0 1 0.25u 1 0.252u 0)
Bpd pd_src 0 v = v(vdd)*v(pdu)
Rpd pd_src pd_in 200
Xbpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Venu enu 0 pwl(0 0 20u 0 20.002u 1)
Ben en_src 0 v = v(vdd)*v(enu)
Ren en_src en_in 200
Xben en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vstb stb_src 0 0
Rstb stb_src stb_in 200
Xbstb stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xana vdd 0 pd ring_en strobe rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(rdy) v(ring_en) v(ta)
let n = 0
foreach v @VDDS@
  alter vdd dc = $v
  foreach t @TEMPS@
    option temp=$t

    * ready time, ring held
    alter @venu[pwl] = [ 0 0 20u 0 20.002u 1 ]
    tran 10n 4u
    let vh = $v/2
    meas tran t_rdy when v(rdy)=$&vh rise=1
    let ten = 0.25u + 250n*(ceil((t_rdy - 0.25u)/250n) + 6)
    let ten2 = ten + 2n
    let tstop = ten + 2.5u
    alter @venu[pwl] = [ 0 0 $&ten 0 $&ten2 1 ]
    set tstop = "$&tstop"
    destroy all

    * ring started as the control would, on the 4 MHz grid from pd's release at 0.25 us
    tran 1n $tstop
    wrdata point_$&n v(pd) v(rdy) v(ring_en) v(ta)
    echo "point $&n temp $t vdd $v"
    destroy all
    let n = n + 1
  end
end
.endc
.end
