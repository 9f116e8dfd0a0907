.subckt mrt_core VDDA VSS pb nb en strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ta tb
xring VDDA VSS pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 mrt_ring
xrest VDDA VSS ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 mrt_restore
xlat VDDA VSS r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 mrt_latch
xglue VDDA VSS en strobe ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 ta tb mrt_core_glue
.ends mrt_core

* wires between the drawn leaves (estimates, ~0.15 fF/um) and the ta/tb drivers; the leaves abut pin to
* pin in each column (ph_k, r_k), so only en and strobe run a wire from the core's edge
.subckt mrt_core_glue VDDA VSS en strobe ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 ta tb
* en and strobe from the core's edge (~20 um)
cw_en     en     VSS 3f
cw_strobe strobe VSS 3f
* ta/tb drivers: minimum inverters, so r14 carries one gate more than the other taps
xn_tb tb r14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_tb tb r14 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_ta ta tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_ta ta tb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* tb to the ta driver (~5 um)
cw_tb tb VSS 1f
.ends mrt_core_glue
