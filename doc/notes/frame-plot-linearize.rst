Frame plot padded with zeros
============================

The first frame plot, from the waveforms that ``make sim`` keeps, showed
vint, vth and every control at 0 V from about 375 us to 460 us. The frame's
transient stops at the first clock fall after done rises, and the waveforms
are written after ``linearize``, which fills its grid up to the transient's
stop time (460 us) and pads the part after the actual stop with zeros.

scripts/plot_frame.py now ends the plot at the first point where vth falls
below 0.1 V, since vth never leaves its tap while the circuit runs, and
fails if fewer than 100 points are left.
