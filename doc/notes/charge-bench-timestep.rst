Charge testbench time step
==========================

The first charge testbench simulated six converter paths at once (0, 2.5 and
5 nA, at 1 nF and 1 uF) with abstol 1e-16 and reltol 1e-5. It stopped with
"timestep too small" on the branch of the Vpol voltage source at the first
switch edge of the 1 uF paths, and before that it advanced about 0.1 us a
minute. With one path it stopped in the same way on the branch of a switch
control source. A voltage source adds a branch current to the solution, and
at abstol 1e-16 its tolerance is below the numerical noise of the edge
currents.

The testbench now runs one path six times in sequence (alterparam and reset),
and drives Vpol and the switch controls as Norton sources with their same
1 kohm and 100 ohm source resistances, so that no branch current needs that
tolerance. A run takes about 20 s.

At ss_0C_1v71 the sequential testbench still stopped with "timestep too
small" at a switch edge of the 1 uF, 2.5 nA run, on an inner node of the
pedestal stack. Raising the transient iteration limit itl4 from 10 to 100 let
that run complete alone, but not after the runs before it. Gear integration
with itl4 at 100 completes all six runs in scratch runs at ss_0C_1v71, so the
testbench sets both.
