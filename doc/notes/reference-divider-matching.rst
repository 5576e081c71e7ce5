Matching of the divider strings
===============================

dump and vcm come from two separate strings of seventeen res_high_po units,
tapped at 8/17 of vdd. With units of W 0.35 / L 41 the kit's body mismatch
(2.06 % um) gives each unit 0.54 %, each tap 1.2 mV and the difference
between the taps 1.7 mV rms at 1.8 V. Scratch operating points of the
charge testbench's mismatch samples at tt_27C_1v80 put dump 0.6 to 2.6 mV
above vcm, on top of the integrator's offset.

The units are now W 1.41 / L 180, which keeps the 42 kohm unit and the
2.5 uA of each string and cuts the difference between the taps to about
0.4 mV rms. The head resistance adds less than a quarter of that. 1.41 um is
one of the widths that the layout generator draws. The vth tap stays on the
vcm string. The residual charge and leakage figures with the new strings are
in the note on the integrator's offset under mismatch, which was changed at
the same time.
