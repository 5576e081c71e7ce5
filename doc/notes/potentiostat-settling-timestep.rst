Settling run stopped by the pedestal stack's inner nodes
========================================================

With the inner nodes of the pedestal output stack drawn as shared diffusions
without contacts (ad = as = 0.145 um2, pd = ps = 1.29 um), potentiostat_settling
stopped on the schematic at tt_27C_1v80 with "Timestep too small; time =
0.00101859 ... trouble with node xref.n1", just after the sensor current steps
from 5 nA to zero. The change had cut the stack's leakage at ff_70C_1v89 from
1.52 pA to 0.59 pA. The only change was the smaller junction capacitance on
the stack's inner nodes, and the cause was not traced further. The bench runs
with gmin 1e-15 and abstol 1e-16. The pedestal stack keeps its
contacted junctions (ad = as = 0.29 um2), and the bench ran again.

The host waits now come out as in the table, on the schematic from
``signoff sim signoff/sokfoldslope.toml potentiostat_settling --corner NAME``.
Each run took about 30 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, 100 nF
     - Step, 1 uF
     - Power-up, 100 nF
     - Power-up, 1 uF
   * - tt_27C_1v80
     - 35.1 s
     - 351 s
     - 35.9 s
     - 358 s
   * - ss_0C_1v71
     - 30.7 s
     - 306 s
     - 38.9 s
     - 340 s
   * - ff_70C_1v89
     - 42.0 s
     - 420 s
     - 42.6 s
     - 427 s

The first circuit took 41 s and 408 s at typical and 101 s and 1008 s at
ff_70C_1v89 for the steps.
