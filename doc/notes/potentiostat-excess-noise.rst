Potentiostat excess over the shot noise
=======================================

The old own row held isns_code_noise, the whole isns noise in the count at
2.5 nA, to the potentiostat's share of 0.40 LSB. It read 1.19 LSB at
tt_27C_1v80 and 0.83 LSB at ss_0C_1v71. Part of that figure can never be taken
out by any potentiostat, because it is the sensor's shot noise, which the
code-noise budget already counts on its own.

With the sensor as a current source is, the cell capacitance C and the
potentiostat as a conductance G = gm (A_P + 1) seen from WE, the current into
the integrator is

    isns = is G/(G + jwC) + ip jwC/(G + jwC)

where ip is the channel noise of the pass device. Below the loop crossover
(G/2piC, under 1 Hz with 100 nF) the sensor's shot noise reaches isns. Above
it the shot noise flows into C and the pass device's channel noise takes its
place. In weak inversion that channel noise is about 2qI, so the .noise figure
of isns holds a shot-noise floor of 2q(Is + Iped) that belongs to the sensor's
share (0.51 LSB at 2.5 nA).

potentiostat_ac now weights the .noise spectrum of isns from 1 Hz to 10 kHz by
the 64 up windows, as before, and prints isns_code_noise_lsb, the shot term
isns_shot_lsb (2q times the pass current through the same weights) and
isns_pass_channel_lsb, the channel noise of the sixteen pass stack devices
from ngspice's per-device contributions (the .id vectors of a noise run with
one point per summary). The row isns_excess_noise takes isns_excess_noise_lsb,
the root of the total less, at each frequency, the stack's channel noise, but
never more than 2q(Is + Iped). A missing device vector leaves the figure
undefined and the run fails. The bench also checks that the weights of white
noise add up to 85 to 100 % of half the total up time (Parseval).

Per-device runs on the schematic at 2.5 nA with Ccell 100 nF show that the
stack's channel noise is what sits at the white floor (84 to 90 % of the power
at 2.6 kHz at every corner), but that in this kit it is only about 0.6 to 0.7
of 2qI below 40 Hz, where the weights are largest. Taking 2qI away whole would
therefore take away part of the potentiostat's own noise as well, and with a
quiet potentiostat the total fell below the shot term (0.494 against
0.505 LSB at tt_27C_1v80 in one step of this work), so that the root was
undefined. Taking away no more than the stack's own channel noise gives a
figure that is never smaller than the root of total less shot, and that
always exists.

The table gives the figures of ``signoff sim signoff/sokfoldslope.toml
potentiostat_ac --corner NAME`` on the schematic. The row's limit is 0.40 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - isns_code_noise_lsb
     - isns_shot_lsb
     - isns_pass_channel_lsb
     - isns_excess_noise_lsb
   * - tt_27C_1v80
     - 0.507
     - 0.505
     - 0.410
     - 0.298
   * - ss_0C_1v71
     - 0.519
     - 0.505
     - 0.398
     - 0.333
   * - ff_70C_1v89
     - 0.503
     - 0.506
     - 0.425
     - 0.268

At ff_70C_1v89 the total lies below the shot term and the bench says so in a
note line. At 10 Hz on ss_0C_1v71 the excess is made up of the input pair
(19 % of the isns power, two thirds of it flicker), the mirror load (5 %),
the pass stack's flicker (5 %), the cascode regulator's input device (3 %) and
the replica (1 %).
