Integrator offset under mismatch
================================

With five fixed-seed mismatch samples the residual charge and the leakage
into sum missed their limits (see the notes on residual charge and leakage
under mismatch). sum settles at vcmf plus the integrator's input offset,
which was about 5 mV rms, while dump comes from its own divider string.

Operating points of the integrator alone, as a follower at 0.47 vdd in
scratch decks of the same mismatch samples (tt_27C_1v80, not kept in the
project), split the offset by device. The kit's matching constants are
10.9 mV um for pfet_01v8_lvt, 5.9 mV um for pfet_01v8 and 3.4 mV um for
nfet_01v8, per device. Each pair's share of the offset is its threshold
difference times its gm over the input pair's gm. The table gives the old
sizes.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - gm / gm of the pair
     - Offset, rms
   * - xpinn, xpinp
     - lvt W 16 / L 1
     - 1
     - 3.9 mV
   * - xnsinkm, xnsinko
     - W 2 / L 4
     - 1.44
     - 2.4 mV
   * - xploadm, xploado
     - lvt W 16 / L 4
     - 1.06
     - 2.0 mV

The sinks and the load count more than expected because the pair runs at a
gm/Id of only 17 /V and the sinks at 10 /V. The cascodes add nothing
measurable.

The pair is now W 64 / L 6 (W/L near 11, still in weak inversion), the
sinks W 8 / L 20 at the same W/L as before, and the load pfet_01v8 W 16 /
L 8. The standard-Vt load keeps its drain at the old voltage, because the
cascode gate (vbpc) sets it, and matches twice as well as lvt. Its area is
held at 128 um2 because its gate capacitance sets the mirror pole. The
estimated offset is 1.1 mV rms, and the follower offsets of five samples
went from -7.1 to 3.0 mV down to -2.5 to 0.5 mV. The same scratch
operating point at tt_27C_1v80 draws 7.6 uA from vdd with the 1 uA bias
input, against 7.5 uA before, because the longer sinks carry 2.3 uA.

The divider strings were widened at the same time (see the note on the
matching of the divider strings). The figures below are on the schematic,
from ``signoff sim signoff/sokfoldslope.toml charge --corner CORNER
--schematic -j 2 --samples 5``.

.. list-table::
   :header-rows: 1

   * - Corner
     - sum - dump
     - residual_fc
     - spread_fc
   * - tt_27C_1v80
     - -1.2 to 2.8 mV (0 and 2.5 nA)
     - 0.040 to 0.249
     - 0.023 to 0.083
   * - ss_0C_1v71
     - -1.3 to 3.4 mV (0 to 5 nA)
     - 0.115 to 0.249
     - 0.035 to 0.131
   * - ff_70C_1v89
     - -1.2 to 3.1 mV (0 to 5 nA)
     - 0.040 to 0.221
     - 0.042 to 0.084

The spread still misses its limit at ss_0C_1v71 in two samples (3 and 5,
0.131 and 0.123 fC), where sum - dump is +1.8 to +3.4 mV. In every run
sum - dump rises by about 1 mV from 0 to 5 nA, and at ss_0C_1v71 the
residual follows it more steeply than at the other corners. The same two
samples sit at the top of the range at every corner, which points to a
common draw in the integrator or the strings rather than to the corner.
This is not fixed yet. The next step is to split sum - dump in samples 3
and 5 between the integrator's offset and the strings, and then to enlarge
the device that dominates (the load is held by the mirror pole, the pair
by its input capacitance).

With 10 samples at ff_70C_1v89 on the schematic
(``signoff sim signoff/sokfoldslope.toml leakage --corner ff_70C_1v89 -j 2
--samples 10 --schematic``) sum - vcm spans -0.7 to 1.9 mV and the leakage
into sum 1.6 to 19.4 fA, against 5.0 to 120.7 fA before.
