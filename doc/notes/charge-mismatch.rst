Residual charge under mismatch
==============================

The residual charge rows were met with nominal devices (0.080, 0.101 and
0.147 fC per fold, spread 0.071, 0.048 and 0.054 fC, at tt_27C_1v80,
ss_0C_1v71 and ff_70C_1v89). With five fixed-seed mismatch samples at each
corner the schematic misses both limits. The table gives the range over the
samples of ``signoff sim signoff/sokfoldslope.toml charge --corner CORNER
--samples 5``.

.. list-table::
   :header-rows: 1

   * - Corner
     - residual_fc
     - spread_fc
   * - tt_27C_1v80
     - 0.34 to 1.06
     - 0.28 to 0.43
   * - ss_0C_1v71
     - 0.21 to 0.79
     - 0.19 to 0.26
   * - ff_70C_1v89
     - 1.19 to 3.07
     - 0.19 to 0.52

In a fold isns sits on sum during up-time and on dump otherwise, and the
testbench refers the charge to the pass current with isns on dump. sum settles
at vcmf plus the integrator's offset, while dump comes from its own string.
The testbench prints sum - dump at each operating point. At 0 nA it spans
-5.5 to +2.2 mV over the samples at tt_27C_1v80. Scratch operating points of
the sample decks split this into offsets of -3.2 to +3.4 mV and dump 0.6 to
2.6 mV above vcm. With nominal devices sum - dump is -0.7 mV. The
residual's change from 0 to 5 nA follows sum - dump at about 0.11 fC/mV,
against an allocation that assumed 1 mV between the two. At
ff_70C_1v89 a term that hardly changes with current follows the offset at
0.5 to 0.9 fC/mV, which points to the off lvt switches S2 and S4 conducting
between the sum side and dump, in proportion to sum - dump.

This is not fixed. The integrator's offset, the match of the two strings or
the switches must change, and they belong to the integrator, the reference
and the bridge.
