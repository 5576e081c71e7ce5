Pass device output conductance
==============================

isns sits at the integrator's virtual ground during up-time and at dump during
down-time. vcm and dump come from two resistor strings and differ by some mV
under mismatch, so the fold charge moves with the sensor current by
Is x 256 us x (gds/Id) x dV unless the pass current ignores its drain.

A single nfet_01v8_lvt pass device at 2.5 nA and Vds 0.2 V gave gds/Id of
0.28 to 0.30 /V for L from 4 to 20 um. Subthreshold drain-induced barrier
lowering in the kit model does not fall with length. A plain stack of eight
20 um devices still gave 0.06 /V. A wide lvt device (W 20, L 20) over sixteen
narrow ones (W 4, L 20) on one gate acted as a self-cascode and gave 0.0045 /V
at typical, 0.0091 /V at ss_0C_1v71 and 0.0033 /V at ff_70C_1v89, worst over
0.1 to 5 nA. At the slow corner that is 23 aC per mV at 5 nA, and 0.17 fC at
three sigma of the dump step, against a spread limit of 0.1 fC.

Only 0.2 V lies between WE (0.6 V) and isns (0.47 vdd) at 1.71 V. In weak
inversion at 0 C two devices sharing it sit near 4 UT each, where the
exponential term alone gives about 0.5 /V per device, so a plain cascode
reaches only about 0.01 /V. The cascode is therefore regulated. A
W 4, L 20 lvt cascode (xmc) sits above the sixteen-device stack, and a small
amplifier drives its gate so that the stack's drain c stays nVt ln 27 above
WE (0.10 V at 0 C, 0.13 V at 70 C). Its lvt input pair is unequal, 27 units
on WE against one on c, with a 20 nA tail and a 5 pF pole at the gate.

potentiostat_dc clamps WE at its own operating point, which holds the pass
gate too, steps isns by 10 mV either way at pass currents near 0.1, 2.5 and
5 nA, and prints the worst gds/Id. It prints gds/Id of iref the same way. The
table gives the figures on the schematic from ``signoff sim
signoff/sokfoldslope.toml potentiostat_dc --corner NAME --samples 0``, with
isns held at 0.47 vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - pass_gds_ratio
     - iref_gds_ratio
   * - tt_27C_1v80
     - 0.00021 /V
     - 0.000033 /V
   * - ss_0C_1v71
     - 0.00028 /V
     - 0.0000071 /V
   * - ff_70C_1v89
     - 0.00014 /V
     - 0.00013 /V

At the fast, hot, low-supply crossing (``--corner ff_70C_1v89 --at
vdd=1.71``) the pass figure rises to 0.0010 /V, because the regulator's offset
grows with temperature while isns falls with vdd, which leaves the cascode
less of the 0.2 V. The slow, cold, high-supply crossing (``--corner
ss_0C_1v71 --at vdd=1.89``) gives 0.00017 /V.

Over 20 mismatch samples the pass figure stayed at or below 0.00036 /V at
every corner. The cascode adds at most 2.1 % of the isns noise power at
2.6 kHz. A scratch transient on the schematic with a 5 mV step on isns at 0 and
5 nA (ss_0C_1v71 and ff_70C_1v89) showed the pass current overshoot by at most
0.4 pA, with no ringing, and stand within 0.01 pA of its old value 0.9 ms after
the step.
