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
14-bit code (the count less N0) within 34 ms, from one 1.71 to 1.89 V supply
over 0 to 70 C.

A single dual-slope integration of 5 nA over 16 ms would need about 100 pF.
The ramps are instead folded into 64 up/down cycles on a 2 pF MIM capacitor,
which keeps each ramp within 0.7 V. The integrator is never reset between
folds, so the overshoot of each down-ramp carries into the next fold and only
the last comparison reaches the count.

The core (integrator, bridge, reset switch, integrating capacitor and vcm
filter), the reference (mirror, pedestal, bias outputs, divider and
decoupling capacitors), the comparator and the potentiostat are drawn and
extracted. The drivers are the kit's standard cells. Every figure below names its run and says whether it
comes from the schematic or an extracted block. Full 14-bit conversions,
which are too long for transistors, run on a real-number model whose
parameters come from block runs at the same corner (section 6). The sequencer
has its own testbench, reset test and trip through the kit's OpenROAD flow
(section 7).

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
       source; its noise reaches isns through the potentiostat
   * - we
     - in/out
     - working electrode
   * - ibias
     - in
     - 1 uA bias current, drawn out of the pin, within ±2 %; Iref is
       ibias / 190, so the relative noise of ibias reaches the count as that
       of Iref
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
     - result register, the down-clock total of the last finished
       conversion, held until the next conversion ends
   * - done
     - out
     - high from the end of a conversion to the next start

The sequencer counts into an internal total and copies it into count at the
rising clock edge that ends a conversion, the same edge at which done rises.
count then holds through the next conversion until that one ends, so a host
can read it at any time and always gets a whole result. done marks a new
result. It falls at the edge that samples start high, which is one clock
after it rises when start is held high, so a host that holds or ties start
high takes each result on the rising edge of done. The table gives when
each output changes.

.. list-table::
   :header-rows: 1
   :widths: 14 44 24

   * - Output
     - Changes at a rising clk edge
     - While rst_n is low
   * - up, dn, rst
     - as the state changes (section 3), registered
     - 0, 0, 1
   * - count[15:0]
     - only at the edge that ends a conversion, to that conversion's total
       (65,535 over range)
     - 0
   * - done
     - rises with count, falls when start is sampled high in DONE
     - 0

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
(over-range). count is not clipped at 16,383. The count itself, N0
included, needs 15 bits at 5 nA: the worst case of section 6 counts 16,544.

The full scale is 5 nA plus a guard band. Iref is 5.26 nA at ss_0C_1v71 and
5.33 nA at tt_27C_1v80 with nominal devices, so that at Iref's mean - 3 sigma
over mismatch, with ibias 2 % low, 5 nA still gives a code of at most 16,383
and a conversion within 34 ms (section 6). That holds while Iref stays above
5 nA x 16,384 / 16,383 = 5.0003 nA. ibias must therefore be within ±2 % of
1 uA, because Iref follows it: 2 % less ibias lowers Iref by 1.8 % in
reference_dc, and the model takes the full 2 %. A 5 nA input gives a code
near 15,370 at typical.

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
     - 34.4 s
     - 30.0 s
     - 41.1 s
   * - 5 nA to zero
     - 1 uF
     - 344 s
     - 300 s
     - 411 s
   * - power-up
     - 100 nF
     - 35.2 s
     - 34.8 s
     - 41.7 s
   * - power-up
     - 1 uF
     - 354 s
     - 332 s
     - 417 s

The host must therefore wait 120 s per 100 nF of Ccell. Own rows of the
sign-off configuration hold the simulation to 120 s at 100 nF and 1200 s at
1 uF.

N0 drifts with the pedestal and the junction leakage on WE over temperature,
so it is valid at the temperature where it was taken. The table gives N0
computed from the pass current at zero sensor current and Iref, printed by
``signoff sim signoff/sokfoldslope.toml potentiostat_dc --corner CORNER -j 2``
with the schematic potentiostat and the extracted reference.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 16 16

   * - Corner
     - Pass current at zero
     - Iref
     - N0, full conversion
     - N0, short frame
   * - ss_0C_1v71
     - 105.97 pA
     - 5.2572 nA
     - 330.25
     - 2.580
   * - tt_27C_1v80
     - 109.71 pA
     - 5.3325 nA
     - 337.09
     - 2.634
   * - ff_70C_1v89
     - 121.41 pA
     - 5.4216 nA
     - 366.89
     - 2.866

From ss_0C_1v71 to ff_70C_1v89, N0 drifts by 0.52 LSB per C of a full
conversion (2^14 up-clocks) and 0.0041 LSB per C of the short frame. At the
typical process alone, with the earlier schematic reference, the drift was
0.24 LSB per C from 0 to 27 C and 0.72 LSB per C from 27 to 70 C, so it is
not linear. About half of the rise is junction
leakage (7.5 pA at 70 C against 0.03 pA at 0 C) and the rest is the pedestal
mirror.

5 Characteristics
=================

