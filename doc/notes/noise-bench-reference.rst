Threshold noise testbench levels
================================

The threshold noise testbench fed vcm, dump and vth from ideal sources
through 50 kohm and biased the integrator and the preamplifier from ideal
1 uA sources. The noise of the divider, of its decoupling and of the bias
mirrors was missing, and ideal sources stood between blocks.

The testbench now takes vcm, dump, vth, Iref and both bias currents from the
reference block, fed with 1 uA through 100 Mohm. The potentiostat with the
sensor model and Vpol through 1 kohm holds WE for the pedestal sink. Its pass
current returns to vdd, because its noise belongs to the code-noise budget
and would otherwise be integrated on the capacitor. The bench-only source
that sets vint at vth now copies the divider's vth - vcm, which is 3/17 of
vdd rather than the 0.18 of vdd it held before.

A per-device .noise of the same deck (one point a summary) at tt_27C_1v80
shows 26 uV rms from the vcm and vth string and 3 uV from the reference's
transistors, against 44 uV from the vcm filter resistor and 131 uV from the
integrator. The table gives the schematic
figures of ``signoff sim signoff/sokfoldslope.toml noise --corner CORNER``,
a .noise estimate over 30 Hz to 1 MHz. Each run takes about 2 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - threshold_mv
   * - tt_27C_1v80
     - 0.150
   * - ss_0C_1v71
     - 0.146
   * - ff_70C_1v89
     - 0.159
