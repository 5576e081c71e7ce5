Comparator decisions lost at a coarse time step
===============================================

The first latch had a strong tail (W 2 um, L 0.15 um) behind a preamplifier
with a gain of about 4. In the comparator transient testbench on the schematic at tt_27C_1v80
with a 1 ns time step, the latch decided against the input at 0.5 mV of
overdrive, while the same deck with a 10 ps step decided correctly. Both latch
nodes rose together within about 2 ns, and the 2 mV difference from the
preamplifier was lost in the integration error of that common-mode rise.

The tail was made weak (W 0.42 um, L 2 um), and the preamplifier gain was
raised to about 10 by cross-coupled loads at 0.8 of the diode gm. With a
tail of L 1 um the 1 ns step still failed at ff_70C_1v89. With L 2 um, scratch
copies of the testbench with a 1 ns step give no wrong decision at tt, ss and
ff, and the 0.1 ns testbench gives none either.