The table gives the figures at the three corners. Rows marked CI come from
the run of ``make test`` on a clean clone described below the table, which
simulates the extracted core, reference, comparator and potentiostat. The
other rows come from ``signoff sim signoff/sokfoldslope.toml BENCH --corner
CORNER`` on the bench named (with ``-j 2 --samples N`` for the mismatch
rows). Of those, rows marked extracted simulate the drawn core's extracted
netlist with the reference and comparator as schematics, because they were
run before those two blocks were drawn, and the reference rows name their
own run. The potentiostat rows not marked CI are schematic and were run
after its supply repair, before the block was reduced and drawn. An empty
cell was not run.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 10

   * - Figure (bench, source)
     - Limit
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
     - Unit
   * - Short frame error at 1 nA (frame, CI)
     - ±2 typical, ±3
     - +1.00
     - +0.65
     - +0.39
     - LSB
   * - Short frame error at 4 nA (frame, CI)
     - ±2 typical, ±3
     - +0.99
     - +0.62
     - +0.56
     - LSB
   * - Gain error before calibration, 1 nA and 4 nA, against 5.33 nA (frame, CI)
     - reported
     - +4.10, +0.98
     - +4.10, +2.02
     - -0.06, -1.10
     - %
   * - Iref in the frame (frame, CI)
     - reported
     - 5.333
     - 5.257
     - 5.421
     - nA
   * - Supply current (frame, CI)
     - 60 typical
     - 29.8
     - 29.2
     - 30.9
     - uA
   * - Gain error before calibration, full conversion at 2.5 nA (model, extracted reference)
     - reported
     -
     - +1.39
     -
     - %
   * - N0, 10 mismatch samples (zero_frame, CI)
     - 1 or more
     - 2 to 3
     -
     -
     - count
   * - Threshold noise, 30 Hz to 1 MHz (noise, CI)
     - 0.6
     - 0.168
     - 0.154
     - 0.194
     - mV rms
   * - Residual charge, nominal (charge, CI)
     - 1
     - 0.120
     - 0.102
     - 0.136
     - fC
   * - Residual charge spread, nominal (charge, CI)
     - 0.1
     - 0.026
     - 0.032
     - 0.047
     - fC
   * - Residual charge, worst of 5 samples (charge, CI)
     - 1
     - 0.184
     - 0.217
     - 0.211
     - fC
   * - Residual charge spread, worst of 5 samples (charge, CI)
     - 0.1
     - 0.032
     - 0.044
     - 0.055
     - fC
   * - Integrator OTA gain (integrator_ac, extracted)
     - 60 at ss
     - 75.1
     - 72.6
     - 77.2
     - dB
   * - Integrator OTA phase margin (integrator_ac, extracted)
     - 60 at ss
     - 68.9
     - 70.7
     - 67.2
     - deg
   * - OTA gain at vth and vth + 0.75 V, worse (integrator_ac, CI)
     - 60 own
     - 70.5
     - 68.3
     - 72.0
     - dB
   * - Integrator loop phase margin (integrator_loop, CI)
     - 45
     - 57.4
     - 59.2
     - 55.6
     - deg
   * - Leakage into sum, nominal (leakage, CI)
     - 100 at ff
     -
     -
     - 1.4
     - fA
   * - Leakage into sum, worst of 10 samples (leakage, CI)
     - 100 at ff
     -
     -
     - 56.6
     - fA
   * - Potentiostat phase margin, worst case (potentiostat_ac, CI)
     - 45
     - 104.4
     - 102.8
     - 106.7
     - deg
   * - Largest abs(WE - Vpol), 0.1 to 5 nA (potentiostat_dc, CI)
     - 50 own
     - 20.1
     - 16.6
     - 26.0
     - mV
   * - Vpol error at 2.5 nA, mean ± 3 sigma of 20 samples (potentiostat_dc)
     - reported
     - -2.57 to -1.99
     - -3.19 to -2.55
     - -1.63 to -1.08
     - mV
   * - Pass current gds/Id near Vds 0.2 V (potentiostat_dc, CI)
     - 0.002 own
     - 0.00029
     - 0.00031
     - 0.00013
     - /V
   * - Pedestal current (potentiostat_dc, CI)
     - 50 own, minimum
     - 103.5
     - 99.8
     - 115.1
     - pA
   * - Iref, nominal devices (reference_dc, extracted reference)
     - reported
     - 5.333
     - 5.257
     - 5.422
     - nA
   * - Iref sigma, 30 mismatch samples (reference_dc, extracted reference)
     - reported
     - 0.39
     - 0.42
     - 0.36
     - %
   * - Iref with ibias 2 % low, mean - 3 sigma of 30 samples (reference_dc, extracted reference)
     - 5.0003 own, minimum
     - 5.172
     - 5.095
     - 5.264
     - nA
   * - ib_pot, ib_int, ib_cmp over 30 samples (reference_dc, extracted reference)
     - reported
     - 0.983 to 1.020
     - 0.980 to 1.019
     - 0.986 to 1.020
     - uA
   * - Largest abs(dump - vcm), 30 samples (reference_dc, extracted reference)
     - reported
     - 0.76
     - 0.72
     - 0.80
     - mV
   * - isns noise in the count at 2.5 nA, noiseless ibias and vpol (potentiostat_ac, CI)
     - reported
     - 0.536
     - 0.550
     - 0.525
     - LSB rms
   * - Potentiostat excess over the pass stack's channel noise, noiseless ibias and vpol (potentiostat_ac, CI)
     - 0.40 own
     - 0.344
     - 0.378
     - 0.306
     - LSB rms

The short frame is 128 up-clocks in two folds, after the zero-current frame,
and its error is taken against 128 Is / Iref with the Iref measured in the
same run. Rows marked CI come from the run of ``make test`` by the
continuous-integration script on a clean clone of commit 8df59c6 (26.6 min on
eight cores), whose report is build/signoff/sokfoldslope/spec/table.md. That
run simulated the extracted core, reference, comparator and potentiostat in
every bench that instantiates them, which the netlist in each run folder
(cells.spice) shows. The sign-off command's table still labels the rows of
benches that hold the kit's driver cells as met on the schematic, because
those cells come from the kit's SPICE and not from a layout.

The gain error is the code against Is x K / 5.33 nA, the nominal Iref at
tt_27C_1v80, before any calibration of Iref. On the short frame one count is
3.9 % of the 1 nA code, so that row mostly shows quantisation. The full
conversion on the model at ss_0C_1v71 gives a mean code of 7791.7 at 2.5 nA
against 7684.7 for the nominal reference, which is the reference's own
shift at that corner (5.257 nA).

The frame and zero_frame benches run at gmin 1e-15, like every block run of
the model, because ngspice's default of 1 pS puts about 25 pA of extra
current on the pass path at tt_27C_1v80, a quarter of the pedestal. The
design note on the frames' gmin gives the figures before and after at
tt_27C_1v80.

The comparator's figures on its extracted netlist come from ``signoff run
signoff/comparator.toml -j 2``, whose rows judge decisions and delay and whose
testbench logs print all four at each corner. The testbench applies overdrives
of 0.5 to 750 mV of both signs through 10 kohm, each decided at one falling
clock edge, and loads the output with a kit inverter. The schematic, without
wire estimates, gives 4.4, 9.3 and 2.9 ns of delay at the three corners. The
drawn latch nodes carry 7 to 19 fF of wiring (lat_p 18.6, lat_n 18.3, mid_p
7.5, mid_n 7.4, pre_p 28.3 and pre_n 28.0 fF, the sum of the capacitors on
each net in the netlist of ``signoff extract signoff/comparator.toml
comparator``), so the extracted decision is four times slower than the
schematic's. It reaches out at least 450 ns before the sequencer samples it.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 10

   * - Figure (comparator_tran, extracted comparator)
     - Limit
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
     - Unit
   * - Wrong decisions over the vectors
     - 0 own
     - 0
     - 0
     - 0
     - count
   * - Delay, falling clk to out
     - 250 own
     - 19.0
     - 40.2
     - 12.0
     - ns
   * - Largest disturbance of inp (kickback)
     - reported
     - 8.1
     - 6.8
     - 9.3
     - mV
   * - Supply current
     - reported
     - 4.28
     - 4.18
     - 4.61
     - uA

A staircase of 0.1 mV steps at the input, from -1 mV to +1 mV and back, run
on the same netlist at tt_27C_1v80 outside the testbench (the testbench deck
with its input source replaced, one ngspice run of 41 decisions), put the
trip point between -0.2 and -0.1 mV in both directions, which is the offset
that the layout adds. It cancels in the count like the offset from mismatch.

The threshold noise is a .noise estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. So is the isns noise
in the count, which integrates the .noise spectrum of isns from 1 Hz to
10 kHz at 2.5 nA, weighted by the 64 up windows of 256 us every 388 us. The
potentiostat's excess takes away, at each frequency, the pass stack's own
channel noise from ngspice's per-device contributions, never more than
2q(Is + Iped), because that channel noise stands in for the sensor's shot
noise above the loop crossover.

5.1 Supply rejection
--------------------

The pass gate of the potentiostat takes its bias from vss and ibias only. The
replica that sets its level is fed by a cascoded copy of ibias, and cascodes
hold the drains of the input pairs of OTA_P and of the vr buffer against vdd.
A step on vdd therefore reaches the pass current only through small residual
conductances, and the charge that it drives into Ccell during a conversion
stays below 1 LSB.

