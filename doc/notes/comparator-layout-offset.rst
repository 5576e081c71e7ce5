Offset and delay of the drawn comparator
========================================

The first drawing of the comparator matched the schematic in LVS and was
clean in DRC, but the comparator transient testbench on its extracted
netlist at tt_27C_1v80 took every 0.5 and 2 mV decision of one sign as the
other sign, and only the 5 mV ones right, so the latch had an offset of 2 to
5 mV at the input. Only the tracks of inp, inn, pre_p and pre_n had vss on
both sides then. The latch nodes shared their channels with the clock and
with each other's neighbours: clk_d coupled 2.63 fF to lat_n and 0.99 fF to
lat_p, and lat_p coupled 3.09 fF to mid_n against 0.24 fF from lat_n to
mid_p. At the falling clock edge lat_n was kicked to -70 mV and lat_p to
-24 mV, and lat_p won every decision.

Three changes were tried in turn, each checked with ``signoff extract
signoff/comparator.toml comparator`` and the same testbench at
tt_27C_1v80:

* vss on both sides of every track and spine of inp, inn, pre_p, pre_n,
  mid_p, mid_n, lat_p and lat_n, with the two tracks of a pair equally
  long, the preamplifier loads moved next to the pair and the set and reset
  inverters moved to the ends of the StrongARM rows. The cross couplings
  fell below 1 fF, but lat_p carried 41.9 fF against 38.2 fF on lat_n, and
  the 0.5 mV decisions failed with the opposite sign.
* vdd tracks run the full channel and the spines of a pair are equally
  long. lat_p still carried 42.2 fF against 38.6 fF. A staircase of 0.2 mV
  steps at the input put the trip point between +0.4 and +0.6 mV.
* A vss track also goes at the top and bottom of a channel when the first
  or last track belongs to a pair, because in one channel lat_n was the
  first track under a row and had one neighbour less than lat_p. The latch
  nodes then carry 43.3 and 42.8 fF, the testbench makes no wrong decision
  at any corner, and a staircase of 0.1 mV steps puts the trip point between
  +0.2 and +0.3 mV at tt_27C_1v80.

The latch nodes now carry about 43 fF of wiring where the schematic's
estimate was 1 fF, so the decision takes 46.6 ns at tt_27C_1v80, 101.2 ns at
ss_0C_1v71 and 28.9 ns at ff_70C_1v89, against 4.4, 9.3 and 2.9 ns on the
schematic. The testbench looked for the output edge only up to about 47 ns
after the clock edge and stopped at ss_0C_1v71 with "out edge of cycle 1 not
found". It now looks up to 350 ns after the edge, and an own row of the
comparator's configuration holds the delay to 250 ns, half the time to the
rising edge at which the sequencer samples comp. Centring every row on the
StrongARM's axis moved the latch rows away from the spines and raised the
latch nodes to 50 fF, so only the two StrongARM rows are centred.
