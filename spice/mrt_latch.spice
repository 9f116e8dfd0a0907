.subckt mrt_latch VDDA VSS d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
* pulse delay: three inverters, L = 1 um, 0.3-0.7 ns each
xn_d1 s1 strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_d1 s1 strobe VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_d2 s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_d2 s2 s1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_d3 sdn s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_d3 sdn s2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pn = NAND(strobe, sdn): low for the pulse; 2 x nfets for the series stack
xn_a pn strobe na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_b na sdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_a pn strobe VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_b pn sdn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* p = NOT pn: drives 15 pass-gate nfets and the bank-long line
xn_p p pn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_p p pn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84
x0  VDDA VSS d0  p pn q0  mrt_latch_slice
x1  VDDA VSS d1  p pn q1  mrt_latch_slice
x2  VDDA VSS d2  p pn q2  mrt_latch_slice
x3  VDDA VSS d3  p pn q3  mrt_latch_slice
x4  VDDA VSS d4  p pn q4  mrt_latch_slice
x5  VDDA VSS d5  p pn q5  mrt_latch_slice
x6  VDDA VSS d6  p pn q6  mrt_latch_slice
x7  VDDA VSS d7  p pn q7  mrt_latch_slice
x8  VDDA VSS d8  p pn q8  mrt_latch_slice
x9  VDDA VSS d9  p pn q9  mrt_latch_slice
x10 VDDA VSS d10 p pn q10 mrt_latch_slice
x11 VDDA VSS d11 p pn q11 mrt_latch_slice
x12 VDDA VSS d12 p pn q12 mrt_latch_slice
x13 VDDA VSS d13 p pn q13 mrt_latch_slice
x14 VDDA VSS d14 p pn q14 mrt_latch_slice
.ends mrt_latch

.subckt mrt_latch_slice VDDA VSS d p pn q
* pass gate, 2 x minimum: minimum width failed to write a 1 at ss, 0 C, 1.62 V
xn_t q p d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_t q pn d VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* storage loop: minimum inverter, weak L = 2 um keeper that the pass gate overrides
xn_i qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_i qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_k q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_k q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mrt_latch_slice
