# Drawn core

The core is drawn as three leaves that mrt_core stacks: the ring (mrt_ring) at the bottom, the restorers
(mrt_restore) above it and the phase latches (mrt_latch) on top. Each leaf is one short Magic script in
layout/ that places the kit's device generators and paints its wires. `make layout` writes the GDS under
build/layout/, which is never committed.

![The drawn core: ring, restorers and latches stacked as in mrt_core](core_layout.png)

The picture is made by `make layout-plot` from the built GDS.

## Floor plan

All three leaves share one slice pitch, P = 6.0 um. Column j (0 to 16) has its centre at x = (j + 0.5) P in
the leaf's own coordinates, with the origin at the lower left corner. The ring is folded, so that every
stage-to-stage wire spans two columns instead of running back across the row:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Stage | dummy | 0 | 14 | 1 | 13 | 2 | 12 | 3 | 11 | 4 | 10 | 5 | 9 | 6 | 8 | 7 | dummy |

Tap k leaves the ring at the top edge of its column, and restorer k and latch k sit in the same column, so a
tap, its restorer and its latch stand in one vertical line. Every leaf has VSS on metal1 at its bottom and its
supply at its top (in the ring, the rail vp), with the body ties inside those rails.

## Ring leaf

Every stage is one slice: the a pair (na under pa) in the middle of the column and the b devices beside it
(nb to the right, pb to the left). The stage output y is a metal2 tap line at the column centre, from the na
drain through the pa drain to the top edge. The a gates are joined by a li line under the tap line.

- Stage-to-stage wires run on four metal1 tracks in a channel between the nfet and pfet rows. Each starts
  with a via1 on the tap line of stage k and ends with an mcon on the a-gate line of stage k+1, two
  columns away. Right-going taps (ph0 to ph6) alternate on the two lower tracks, left-going taps (ph8 to
  ph13) on the two upper ones.
- The turns ph7 (column 15 to 14) and ph14 (column 2 to 1) join neighbouring columns. Their track runs on
  by one more pitch into the dummy column, so every tap carries exactly 2P of track.
- A fifth track carries the b inputs: en from the left edge to column 1 (stage 0), VDDA for stages 1 to 14.
- The dummy stages in columns 0 and 16 hold the same devices with every pfet terminal on vp and every nfet
  terminal on VSS, so netgen sees shorted devices and drops them.
- The stage pfets sit in one n-well on vp. The feed pfet_01v8_lvt (4/10) is placed right of the row in an
  n-well of its own on VDDA, with its drain on the vp rail and its gate on pb. A region of 24 x 9.8 um is kept
  there (about four times the feed's footprint). W, L and nf of the feed are set at the top of the script.
- The 8 x 8 um MIM sits over columns 7 and 8. Its bottom plate is part of a metal3 sheet on VSS over the
  whole row, so every tap line has the same metal above it. The top plate reaches the vp rail through a via
  stack between columns 6 and 7, 1.34 um clear of the MIM (capm.11).

| Port | Layer | Place |
|---|---|---|
| ph0 ... ph14 | metal2 | top edge, centre of column c(k) |
| VSS | metal1 | bottom rail, left end |
| en | metal1 | b track, left edge |
| VDDA | metal1 | n-tap of the feed |
| pb | metal1 | above the feed's gate |
| nb | metal1 | beside pb, not connected inside the ring |

The leaf is 126 x 9.8 um including the feed room (the row itself is 102 um wide). The height is set by the
MIM and its clearance to the vp stack, not by the devices.

### Ring results

`signoff run signoff/mrt_ring.toml` ends SIGNOFF PASS. The KLayout deck and Magic's full rules find no
violation, and 62 devices and 20 ports match. The pex netlist holds 206.6 fF of wiring.

The row is judged on bench/ring.sp: the extracted ring fed by mrt_bias, en through a kit buf_2, the taps
loaded by the restorer and latch banks (strobe low), f measured on restored tap 0 from 2 to 4 us.

| Corner | steps (min 1600) | f (MHz) | V_ring (V) | I_ring (uA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2682 | 5.59 | 1.14 | 2.06 |
| ss, 1.62 V, 0 C | 2077 | 4.33 | 1.18 | 1.57 |
| ff, 1.98 V, 100 C | 4301 | 8.96 | 1.06 | 3.29 |

The extracted wiring on each tap is 6.3 to 6.7 fF (mean 6.5 fF), against the 3 fF per tap estimated before
layout. About 2.8 fF of it is to VSS, 1.1 fF to vp, 0.5 fF to VDDA and 1.5 to 2 fF to the other taps on the
neighbouring tracks. The schematic bench gives 8.20 MHz at tt, so the drawn ring runs 32 %
slower (td = 5.97 ns against 4.07 ns).

Without the metal3 sheet the taps carry 4.9 to 6.4 fF. The two taps under the MIM then take about 1 fF more
than the others, so the sheet was kept for the uniform load.

## Restorer leaf

The 15 slices are one cell (mrt_restore_slice: xn1, xp1, xn2, xp2) placed in columns 1 to 15 in the folded
order. VSS and the substrate taps run along the bottom, the n-well with the VDDA rail and its taps along the
top. in_k sits on metal2 at the bottom edge at x = 6 c(k) + 3.0 um, where the ring's ph_k leaves it, and
out_k on metal2 at the top edge at x = 6 c(k) + 0.775 um, where the latch bank's d_k enters. The leaf is
102.0 x 5.5 um.

`signoff run signoff/mrt_restore.toml` ends SIGNOFF PASS. The row restore_skew holds the spread of the 30
restorer delays (every tap, rising and falling) under 2 ns, on bench/restore.sp: the extracted bank driven
by the real ring and reference, its outputs into the latch bank.

| Corner | skew (ns) | rise delay (ns) | fall delay (ns) | V_ring (V) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.282 | 1.82 | 1.58 | 1.125 |
| ss, 1.62 V, 0 C | 0.354 | 2.54 | 2.85 | 1.159 |
| ff, 1.98 V, 100 C | 0.208 | 1.18 | 0.99 | 1.052 |

The extracted wiring is 1.33 fF on each input and 1.12 fF on each output, and every slice is the same cell.

## Latch leaf

The 15 slices are one cell placed in columns 1 to 15 in the folded order, d_k on metal2 at the bottom edge
and q_k on metal2 at the top edge. The pulse lines p and pn run on metal1 between the nfet and pfet rows past
every slice to the pulse generator, which sits right of column 16 with the strobe pin. The leaf is
112.5 x 6.05 um.

`signoff run signoff/mrt_latch.toml` ends SIGNOFF PASS. The row latch_capture (latch_ok = 1) is judged on
bench/latch.sp: a word and then its complement change about 1 ns before the strobe, each q must take the
word present at the capture and hold it while the inputs move back.

| Corner | latch_ok | pulse, extracted (ns) | pulse, schematic (ns) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 1 | 2.00 | 1.39 |
| ss, 1.62 V, 0 C | 1 | 3.12 | 2.09 |
| ff, 1.98 V, 100 C | 1 | 1.49 | 1.06 |

Each q carries 2.4 fF of wiring, p 18.0 fF and pn 19.7 fF. The pulse is longer than on the schematic because
the 0.42 um NAND pfet pulls pn up into that wire and 15 gates.

## Limits of the ring leaf

- The feed's source and drain wiring is drawn for one finger. The script stops on another nf.
- A feed of 7/18 fits the kept room, but Magic's LU.3 then asks for an n-tap on its left side as well.
- The ring's n-well ends 0.2 um below its top edge, and its top rail 0.31 um below it.
