# Phase latches (mrt_latch)

A pulse generator shared by the bank opens every slice's transmission gate for a short window after strobe
rises. Three L = 1 um inverters delay strobe, and a NAND of strobe and the delayed inverse makes the pulse
(pn low, p high). Each slice then keeps its value in a static loop while strobe stays high.

- The taps are sampled when the one gate pulse closes, so the capture skew between taps is that of one line
  plus the restorers' spread, not of 15 clocks.
- Outside the pulse no latch node moves while the ring runs, so the bank draws only leakage. A latch held
  transparent through the window would toggle with every tap (~2 uA, estimate).
- The pulse is 1.0 ns at ff, 100 C, 1.98 V, 1.4 ns at tt and 2.2 ns at ss, 1.62 V, and a write takes
  0.2-0.5 ns there (transient of the bank driven by minimum inverters with 5 fF on each q, first cut).
- The capture instant is strobe's rise plus the pulse width. The control reads q one to two clk periods
  later. Between conversions VDDA is clamped, so q holds no word then.

At minimum width the transmission gate did not write a 1 at ss, 0 C, 1.62 V, so it is twice the minimum.

The phase sweep (bench/phase.sp) shows every code in order on the drawn core. On it the codes come in
pairs of unequal width, the even ones 0.25-0.45 and the odd ones 1.5-1.7 times the mean (tt, 0 C, 1.98 V),
so the strobe steps through the ring's period in four interleaved vernier lanes, 160 captures at most
~0.25 of a mean code width apart.
