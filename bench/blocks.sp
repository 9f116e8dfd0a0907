* blocks -- the analog half's parameters for the real-number model: ready time, ring frequency, start offset
*
* Header, reference, ready detector and core (extracted leaves) with the isolation cells of ta, tb and rdy
* (bench/mrt_analog_held.spice: the strobe is held low) and the kit buffers that carry pd and ring_en; the
* control is not simulated. model/bench.py includes the corner's models and cells, fills in the grid
* (@TEMPS@, @VDDS@) and fits each point's two waveforms.
* Each point: a first run, pd released at 0.25 us with the ring held, finds the ready time; the second starts
* awake from the operating point (the bias settled, as SETTLE leaves it) and runs 2.5 us of the ring from its
* held state.
.include bench/mrt_analog_held.spice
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
Xana vdd 0 pd ring_en strobe rdy ta tb mrt_analog_held

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(pd) v(rdy) v(ring_en) v(ta)
let n = 0
foreach v @VDDS@
  alter vdd dc = $v
  foreach t @TEMPS@
    option temp=$t

    * ready time: pd released at 0.25 us, the ring held
    alter @vpdu[pwl] = [ 0 1 0.25u 1 0.252u 0 ]
    alter @venu[pwl] = [ 0 0 20u 0 20.002u 1 ]
    tran 10n 4u
    wrdata ready_$&n v(pd) v(rdy)
    destroy all

    * ring: awake from the operating point, the ring started from its held state at 50 ns
    alter @vpdu[pwl] = [ 0 0 1 0 ]
    alter @venu[pwl] = [ 0 0 50n 0 52n 1 ]
    tran 1n 2.55u
    wrdata ring_$&n v(ring_en) v(ta)
    echo "point $&n temp $t vdd $v"
    destroy all
    let n = n + 1
  end
end
.endc
.end
