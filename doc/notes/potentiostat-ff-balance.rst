OTA_P balance at the fast corner
================================

potentiostat_ac fails on the schematic at ff_70C_1v89. At pedestal current WE sits 132 mV above
Vpol, the input pair is steered far from balance and the loop gain falls to
0.46, so the loop has no crossover and the bench stops. The balanced output of
OTA_P is vdd minus the Vsg of its PMOS load, while the pass gate needs 0.6 V plus
the Vgs of the pass device, so the two move apart with supply, process and
temperature. potentiostat_dc shows the same cause as a Vpol error of -52 mV at
ss_0C_1v71 and +74 mV at ff_70C_1v89 (2.5 nA), against -0.4 mV at typical.
A PMOS-input OTA_P with a stacked lvt NMOS mirror, whose balanced output is
referred to vss, cut the spread over corners to about 40 mV in scratch runs, but
it raised the isns noise at 10 Hz to about 100 fA/rtHz and is not adopted. This
is not fixed.
