Frame testbenches on the extracted core
=======================================

Once the core was drawn, the frame command still simulated the schematic
core. Its bench entry listed the bridge and the integrator as cells, and the
frame deck included the schematic core itself, so the extracted netlist never
reached it, and the schematic core had lost its wire estimates with the
drawing. The command now lists the core in place of the bridge and the
integrator and takes it from the netlist that the sign-off command supplies.
No bench instantiates the bridge or the integrator on its own any longer, so
both left the library's list of cells. The zero_frame deck still includes the
schematic core, which the sign-off command drops in favour of the listed
cell. In both runs below, the run folder's netlist holds only the extracted
core, and the frame deck includes no core of its own.

The table gives the figures of the whole circuit with the extracted core at
tt_27C_1v80. The other blocks are schematics. The frame is
``signoff sim -j 2 signoff/sokfoldslope.toml frame --corner tt_27C_1v80
--at isens=4e-9`` and the zero frame is ``signoff sim -j 1 --samples 0
signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80``. Each ran on a
shared machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - count_zero
     - count_signal
     - error_lsb
     - supply_ua
     - Wall time
   * - frame, 4 nA
     - 4
     - 105
     - -0.30
     - 29.10
     - 6 min 31 s
   * - zero_frame
     - 4
     -
     -
     - 29.10
     - 4 min 17 s

The frame's gain error before calibration is -1.37 % with Iref at
5.054 nA, and WE does not drift over either frame. The zero frame ends at
275 us with a residue of -3.59 mV. The frame testbench runtime note gives
3 and +0.70 LSB for the same frames on the schematic core, before the later
changes to the blocks. The pedestal_count row
with its 10 mismatch samples has not been run on the extracted core.
