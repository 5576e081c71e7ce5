Width bins of the reference mirror
==================================

The first redrawn reference used wide units where matching did not seem to
matter: the bias mirrors as two W 10 / L 16 devices each, and the cascodes
as five W 19 / L 10 fingers at the density of the W 0.5 / L 10 output
cascode. In a scratch operating point at ss_0C_1v71 on the schematic the
bias outputs gave 0.63 uA instead of 1 uA, ain sat 114 mV above aref, and
Iref came out 2 % above the 190:1 geometry. The kit's pfet_01v8 is binned in
width, and its current per square at a given gate voltage falls by 2.5 times
from W 1 to W 10 (6.8 and 1.5 nA per square at Vsg 0.8 V, tt). Equal W/L is
not equal density across the bins.

Every device fed from pg is now 2 um wide, the width of the mirror unit, so
the bias outputs are ten W 2 / L 16 units (ib_pot) and five W 2 / L 8 units
(ib_int, ib_cmp), which give 0.99 to 1.00 uA. The cascodes were matched by
their gate-source voltage instead of their density: two W 1 / L 0.5 devices
at 1 uA sit within 6 mV of a W 1 / L 20 device at 5.26 nA at the three
corners, so aref follows ain within 8 mV.
