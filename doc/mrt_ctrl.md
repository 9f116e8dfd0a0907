# Conversion control

The control (rtl/mrt_ctrl.sv and its parts) runs on the host's 4 MHz clock. It sits on VDD, the always-on
supply, and reads the analog half through the boundary isolation cells, which hold every input at 0 while
pd = 1.

## Sequence
States change on rising clk edges.

| state | outputs | leaves when |
|---|---|---|
| IDLE | pd = 1 | a synchronised request, once pd has been 1 for 4 whole periods (after a short reset too) |
| POWER | pd = 0 | rdy is seen through its synchroniser (next: SETTLE), or 24 periods pass (err = 1, back to IDLE) |
| SETTLE | pd = 0 | 4 periods; the coarse counters stay cleared after the isolation cells open |
| COUNT | ring_en = 1 | 64 periods (16 us); strobe rises and the counters are sampled on that edge |
| DECODE | strobe = 1 | 2 periods: the latched taps are decoded, then code lands with done for one period |

- A rising wake edge of any width sets the capture flop at once. Two flops on the free clock synchronise it,
  and the request is accepted on the next edge. A request while busy is kept and served next.
- The rdy synchroniser is held cleared while pd = 1, so every conversion waits for a fresh ready.
- err is cleared when a request is accepted, so every timeout gives a new rising edge. A timeout leaves code
  and valid unchanged.
- While idle only the wake capture flop, the request synchroniser and the clock gate's latch see clk. All
  else runs on a gated clock, enabled while busy, while a request is synchronised, and for the first 4 edges
  after pd rises.

## Code
The code counts the ring's phase steps from its start to the strobe. Counter A counts ta (rising at steps
2N, 4N, ...), counter B counts tb (steps N, 3N, ...), with N = 15. The decoder gives the fine phase p in
[0, 30), and the counter that did not switch near the strobe is used:

| p | code |
|---|---|
| 8 to 22 | 30 A + p |
| 0 to 7 | 30 B + p |
| 23 to 29 | 30 (B - 1) + p |

Each counter has 9 bits and a sticky carry; once the chosen counter has wrapped, the code saturates at
16383 (511 x 30 + 29 = 15359 still fits 14 bits).

The tab decoder takes the normalised taps t_k = q_k xor (k odd), which are all ones in the held state. For
p < 15 the pattern is 0^p 1^(15-p) (t_0 first), and for p >= 15 it is 1^(p-15) 0^(30-p). A pattern with c
ones decodes to 15 - c or 15 + c. The decoder counts c over all 15 taps, so one flipped bit moves it by one
step, and picks the half by which end holds more ones (t_14..t_12 against t_0..t_2). A tie, which only a
bubble next to a wrap of the pattern makes, takes the cyclic midpoint (15 for c <= 7, 0 for c >= 8). Over
all 30 phases one flipped bit moves p by at most one step and two by at most four.

## Co-simulation
rtl/mrt_ctrl_cosim.sv wraps the control with one input and one output vector for ngspice's d_cosim
(Icarus): din = {clk, rst_n, wake, rdy, ta, tb, q[14:0]}, dout = {pd_n, ring_en, strobe, done, valid, err,
code[13:0]}. pd leaves inverted and bench/mrt_ctrl_io.spice inverts it back, because d_cosim starts every
output at 0 before the reset is evaluated and the analog half must see pd = 1 from the operating point on.

## Tests
- tests/ctrl runs a short self-checking Icarus test around a behavioural ring, latches and ready (make
  test-ctrl). Its expected code is the stand-in ring's own step count.
- The logic bench (bench/logic_tb.sv, signoff bench `logic`) runs the control inside the real-number model
  (doc/mrt_model.md), with a fixed seed: the ring's frequency swept in steps finer than one phase step over
  many seams at low, middle and high codes and at random frequencies, saturation, 1 ns wake pulses at random
  phase, rdy around the timeout's last edges, a reset in every state, requests during DECODE and back to
  back, the gated clock held while idle, and ring start offsets of 28-62 steps (2N f dt). The expected code
  is the model's own step count. 4726 checks, 26 s (CI run of aabb93a, 2026-12-24).
- The reset test (bench/reset_tb.sv, signoff bench `logic_reset`) starts every output unknown and drives
  rst_n from 1 or x to 0 with clk running, stopped low and stopped high. It checks the outputs after the
  reset edge and after the first clk edge in reset, on the RTL and on the Yosys netlist with the kit's hd
  cells and their Verilog models. The netlist maps the clock gate's latch to sky130_fd_sc_hd__dlxtn_1.

## Flow
flow/run.sh takes the control through the kit's stock OpenROAD flow (sky130hd) and times the routed design
at the slow (ss, -40 C, 1.60 V, the kit's coldest slow view) and the fast (ff, 100 C, 1.95 V) corner, one at
a time, with a 5% derate. The clock gate is the kit's sky130_fd_sc_hd__dlclkp_1 there (flow/mrt_clkgate_hd.sv),
and the ports are left unbuffered, since the outputs drive the isolation cells.

| clock | period | source |
|---|---|---|
| clk | 250 ns | host |
| ta, tb | 100 ns (bound; the ring's period is ~110-250 ns) | restored ring tap 14 and its inverse |
| wake | its own clock | the wake capture flop |

Every crossing between them is bounded at 20 ns with no hold check:

- ta and tb counters into the sampled registers: the decoder reads the counter whose edges lie at least 8
  phase steps (~40 ns) on either side of the strobe edge on which both are sampled.
- cnt_run into the counters: it rises with ring_en, and the first tick comes 15 steps later.
- wake capture into the request synchroniser, and ack back into the capture flop's clear.
- rdy and rst_n into their synchronisers.
