Cascode regulator on the drawn potentiostat
===========================================

The regulator pair was first enlarged from W 1 / L 4 to W 2 / L 8 units,
because the single unit on c (xmac) made 0.0086 LSB^2 of the excess noise
at ss_0C_1v71, mostly flicker. On the schematic that kept
cascode_stability at one crossing at every corner. On the first extracted
potentiostat, ``signoff sim signoff/sokfoldslope.toml potentiostat_loops
--corner ss_0C_1v71`` counted two crossings. After the 5 mV step on isns
at zero sensor current, c rose by 0.04 mV, fell to -0.062 mV and came back
0.003 mV above its final value, which is 5 % of the peak.

The cause is the capacitance on c. The 16 um^2 gate of xmac already put
about 0.14 pF on the node, against 35 fF at W 1 / L 4, and the drawn block
adds about 45 fF of wiring, mostly 15 fF each to the ibias and we tracks that
run beside the c track under the regulator row. The pole at c sits at a few
nA behind the cascode, so the extra charge took the loop over the edge.

The units are now W 1.5 / L 6, which puts about 77 fF of gate on c. The
extracted potentiostat then gives one crossing at the three corners, and the
excess noise on it is 0.378 LSB at ss_0C_1v71 against 0.377 with the
W 2 / L 8 units.
