Oscillation of the first pass gate level
========================================

The first circuit that made vr held the replica stack in a loop. The replica's
drain (d1) was fed by the 6 Mohm resistor and drove a native follower
(nfet_03v3_nvt) whose source was vr, the replica's gate. The operating points
and potentiostat_ac were clean, but a scratch transient on the schematic with a
10 mV step on vdd at ss_0C_1v71 sent vr between 0.03 V and 1.32 V. With 40 pF
added on d1, breaking the loop at the follower's gate gave a loop gain of 9 to
14, a crossover at 4 to 8 kHz and a phase margin of -12 to -30 deg at tt, ss
and ff. A 3 ms transient at the slow corner then looked settled, but
ff_70C_1v89 grew into an oscillation of 0.91 to 1.19 V within 8 ms.

The replica is fifty stacks of seventeen 20 um channels, and its drain current
follows its gate only through the chain of inner node capacitances. That is
the likely source of the extra lag near 1 kHz. A crossover below it would need
a capacitor of some nF on d1. The follower's own flicker, which the loop had
suppressed, also ruled out a plain follower.

The replica is now a diode (vq) with no loop around it, and a unity-gain OTA
with large input devices drives vr. The same scratch transients (10 mV on vdd,
5 mV on isns, 0 and 5 nA, ss_0C_1v71 and ff_70C_1v89) showed no ringing, and
vr moved by 0.7 mV for the 10 mV vdd step. They were ngspice runs outside
signoff on the schematic.

potentiostat_loops now checks both local loops of the potentiostat on the
schematic at 0 and 5 nA. It steps isns by 5 mV and drives a 0.5 uA step
into vr through 10 Mohm, and counts how often c and vr cross their final
values by more than 5 % of the disturbance. Every corner gives one crossing,
the step itself (``signoff sim signoff/sokfoldslope.toml potentiostat_loops
--corner NAME``, about 10 s a run). At ss_0C_1v71 vr rises 7.7 mV within
2 us of the current step and settles near 6.4 mV by 5 us, where the mirror of
the buffer catches up, with no second crossing.
