* mrt_analog_held -- the analog half as the frequency benches run it, with the strobe held low
*
* spice/mrt_analog.spice less the 15 isolation cells of the latched taps and their output wires. With the
* strobe held low the latches are shut and q0-q14 stay put, so those cells, on VDD behind them, carry
* nothing to the ring; each adds ~44 nodes of extracted kit layout to every time point. Everything else is
* mrt_analog's, line for line: header, reference, ready detector, the drawn core, the isolation cells of
* ta, tb and rdy, and the wire estimates. Used by the tc, supply, trim, noise and block runs (doc/mrt_trim.md).
.subckt mrt_analog_held VDD VSS pd ring_en strobe rdy_o ta_o tb_o
Xhdr VDD VSS pd VDDA mrt_header
Xbias VDDA VSS pb nb mrt_bias
Xrdy VDDA VSS pb nb rdy mrt_ready
Xcore VDDA VSS pb nb ring_en strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_core
* boundary isolation, one kit cell per VDDA -> VDD net, SLEEP = pd
XI_ta ta pd VSS VSS VDD VDD ta_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_tb tb pd VSS VSS VDD VDD tb_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_rdy rdy pd VSS VSS VDD VDD rdy_o sky130_fd_sc_hd__lpflow_inputiso0p_1
* wire estimates: pb, nb ~100 um; rdy ~50 um; q, ta, tb from the latches to the isolation cells ~50 um;
* the isolated outputs and pd, ring_en, strobe ~60 um to and from the control
CW_q0 q0 VSS 8f
CW_q1 q1 VSS 8f
CW_q2 q2 VSS 8f
CW_q3 q3 VSS 8f
CW_q4 q4 VSS 8f
CW_q5 q5 VSS 8f
CW_q6 q6 VSS 8f
CW_q7 q7 VSS 8f
CW_q8 q8 VSS 8f
CW_q9 q9 VSS 8f
CW_q10 q10 VSS 8f
CW_q11 q11 VSS 8f
CW_q12 q12 VSS 8f
CW_q13 q13 VSS 8f
CW_q14 q14 VSS 8f
CW_ta ta VSS 8f
CW_tb tb VSS 8f
CW_pb pb VSS 15f
CW_nb nb VSS 15f
CW_rdy rdy VSS 8f
CW_pd pd VSS 10f
CW_ring_en ring_en VSS 10f
CW_strobe strobe VSS 10f
CW_ta_o ta_o VSS 10f
CW_tb_o tb_o VSS 10f
CW_rdy_o rdy_o VSS 10f
.ends mrt_analog_held
