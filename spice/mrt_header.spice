* mrt_header -- power header of the analog domain, with its gate driver and the VDDA clamp.
*
* pd = 1 (power-down): header gate hg at VDD (switch off), clamp gate cg at VDD (VDDA held at VSS, so no
* VDDA net rests at mid-supply; the design review, R7). pd = 0: clamp off, header on.
* Break-before-make from a delayed copy pd_d of pd:
*   hg = pd OR pd_d   -> on wake the header turns on only after pd_d has fallen (the clamp is off by then);
*   cg = pd AND pd_d  -> on sleep the clamp turns on only after pd_d has risen (the header is off by then).
* Every driver device sits on VDD, the always-on supply (the plan, Power domains and isolation).
*
* Header: pfet_01v8, L = 0.5 um (the plan, Blocks: L >= 0.5 um keeps the off-current at ff, 1.98 V,
* 100 C within its 60 nA budget; the design review, R9). Drop budget 30 mV at the ~25 uA mean load:
* R_on <= 1.2 kohm. Hand estimate at ss, 1.62 V, 0 C: |Vov| ~ 0.8 V, uCox_p ~ 50 uA/V^2,
* R_on = L/(uCox W Vov) -> W >= 10 um; 4 fingers of 4 um (16 um) give margin for the ring's current peaks.
* VDDA decoupling: a 30 x 30 um MIM capacitor (~1.9 pF) on metal 3/4 above the blocks holds VDDA through
* the ring's and restorers' current peaks; the clamp empties it in a few ns on sleep.
*
.subckt mrt_header VDD VSS pd VDDA
* -- delay pd -> pd_d: four inverters with long channels, ~3-5 ns each, so the two switches never overlap
XD1 d1 pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 d1 pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 pd_d d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8 pd_d d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- hg = NOT(NOR(pd, pd_d)); L = 0.5 um on the gates that stay on VDD in power-down, for low leakage
XO1 o1 pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2 nor pd_d o1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3 nor pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO4 nor pd_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter driving the header gate (16 um of pfet gate, ~30 fF): a few ns edges
XO5 hg nor VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO6 hg nor VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- cg = NOT(NAND(pd, pd_d))
XA1 nand pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 nand pd_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 nand pd a3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA4 a3 pd_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA5 cg nand VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA6 cg nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- the switch: 4 fingers of 4 um, L = 0.5 um (see above)
XH1 VDDA hg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* -- the clamp: 2 um nfet empties ~2 pF of VDDA in a few ns; off (gate 0) while awake
XC1 VDDA cg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- VDDA decoupling, MIM on metal 3/4 (see above)
XCD VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mrt_header
