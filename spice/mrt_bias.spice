.subckt mrt_bias_core VDDA VSS pb nb
* M1: unit nfet diode; W 1-3 / L 8-20 is the ute = -2.03 bin that sets the coefficient
XM1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2a-d: K = 4, separate unit instances so each draws its own mismatch
XM2a pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d pb nb ns VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M3: unit pfet diode, lvt for headroom at ss, 1.62 V, 0 C; L = 10 um for matching and low lambda
XM3 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M4: 1:1 mirror into M1
XM4 nb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R: 61.6 kohm in four equal segments for a common-centroid layout; I_u ~ 2 uA at tt, 27 C
XR1 ns r1 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=14.5
XR4 r3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=14.5
.ends mrt_bias_core

.subckt mrt_bias_su VDDA VSS pb nb
* SP: pull-up of x, standard-Vt: nearly off once nb is up; L = 4 um keeps it under SN at fast corners
XSP x nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SN: sense, a unit nfet copy of nb
XSN x nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SI: weak injector on pb; a 0.42/1 injector overshot to 3-5 x I_u and settled later
XSI pb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mrt_bias_su

.subckt mrt_bias VDDA VSS pb nb
Xcore VDDA VSS pb nb mrt_bias_core
Xsu VDDA VSS pb nb mrt_bias_su
.ends mrt_bias
