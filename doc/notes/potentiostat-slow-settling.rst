Potentiostat settling after a current step
==========================================

potentiostat_settling steps the sensor from 5 nA to zero and follows the pass
current until it is within 1 LSB (0.3 pA) of its final value. On the schematic at
tt_27C_1v80 this takes 41 s with Ccell 100 nF and 408 s with 1 uF, and at
ff_70C_1v89 101 s and 1008 s. Only the excess pass current charges Ccell, and
OTA_P has a DC gain near 3, so the last part of the decay has a time
constant of Ccell n Vt / (A_P Iped), several seconds at 100 nF. Power-up with
a discharged Ccell takes about as long.

This is not changed in the circuit. The datasheet gives the waits, and own
rows of the sign-off configuration hold the simulation to them. A higher DC
gain of OTA_P would shorten the wait, but it must not raise the isns noise
below 40 Hz.

With the gain resistor returned to the replica level and the regulated
cascode, the waits on the schematic are 35 s and 351 s at tt_27C_1v80 and 42 s
and 420 s at ff_70C_1v89 (see the note on the settling timestep).
