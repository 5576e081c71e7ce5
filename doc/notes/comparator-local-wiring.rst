Local wiring of the drawn comparator
====================================

The earlier drawing of the comparator brought every net to a metal2 spine
left of the rows, so each latch node ran the width of its channels and the
height of the latch rows beside shielded spines. It carried about 43 fF
(lat_p 43.3, lat_n 42.8, mid_p 25.9, mid_n 24.8, pre_p 59.9 and pre_n 58.9
fF, each the sum of the capacitors on the net in the netlist of ``signoff
extract signoff/comparator.toml comparator``), and the decision took up to
101.2 ns at ss_0C_1v71.

Now only the ports, pbias and clk_d keep spines. Every other net has tracks
that reach only its own contacts, joined by metal2 risers at the free x
nearest to them, and every row is centred on the StrongARM's axis. The
first cut of this wiring passed DRC and LVS, but the comparator transient
testbench at tt_27C_1v80 took every +0.5 mV decision as negative and found no
output edge for one cycle. The two sides were no longer alike:

* mid_p carried 12.9 fF against 10.9 fF on mid_n, and lat_p 19.7 fF against
  18.5 fF, because the tracks of a pair lay at different heights and their
  stubs and risers differed in length.
* The guard-ring contact of every unit sat at its left side, so the vdd and
  vss stubs beside the mirrored units were not mirrored.
* The risers of clk_d, set_b and reset_b were placed one net at a time and
  passed one latch node more closely than the other (clk_d coupled 0.73 fF
  to lat_p and 0.51 fF to lat_n).

The fixes, each checked with the same extraction:

* The two nets of a pair share one track wherever each keeps to its own half
  of a channel, and risers of a pair are placed as mirror images. The
  preamplifier loads were mirrored, so that pre_p stays on one half from the
  loads to the StrongARM.
* A unit right of the axis takes its ring contact at the right of its ring.
  With this and the shared tracks, mid_p and mid_n carried 7.4 fF each.
* Where the two tracks of a pair both span the axis, they swap order from one
  channel to the next, so that neither net has the longer stubs in both.
* clk_d went back to a spine, because its risers through the logic rows
  found no free column on the axis. Two mirrored risers instead gave 0.76 fF
  to lat_n against 0.62 fF to lat_p. On a spine the couplings are 0.48 and
  0.50 fF.

Two DRC failures were met on the way. Tracks of 0.3 um, narrower than the
0.4 um via pads, left notches under 0.3 um between close vias (met3.2), so
the tracks stay 0.4 um wide. Two risers of one net that met a track 0.31 um
apart broke the via2 and metal2 spacing, so a riser may now join metal2 of
its own net only in the same column. A wider gap (0.8 um) between the pair
tracks and their shields was also tried. It lowered lat_p only from 18.6 to
18.1 fF and raised mid_p to 8.7 fF, so it was dropped.

The latch nodes now carry lat_p 18.6, lat_n 18.3, mid_p 7.5, mid_n 7.4, pre_p
28.3 and pre_n 28.0 fF. ``signoff run signoff/comparator.toml -j 2`` ends
with SIGNOFF PASS, with no wrong decision and delays of 19.0, 40.2 and 12.0
ns at tt_27C_1v80, ss_0C_1v71 and ff_70C_1v89. A staircase of 0.1 mV steps
at tt_27C_1v80 puts the trip point between -0.2 and -0.1 mV in both
directions. The comparator measures 5,799 um2 against 8,049 um2 before.
