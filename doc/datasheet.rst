.. ---------------------------------------------------------------------------
.. datasheet.rst  sokfoldslope converter datasheet
.. ---------------------------------------------------------------------------

=======================
sokfoldslope datasheet
=======================

1 Description
=============

sokfoldslope is a folded dual-slope current-to-digital converter for
amperometric glucose sensors on SKY130. It holds the working electrode (WE) of
the sensor at Vpol = 0.6 V and converts 0 to 5 nA of anodic current to a
14-bit count within 34 ms, from one 1.71 to 1.89 V supply over 0 to 70 C.

A single dual-slope integration of 5 nA over 16 ms would need about 100 pF.
The ramps are instead folded into 64 up/down cycles on a 2 pF MIM capacitor,
which keeps each ramp within 0.7 V. The integrator is never reset between
folds, so the overshoot of each down-ramp carries into the next fold and only
the last comparison reaches the count.

The core (integrator, bridge, reset switch, integrating capacitor and vcm
filter) is drawn and extracted. The potentiostat, reference, comparator and
drivers are simulated as schematics with junction areas and estimated wire
loads. Every figure below names its run and says whether it comes from the
schematic or the extracted core. The model of full conversions is not built
yet.

2 Pins
======

The analog top ``sokfoldslope`` has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V supply and ground; the sensor's counter and reference
       electrode sits at vss
   * - vpol
     - in
     - polarisation voltage, 0.6 V, from a source of 1 kohm or less; the
       pass-gate replica returns 0.09 to 0.15 uA out of the pin into the
       source
   * - we
     - in/out
     - working electrode
   * - ibias
     - in
     - 1 uA bias current, drawn out of the pin
   * - clk
     - in
     - 1 MHz conversion clock
   * - up, dn, rst
     - in
     - bridge and reset controls from the fold sequencer
   * - comp
     - out
     - comparator decision, high while vint is above vth

The fold sequencer ``fold_sequencer`` has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a conversion when sampled high in IDLE or DONE
   * - comp
     - in
     - comparator decision
   * - up, dn, rst
     - out
     - bridge and reset controls
   * - count[15:0]
     - out
     - down-clock total, held until the next start
   * - done
     - out
     - high from the end of a conversion to the next start

3 Operation
===========

The NMOS pass device of the potentiostat sources the sensor current into WE,
so the current is drawn out of its drain (isns). A four-switch bridge steers
isns and the 5 nA reference (iref) either to the integrator's summing node or
to a dump node, both at vcm. During up-time isns is integrated and iref is
dumped, and during down-time the two swap. isns always has exactly one path,
so the pass device never stops conducting.

A conversion resets the integrator for 8 clocks, brings vint down to the
comparator threshold vth in an uncounted align phase, then runs 64 folds of
256 up-clocks, each followed by down-clocks while the comparator sees vint
above vth. A fold whose charge left vint below vth has no down-clock. The count
is the total of down-clocks:

    N = 2^14 (Is + Iped) / Iref + Noff

Iped is a 100 pA pedestal sink on WE, which keeps the count positive and the
potentiostat biased at zero sensor current. The host subtracts N0, the count
of a conversion at zero sensor current, which holds Iped and the constant
switch charge. A conversion that reaches 34,000 clocks ends with count 65,535
(over-range). count is not clipped at 16,383, so a reference up to 4.4 % low
still converts 5 nA within 34 ms.

4 Calibration and host timing
=============================

N0 must be taken with WE held at Vpol and the sensor disconnected, or with
its counter electrode raised to Vpol, so that the sensor current is zero and
the pedestal still flows. N0 must never be taken by lowering vpol. The pass
device can only source current, so with vpol low the potentiostat no longer
sets WE. A scratch operating point at ff_70C_1v89 with vpol at 0 V left WE at
0.71 V with 138 pA in the pass device.

