Model noise by source
=====================

The first run of the model testbench with one noise source at a time, on
hand-typed slow-corner parameters, gave 0.0000 LSB for the sensor shot noise
and for the threshold noise alone. Each of them is below 0.1 LSB, and with
the input at exactly 2.5 nA every one of the 64 conversions then ends on the
same count, so the figure showed nothing of the source.

Each single-source run, and the run with no noise, now spreads its 64 inputs
evenly over one LSB around 2.5 nA and takes the rms of the count about its
ideal. Every single-source figure then holds that source together with the
quantisation, and the run with no noise gives the quantisation alone
(0.29 LSB, 1/sqrt(12)). The code noise of the specification's row is still
taken at exactly 2.5 nA with every source on.
