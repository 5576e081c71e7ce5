OTA_P balance at the fast corner
================================

potentiostat_ac failed on the schematic at ff_70C_1v89. At pedestal current WE
sat 132 mV above Vpol, the input pair was steered far from balance and the loop
gain fell to 0.46, so the loop had no crossover and the bench stopped. The
balanced output of OTA_P was vdd minus the Vsg of its PMOS load, while the pass
gate needs 0.6 V plus the Vgs of the pass device, so the two moved apart with
supply, process and temperature. potentiostat_dc showed the same cause as a
Vpol error of -52 mV at ss_0C_1v71 and +74 mV at ff_70C_1v89 (2.5 nA). vdd
ripple reached the pass gate one to one. A PMOS-input OTA_P with a stacked lvt
NMOS mirror, whose balanced output is referred to vss, cut the spread over
corners to about 40 mV in scratch runs, but it raised the isns noise at 10 Hz
to about 100 fA/rtHz and was not adopted.

The gain-setting resistor (74 kohm) now runs from out to vr and no longer to
the mirror's diode node. vr is the level that the pass stack needs at 2 nA. It
is made by fifty copies of the pass stack, diode-connected from vpol and fed
by a 6 Mohm poly resistor from vdd (node vq), and driven by a unity-gain
NMOS-input buffer of 6 uA. The replica carries 89, 117 and 152 nA at
ss_0C_1v71, tt_27C_1v80 and ff_70C_1v89, near 2 nA a copy. The buffer's output
impedance, from an AC current into vr at 500 Hz in scratch runs of the
schematic, is 12.0 to 13.6 kohm over the three corners, well below the
resistor. The balanced output then follows the pass device over process and
temperature, the supply reaches vr only through the logarithm of the replica
current, and the tail's noise cancels in the mirror again. The replica's
current returns through vpol, which it moves by 0.09 to 0.15 mV through the
1 kohm source.

The table gives the results on the schematic. we_error is the largest
abs(WE - Vpol) at pass currents near 0.1, 2.5 and 5 nA with nominal devices, from
``signoff sim signoff/sokfoldslope.toml potentiostat_dc --corner NAME
--samples 0``. The phase margin and the isns sensitivity to vdd (Ccell 100 nF,
2.5 nA, from .ac) come from ``signoff sim signoff/sokfoldslope.toml
potentiostat_ac --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Corner
     - we_error
     - Vpol error at 2.5 nA
     - Phase margin
     - vdd to isns at 10 Hz
     - vdd to isns at 2.6 kHz
   * - tt_27C_1v80
     - 21.7 mV
     - -0.96 mV
     - 106.1 deg
     - 5.2 pA/mV
     - 3.4 pA/mV
   * - ss_0C_1v71
     - 15.6 mV
     - -4.16 mV
     - 103.5 deg
     - 6.1 pA/mV
     - 3.7 pA/mV
   * - ff_70C_1v89
     - 30.6 mV
     - +3.02 mV
     - 108.6 deg
     - 4.5 pA/mV
     - 3.0 pA/mV

The first circuit coupled vdd to isns at about 75 pA/mV (gm of the pass device
times the supply step at 2.5 nA).

Under mismatch (20 samples, ``--samples 20``) the Vpol error at 2.5 nA spans
-1.29 to -0.54 mV at tt_27C_1v80, -4.51 to -3.73 mV at ss_0C_1v71 and +2.68 to
+3.44 mV at ff_70C_1v89 as mean minus and plus three sigma, with a sigma of
0.13 mV at each corner.

The whole converter now converts at the fast corner. The table gives the
short frames on the schematic from ``signoff sim signoff/sokfoldslope.toml
frame --corner NAME --at isens=VALUE``, each run about 10 min.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensor current
     - Zero frame
     - Signal frame
     - Ideal
     - Error
     - Supply current
   * - tt_27C_1v80
     - 1 nA
     - 3
     - 29
     - 25.33
     - +0.68 LSB
     - 29.6 uA
   * - tt_27C_1v80
     - 4 nA
     - 3
     - 105
     - 101.30
     - +0.70 LSB
     - 29.6 uA
   * - ss_0C_1v71
     - 1 nA
     - 3
     - 29
     - 25.74
     - +0.26 LSB
     - 28.8 uA
   * - ss_0C_1v71
     - 4 nA
     - 3
     - 106
     - 102.95
     - +0.05 LSB
     - 28.8 uA
   * - ff_70C_1v89
     - 1 nA
     - 4
     - 29
     - 24.92
     - +0.08 LSB
     - 30.7 uA
   * - ff_70C_1v89
     - 4 nA
     - 4
     - 104
     - 99.66
     - +0.34 LSB
     - 30.7 uA

The zero-current short frame with 10 mismatch samples at ff_70C_1v89
(``signoff sim signoff/sokfoldslope.toml zero_frame --corner ff_70C_1v89``)
counted 3 to 4, with the residue between -8.3 and +3.9 mV.

The potentiostat draws 9.9 uA from vdd at tt_27C_1v80 besides its 1 uA bias
current, from a scratch operating point of the schematic.
