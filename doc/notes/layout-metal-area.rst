Metal area at small gate contacts and capacitor vias
====================================================

The first DRC run of the drawn core (`signoff run signoff/core.toml --only
drc`) gave metal1 minimum area errors at the lower gate contact of every
W 0.42 um switch, and metal3 minimum area errors at the via stack that
reaches the top plates of both capacitor arrays. The generators draw a
gate contact at both ends of the gate, and the lower one of a narrow
device is smaller than 0.083 um2 with no wire on it. The metal3 pad of the
stack was 0.4 um square, 0.16 um2 against 0.24 um2.

The transistors are now drawn with their upper gate contact only (botc 0),
which carries the via, the via pads were enlarged to 0.40 um along the
stripe, and the metal3 pad of the stack to 0.5 um square. KLayout and Magic
then found no error.
