Junction leakage in the pass current and the drift of N0
========================================================

At zero sensor current the pass current held about 19 pA of junction leakage
beside the 100 pA pedestal at ff_70C_1v89, so N0 taken at one temperature is
wrong at another. An operating point of potentiostat_dc at ff_70C_1v89 with
gmin 1e-15, printing ibd and ibs of every device on the pass path and the
pedestal stack, gave the split in the table. Every junction of the pass path
adds to the pass current: the drain on isns draws from the summing node, the
inner nodes draw through the devices above them, and the source on WE is
supplied by the pass device.

.. list-table::
   :header-rows: 1

   * - Junctions
     - Before
     - After
   * - top device or cascode, drain and source
     - 4.31 pA (W 20)
     - 0.91 pA (W 4)
   * - narrow stack, 32 junctions
     - 14.56 pA
     - 5.04 pA
   * - pass path in all
     - 18.87 pA
     - 5.95 pA
   * - pedestal output stack, 24 junctions
     - 1.52 pA
     - 1.52 pA

The kit's junctions leak mostly at their isolation sidewall, and every inner
node was drawn as a contacted diffusion (0.29 um by W, isolation edges on
three sides). The inner nodes of the pass stack are now shared diffusions
without contacts (ad = as = 0.58 um2 and pd = ps = 4.29 um for W 4, half of
one 0.29 um strip each, the gate edge included as the model's perimeter
mode needs), and the cascode is W 4. The same change on the pedestal stack
(0.59 pA) made potentiostat_settling stop (see the note on the settling
timestep), so the pedestal stack keeps its junctions.

N0 is 2^14 up-clocks of pass current at zero sensor current over Iref, and
potentiostat_dc prints it for a full conversion (n0_full_lsb) and for the
short frame of 128 up-clocks (n0_short_lsb). The pass current includes the
6 pA that the sensor model's 100 Gohm draws at 0.6 V, which does not move with
temperature in the bench. The table gives the figures on the schematic from
``signoff sim signoff/sokfoldslope.toml potentiostat_dc --corner NAME
--samples 0``, and at tt with ``--at temp=0`` and ``--at temp=70``.

.. list-table::
   :header-rows: 1

   * - Run
     - Pass current at zero
     - Iref
     - N0, full
     - N0, short frame
   * - ss_0C_1v71
     - 105.44 pA
     - 4.9725 nA
     - 347.43
     - 2.7143
   * - tt_27C_1v80
     - 109.36 pA
     - 5.0535 nA
     - 354.55
     - 2.7700
   * - ff_70C_1v89
     - 120.98 pA
     - 5.1365 nA
     - 385.91
     - 3.0149
   * - tt, 0 C
     - 106.38 pA
     - 5.0074 nA
     - 348.07
     - 2.7193
   * - tt, 70 C
     - 120.03 pA
     - 5.1014 nA
     - 385.49
     - 3.0116

Over 0 to 70 C, from ss_0C_1v71 to ff_70C_1v89, N0 drifts by 0.55 LSB per C
of a full conversion and 0.0043 LSB per C of the short frame. At tt alone the
drift is 0.53 and 0.0042 LSB per C, and it is not linear: 0.24 LSB per C of a
full conversion from 0 to 27 C and 0.72 LSB per C from 27 to 70 C. The same operating
point at tt and 70 C gave 7.47 pA of junction leakage (5.95 pA on the pass
path, 1.52 pA in the pedestal stack) against 0.03 pA at 0 C, so about half of
the 13.7 pA rise is leakage and the rest comes from the pedestal mirror
itself. The first
circuit's pass path leaked 12.9 pA more at ff_70C_1v89, 41 LSB of a full
conversion.
