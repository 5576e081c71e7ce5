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

The remaining difference is in the zero frame, and it comes from the timing
of the switch charge. The transistor waveform has a step of +0.58 mV
(+1.2 fC) at every change from up to down and -0.63 mV (-1.3 fC) at every
change from down to up, including the end of align. Their sum, -0.05 mV
(-0.11 fC) a fold, is the residual charge that the model adds at each fall
of up. On transistors the first down decision of fold 1 sees +0.055 mV,
because the +0.58 mV step has already arrived, and takes a second
down-clock. The model sees -0.40 mV there and takes one. The zero frame's
count therefore turns on a decision 0.06 mV (0.02 LSB) from the threshold.

The model would need the charge of each transition and the align level with
dn on to follow such a decision. Neither is among the names of the parameter
file, so the model keeps one residual charge a fold, and the short frame
agrees within 1 LSB. The effect of the split on full conversions has not
been run.
