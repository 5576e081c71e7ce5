Leakage into sum under mismatch
===============================

The sum-side junctions of S1, S3, the inner reset device and the dummy sit
between sum and the isolated p-well, which is tied to vcm. sum settles at
vcmf plus the integrator's offset, so the offset biases these junctions. At
ff_70C_1v89 the leakage follows the offset at about -10.4 fA/mV (sum above
vcm draws charge out of sum), close to 0.35 pA x Vos / Ut.

The leakage_mismatch row holds the figure with 10 fixed-seed mismatch
samples at ff_70C_1v89, and the testbench prints sum - vcm beside each
level. On the schematic
(``signoff sim signoff/sokfoldslope.toml leakage --corner ff_70C_1v89 --samples 10``)
the samples range from 5.0 to 120.7 fA, and two of ten exceed 100 fA. The
table gives the two worst samples.

.. list-table::
   :header-rows: 1

   * - Sample
     - sum - vcm
     - Leakage into sum (worst level)
   * - 3
     - -10.1 mV
     - 120.7 fA
   * - 7
     - +11.0 mV
     - 100.1 fA

The offset of the integrator, 5.4 mV rms across these samples, is the
cause. The budget allowed 2 mV on these junctions. The integrator was then resized for
matching (see the note on the integrator's offset). On the extracted core,
``signoff sim signoff/sokfoldslope.toml leakage --corner ff_70C_1v89 -j 2
--samples 10`` gave 6.0 to 62.0 fA, and 1.4 fA with nominal devices.
