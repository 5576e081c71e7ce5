Short frame on the model and on transistors
===========================================

The model_frame testbench compares the model's short frame (2 folds of 64
clocks, noise off) with the whole circuit on transistors at tt_27C_1v80. Its
first run, ``signoff sim signoff/sokfoldslope.toml model_frame --corner
tt_27C_1v80``, had the transistor frames at the default gmin of ngspice. The
codes differed by 1 LSB at both currents, which the row allows, but the
difference was the same at 1 and 4 nA and needed an explanation. The table
gives the counts and the last residues (vint - vth as the conversion ends).

.. list-table::
   :header-rows: 1

   * - Frame
     - Model count
     - Model residue
     - Transistor count
     - Transistor residue
   * - zero
     - 3
     - -3.14 mV
     - 3
     - -1.25 mV
   * - 1 nA
     - 28
     - -2.34 mV
     - 29
     - -2.91 mV
   * - 4 nA
     - 104
     - -2.36 mV
     - 105
     - -2.96 mV

The count plus the residue, in LSB (2.406 mV on 2.10 pF), is the charge that
the frame carried. It was 0.76 LSB higher on transistors in all three frames.
A rerun of the transistor zero frame that wrote vint - vth at every falling
clock edge showed two causes:

* The up ramp was 0.0638 mV/us, which is 134 pA on 2.10 pF, while the
  parameter run at gmin 1e-15 gives 109.4 pA of pass current at zero sensor
  current. The default gmin of 1 pS across every junction adds the other
  25 pA, which is 0.62 LSB over 128 up-clocks.
* vint steps up by 0.35 mV when reset is released, because dn turns on at
  the same edge. The model's align level is taken 4 us after the release with
  dn still off, so it misses this step (0.15 LSB).

With both put into a copy of the parameter file by hand, the model gave the
transistor counts (3, 29 and 105) with residues of -1.29, -2.90 and
-2.92 mV. These edits only located the cause and were not kept.

The model's parameters all come from block runs at gmin 1e-15, so the
testbench now runs its three transistor frames with gmin 1e-15 as well,
through a copy of the corner header. The up ramp of the transistor zero
frame is then 0.0521 mV/us, the same as the model's. The same command then
gave transistor counts of 2, 28 and 104 (residues -0.84, -1.88 and
-1.89 mV) and codes of 26 and 102, against the model's 25 and 101, so
agreement_lsb = 1 (5 min 49 s for the whole testbench).

The remaining difference is in the zero frame. The transistor waveform has
a step of +0.58 mV (+1.2 fC) at every change from up to down and -0.63 mV
(-1.3 fC) at every change from down to up, including the end of align. Their
sum, -0.05 mV (-0.11 fC) a fold, is the residual charge that the model adds
at each fall of up. On transistors the first down decision of fold 1 sees
+0.055 mV and takes a second down-clock. The model sees -0.40 mV there and
takes one. The zero frame's count therefore turns on a decision 0.06 mV
(0.02 LSB) from the threshold. The split of the switch charge between the
two changes and the align level with dn on were both tried against this
gap, as described below.

Switch charge of each transition
--------------------------------

The parameter file now gives the charge of the change from up to down
(``down_edge_charge``, one value at each fold charge current). The charge run
takes it as the step of vint - vth across the fall of up at 400 us, with the
up ramp from 390 to 399.5 us and the down ramp from 401 to 405.5 us each
fitted and extrapolated to the edge. The model adds it as up falls and adds
the rest of the fold charge as up rises, including the end of align, so the
charge a fold is unchanged. The table gives the values that the charge run
on the extracted core gave for ``signoff sim signoff/sokfoldslope.toml
model_frame --corner tt_27C_1v80``.

.. list-table::
   :header-rows: 1

   * - Pass current
     - Fold charge
     - Charge as up falls
     - Charge as up rises
   * - 109.4 pA
     - -0.120 fC
     - +1.173 fC
     - -1.293 fC
   * - 2.609 nA
     - -0.112 fC
     - +1.721 fC
     - -1.833 fC
   * - 5.109 nA
     - -0.101 fC
     - +2.281 fC
     - -2.382 fC

Both charges grow by about 0.22 fC a nA of pass current, as if the pass
current went on into the integrator for 0.22 us after up falls and reached
it 0.22 us late after up rises. A rerun of the transistor zero frame that
wrote out vint - vth, fitted in the same way, steps by +0.564 mV (1.18 fC) as
up falls in fold 1 and by -0.598 and -0.612 mV as up rises at the end of
align and in fold 2.

Comparator decisions count only while dn is on, and the charge carried up to
any of them is the same with the split as with the net charge at each fall of
up. The split therefore changes no count of the model, and the same command
gave exactly the figures without the split: model counts 3, 28 and 104 (residues
-3.14, -2.34 and -2.36 mV), transistor counts 2, 28 and 104 (residues
-0.84, -1.88 and -1.89 mV), codes 25 and 101 against 26 and 102, so
agreement_lsb = 1. ``signoff sim signoff/sokfoldslope.toml model --corner
ss_0C_1v71`` also gave the figures without the split (inl_lsb = 0.625,
code_noise_lsb = 0.8637, conversion_ms = 33.624), and its charge run gave
+1.218, +1.799 and +2.387 fC as up falls at 105.4 pA, 2.605 nA and
5.105 nA.

Align level with dn on
----------------------

The charge and align runs now raise dn with the release of reset, as the
sequencer does, and align_voltage is the down ramp from 6 to 9.5 us
extrapolated back to the release at 5 us. At tt_27C_1v80 it was 317.967 mV,
against 317.576 mV 4 us after the
release with dn off, and the rerun transistor zero frame gives 317.948 mV
in the same way. The table gives the frames of that run.

.. list-table::
   :header-rows: 1

   * - Frame
     - Model count
     - Model residue
     - Transistor count
     - Transistor residue
   * - zero
     - 3
     - -2.74 mV
     - 2
     - -0.84 mV
   * - 1 nA
     - 28
     - -1.95 mV
     - 28
     - -1.88 mV
   * - 4 nA
     - 104
     - -1.97 mV
     - 104
     - -1.89 mV

The count plus the residue of the 1 and 4 nA frames then agreed within
0.04 LSB (0.19 LSB with the align level taken with dn off), and agreement_lsb stayed
1. The first down decision of fold 1 in the zero frame saw -0.003 mV on the
model and +0.055 mV on transistors, so the model still took one down-clock
fewer there. The gap of 0.46 mV at that decision with the align level taken with dn off
therefore came from the align level and not from the timing of the switch
charge. What is left of it is 0.03 mV at the last align decision and
0.014 mV from the up ramp (0.0521 against 0.0523 mV/us over 64 clocks),
which is below what the block runs resolve.

``signoff sim signoff/sokfoldslope.toml model --corner ss_0C_1v71`` with the
align level taken this way gave inl_lsb = 0.875 against 0.625 before,
code_noise_lsb = 0.8446 against 0.8637 and conversion_ms = 33.624 as
before. The INL of the 41 noise-off conversions is the saw-tooth of integer
codes against the end-point line, and it moves in steps of 1/8 LSB when the
align level moves. The align level with dn on is the one the sequencer
makes, so the model keeps it, with the figures above.
