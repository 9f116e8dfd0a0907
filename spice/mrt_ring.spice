.subckt mrt_ring VDDA VSS pb nb en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
* rail feed: one unit copy of pb, so I_ring = I_u
xfeed vp pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail capacitor, ~0.13 pF: ripple 1-2 % of V_ring, short settling from VDDA
xcrail vp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
x0  vp VSS ph14 en   ph0  mrt_ring_stage
x1  vp VSS ph0  VDDA ph1  mrt_ring_stage
x2  vp VSS ph1  VDDA ph2  mrt_ring_stage
x3  vp VSS ph2  VDDA ph3  mrt_ring_stage
x4  vp VSS ph3  VDDA ph4  mrt_ring_stage
x5  vp VSS ph4  VDDA ph5  mrt_ring_stage
x6  vp VSS ph5  VDDA ph6  mrt_ring_stage
x7  vp VSS ph6  VDDA ph7  mrt_ring_stage
x8  vp VSS ph7  VDDA ph8  mrt_ring_stage
x9  vp VSS ph8  VDDA ph9  mrt_ring_stage
x10 vp VSS ph9  VDDA ph10 mrt_ring_stage
x11 vp VSS ph10 VDDA ph11 mrt_ring_stage
x12 vp VSS ph11 VDDA ph12 mrt_ring_stage
x13 vp VSS ph12 VDDA ph13 mrt_ring_stage
x14 vp VSS ph13 VDDA ph14 mrt_ring_stage
.ends mrt_ring

* one stage: y = NOT(a AND b), supplied from the rail vp
.subckt mrt_ring_stage vp VSS a b y
* input pair: gates ~13 fF set td ~5 ns; the wide pfet lowers V_ring for the feed's headroom
xpa y a vp vp sky130_fd_pr__pfet_01v8 w=1.8 l=0.6 ad=0.522 as=0.522 pd=4.18 ps=4.18
xna y a m VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.6 ad=0.232 as=0.232 pd=2.18 ps=2.18
* spare input: minimum pfet; short wide series nfet barely adds to the pull-down
xpb y b vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mrt_ring_stage
