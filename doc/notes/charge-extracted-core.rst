Charge testbench on the extracted core
======================================

The charge testbench could not give a figure on the extracted core. It read
the integrating capacitance from the schematic's four unit capacitors, which
the extracted netlist does not have, so every run ended with "no such device
or model name c.xcore.xcint1.c1". A sum of the units would also miss the
100 fF that the extraction adds between sum and bot. The net charge of a
fold is up to 16 fC, so a capacitance 5 % low would move the residual by up
to 0.8 fC. In earlier copies of the run deck the zero-volt pedestal ammeter
rang numerically at the reset edge and stopped the transient near 5.003 us
with "timestep too small", while every node voltage stayed put. With the
layout built here the unchanged testbench ran its six transients at
tt_27C_1v80 and failed only at the capacitance, and it was not run at the
other corners.

The testbench now measures the capacitance on the same core in each run. In
the up-time of a fold isns is on sum, and the pass current, read by its
ammeter at the operating point, ramps the held voltage (vint - sum). The
capacitance is that current over the slope of the held voltage from 150 to
390 us. It is taken from the 5 nA fold, which runs first at each Ccell,
because a leakage into sum of 1 pA moves it by only 0.02 % there but by 1 %
at the pedestal current alone. The 2.5 nA ramp must agree with it within
0.1 %, and it must lie within 1.6 to 2.5 pF, or the run fails. The known
charge check is unchanged. The pedestal is read across 1 ohm in place of
the zero-volt ammeter, and is used only as a check.

On the schematic the figures do not move. At tt_27C_1v80 the ramp gives
1.9997 pF, and ``signoff sim -j 1 --samples 0 --schematic
signoff/sokfoldslope.toml charge --corner tt_27C_1v80`` gives a residual of
0.124 fC and a spread of 0.040 fC, as before.

The first table gives the extracted figures with nominal devices, from
``signoff sim -j 1 --samples 0 signoff/sokfoldslope.toml charge --corner
CORNER``. The residuals at 1 nF and 1 uF agree within 0.5 aC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance
     - 0 nA
     - 2.5 nA
     - 5 nA
     - residual_fc
     - spread_fc
     - Run time
   * - tt_27C_1v80
     - 2.0999 pF
     - -0.080 fC
     - -0.069 fC
     - -0.059 fC
     - 0.080
     - 0.021
     - 1 min 13 s
   * - ss_0C_1v71
     - 2.3567 pF
     - -0.068 fC
     - -0.058 fC
     - -0.040 fC
     - 0.068
     - 0.028
     - 1 min 26 s
   * - ff_70C_1v89
     - 1.8586 pF
     - -0.078 fC
     - -0.059 fC
     - -0.044 fC
     - 0.078
     - 0.034
     - 1 min 39 s

These differ from the estimates of the note on the charge testbench on the
extracted core (spread 0.062, 0.048 and 0.096 fC), which were recomputed by
hand from copies of the run deck. The cause of the difference has not been
traced. At the pedestal current alone the ramp reads up to 0.07 % below the
5 nA ramp with nominal devices, and 0.16 % below it in a mismatch sample,
which is why the 0 nA ramp is not used.

With five fixed-seed mismatch samples at each corner the extracted core
misses the spread limit at every corner and the residual limit at
ss_0C_1v71. The second table gives the range over the samples of
``signoff sim -j 2 --samples 5 signoff/sokfoldslope.toml charge --corner
CORNER``, each run about 4 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - residual_fc
     - spread_fc
     - Samples over 0.1 fC spread
     - Run time
   * - tt_27C_1v80
     - 0.104 to 0.766
     - 0.010 to 0.165
     - 1 of 5
     - 3 min 39 s
   * - ss_0C_1v71
     - 0.126 to 1.025
     - 0.007 to 0.290
     - 2 of 5
     - 4 min 5 s
   * - ff_70C_1v89
     - 0.106 to 0.784
     - 0.005 to 0.177
     - 1 of 5
     - 4 min 5 s

The worst sample is the second at every corner, where sum - dump is +7.5 to
+8.5 mV, and the fifth (+3.3 to +4.6 mV) comes next. The other samples,
with sum - dump between -2.8 and +0.2 mV, keep their spread within
0.033 fC. The spread follows
sum - dump as described in the note on residual charge under mismatch, so
the integrator's offset and the match of the two divider strings remain the
cause. Neither belongs to the testbench, and this is not fixed here.