After a fall of the sensor current, and after power-up with Ccell discharged,
the pass current settles slowly, because only its excess charges Ccell. The
host must wait the time below before the N0 frame and before the first
conversion after a step. The waits were run by ``signoff sim
signoff/sokfoldslope.toml potentiostat_settling --corner CORNER`` on the
schematic, and are the time for the pass current to come within 1 LSB
(0.3 pA) of its final value.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Event
     - Ccell
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
   * - 5 nA to zero
     - 100 nF
     - 35.1 s
     - 30.7 s
     - 42.0 s
   * - 5 nA to zero
     - 1 uF
     - 351 s
     - 306 s
     - 420 s
   * - power-up
     - 100 nF
     - 35.9 s
     - 38.9 s
     - 42.6 s
   * - power-up
     - 1 uF
     - 358 s
     - 340 s
     - 427 s

The host must therefore wait 120 s per 100 nF of Ccell. Own rows of the
sign-off configuration hold the simulation to 120 s at 100 nF and 1200 s at
1 uF.

N0 drifts with the pedestal and the junction leakage on WE over temperature,
so it is valid at the temperature where it was taken. The table gives N0
computed from the pass current at zero sensor current and Iref, printed by
``signoff sim signoff/sokfoldslope.toml potentiostat_dc --corner CORNER`` on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 16 16

   * - Corner
     - Pass current at zero
     - Iref
     - N0, full conversion
     - N0, short frame
   * - ss_0C_1v71
     - 105.44 pA
     - 4.9725 nA
     - 347.43
     - 2.714
   * - tt_27C_1v80
     - 109.36 pA
     - 5.0535 nA
     - 354.55
     - 2.770
   * - ff_70C_1v89
     - 120.98 pA
     - 5.1365 nA
     - 385.91
     - 3.015

From ss_0C_1v71 to ff_70C_1v89, N0 drifts by 0.55 LSB per C of a full
conversion (2^14 up-clocks) and 0.0043 LSB per C of the short frame. At the
typical process alone the drift is 0.24 LSB per C from 0 to 27 C and 0.72 LSB
per C from 27 to 70 C, so it is not linear. About half of the rise is junction
leakage (7.5 pA at 70 C against 0.03 pA at 0 C) and the rest is the pedestal
mirror.

5 Characteristics
=================

The table gives the figures of the first circuit. Each comes from the schematic
by ``signoff sim signoff/sokfoldslope.toml BENCH --corner CORNER`` on the bench
named, and an empty cell was not run or not measured.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 12

   * - Figure (bench)
     - Limit
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
     - Unit
   * - Short frame error at 1 nA (frame)
     - ±2 typical, ±3
     - +0.68
     - +0.26
     - not measured
     - LSB
   * - Short frame error at 4 nA (frame)
     - ±2 typical, ±3
     - +0.70
     - +0.05
     - not measured
     - LSB
   * - Iref (frame)
     -
     - 5.054
     - 4.973
     -
     - nA
   * - Supply current (frame)
     - 60
     - 27.5
     - 26.8
     -
     - uA
   * - Short-frame N0, 10 mismatch samples (zero_frame)
     - 1 or more
     - 3 to 4
     -
     -
     - count
   * - Threshold noise, 30 Hz to 1 MHz (noise)
     - 0.6
     - 0.150
     - 0.146
     - 0.159
     - mV rms
   * - Residual charge per fold (charge)
     - 1
     - 0.080
     - 0.101
     - 0.147
     - fC
   * - Residual charge spread, 0 to 5 nA (charge)
     - 0.1
     - 0.071
     - 0.048
     - 0.054
     - fC
   * - Integrator OTA gain (integrator_ac)
     - 60 at ss
     - 65.8
     - 64.1
     -
     - dB
   * - Integrator OTA phase margin (integrator_ac)
     - 60 at ss
     - 84.9
     - 85.5
     -
     - deg
   * - Integrator loop phase margin (integrator_loop)
     - 45
     - 58.7
     - 59.9
     - 58.5
     - deg
   * - Leakage into sum (leakage)
     - 100 at ff
     - 0.04
     -
     - 4.96
     - fA
   * - Potentiostat phase margin (potentiostat_ac)
     - 45
     - 108.4
     - 107.7
     - no crossover
     - deg
   * - isns noise in the count at 2.5 nA (potentiostat_ac)
     - 0.40 own
     - 1.19
     -
     -
     - LSB rms
   * - Vpol error, 3 sigma of 20 samples (potentiostat_dc)
     - reported
     - -1.9
     - -53.9
     - +69.5
     - mV

