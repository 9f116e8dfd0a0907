.subckt mrt_restore VDDA VSS in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
x0  VDDA VSS in0  out0  mrt_restore_slice
x1  VDDA VSS in1  out1  mrt_restore_slice
x2  VDDA VSS in2  out2  mrt_restore_slice
x3  VDDA VSS in3  out3  mrt_restore_slice
x4  VDDA VSS in4  out4  mrt_restore_slice
x5  VDDA VSS in5  out5  mrt_restore_slice
x6  VDDA VSS in6  out6  mrt_restore_slice
x7  VDDA VSS in7  out7  mrt_restore_slice
x8  VDDA VSS in8  out8  mrt_restore_slice
x9  VDDA VSS in9  out9  mrt_restore_slice
x10 VDDA VSS in10 out10 mrt_restore_slice
x11 VDDA VSS in11 out11 mrt_restore_slice
x12 VDDA VSS in12 out12 mrt_restore_slice
x13 VDDA VSS in13 out13 mrt_restore_slice
x14 VDDA VSS in14 out14 mrt_restore_slice
.ends mrt_restore

.subckt mrt_restore_slice VDDA VSS in out
* input nfet, 3 x minimum: strong at Vgs = V_ring, trip point near V_ring/2
xn1 x in VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* weak pull-up, hvt 0.42/1.5: caps crowbar and leakage of a high tap (0.42/0.5 hvt leaks at ss)
xp1 x in VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter, pfet 4 x nfet: trips high to catch the slow rise of x early
xn2 out x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out x VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends mrt_restore_slice