The supply_step bench steps vdd by 1 mV with a 1 us edge at 2.5 nA, with
Ccell 100 nF and Vpol through 1 kohm, and integrates the change of isns over
the following 34 ms. The charge is weighted by the up-time share of a
conversion (64 x 256 us in 34 ms) and divided by Iref x 1 us, with Iref taken
from the same run. The peak is the largest change of isns from 50 us after
the step. The vdd-to-isns responses are AC figures at the operating point of
potentiostat_ac, and the noise figure weights that response by the up windows
in the same way as the isns noise in the count. The table gives the figures
of ``signoff sim signoff/sokfoldslope.toml BENCH --corner CORNER`` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 10

   * - Figure (bench)
     - Limit
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
     - Unit
   * - Count error of a 1 mV vdd step, 2.5 nA, Ccell 100 nF (supply_step)
     - 1 own
     - 0.37
     - 0.56
     - 0.27
     - LSB
   * - Peak isns change after the step (supply_step)
     - reported
     - 0.16
     - 0.23
     - 0.12
     - pA
   * - vdd to isns at 10 Hz and 2.6 kHz, 2.5 nA (potentiostat_ac)
     - reported
     - 0.12, 0.26
     - 0.18, 0.42
     - 0.09, 0.19
     - pA/mV
   * - White vdd noise from 1 Hz to 10 kHz that adds 1 LSB rms (potentiostat_ac)
     - reported
     - 305
     - 185
     - 418
     - uV/rtHz

On the previous circuit, which fed the replica from vdd through 6 Mohm,
supply_step gave 16.2, 19.1 and 13.7 LSB, and vdd reached isns with 5.2, 6.1
and 4.5 pA/mV at 10 Hz. The count error grows in proportion to the step. A
copy of the bench with a 5 mV step gave 2.78 LSB at ss_0C_1v71, and one with
a 1 mV step down gave the same error as the step up. The host must therefore
keep any single vdd step during a conversion below 1.7 mV. Supply noise adds
to the count noise in root sum of squares, so white vdd noise of 18 uV/rtHz
adds 0.1 LSB rms at the worst corner.

6 Full conversions on the model
===============================

A full conversion (2^14 up-clocks in 64 folds) lasts up to 34 ms, which is
far beyond a transistor run, so full conversions run on a real-number
SystemVerilog model of the analog path around the real ``fold_sequencer`` in
Icarus. Each clock interval adds the charge

    dQ = (up (Is + Iped + Iwe + i_isns) - dn (Iref + i_ref) + Ileak) dt

to the integrating capacitance. The switch charge of the change from up to
down is added as up falls and the rest of the residual charge per fold as up
rises, both against current. rst holds vint at its reset level, and the
comparator samples vint plus its threshold noise at each falling edge of
clk. Current noise comes from
seeded sequences, a white sample a clock plus first-order autoregressive
sections whose levels are fitted to the .noise spectra of the blocks. The
sensor's shot noise 2q Is enters only through a one-pole low-pass at the
potentiostat loop's crossover. Above the crossover the pass device's channel
noise, which is already in the isns spectrum, takes its place, so the shot
noise is counted once.

The ``model`` bench makes its own block runs through the corner's models and
netlist (extracted core and reference, schematic potentiostat and
comparator), writes the parameter file, and then runs the conversions. The
table gives the parameters at ss_0C_1v71 and the run that gives each.

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Parameter
     - ss_0C_1v71
     - Block run
   * - Iref
     - 5.257 nA
     - potentiostat and reference, operating point at zero sensor current
   * - Iped, WE leakage and 100 Gohm
     - 99.8 pA, 6.2 pA
     - same run, pedestal read across 1 ohm
   * - Integrating capacitance
     - 2.357 pF
     - charge run on the extracted core, Ccell 100 nF
   * - vint after reset minus vth
     - 0.302 V
     - same run, down ramp after the release of reset extrapolated back to it
   * - Residual charge per fold
     - -0.101, -0.092, -0.072 fC
     - same run at pass currents of 0.11, 2.61 and 5.11 nA
   * - Charge of the change from up to down
     - +1.29, +1.87, +2.46 fC
     - same run and currents, step of vint across the edge from the ramps on
       both sides
   * - Leakage into sum
     - 15 aA
     - leakage run on the extracted core at three vint levels
   * - Threshold noise
     - 0.154 mV rms
     - .noise of the extracted integrator and the preamplifier, 30 Hz to 1 MHz
   * - isns noise
     - 25.2 fA/rtHz white, sections at 1 and 10 Hz
     - .noise of the potentiostat at 2.5 nA, Ccell 100 nF, fitted 1 Hz to 10 kHz
   * - Reference noise
     - 22.8 fA/rtHz white, sections from 0.1 Hz to 100 Hz
     - .noise of the reference output, fitted 0.1 Hz to 10 kHz
   * - Loop crossover
     - 0.56 Hz
     - .ac of sensor current to isns

The parameter table above comes from ``signoff sim signoff/sokfoldslope.toml
model --corner ss_0C_1v71 -j 2`` with the extracted core and reference, the
comparator's schematic and the potentiostat before its supply repair. The
table below gives the model's figures from the CI run of section 5, with
every block extracted (model at ss_0C_1v71, model_frame at tt_27C_1v80, both
with fixed seeds).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 10

   * - Figure (bench)
     - Limit
     - Value
     - Unit
   * - INL, end-point fit, 41 points from 0 to 5 nA, noise off (model)
     - 2
     - 0.85
     - LSB
   * - Code noise at 2.5 nA, 64 conversions, with a noiseless ibias and vpol (model)
     - 1.2 (0.9 stretch)
     - 0.881
     - LSB rms
   * - Conversion time at 5 nA, worst case (model)
     - 34
     - 33.08
     - ms
   * - Largest code at 5 nA, worst case (model)
     - 16,383 own
     - 16,144
     - LSB
   * - Reference margin at that case (model)
     - reported
     - 5.2
     - %
   * - Short frame codes at 1 and 4 nA, model against transistors, tt (model_frame)
     - 1
     - 0
     - LSB

.. image:: model_transfer.png

The INL is the saw-tooth of the integer codes against the end-point line,
because the 41 inputs step by 389.6 LSB. The fold charge changes by 0.028 fC
from 0 to 5 nA. Most of that change is a gain error, and its bow from a
straight line, 0.006 fC at mid-range, adds 0.07 LSB over 64 folds.

Each of the 64 conversions at 2.5 nA draws its noise from its own seed. The
histogram shows the counts.

.. image:: model_histogram.png

The floor that shot noise and quantisation set can be computed by hand at
ss_0C_1v71. The pass current of 2.605 nA over the up-time of 16.384 ms gives
sqrt(q I T) = 2.62 fC, which is 0.497 LSB of 5.257 fC. A shot-limited reference
over the down-time of 8.12 ms gives the same 0.497 LSB, and quantisation gives
0.289 LSB. Together they make 0.76 LSB rms, so the model's 0.881 LSB, with a
noiseless ibias and vpol, sits 16 % above that floor. The bench also runs each
source alone, with the 64 inputs spread over one LSB, so that each figure
holds that source and the quantisation. Taking the quantisation out by hand
gives the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Source alone, 2.5 nA, ss_0C_1v71, with a noiseless ibias and vpol (model, CI)
     - Printed
     - Without quantisation
   * - Reference current, white and flicker
     - 0.468
     - 0.366
   * - isns (pass device channel noise and OTA_P)
     - 0.683
     - 0.618
   * - Threshold noise
     - 0.404
     - 0.281
   * - Sensor shot noise through the loop's low-pass
     - 0.303
     - 0.086
   * - Quantisation (no noise)
     - 0.291
     -

