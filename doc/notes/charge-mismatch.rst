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

The pass stack then got a regulated cascode, and the integrator and the
divider strings were resized for matching (see the notes on the pass
device's output conductance, the integrator's offset and the divider
strings). On the extracted core, ``signoff sim signoff/sokfoldslope.toml
charge --corner CORNER -j 2 --samples 5`` then gave residuals of 0.036 to
0.236, 0.045 to 0.281 and 0.064 to 0.240 fC and spreads of 0.005 to 0.032,
0.009 to 0.057 and 0.007 to 0.040 fC at tt_27C_1v80, ss_0C_1v71 and
ff_70C_1v89.
