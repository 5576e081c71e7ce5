Frame testbench runtime
=======================

In a run of the whole sign-off from a clean clone on eight busy cores, the
frame testbench gave no figure at ss_0C_1v71 and 4 nA. Its two ngspice
processes ran one after the other and took 12 to 15 minutes each, so the
command passed its 30 minute limit. Every frame transient also ran to 460 us,
while a zero-current frame ends near 270 us and a 4 nA frame near 380 us.

The two processes now run at the same time, and a failure of one ends the
other. Each transient stops at the first falling clock edge after done rises
(``stop when`` with two conditions). The count has settled at least one clock
before done, because the last down-clock is counted a clock before the
sequencer enters DONE. The up-time is integrated up to done instead of over a
fixed window. 460 us remains the bound for a conversion that never ends. The
transient also stops as soon as WE leaves Vpol by more than 0.1 V, so that a
frame that fails its operating-point check no longer runs to its end first.
At ff_70C_1v89, where the operating point has WE at 0.73 V, the frame now
fails in about 2 s. A transient stopped at its first point holds scalars
that ngspice cannot index, so the deck checks the number of points first.
d_cosim ends cleanly after a stopped transient.

The counts did not change. The table gives the schematic figures of
``signoff sim signoff/sokfoldslope.toml frame --corner CORNER --at isens=I``,
each run alone on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner, current
     - count_zero
     - count_signal
     - error_lsb
     - Zero and signal frame end
     - Wall time
   * - tt_27C_1v80, 1 nA
     - 3
     - 29
     - +0.68
     - 268 us, 294 us
     - 2 min 42 s
   * - tt_27C_1v80, 4 nA
     - 3
     - 105
     - +0.70
     - 268 us, 370 us
     - 3 min 6 s to 4 min 1 s (two runs)
   * - ss_0C_1v71, 1 nA
     - 3
     - 29
     - +0.26
     - 279 us, 305 us
     - 2 min 33 s
   * - ss_0C_1v71, 4 nA
     - 3
     - 106
     - +0.05
     - 279 us, 382 us
     - 3 min 24 s

The zero_frame testbench shares the frame circuit. With its 10 mismatch
samples at tt_27C_1v80 it still counts 3 to 4, each frame ending between
265 and 273 us (``signoff sim -j 2 signoff/sokfoldslope.toml zero_frame
--corner tt_27C_1v80``, 11 min 16 s on two cores).

With the reference and the comparator drawn as well, the whole sign-off on
a clean clone took 55 minutes, against 27 before, because every transistor
frame took about twice as long. The table gives the wall time of one
zero-current frame at tt_27C_1v80 on nominal devices (``signoff sim
signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80 --samples 0 -j 1``),
four runs at a time on eight cores and then two at a time.

.. list-table::
   :header-rows: 1

   * - Netlists
     - Solver
     - gmin
     - Wall time
   * - every block from its schematic (``--schematic``)
     - Sparse
     - 1e-15
     - 247 s
   * - core, reference and comparator extracted
     - Sparse
     - 1e-15
     - 454 s
   * - core, reference and comparator extracted
     - Sparse
     - ngspice default
     - 443 s
   * - core, reference and comparator extracted
     - KLU
     - 1e-15
     - 375 s
   * - core and comparator extracted
     - KLU
     - 1e-15
     - 295 s
   * - core and reference extracted
     - KLU
     - 1e-15
     - 270 s

gmin does not set the runtime. The extracted comparator costs more than the
extracted reference, although it holds 59 devices against 181, most likely
because its latch nodes carry about 43 fF of shielded wiring, so each
decision takes 29 to 101 ns of fine time steps (comparator_tran on the
extracted comparator) in place of 3 to 9 ns. The frames now run on
KLU, which gave the same count and a residue within 1 uV, and the whole
sign-off on a clean clone then took 41 minutes. That is still above the
30 minutes the project aims at. A faster drawn latch is left for a later
layout of the comparator.

The log of every frame held the line "Reducing trtol to 1 for xspice 'A'
devices": with any XSPICE device in a circuit, here the bridges and the
d_cosim sequencer, ngspice tightens its truncation-error tolerance sevenfold
for the whole transient, analog blocks included. The control variable
xtrtol sets that value. A zero-current frame at tt_27C_1v80 on the extracted
core, reference and comparator (the deck of ``signoff sim
signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80 --samples 0 -j 1``,
rerun alone with ``rusage all``) gave:

