Potentiostat cascodes held off at power-up
==========================================

The first version of the input-pair cascodes had their gates on vr, the vr
buffer's own output. potentiostat_settling then stopped at tt_27C_1v80 in the
power-up run with Ccell 1 uF ("Timestep too small; time = 0.00284582 ...
trouble with node xpot.rn1"). A transient of that run with a 1 us step showed
vr held near 5 mV until 3 ms after vdd rose while vq charged, because with vr
at zero the buffer's cascodes carry no current and the buffer cannot start.
The 100 nF power-up run still gave its figure, which showed that the buffer
started only through leakage.

The cascodes of both pairs now take their gates from vq, which the replica
feed brings up from ibias alone. In the same transient the buffer is on
0.5 ms after vdd rises and vr settles with vq within 2 ms, and
potentiostat_settling runs at all three corners: 34.4 s,
30.0 s and 41.1 s after a step to zero with Ccell 100 nF, 35.2 s, 34.8 s and
41.7 s after power-up.
