Leakage testbench on the extracted core
=======================================

The leakage is the slope of vint at hold times the integrating capacitance.
The testbench read that capacitance from the schematic's four unit
capacitors, so on the extracted core, whose devices are numbered, it stopped
before its transient with "no such device or model name c.xcore_s.xcint1.c1".
The extracted core also adds about 100 fF between sum and bot, which a sum
of the units would leave out.

The testbench now measures the capacitance on the measured core in the same
run. After the hold window, at 262 us, S3 of that core is closed, and the
pass current of the potentiostat (5 nA at full scale) ramps the integrator.
An ammeter on isns gives the charge drawn out of sum from 270 to 285 us, and
the capacitance is that charge over the rise of vint - sum. The run fails
when the ramp is missing or the capacitance lies outside 1.6 to 2.5 pF. The
hold window and the scale check are unchanged.

The table gives the figures at ff_70C_1v89 from
``signoff sim -j 1 --samples 0 signoff/sokfoldslope.toml leakage --corner
ff_70C_1v89``, with and without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Core
     - Capacitance from the ramp
     - sum_fa
     - Run time
   * - schematic
     - 1.758 pF
     - 4.44 fA
     - 21 s
   * - extracted
     - 1.859 pF
     - 10.05 fA
     - 39 s

The previous testbench gives the same 4.44 fA on the schematic today, so the
measurement itself does not move the figure. On the extracted core the worst
level is 0.5 V, with sum 0.47 mV above vcm, and the leakage falls to 4.0 fA
at 1.3 V.

With ten fixed-seed mismatch samples
(``signoff sim -j 2 --samples 10 signoff/sokfoldslope.toml leakage
--corner ff_70C_1v89``, 3 min 31 s on two cores) the extracted core gives
20.6 to 94.5 fA against the specification's 100 fA, so every sample holds,
by 5.5 fA in the worst. The ramp gives 1.8583 to 1.8589 pF over the
samples. The table gives the three worst samples at their worst level.

.. list-table::
   :header-rows: 1

   * - Sample
     - vint
     - sum - vcm
     - Leakage into sum
   * - 10
     - 1.3 V
     - -4.14 mV
     - 94.5 fA
   * - 6
     - 1.3 V
     - -4.01 mV
     - 91.4 fA
   * - 7
     - 0.5 V
     - +3.99 mV
     - -81.7 fA

The leakage follows sum - vcm at -21 to -23 fA/mV, twice the -10.4 fA/mV
of the schematic given in the note on leakage into sum under mismatch. In
the extracted netlist the dummy's source alone has 0.73 um2 of diffusion on
sum, against 0.122 um2 in the schematic. The
margin rests on the integrator's offset of these draws, which stays within
4.2 mV, while the schematic samples of that note reached 11 mV. An offset
above about 4.5 mV would exceed the limit on the extracted core. The
offset belongs to the integrator and is not changed here.