isns dominates. Its share rose from 0.533 to 0.612 LSB with the
potentiostat's supply repair, whose replica feed adds the noise of the ibias
node to vq, and is 0.618 LSB with the drawn potentiostat. The reference's share fell from 0.596 LSB with the earlier
W 1 / L 8 mirror units to 0.366 LSB with the W 2 / L 16 units, whose fourfold
area lowers the flicker noise below 10 Hz. Its white noise is 0.31 of the
shot noise of Iref in power, because the mirror runs in strong inversion.
The threshold share rose from 0.045 to 0.281 LSB with the 5.26 nA reference.
In the threshold-only run of the earlier model run 10 of the 64 counts differ by one or two from the
run without noise, so some decision flips are not carried into the next
fold. That was not traced further. Because every conversion draws its own
seed, each sees an independent sample of the flicker below 1 Hz, whereas 64
conversions in a row (2.2 s) share the noise below about 0.5 Hz. So the
figure overstates what a host sees over one record. The isns fit is flat
above 10 kHz, where the spectrum rises, and misses 2 to 3.5 % of the isns
share.

The conversion-time and largest-code rows run a 5 nA conversion and a
conversion at zero on a parameter file that takes the worst value of three
parameters over the three corners at nominal devices and over 30 mismatch
samples a corner (seeds 1 to 30) of the potentiostat and reference. Iref is
the mean - 3 sigma of a corner's samples times 0.98, for ibias at the low end
of its tolerance, at the corner where that is lowest. The other two are the
largest value found. The table gives the sweep of the ss_0C_1v71 model run
above, with the extracted reference.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 22 22

   * - Corner
     - Iref, nominal devices
     - Iref, mean
     - sigma
     - mean - 3 sigma, ibias x 0.98
     - Largest pass current at zero
   * - tt_27C_1v80
     - 5.333 nA
     - 5.334 nA
     - 0.48 %
     - 5.152 nA
     - 112.9 pA
   * - ss_0C_1v71
     - 5.257 nA
     - 5.259 nA
     - 0.51 %
     - 5.075 nA
     - 109.3 pA
   * - ff_70C_1v89
     - 5.422 nA
     - 5.423 nA
     - 0.44 %
     - 5.245 nA
     - 124.4 pA

