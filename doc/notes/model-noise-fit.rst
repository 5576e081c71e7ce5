Model noise fits
================

The model takes the isns and reference current noise as white noise plus
one-pole sections with levels of zero or more. Such a sum can only fall with
frequency. The first fit covered 0.1 Hz to 10 kHz with one pole a decade and
missed the isns spectrum by up to 46 % at ss_0C_1v71. The isns spectrum of
the potentiostat at 2.5 nA (Ccell 100 nF, Vpol through 1 kohm) peaks at
58 fA/rtHz near 0.6 Hz, at the loop crossover, and below it falls to 44 fA/rtHz
at 0.1 Hz. Above about 2 kHz it rises again, from 25 fA/rtHz to 49 fA/rtHz at
1 MHz.

The isns fit now starts at 1 Hz, where the spectrum falls monotonically up to
about 2 kHz, and the reference fit keeps 0.1 Hz, because its flicker noise
goes on rising below 1 Hz. Both end at 10 kHz and are flat above it. Each fit
is checked through the fold windows of the count (64 windows of 256 us, one
every 388 us at 2.5 nA, down windows for the reference) from 1 Hz to 10 kHz,
and it must give the code noise of its own spectrum within 5 %. The table
gives the figures that scripts/model_parameters.py printed when run as a
command bench by ``signoff sim`` at each corner, on the extracted core and the
schematic potentiostat and reference, in LSB of 5 nA x 1 us. The trial bench
entry used for these runs is not kept in the configuration.

======================================  ===========  ===========  ===========
Figure                                  ss_0C_1v71   tt_27C_1v80  ff_70C_1v89
======================================  ===========  ===========  ===========
isns, fit, 1 Hz to 10 kHz               0.4996       0.4888       0.4859
isns, spectrum, 1 Hz to 10 kHz          0.5041       0.4938       0.4916
isns, fit, 1 Hz to 1 MHz                0.5098       0.4994       0.4970
isns, spectrum, 1 Hz to 1 MHz           0.5218       0.5142       0.5146
reference, fit, 1 Hz to 10 kHz          0.3950       0.3897       0.3848
reference, spectrum, 1 Hz to 10 kHz     0.3949       0.3896       0.3847
======================================  ===========  ===========  ===========

The flat fit above 10 kHz leaves out 2 to 3.5 % of the isns code noise, which
the model therefore misses.

The potentiostat_ac bench gives 0.519 LSB at ss_0C_1v71 for the same
spectrum, whose densities at 10 Hz and 2.6 kHz agree with this run to four
digits. Its rectangle sums on 1 Hz and 5 Hz grids over-read the 40 Hz lobes
of the window train. The same sums on the interpolated spectrum give
0.5187 LSB, and a 0.05 Hz grid (and a 0.005 Hz grid) gives 0.504 LSB, so
that bench's figure is about 3 % high.
