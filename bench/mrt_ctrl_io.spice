* mrt_ctrl_io: the conversion control of mamringtherm in co-simulation, for the macro's benches.
*
* The control (rtl/mrt_ctrl.sv) runs in Icarus through ngspice's d_cosim, compiled by the
* Makefile to build/mrt_ctrl.vvp (top mrt_ctrl_cosim: one input and one output vector).
* clk, rst_n and wake come from the host through kit input buffers (sky130_fd_sc_hd__buf_2 as
* transistors, on VDD); rdy, q, ta and tb are already full-swing outputs of the boundary
* isolation cells and go straight to the bridges. pd, ring_en and strobe leave through kit
* buffers on VDD that drive the analog blocks' gates; done, valid, err and code leave as the
* bridges' levels (they go to the host). Thresholds at {vdd}/2 serve every supply corner.
* The deck that includes this file also includes the kit's cell library and sets .param vdd.
*
* Timing (rising clk edges; the plan, Conversion, and the wake-up budget): a wake edge is
* captured at once; pd falls on the 3rd edge after it (2 synchroniser flops, then the accepting
* edge), no sooner than 4 periods after pd last rose nor than the 4th edge after the reset's
* release; rdy, synchronised by 2 flops, must be seen by the 24th edge after pd fell, i.e. be
* high before the 22nd (else err = 1 and pd = 1 on the 24th, no done); ring_en rises 4 edges
* after rdy is seen; strobe 64 edges later; the code lands, done rises (for one period), and
* pd rises again 2 edges after strobe.
*
* Port order: supplies; host inputs; inputs from the isolation cells (q0_i..q14_i, tap k);
* outputs to the blocks; outputs to the host (code0 = LSB).
.subckt mrt_ctrl_io VDD VSS clk_in rst_n_in wake_in rdy_i q0_i q1_i q2_i q3_i q4_i q5_i q6_i
+ q7_i q8_i q9_i q10_i q11_i q12_i q13_i q14_i ta_i tb_i
+ pd ring_en strobe done valid err code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13

* host inputs: kit input buffers (buf_2: ~2.3 fF input, ~0.1 ns at 1.8 V)
Xib_clk  clk_in   VSS VSS VDD VDD clk_b  sky130_fd_sc_hd__buf_2
Xib_rst  rst_n_in VSS VSS VDD VDD rst_b  sky130_fd_sc_hd__buf_2
Xib_wake wake_in  VSS VSS VDD VDD wake_b sky130_fd_sc_hd__buf_2

* to the logic: one bridge, node list MSB first = din[20:0] of mrt_ctrl_cosim,
* din = {clk, rst_n, wake, rdy, ta, tb, q[14:0]}; threshold at mid-supply, 50 ps (the cells'
* own delays are in the transistors above and in the isolation cells)
Aadc [clk_b rst_b wake_b rdy_i ta_i tb_i
+     q14_i q13_i q12_i q11_i q10_i q9_i q8_i q7_i q6_i q5_i q4_i q3_i q2_i q1_i q0_i]
+    [dclk drst dwake drdy dta dtb
+     dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] mrt_io_adc
.model mrt_io_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* the logic: dout[19:0] = {pd_n, ring_en, strobe, done, valid, err, code[13:0]}, MSB first;
* every output 0.35 ns after its clock edge (an hd flop's clock to output). pd leaves
* inverted and is inverted back here, so that it reads 1 from the operating point on
* (d_cosim starts every output at 0, before the reset is evaluated).
Alogic [dclk drst dwake drdy dta dtb
+       dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+      [dpd_n den dstb ddone dvalid derr
+       dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] mrt_io_logic
.model mrt_io_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/mrt_ctrl.vvp"] delay=0.35n
Apd_inv dpd_n dpd mrt_io_inv
.model mrt_io_inv d_inverter rise_delay=10p fall_delay=10p

* from the logic: supply-level edges of 0.5 ns (an hd cell's output slew into a short wire)
Adac_blk [dpd den dstb] [pd_l ring_en_l strobe_l] mrt_io_dac
Adac_host [ddone dvalid derr dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13]
+         [done valid err code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+          code11 code12 code13] mrt_io_dac
.model mrt_io_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.5n t_fall=0.5n

* drivers on VDD for the outputs to the analog blocks (kit buf_2 as transistors)
Xob_pd  pd_l      VSS VSS VDD VDD pd      sky130_fd_sc_hd__buf_2
Xob_en  ring_en_l VSS VSS VDD VDD ring_en sky130_fd_sc_hd__buf_2
Xob_stb strobe_l  VSS VSS VDD VDD strobe  sky130_fd_sc_hd__buf_2
.ends mrt_ctrl_io