.. list-table::
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Accepted, rejected time points
     - Count, residue
     - Wall time alone
   * - trtol 1 (ngspice's choice with XSPICE)
     - 329,647
     - 78,034, 26,285
     - 3, -2.8947 mV
     - 282 s
   * - xtrtol 7 (ngspice's default, as in every other bench)
     - 230,212
     - 48,684, 15,010
     - 3, -2.8943 mV
     - 186 s
   * - xtrtol 7 and a 50 ns largest step
     - 217,727
     - 42,159, 14,862
     - 3, -2.8932 mV
     - 182 s

With trtol 1 the time points per clock fell mostly at the two clock edges
(about 100 at the rising edge and 130 at the falling edge and decision, of
290). The frames now set xtrtol to 7. The signal frame at tt_27C_1v80 and
4 nA then gave -0.024 LSB with count_zero 3 and count_signal 99, against
-0.02 LSB in the run on a clean clone before the change. The largest step
stays 20 ns, since 50 ns saved only 5 % of the iterations. A copy of the
extracted comparator with the wiring capacitance of its latch and logic
nodes divided by four saved a further 14 % of the iterations (198,593), which
is what a more compact latch could give. The whole sign-off on a clean clone
of commit aad6d94 then took 28 minutes (1652 s) on eight cores, with every
configuration passing.

The comparator was then redrawn with its latch and logic nets wired inside
the rows (the design note on the comparator's local wiring), which brought
the latch nodes from about 43 fF to 18.6 and 18.3 fF and the extracted
decision at tt_27C_1v80 from 46.6 to 19.0 ns. The table compares the frames
at tt_27C_1v80 on the two drawings. Each new figure comes from one run on
the extracted core, reference and comparator, with up to two ngspice
processes of other work on the same eight cores: ``signoff sim
signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80 --samples 0 -j 1``
and ``signoff sim signoff/sokfoldslope.toml frame --corner tt_27C_1v80 --at
isens=4e-9``. The iterations come from the zero-frame deck of that run,
rerun alone with ``rusage all``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier comparator
     - Local wiring
   * - Zero frame: count, residue
     - 3, -2.894 mV
     - 2, -0.985 mV
   * - Zero frame wall time
     - 232 s
     - 181 s
   * - Zero frame Newton iterations, rerun alone
     - 230,212
     - 215,505
   * - Zero frame accepted, rejected time points, rerun alone
     - 48,684, 15,010
     - 44,223, 13,412
   * - Frame at 4 nA: count_zero, count_signal, error
     - 3, 99, -0.024 LSB
     - 2, 99, +0.992 LSB
   * - Frame at 4 nA wall time
     - not recorded
     - 4 min 3 s

The local wiring saved 6 % of the iterations, against 14 % for the copy
with the latch wiring divided by four, because the latch and logic nodes kept
40 to 50 % of their wiring rather than a quarter. The zero-current count fell
from 3 to 2 and the error at 4 nA moved by one count while count_signal
stayed 99, most likely with the comparator's own offset, which moved from
between +0.2 and +0.3 mV to between -0.2 and -0.1 mV. The error stays within
the limits of the short-frame rows.

With the potentiostat drawn as well, the whole sign-off on a clean clone took
32 to 35 minutes on eight cores, over the 30 minutes the project aims at.
Most of its CPU time goes into 27 transistor frames: 6 frame pairs of
the frame bench, 10 mismatch samples of zero_frame, 3 frames of model_frame
and the frame pair on the extracted macro. A zero frame at tt_27C_1v80 took
215,577 Newton iterations and 57,596 time points, 13,384 of them rejected. A
histogram of the accepted points over 20 clocks of the align phase (15 to
35 us, in a run stopped at 40 us) gave 166 points
a clock: 46 at the 20 ns largest step, 50 within 5 ns of the rising clock
edge and 70 within 40 ns of the falling edge, where the comparator decides.
Most of the time goes into loading the devices (60 %) and factoring (22 %).
The same first 40 us of the zero frame with the comparator's clock input
tied to vss, as a diagnostic, took 14,229 Newton iterations against 33,303,
so the comparator's decisions take more than half of the work of a clock.
In the up phase, 128 of the zero frame's 266 clocks, the sequencer uses only
the last decision of each fold. A comparator clock held off in the other
up-clocks would save about a quarter of each frame, if the comparator's
share there is the same, and the comparator's supply current in them. It
changes the macro and the sequencer's ports, and was not made here.

Looser tolerances for the frames alone were tried, each rerun alone from
the decks of ``signoff sim signoff/sokfoldslope.toml frame --corner CORNER
--at isens=I`` with ``rusage all``, and compared with a run at reltol 1e-5.
The table gives the count and the residue (vint - vth at the last
comparison) of each frame.

.. list-table::
   :header-rows: 1

   * - Setting
     - ss_0C_1v71, zero
     - ss_0C_1v71, 1 nA
     - ss_0C_1v71, 4 nA
     - Iterations, ss_0C_1v71 4 nA
   * - reltol 1e-5
     - 2, -0.5582 mV
     - 27, -1.4331 mV
     - 100, -1.2977 mV
     - 485,596
   * - reltol 1e-4 (the configuration's, kept)
     - 2, -0.5567 mV
     - 27, -1.4317 mV
     - 100, -1.2973 mV
     - not recorded
   * - reltol 1e-4, 100 ns largest step
     - 2, -0.5578 mV
     - not run
     - not run
     - not run
   * - reltol 3e-4
     - not run
     - not run
     - 100, -3.5252 mV
     - 217,487
   * - reltol 1e-3
     - 2, -0.5502 mV
     - 26, -1.4260 mV
     - 100, -3.5226 mV
     - not recorded
   * - reltol 1e-3, 100 ns largest step
     - 2, -2.1467 mV
     - 26, -1.4140 mV
     - 100, -3.5087 mV
     - not recorded

At tt_27C_1v80 reltol 1e-3 with a 100 ns largest step took 77,273 iterations
for the zero frame and 105,583 for the 4 nA frame, against 215,577 and
290,706, and moved the residues by 2 uV. At ss_0C_1v71 it did not hold:
reltol 3e-4 or 1e-3 moved the 4 nA residue by 2.2 mV, and reltol 1e-3 took
the 1 nA count from 27 to 26, where the runs at 1e-4 and 1e-5 agree within
1.5 uV. The cause was not traced; most likely a decision of those frames lies close
enough to the threshold that the looser tolerance carries it across.
The frames therefore keep the configuration's reltol of 1e-4. A 100 ns
largest step at 1e-4 gave the same residue within 1 uV, but saved only 2 to
7 % of the iterations, and was left out as well.

What could be saved lay in running too many simulations at once. The
sign-off command starts one run a core, but each frame run held its two
ngspice processes at once, and make test started all six configurations
together, so the first ten minutes ran about 24 processes on eight cores.
Fourteen copies of the first 40 us of the zero frame at tt_27C_1v80, started
together, took 39.6 s of CPU time each, against 33.0 s for eight copies and
30.6 s for one: past one process a core, the machine did about 15 % less
work in the same time. The sign-off of the converter's configuration alone
at ``-j 8`` then took 28.6 minutes and 12,789 s of CPU time.

The frame bench now runs the two frames of a pair one after the other in a
sign-off run, and at once only in make sim (FRAME_AT_ONCE=2), where nothing
else runs. model_frame keeps its three frames at once, because the sign-off
starts it after most other runs and it would otherwise end the run alone.
make test gives the converter's configuration every core and runs the other
five configurations one after another beside it with two jobs each
(scripts/signoff_all.sh). The planted fault of an extra reference stack
unit moved to the reference's configuration, whose reference_top_of_range
row catches it with DC runs, where it reran the model bench before.

.ci/run on a clean clone of commit 8df59c6 with the sign-off lock beside it
then took 26.6 minutes on eight cores and 11,790 s (3.3 hours) of CPU time,
every configuration ending SIGNOFF PASS with the same figures as before. The
converter's configuration took 1,561 s, the others 733 s together beside
it. In the converter's run the frame pairs ran from its start to 10 minutes,
the zero_frame samples to 14 minutes, model_frame from 15 to 24 minutes and
the model bench from 15 to 23 minutes, beside the charge runs, which ended
last at 25.5 minutes, before the planted faults' last minute.
