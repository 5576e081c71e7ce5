Loop gain of the potentiostat with the replica on vpol
======================================================

potentiostat_ac took the loop gain from the closed-loop response at the pins,
T = H/(1 - H) with H = we/vpol, which holds only while vpol reaches the loop
through OTA_P's input pair alone. Once the replica of the pass stack hung from
vpol, vpol also reached out through vq, the buffer and the gain resistor, and
the bench printed 91.0 to 91.1 deg for every corner and load. With a flat
OTA_P gain A and a pass stage P = 1/(1 + s tau), the pin formula becomes
(A + 1)/(s tau), a pure integrator, whatever the circuit does.

The bench now takes the two halves of the loop from one operating point: P =
we/out with the drive at vpol, and A = -out/we with an AC current into WE while
vpol, and so vr, carry no signal. T = A P. On the schematic the worst phase
margin over pad only (5 pF), 1 nF and 1 uF at 0 and 5 nA is 106.1 deg at
tt_27C_1v80, 103.5 deg at ss_0C_1v71 and 108.6 deg at ff_70C_1v89, from
``signoff sim signoff/sokfoldslope.toml potentiostat_ac --corner NAME``. That
agrees with 180 deg less atan(A) for A near 3.5, about 106 deg, for a loop
whose only low pole is at WE.
