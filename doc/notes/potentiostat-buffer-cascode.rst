Potentiostat vr buffer cascodes
===============================

The vr buffer's input pair sits with its sources near vq - 0.45 V, and xq,
its mirror's diode node, lies only about 0.27 V above that at ss_0C_1v71. A
cascode whose gate is on vq (or vr) therefore leaves the pair the difference
between the pair's gate-source voltage and the cascode's.

Two versions failed. lvt cascodes of W 200 / L 1 over the lvt pair, with
their bodies on vss, left the pair 15 mV at ss_0C_1v71 and the supply step
error rose to 5.5 LSB, because body effect raised the cascode's threshold
by about as much as its width lowered it. A standard-Vt pair under lvt cascodes
left 70 mV, which worked (0.75 LSB), but the standard-Vt pair's flicker noise
raised isns_excess_noise_lsb at ss_0C_1v71 to 0.383 LSB.

The pair is lvt again, as before, and each cascode sits in an isolated p-well
tied to its own source. The pair then has 0.098 V at ss_0C_1v71, 0.108 V at
tt_27C_1v80 and 0.120 V at ff_70C_1v89, about four times kT/q at each
temperature, and the excess is 0.373 LSB at ss_0C_1v71.
