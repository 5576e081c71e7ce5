Frames at ngspice's default gmin
================================

The frame and zero_frame testbenches ran at ngspice's default gmin of 1 pS,
while every block run behind the model's parameters, and the model_frame
testbench, set gmin to 1e-15. gmin sits across every junction, and at
tt_27C_1v80 the default adds about 25 pA to the pass current, a quarter of
the pedestal. The up-ramp of the transistor zero frame was 0.0638 mV/us at
the default and 0.0521 mV/us at 1e-15 (the design note on the short frame
of the model and the transistors). So pedestal_count and the short frames
counted a pedestal that the circuit does not have.

The frame circuit that both testbenches include now sets gmin to 1e-15.
Both still converge from their operating point and stop at the first
falling clock edge after done. The table gives the figures at tt_27C_1v80
before and after. Before is the continuous-integration run of the
datasheet's table, at the default gmin. After are ``signoff sim
signoff/sokfoldslope.toml frame --corner tt_27C_1v80 --at isens=4e-9 -j 2``
and ``signoff sim signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80
-j 2`` (10 mismatch samples), on a shared machine. Every run simulated the
extracted core. The first frame after the change simulated the first
drawing of the comparator, and the last one the comparator as now drawn.

.. list-table::
   :header-rows: 1

   * - Run
     - gmin
     - count_zero
     - count_signal
     - error_lsb
     - iref_na
     - supply_ua
     - Wall time
   * - frame, before
     - 1 pS
     - 3
     - 105
     - +0.70
     -
     - 29.5
     -
   * - frame, first drawing of the comparator
     - 1e-15
     - 3
     - 105
     - +0.16
     - 5.0277
     - 29.67
     - 6 min 55 s
   * - frame, comparator as drawn
     - 1e-15
     - 3
     - 104
     - -0.84
     - 5.0276
     - 29.73
     - 7 min 15 s

Iref as the frame reads it fell by 0.5 %, so the ideal count at 4 nA rose to
101.84. The last two frames differ by one count of the 4 nA frame only. The
count plus the final residue (vint - vth, at about 2.4 mV an LSB) gives a
code of 101.85 and 101.82 LSB of charge in the two runs, so the difference
is only where the last decision fell.

The zero frame over 10 mismatch samples counted 2 to 4 before. After the
change it counted 2 to 3 (four samples of 3) with the comparator's
schematic, in 23 minutes for the 10 samples, and again 2 to 3 (four samples
of 3) with the comparator as now drawn, in 26 minutes. pedestal_count still
holds with a margin of one count.
