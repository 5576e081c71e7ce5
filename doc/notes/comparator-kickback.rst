Comparator kickback at the reset edge
=====================================

With latch input devices of W 2 um and L 0.3 um, the comparator transient
testbench on the schematic showed up to 34 mV of disturbance on inp through 10 kohm at
tt_27C_1v80 and 52 mV at ff_70C_1v89. The peak came about 3 ns after each
rising clock edge, when the reset devices pull both inner latch nodes from vdd
to vss and the step couples through the latch input capacitance into the
preamplifier outputs and on through the input pair to inp.

The latch inputs were reduced to minimum size (W 0.42 um, L 0.15 um). Their
offset is divided by the preamplifier gain and cancels in the count. The peak
is now 5.7 mV at tt, 4.3 mV at ss and 8.1 mV at ff. It lasts a few ns and
carries no net charge over a clock period.
