.subckt mrt_analog VDD VSS pd ring_en strobe rdy_o q0_o q1_o q2_o q3_o q4_o q5_o q6_o q7_o q8_o q9_o q10_o q11_o q12_o q13_o q14_o ta_o tb_o
Xhdr VDD VSS pd VDDA mrt_header
Xbias VDDA VSS pb nb mrt_bias
Xrdy VDDA VSS pb nb rdy mrt_ready
Xcore VDDA VSS pb nb ring_en strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb mrt_core
* boundary isolation, one kit cell per VDDA -> VDD net, SLEEP = pd
XI_q0 q0 pd VSS VSS VDD VDD q0_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q1 q1 pd VSS VSS VDD VDD q1_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q2 q2 pd VSS VSS VDD VDD q2_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q3 q3 pd VSS VSS VDD VDD q3_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q4 q4 pd VSS VSS VDD VDD q4_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q5 q5 pd VSS VSS VDD VDD q5_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q6 q6 pd VSS VSS VDD VDD q6_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q7 q7 pd VSS VSS VDD VDD q7_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q8 q8 pd VSS VSS VDD VDD q8_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q9 q9 pd VSS VSS VDD VDD q9_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q10 q10 pd VSS VSS VDD VDD q10_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q11 q11 pd VSS VSS VDD VDD q11_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q12 q12 pd VSS VSS VDD VDD q12_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q13 q13 pd VSS VSS VDD VDD q13_o sky130_fd_sc_hd__lpflow_inputiso0p_1
XI_q14 q14 pd VSS VSS VDD VDD q14_o sky130_fd_sc_hd__lpflow_inputiso0p_1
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
CW_q0_o q0_o VSS 10f
CW_q1_o q1_o VSS 10f
CW_q2_o q2_o VSS 10f
CW_q3_o q3_o VSS 10f
CW_q4_o q4_o VSS 10f
CW_q5_o q5_o VSS 10f
CW_q6_o q6_o VSS 10f
CW_q7_o q7_o VSS 10f
CW_q8_o q8_o VSS 10f
CW_q9_o q9_o VSS 10f
CW_q10_o q10_o VSS 10f
CW_q11_o q11_o VSS 10f
CW_q12_o q12_o VSS 10f
CW_q13_o q13_o VSS 10f
CW_q14_o q14_o VSS 10f
CW_ta_o ta_o VSS 10f
CW_tb_o tb_o VSS 10f
CW_rdy_o rdy_o VSS 10f
.ends mrt_analog
