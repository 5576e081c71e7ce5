Corners of the reference's mismatch row
=======================================

The first run of ``signoff run signoff/reference.toml`` passed its Iref row
on 30 samples at tt_27C_1v80 only, and noted that no run had set the
resistor or capacitor corner. A row with samples runs at the typical corner
unless it names its corners. The row now lists the three corners, where
ss_0C_1v71 has the lowest Iref.