The short frame is 128 up-clocks in two folds, after the zero-current frame,
and its error is taken against 128 Is / Iref with the Iref measured in the
same run. At ff_70C_1v89 the frame stops at its operating-point check,
because OTA_P leaves WE at 0.73 V (section 7).

The threshold noise is a .noise estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. So is the isns noise
in the count, which integrates the .noise spectrum of isns from 1 Hz to
10 kHz at 2.5 nA, weighted by the 64 up windows of 256 us every 388 us.

6 Design choices
================

The folded dual slope keeps the capacitor at 2 pF, and carrying each residue
into the next fold removes the comparator offset and the reset charge from the
count, because the align phase and every fold end on the same comparator
transition.

The pass device is a wide lvt device over a stack of sixteen narrow ones on
one gate, whose inner nodes are shared diffusions without contacts to keep
their junction leakage low. A regulated cascode (W 4 / L 20 lvt) sits between
the stack and isns. Its small amplifier holds the stack's drain about
nVt ln 27 above WE, so the pass current changes by at most 0.0003 /V with
isns at the three corners, and the fold charge does not follow the voltage
between sum and dump. vcm sits at 0.47 vdd to give the pass path 0.2 V.

OTA_P has a DC gain near 3.5, set by a poly resistor from its output to vr,
the gate level that the pass stack needs at about 2 nA. vr is made by fifty
diode-connected replicas of the pass stack, fed from vdd through 6 Mohm and
buffered by a unity-gain amplifier of 12 to 14 kohm output impedance. The
balanced output then follows the pass device over process, temperature and
supply, and the tail's noise cancels in OTA_P's mirror. Its input noise
reaches isns with little gain at the fold frequency. An on-chip 20 pF
capacitor on WE bounds the WE pole when only the pad is connected.

The 5 nA reference is a 200:1 cascoded PMOS mirror of long series devices in
strong inversion, which quarters the mirror noise power against weak
inversion. The pedestal is a copy of the reference branch mirrored 60:1 by
NMOS devices onto WE. The divider gives vcm and vth from one string and dump
from a string of its own, so that the dump steps never reach vcm, and the
integrator takes vcm through a 500 kohm and 2 pF filter. The strings use wide
poly units for matching, because sum - dump moves the fold charge.

The integrator is a folded cascode with an lvt PMOS input pair of W 64 / L 6
in weak inversion, sinks of W 8 / L 20 and a standard-Vt PMOS load, sized for
an input offset near 1 mV rms. Its loads and cascodes leave the output at
least 60 dB of gain from vth to vth + 0.75 V.

The sum-side bridge switches and the inner reset device are minimum-size NMOS
in a p-well tied to vcm, so that their junctions see almost no voltage. The
reset is a T-switch whose middle node goes to vcm when it is open.

The comparator is a PMOS-input preamplifier, a StrongARM latch and a NAND
set-reset latch. It evaluates while clk is low and holds its decision to the
next falling edge.

7 Known limitations
===================

The first circuit has the following limitations. Those that miss a row of
the specification stand on the pending list of the sign-off with their
reasons.

* OTA_P's balanced output follows the Vsg of its PMOS load, while the pass
  gate needs Vpol plus the Vgs of the pass device. At ff_70C_1v89 WE sits
  about 130 mV above Vpol at pedestal current, the loop gain falls below 1 and
  the potentiostat stability bench finds no crossover. The frame and zero
  frame stop at their operating-point check there.
* The isns noise in the count is 1.19 LSB at tt_27C_1v80, three times the
  potentiostat's share of the code-noise budget.
* The host waits of section 4 are long, because OTA_P has a DC gain near 3.

8 Model
=======

The real-number model of full conversions is not built yet. When it is, its
conversion-time bench must fail on count 65,535, and must run its 5 nA
conversion with the lowest Iref found over the corners and the mismatch run,
so that a conversion that times out can never pass the 34 ms row.
