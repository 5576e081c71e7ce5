d_cosim and the operating point
===============================

The first frame decks ran an ``op`` before the ``tran``, so that the
operating point could be checked on its own. The sequencer then never left
IDLE and count stayed at zero. The Icarus instance behind d_cosim is started
by the first analysis and cannot run again, so the ``op`` used it up. The frame
deck now runs the transient alone and checks the operating point at its first
point (WE near Vpol, vint at vcm).

Every d_cosim output is 0 at the operating point, whatever the reset state of
the logic. With rst taken straight from the logic, the integrator would leave
reset in the operating point and start from a rail. The wrapper drives rst
inverted and the deck inverts it back on its way to the analog top, so a 0 at
the operating point reads as rst high.

The logic also saw no reset when rst_n started low at t = 0, because d_cosim
passes on changes only. rst_n now starts high, falls at 0.2 us and rises at
1.2 us.
