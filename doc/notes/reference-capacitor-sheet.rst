Capacitor sheet of the reference layout
=======================================

The first extraction after the decoupling capacitors were stacked in two
columns did not match the schematic: one net of cap_mim_m3_1 bottom plates
stood apart from vss. The metal3 sheet of each column was painted from its
own lowest array, and the vss bar lay under the taller dump column only, so
the vcm and vth column's sheet ended above the bar. Both sheets now reach
down to the bar, and ``signoff extract signoff/reference.toml reference``
matches.
