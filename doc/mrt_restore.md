# Restorers (mrt_restore)

Each of the 15 identical slices restores one tap, which swings from VSS to V_ring (0.98-1.18 V over the
corners), to a full VDDA level with the same polarity. A ratioed first stage (strong nfet, weak long hvt
pfet) is followed by an inverter on VDDA.

- With the tap high, the nfet wins. The pfet sees only Vsg = VDDA - V_ring (0.45-1.0 V over the corners),
  near or below the hvt threshold, and its 1.5 um channel caps what it conducts.
- With the tap low, the nfet is off and the pfet pulls x up within ~1 ns.
- The output inverter trips high (pfet 4 x the nfet), so the slow rise of x is caught early.

A rising tap is seen when it passes the first stage's trip point, near V_ring/2. The first cut's core bench
(schematic, five corners) gave mean rise and fall delays within 1 ns of each other and a spread of
0.13-1.6 ns over the 15 taps, against td = 4.5-5.3 ns. The spread comes from the tap swing (set by the ring)
and the trip point (set by VDDA and Vtn) moving apart over process and supply. It makes alternate fine
steps slightly long and short and does not reorder the taps.

The bank draws 1.8 uA at tt and 12.3 uA at ff, 1.98 V, 100 C (core bench, first cut), mostly crowbar while
a slow tap passes the trip point. The hvt pull-up at L = 1 um drew 15.0 uA there, and the 0.42/0.5 hvt bin
conducts ~1.5 uA at Vsg = 0.3 V at ss, so both were avoided. Every slice loads its tap alike with 0.82 um^2
of gate (~6 fF).
