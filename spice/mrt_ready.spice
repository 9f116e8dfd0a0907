.subckt mrt_ready VDDA VSS pb nb rdy
* reference copy: two unit pfets in series, ~I_u/2
XP1 p1 pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 c pb p1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floor: 16 nfets 0.5/20 in series, trip near half the least reference current; 0.42/20 fails to converge at ss
XF1 c VDDA f1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2 f1 VDDA f2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF3 f2 VDDA f3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF4 f3 VDDA f4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF5 f4 VDDA f5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF6 f5 VDDA f6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF7 f6 VDDA f7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF8 f7 VDDA f8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF9 f8 VDDA f9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF10 f9 VDDA f10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF11 f10 VDDA f11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF12 f11 VDDA f12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF13 f12 VDDA f13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF14 f13 VDDA f14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF15 f14 VDDA f15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF16 f15 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* c's capacitor, ~0.2 pF: holds off the copy's drain coupling, charged past the trip in ~0.2 us
XCC c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* power-on pulse: ~0.2 pF from VDDA, three 0.5/20 nfets to VSS, ~0.3 us after a fast VDDA edge
XCR VDDA por sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 por VDDA r1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 r1 VDDA r2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 r2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keeper: sinks tens of microamps from c during the pulse
XK c por VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first inverter: threshold ~0.78 V at tt; the long nfet limits crowbar while c passes slowly
XI1P cb c VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N cb c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cb's capacitor to VDDA, ~34 fF: cb follows a fast VDDA edge, so rdy starts at 0
XCB VDDA cb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* output inverter, minimum: the isolation cell's input and ~50 um of wire
XI2P rdy cb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N rdy cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mrt_ready