The worst case therefore takes the following values, here from the CI run,
whose sweep on every block extracted gave the same worst Iref.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Parameter
     - Worst value
     - Found at
   * - Iref, mean - 3 sigma times 0.98
     - 5.075 nA
     - ss_0C_1v71, 30 mismatch samples
   * - Largest pass current at zero sensor current (Iped, WE leakage and the sensor's 100 Gohm)
     - 124.3 pA
     - ff_70C_1v89, mismatch seed 14
   * - Longest align phase, C (vint after reset - vth) / Iref
     - 135.4 clocks
     - ss_0C_1v71, nominal devices (capacitor high)

At ss_0C_1v71 the 5 nA conversion takes 33,077 clocks and counts 16,544, and
the conversion at zero counts 400 in the CI run, so the largest code at 5 nA
is 16,144 (16,143 in the earlier run with the comparator's schematic). The
reference could fall a further 5.2 % before the conversion reached 34,000
clocks, and 1.5 % before the code passed 16,383. A conversion that ends over
range, with count 65,535, gives neither figure, so both rows fail rather than
read a value. ``signoff sim signoff/sokfoldslope.toml model --corner CORNER
-j 2`` was run at each corner. Every run makes the same sweep, so only the
corner's own parameters differ.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, extracted core and reference)
     - tt_27C_1v80
     - ss_0C_1v71
     - ff_70C_1v89
   * - Conversion time at 5 nA, worst case
     - 33.08 ms
     - 33.08 ms
     - 33.08 ms
   * - Largest code at 5 nA, worst case
     - 16,143
     - 16,143
     - 16,144

The planted fault of a twentieth unit in the output stack, drawn in place of
the last dummy of the array, lowers the worst Iref to 4.819 nA and gives a
code of 17,000 at 5 nA, which fails the largest-code row. Its conversion
time, 33.96 ms, stays inside the limit, so the conversion-time row alone
would miss it (``signoff sim signoff/sokfoldslope.toml model --corner
ss_0C_1v71 -j 2`` on a copy with the patch applied and the layout rebuilt).
The sign-off plants this fault in the reference's own configuration, where
the reference_top_of_range row catches it in seconds a corner instead of a
rerun of the model bench. In the CI run the row's mean - 3 sigma fell to
4.837 nA at ss_0C_1v71 with the fault, against 5.0003 nA.

The model's short frame (2 folds of 64 clocks, noise off) on parameters from
block runs at tt_27C_1v80 gave counts of 2, 27 and 99 at 0, 1 and 4 nA in the
CI run. The whole circuit on transistors, run in the same bench, gave the
same counts, so the codes are 25 and 97 on both and the agreement is 0 LSB.
In the earlier run with the comparator's first drawing, the transistors
counted 3 in the zero frame and the agreement was 1 LSB. The final residues
differ by 0.55 mV in the zero frame (-0.44 mV on the model, -0.98 mV on the
transistors) and by 0.07 and 0.08 mV at 1 and 4 nA, which is 0.03 LSB.

7 Logic
=======

The sequencer ``fold_sequencer`` is checked by its own testbench around the
model, by a reset test and by the kit's stock OpenROAD flow. The table gives
the figures of ``signoff sim signoff/sokfoldslope.toml BENCH`` for each
bench, after the result register was added (``make logic`` runs all three
in about 3 minutes).

.. list-table::
   :header-rows: 1
   :widths: 46 12 20

   * - Figure (bench)
     - Limit
     - Value
   * - Failures of the self-checking testbench (logic_bench)
     - 0
     - 0 of 3,161,420 checks in 47 conversions
   * - Unknown outputs after reset is released (logic_reset)
     - 0
     - 0 over 607 clocks and 4 conversions
   * - Route violations, detailed-route DRC (logic_flow)
     - 0
     - 0, and 0 antenna violations
   * - Worst slack, slow Liberty ss_100C_1v60 (logic_flow)
     - 0 ns
     - 1.276 ns hold, 394.66 ns setup
   * - Worst slack, fast Liberty ff_n40C_1v95 (logic_flow)
     - 0 ns
     - 0.251 ns hold, 398.18 ns setup

The testbench runs the sequencer on the model's nominal parameters (5 nA,
100 pA, 2 pF, no noise), so it needs no transistor run. A clock-by-clock
checker predicts up, dn, rst, done, count and the internal total from the
sequence of section 3 and compares all six at every clock, and checks that
up and dn are never both high and that no output is unknown. Directed cases
cover counts at six currents from 0 to 5 nA with full folds and 26 currents
with short folds, over-range at 6 nA (done exactly 34,000 clocks after
start, count 65,535, held through the next conversion), a fold whose DOWN is
skipped, stray starts in RESET, ALIGN, UP and DOWN, and done and count held
while idle. Three cases cover the result register:

* start pulsed: count keeps the previous result through the whole next
  conversion and changes only as done rises;
* start held high over three conversions: done lasts exactly one clock, and
  each result is within its bounds and stays on count until the next
  conversion ends;
* reset in mid conversion: count and done go to 0 at once and stay there
  until the next conversion ends, which counts correctly.

A count passes when it lies
between ideal - 1.5 - p/2 and ideal + 1, with p = (Is + Iped) / Iref,
because the align phase and the last fold each end within a reference step
of the threshold and comp is decided half a clock before it is sampled.

The reset test starts with every input and flip-flop unknown, releases
rst_n and drives the inputs as a host and the comparator would. Any x or z
on up, dn, rst, done or count at a clock after the release counts as a
failure.

The flow script takes the RTL through synthesis, placement, clock tree and
routing on sky130hd with a 1 MHz clock and a 5 % derate, repairing the slow
and fast corners together. The kit has no Liberty at ss_0C_1v71 or
ff_70C_1v89, so the nearest ones outside them are used. The sequencer
synthesises to 383 cells (3,881 um2) and places in 5,569 um2 at 51 %
utilisation. Route violations and slack are read from the final database,
one corner's Liberty at a time.

The table lists the planted faults. Each is a patch that the sign-off run
applies to a copy, and each must make its row fail.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Fault
     - Row
     - Effect
   * - Pedestal sink removed
     - pedestal_current
     - no pedestal on WE
   * - Isolated p-well's tap on vss
     - LVS of the core
     - netlist mismatch
   * - Twentieth unit in the reference's output stack
     - reference_top_of_range (reference's configuration)
     - Iref about 5 % low, below 5.0003 nA
   * - Replica fed from vdd through its degeneration
     - supply_step
     - vq follows vdd
   * - DOWN never skipped
     - logic_bench
     - 585 failures
   * - Result register cleared at start
     - logic_bench
     - 190,084 failures
   * - Two of the comparator's inn units gated by inp
     - LVS of the comparator
     - netlist mismatch
   * - isns and iref exchanged where they enter the core
     - LVS of the macro
     - netlist mismatch

8 Crossings
===========

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with a configuration that adds these corners to
the sign-off configuration (kept under build/, not committed). Slow and cold
is ss_0C_1v71 itself.

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 8 10 10

   * - Crossing
     - Process
     - vdd
     - Temp
     - res
     - cap
   * - ff_70C_1v71_low
     - ff
     - 1.71 V
     - 70 C
     - low
     - low
   * - ss_0C_1v71_low
     - ss
     - 1.71 V
     - 0 C
     - low
     - low
   * - ff_70C_1v89_high
     - ff
     - 1.89 V
     - 70 C
     - high
     - high

The table gives the results of ``signoff sim build/crossings.toml BENCH
--corner CROSSING --samples 0``. The integrator and noise benches ran on the
extracted core, the others on schematics. Every row held at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8

   * - Figure (bench)
     - ff_70C_1v71_low
     - ss_0C_1v71_low
     - ff_70C_1v89_high
     - Limit
   * - abs(WE - Vpol), mV (potentiostat_dc)
     - 25.6
     - 22.3
     - 19.0
     - 50
   * - Pass gds/Id, /V (potentiostat_dc)
     - 0.00102
     - 0.00040
     - 0.00005
     - 0.002
   * - Pedestal, pA (potentiostat_dc)
     - 113.9
     - 99.0
     - 113.9
     - 50 min
   * - Potentiostat phase margin, deg (potentiostat_ac)
     - 106.7
     - 106.9
     - 103.4
     - 45
   * - Potentiostat excess noise, LSB (potentiostat_ac)
     - 0.292
     - 0.314
     - 0.351
     - 0.40
   * - Count error of a 1 mV vdd step, LSB (supply_step)
     - 0.35
     - 0.52
     - 0.30
     - 1
   * - vr buffer and cascode crossings (potentiostat_loops)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1
   * - OTA gain, dB (integrator_ac)
     - 75.9
     - 72.6
     - 77.2
     - 60
   * - OTA phase margin, deg (integrator_ac)
     - 67.5
     - 70.7
     - 67.3
     - 60
   * - OTA gain over the swing, dB (integrator_ac)
     - 69.1
     - 68.3
     - 72.0
     - 60
   * - Integrator loop phase margin, deg (integrator_loop)
     - 55.5
     - 59.0
     - 55.3
     - 45
   * - Threshold noise, mV (noise)
     - 0.197
     - 0.166
     - 0.179
     - 0.6
   * - Comparator errors over its vectors (comparator_tran)
     - 0
     - 0
     - 0
     - 0
   * - Iref, nA (reference_dc, extracted reference)
     - 5.422
     - 5.263
     - 5.422
     - reported
   * - Iref with ibias 2 % low, nominal devices, nA (reference_dc, extracted reference)
     - 5.325
     - 5.168
     - 5.326
     - reported

The reference rows come from ``signoff sim build/reference_crossings.toml
reference_dc --corner CROSSING --samples 0 -j 2``, a copy of the reference's
configuration with these corners. The comparator's delay was 4.3, 10.5 and 3.2
ns and its supply current 4.2, 4.0 and 4.4 uA at the three crossings. The
whole-circuit frame and the charge and leakage benches were not run at the
crossings.

9 Layout
========

The core is drawn by ``make layout`` from the kit's device generators and
wired by hand in the script, with no router. The input pair, loads, sinks and
cascodes of the integrator are interleaved with end dummies, S1 and S3 and S2
and S4 are adjacent pairs, and the sum-side devices sit in one deep n-well
whose p-well ring is tied to vcm. The 2 pF and the filter capacitor are 2 by 2
arrays of cap_mim_m3_1. ``signoff run signoff/core.toml`` ends with DRC clean
in KLayout and Magic, an LVS match and the integrator loop row met on the
extracted core, and its planted fault (the isolated p-well's tap on vss) is
caught by LVS. The core measures 41,451 um2.

.. image:: core_layout.png

The reference is drawn the same way by its own script. The ten diode units,
the nineteen units of the output stack and the twenty of the pedestal stack
are identical W 2 / L 16 devices in one 7 by 7 array with a dummy at each end
of every row, placed so that each group has its centroid on the middle unit.
The stacks run through the array row by row, turning at each end. The
cascodes sit in one row with their own dummies. The two divider strings
alternate unit by unit in one row of W 1.41 / L 180 resistors with a dummy at
each end, so that vcm, dump and vth follow the same gradient. The decoupling
capacitors are arrays of 29 um cap_mim_m3_1 units beside the divider. Every
device has its own guard ring, and every port is labelled on its metal2
spine. ``signoff run signoff/reference.toml -j 2`` ends with DRC clean in
KLayout and Magic, an LVS match and its Iref row met on the extracted
netlist (section 5). The reference measures 105,020 um2 (277 by 378 um) and
extracts as 181 devices, 30 of them dummies.

.. image:: reference_layout.png

The comparator is drawn in the same way (``layout/comparator.tcl``), in
seven rows of units that each have their own guard ring. The preamplifier
pair is split into four units of W 5 / L 1 a side, placed A B B A A B B A
between two dummies in an n-well of its own tied to tail, so that both
sides share one centroid. The StrongARM's PMOS row (cross-coupled pair,
input devices and tail) and NMOS row (cross-coupled pair and the four reset
devices) mirror about one axis, with a dummy at each end and the set and
reset inverters beyond them. The preamplifier loads mirror in the same way,
and every other row is centred on the same axis.

Only the ports, pbias and clk_d run on metal2 spines left of the rows. Every
other net is wired inside the rows, on metal3 tracks in the channels between
the rows that reach only as far as its own contacts, joined from channel to
channel by short metal2 risers. The two nets of a pair are wired as mirror
images about the axis. Where each keeps to its own half of a channel, the two
share one track (pre_p and pre_n under the StrongARM, mid_p, mid_n, lat_p,
lat_n, set_b and reset_b between its rows), and where both span the axis,
their two tracks swap order from one channel to the next. Every track of
inp, inn, pre_p, pre_n, mid_p, mid_n, lat_p and lat_n has a rail or a vss
shield on both sides, because the first drawing without them had an offset
of 2 to 5 mV (the design note on the drawn comparator's offset and delay).
The spines of the earlier drawing gave each latch node about 43 fF, and the
local wiring gives 7 to 19 fF (section 5, and the design note on the
comparator's local wiring). Every port is labelled on its metal2 spine, and
every inner net on one of its tracks.

``signoff run signoff/comparator.toml -j 2`` ends with SIGNOFF PASS: DRC
clean in KLayout and Magic, an LVS match, both own rows met on the extracted
comparator at the three corners, and its planted fault (two units of the inn
device gated by inp) caught by LVS. The comparator measures 5,799 um2 (56.4
by 102.7 um).

.. image:: comparator_layout.png

The potentiostat is drawn in the same way (``layout/potentiostat.tcl``), in
nine rows of units that each have their own guard ring. The OTA_P pair is
eight W 100 / L 20 units a side in one row, placed A B B A A B B A B A A B
B A A B between two dummies, and the vr buffer pair four W 100 / L 10 units
a side, placed A B B A B A A B between two dummies, so that each pair has
one centroid. The mirror loads of OTA_P and of the buffer are W 80 and
W 20 units in the PMOS row, each series pair beside its matching pair in
mirror order. The replica is 48 identical W 4 / L 20 units in four rows, one
row for each level of the ladder. The pass stack is one generated device
of sixteen fingers whose inner contacts are erased and repainted as bare
diffusion, so its inner nodes are shared diffusions without contacts. The
extraction gives its inner junctions the schematic's values (ad 0.58 um2,
pd 4.29 um). The regulator pair is 28 W 1.5 / L 6 units in one row with the
single unit in the middle and the 27th unit on WE at one end, so the two
centroids lie half a unit apart. The buffer cascodes xmcq and xmcv sit in
two deep n-wells with their rings on vdd, each p-well tied to its own
device's source. The five capacitor arrays, 21 units of 29 um, sit on
metal3 and metal4 over the OTA_P pair, whose row has no wiring above
metal2. Each series pair of poly resistors is one snaked device. Every port
is labelled on its metal2 spine, and so are out, vr, vq, c and gc, which the
benches probe. ``signoff run signoff/potentiostat.toml`` ends with SIGNOFF
PASS: DRC clean in KLayout and Magic, an LVS match, and its own row met on
the extracted block (WE error of the block alone on an ideal bias, 20.3,
16.6 and 26.6 mV at tt_27C_1v80, ss_0C_1v71 and ff_70C_1v89, against 50 mV).
The potentiostat measures 187,106 um2 (452.8 by 413.3 um) and extracts as
157 MOS devices, 8 of them dummies, against 122 MOS instances in the
schematic; LVS matches 118 devices with parallel ones taken as one (CI run of
section 5).

.. image:: potentiostat_layout.png

The table gives every potentiostat row on the extracted potentiostat, with
the core, reference and comparator extracted as well, at its worst corner of
the CI run of section 5 (commit 8df59c6), which runs every row at the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 16 10

   * - Row (bench)
     - Limit
     - Extracted
     - Corner
     - Unit
   * - isns_excess_noise (potentiostat_ac)
     - 0.40
     - 0.378
     - ss_0C_1v71
     - LSB
   * - potentiostat_stability (potentiostat_ac)
     - 45 minimum
     - 102.8
     - ss_0C_1v71
     - deg
   * - supply_step (supply_step)
     - 1
     - 0.516
     - ss_0C_1v71
     - LSB
   * - we_error (potentiostat_dc)
     - 50
     - 25.96
     - ff_70C_1v89
     - mV
   * - pass_output_conductance (potentiostat_dc)
     - 0.002
     - 0.00031
     - ss_0C_1v71
     - /V
   * - pedestal_current (potentiostat_dc)
     - 50 minimum
     - 99.8
     - ss_0C_1v71
     - pA
   * - vr_buffer_stability, cascode_stability (potentiostat_loops)
     - 1
     - 1, 1
     - all three
     - count
   * - host_wait_step_100n, host_wait_step_1u (potentiostat_settling)
     - 120, 1200
     - 40.4, 404.0
     - ff_70C_1v89
     - s
   * - host_wait_powerup_100n, host_wait_powerup_1u (potentiostat_settling)
     - 120, 1200
     - 41.0, 409.6
     - ff_70C_1v89
     - s
   * - leakage, nominal devices (leakage)
     - 100 at ff
     - 1.41
     - ff_70C_1v89
     - fA
   * - short_frame at 1 nA and 4 nA (frame)
     - ±2 typical, ±3
     - +1.00, +0.99
     - tt_27C_1v80
     - LSB
   * - supply_current (frame)
     - 60 typical
     - 29.8
     - tt_27C_1v80
     - uA

At the other corners the excess noise is 0.344 LSB at tt_27C_1v80 and
0.306 LSB at ff_70C_1v89, and the WE error 20.1 and 16.6 mV at tt_27C_1v80
and ss_0C_1v71. The drawn block raises vdd to isns at 2.6 kHz from 0.52 to
0.85 pA/mV at ss_0C_1v71 (potentiostat_ac, from a run on the working tree
before the CI run), which supply_step does not see. The leakage_mismatch row
reads 6.1 to 56.6 fA over its 10 samples against 100 fA, above the 37.1 fA of
the run with the schematic potentiostat, because the mismatch draws follow
the netlist. The extracted potentiostat does not slow the frames: the
zero-frame deck at tt_27C_1v80, rerun alone with ``rusage all``, took 215,577
Newton iterations with it and 214,943 with the schematic potentiostat
(164 s and 161 s of analysis time, both runs on two threads). The 332 s and
232 s that an earlier pair of runs gave most likely came from different loads
on the machine.

9.1 Analog macro
----------------

The macro (``layout/sokfoldslope.tcl``) places the drawn blocks around one
horizontal routing channel and wires them by hand in the script. The core
and the potentiostat form the upper row, the reference and the comparator
form the lower row, and the potentiostat and the comparator are mirrored.
The core is turned upside down, because its port spines end near its top
edge, while the potentiostat's spines reach down to its bottom edge and it
stays upright. Every block then has its metal2 port spines at the channel,
and the four groups of spines meet near one point, so the nets between
blocks are a few tens of um long. The spines of the lower row sit beside
those of the upper row and never below them, because drops of the two rows
in one column would meet. Each spine continues on metal2 from its end
nearest the channel and joins its net's metal3 track there.

The channel holds, from the bottom, a 3 um vss strap, the bias and divider
nets, the sensitive nets (vth, vint, iref, isns and we) each with a vss
shield track on both sides, vpol, a 3 um vdd strap, the clock and switch
drives and a second vss strap. The vdd strap lies between the sensitive nets
and the drives, so the two groups only cross at right angles where a drop
passes a track. Two metal2 bars at the ends of the channel tie the shields
to both vss straps. The kit's driver cells (clkbuf_2, buf_2, three buf_1 and
three inv_1 between two tapvpwrvgnd_1) stand in one row on the vdd strap,
right of the reference's spines. The macro is built by ``make layout`` after
the blocks, and Magic writes its GDS and its LEF abstract (``lef write
sokfoldslope -hide``) into build/layout/.

Every port lies on a metal3 track that ends at the macro's edge. The table
gives the pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - vdd, vss
     - left, on the 3 um straps
     - metal3
   * - vpol, we, ibias
     - left
     - metal3
   * - clk, up, dn, rst, comp
     - right
     - metal3

The table gives the area of each part. The macro measures 787.3 by
835.1 um (657,470 um2), of which the channel takes 787.3 by 35.4 um. The
lower left corner below the potentiostat holds only the comparator, so about
a fifth of the macro is empty.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - potentiostat
     - 452.8 by 413.3
     - 187,106
   * - reference
     - 277.5 by 378.4
     - 105,017
   * - core
     - 326.5 by 127.0
     - 41,451
   * - comparator
     - 56.4 by 102.7
     - 5,799
   * - driver row
     - 12.9 by 2.7
     - 35

``signoff run signoff/sokfoldslope_top.toml`` ended with SIGNOFF PASS in
6.6 minutes in the CI run of section 5 (commit 8df59c6), with the frame pair
in series: DRC clean in KLayout and Magic, an LVS match of 375 devices
against the schematic top with the leaf schematics and the kit's cells, a
LEF of 787.33 by 835.06 um with 10 pins that passes signoff's lef group, the
frame row met on the extracted macro, and its planted fault (isns and iref
exchanged where they enter the core) caught by LVS. In the extraction, no sensitive net couples more than 0.6 fF
to a clock or switch drive (vint to rst_sw, most of it inside the core).

The frame row of the macro is the short frame at 4 nA after its zero-current
frame at tt_27C_1v80, within ±2 LSB. The frame bench runs on the flat
extracted netlist with ``--macro`` and reads Iref as the drain current of the
kit PMOS devices whose drain or source lies on iref, which in the macro is
the reference's output device alone. The table gives the figures of the CI
run on the extracted macro. Beside it, the frame on the extracted blocks
under the schematic top at the same corner and current counts 2 and 99 and
has an error of +0.99 LSB (section 5). The macro counts one fewer at 4 nA,
one step of the short frame's quantisation. The two netlists differ in the
macro's wiring and its extracted driver cells, against the wire estimates
and the kit's SPICE cells of the schematic top; the one count was not traced
further.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Count of the zero-current frame (N0)
     - 2
   * - Count at 4 nA
     - 98
   * - Ideal code, 128 Is / Iref
     - 96.012
   * - Error
     - -0.012 LSB
   * - Iref
     - 5.333 nA
   * - Supply current
     - 29.9 uA

.. image:: sokfoldslope_layout.png

10 Design choices
=================

The folded dual slope keeps the capacitor at 2 pF, and carrying each residue
into the next fold removes the comparator offset and the reset charge from the
count, because the align phase and every fold end on the same comparator
transition.

The 2^14 up-clocks are split into 64 folds of 256 clocks. At 5.1 nA a fold
ramps vint by 0.59 V with the capacitor high and 0.73 V with it low, which
fits between vth (0.50 V at 1.71 V) and the folded cascode's output limit near
vdd - 0.25 V. Half as many folds would double the ramp beyond that limit.
Twice as many would double the residual charge that each conversion collects
and its spread over current, which is the main source of INL, for no gain in
noise, because only the last comparison reaches the count. The fold frequency
of about 2.6 kHz sits far above the potentiostat loop's crossover.

The integrating capacitor is 2 pF of cap_mim_m3_1, so one LSB (5 fC) is
2.5 mV on it. The threshold noise of 0.15 to 0.19 mV rms is then below a
tenth of an LSB, and the reset's kT/C noise does not reach the count, because
the align phase ends on the comparator. A smaller capacitor would push the
largest ramp out of the output swing, and a larger one would cost area and
shrink the LSB against the threshold noise.

The pedestal of about 100 pA keeps the count positive, so that a conversion
at zero sensor current still ends on a comparator transition and N0 can be
measured. It also keeps the pass device conducting, so the potentiostat
loop stays biased when the sensor gives no current. It costs about 350
down-clocks of conversion time and adds its own shot noise, 0.16 LSB rms in
the code-noise budget.

vcm sits at 0.47 vdd, which gives the pass path 0.2 V above WE, enough for the
cascode on isns to hold the pass current's output conductance low. vth sits at
0.29 vdd, so that the ramps start near the bottom of the integrator's output
range. The uncounted align phase brings vint from its reset level near vcm
down to vth, so the gap between the taps never reaches the count. All three
taps are ratios of vdd from poly strings.

The bridge's sum-side switches (S1, S3, the inner reset device and the reset
dummy) are minimum-size NMOS (W 0.42 / L 0.15), because each nets (1 - alpha)
of its channel charge into sum at every fold. The dump-side switches S2 and
S4 are lvt devices of the same size, so that they turn fully on at vcm with
their body at vss, and their charge reaches sum only through isns and iref.
The sum-side devices sit in an isolated p-well tied to vcm, so that their
junctions to sum see only the integrator's offset, which keeps the leakage
into sum at ff_70C_1v89 in the femtoampere range.

The sequencer registers up, dn and rst on the rising edge of the 1 MHz clock,
and kit inverters and buffers make their complements with matched edges. It
counts into a running total and keeps count in a register of its own, loaded
as each conversion ends, so that a host that holds start high to convert back
to back never reads a cleared or partial result. The
comparator decides on the falling edge, half a clock after the controls
switch, so the switch transients have settled, and holds the decision until
the next falling edge, where the sequencer's next rising edge samples it.

The pass device is a wide lvt device over a stack of sixteen narrow ones on
one gate, whose inner nodes are shared diffusions without contacts to keep
their junction leakage low. A regulated cascode (W 4 / L 20 lvt) sits between
the stack and isns. Its small amplifier holds the stack's drain about
nVt ln 27 above WE, so the pass current changes by at most 0.0003 /V with
isns at the three corners, and the fold charge does not follow the voltage
between sum and dump. vcm sits at 0.47 vdd to give the pass path 0.2 V.

OTA_P has a DC gain near 3.5, set by a poly resistor from its output to vr,
the gate level that the pass stack needs at about 2 nA. vr is made by a
diode-connected replica of twelve W 4 / L 20 units in parallel, four deep,
which carries its 90 to 115 nA at the current density of the pass stack at
2 nA, and buffered by a unity-gain amplifier of 12 to 14 kohm output
impedance. The balanced output then follows
the pass device over process and temperature, and the tail's noise cancels in
OTA_P's mirror. Its input noise reaches isns with little gain at the fold
frequency. An on-chip 10 pF capacitor on WE bounds the WE pole when only the
pad is connected.

Nothing in the pass gate's bias is referred to vdd, because above the loop
crossover nothing suppresses a move of the pass gate, and Ccell turns it into
charge. The replica takes 90 to 115 nA from ibias through an NMOS sink and a
PMOS mirror, both cascoded and degenerated by poly resistors, because each
relative noise of that current reaches vq as nVt times itself. The input
pairs of OTA_P and of the buffer have NMOS cascodes with their gates on vq,
so that their drains stay put while the mirror diodes follow vdd. The
buffer's cascodes sit in isolated p-wells tied to their sources, which leaves
the pair 0.1 V at ss_0C_1v71. In OTA_P's mirror load four devices in
parallel sit over one, a self-cascode that holds the load's output
conductance low. The supply rejection that results is given in section 5.1.

The reference is a 190:1 cascoded PMOS mirror of W 2 / L 16 units in strong
inversion, which quarters the mirror noise power against weak inversion. Ten
units in parallel form the input diode and nineteen in series the output, so
Iref sits 5 % above 5 nA. That guard band keeps 5 nA inside 14 bits. With
ibias 2 % low, Iref's mean - 3 sigma under mismatch must still exceed 5 nA x
16,384 / 16,383. At ss_0C_1v71 the sigma is 0.42 % over 30 samples in the
reference's own testbench and 0.51 % over the 30 samples of the model's sweep,
whose draws differ because the potentiostat shares the netlist. A 200:1 mirror
of the same units would leave about 4.82 nA there, by scaling the model's
sweep. The unit has four times the area of the earlier W 1 / L 8 unit, which
cut the sigma from 0.76 %. Every device on the mirror gate is 2 um wide,
because the kit's current per square changes by up to 2.5 times between its
width bins. The cascodes are matched by their gate-source voltage instead of
their density, since no width bin holds both 190:1 in W/L and a practical
length. Two W 1 / L 0.5 devices at 1 uA sit within 6 mV of the W 1 / L 20
output cascode at 5.3 nA over the corners, so the drains of the mirror agree
within 8 mV. The pedestal is a copy of the reference branch (twenty units, 5
nA) mirrored 60:1 by NMOS devices onto WE. The divider gives vcm and vth from
one string and dump from a string of its own, so that the dump steps never
reach vcm, and the integrator takes vcm through a 500 kohm and 2 pF filter.
The strings use wide poly units for matching, because sum - dump moves the
fold charge.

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

10.1 Potentiostat sizes
-----------------------

The potentiostat was reduced before it was drawn, in the parts whose rows
kept their margins on the schematic. The table gives the gate area of each
part and the MIM area before and after.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 10

   * - Part (devices)
     - Before
     - After
     - Unit
   * - OTA_P input pair (xm1, xm2)
     - 32,000
     - 32,000
     - um2
   * - OTA_P bias, tail, cascodes and mirror load (xmb, xmt, xm3 to xm5)
     - 8,400
     - 8,400
     - um2
   * - Replica (xmr)
     - 84,000
     - 5,040
     - um2
   * - Replica feed (xmbr, xmbrc, xmpd, xmpdc, xmpq, xmpqc)
     - 948
     - 948
     - um2
   * - vr buffer pair (xmq, xmv)
     - 16,000
     - 8,000
     - um2
   * - vr buffer cascodes, tail and load (xmcq, xmcv, xmbt, xmw)
     - 11,600
     - 11,600
     - um2
   * - Pass stack and cascode (xmp, xmc)
     - 1,360
     - 1,360
     - um2
   * - Cascode regulator (xmaw, xmac, xmat, xmay, xmag)
     - 168
     - 308
     - um2
   * - Gate, total
     - 154,476
     - 67,656
     - um2
   * - MIM: vr 20 to 10 pF, WE 20 to 10 pF, OTA_P, vq and gc 5 pF each
     - 27,500
     - 17,661
     - um2

The replica sets vq from the current density of the pass stack. A ladder of
identical W 4 / L 20 units in series and in parallel keeps that density
with twelve units four deep at 100 nA, in place of fifty sixteen deep, and
its channel noise depends on its current rather than its area. The vr and
WE capacitors were halved with the phase margin unchanged (102.8 deg at
ss_0C_1v71) and one crossing in both local loops. The regulator units grew
from W 1 / L 4 to W 1.5 / L 6, because the single unit on c made more of
the excess noise than any other small device. W 2 / L 8 rang on the
extracted block (the design note on the cascode regulator of the drawn
potentiostat).

The OTA_P pair keeps its size. The table gives the shares of the isns
noise in the count at 2.5 nA and ss_0C_1v71 from ngspice's per-device
noise, weighted by the 64 up windows as the excess row is, by ``signoff sim
signoff/sokfoldslope.toml potentiostat_noise_shares --corner ss_0C_1v71
--schematic`` on the schematic of each version. Everything but the pass
stack's channel noise counts in the excess, whose square is 0.136 before and
0.142 LSB^2 after on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Group
     - Before
     - Before, flicker
     - After
     - After, flicker
   * - Pass stack
     - 0.1734
     - 0.0152
     - 0.1742
     - 0.0152
   * - OTA_P input pair
     - 0.0630
     - 0.0459
     - 0.0637
     - 0.0464
   * - OTA_P mirror load
     - 0.0152
     - 0.0123
     - 0.0153
     - 0.0124
   * - Cascode regulator
     - 0.0106
     - 0.0084
     - 0.0071
     - 0.0046
   * - Replica
     - 0.0032
     - 0.0003
     - 0.0094
     - 0.0047
   * - vr buffer pair
     - 0.0041
     - 0.0037
     - 0.0086
     - 0.0081
   * - OTA_P bias and cascodes
     - 0.0087
     - 0.0085
     - 0.0070
     - 0.0068
   * - Reference
     - 0.0068
     - 0.0066
     - 0.0056
     - 0.0054
   * - Replica feed
     - 0.0046
     - 0.0019
     - 0.0056
     - 0.0019
   * - Total
     - 0.2944
     -
     - 0.3013
     -

The pair makes 0.064 LSB^2, nearly half of the excess, and 0.046 of it is
flicker. Half the pair's area would double that flicker and take the excess
at ss_0C_1v71 from 0.377 to about 0.43 LSB, above the 0.40 LSB limit.

11 Known limitations
====================

The circuit has the following limitations.

* N0 drifts by about 0.52 LSB per C of a full conversion, so it holds at the
  temperature where it was taken (section 4).
* The host waits of section 4 are long, because OTA_P has a DC gain near 3.5.
* The leakage into sum follows the integrator's offset at about 22 fA/mV on
  the extracted core, so an offset above about 4 mV at ff_70C_1v89 would
  reach the limit. Ten samples reached 56.6 fA in the CI run of section 5.
* The whole-circuit frame was not run at the crossings of section 8.
* A short frame whose decision lies within about 0.1 mV of the threshold can
  differ by one count between the model and the transistors, which the
  agreement row allows (1 LSB; 0 in the CI run, section 6).
* The model's code noise draws every conversion from its own seed, which
  overstates the flicker noise of the reference in one record of 64
  conversions.
* The drawn comparator's latch nodes carry up to 19 fF of wiring, so a
  decision takes up to 40.2 ns at ss_0C_1v71 against 9.3 ns on the schematic
  (section 5). It also makes every transistor frame slower to simulate than
  the extracted reference does.
* The drawn potentiostat measures 187,330 um2, 4.5 times the core, although
  its gate area was more than halved (section 10.1). The OTA_P pair alone
  holds 32,000 um2 of gate, and the routing channels between its nine rows
  take much of the rest.
