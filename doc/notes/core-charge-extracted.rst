Charge testbench on the extracted core
======================================

With the drawn core in place of the schematic, the charge testbench at
tt_27C_1v80 (`signoff sim signoff/sokfoldslope.toml charge --corner
tt_27C_1v80`) stops at 5.002 us, where the reset switch opens, with
"Timestep too small" on the branch of the pedestal ammeter (vamped). Copies
of the run deck with some of the extracted capacitors removed showed the
following:

=========================================  ==========================
Extracted capacitors kept                  Result
=========================================  ==========================
all                                        stops at 5.002 us
all of at least 10 aF                      stops at 5.003 us
all but those on rst and rst_b             stops at 5.003 us
all but those on up, up_b, dn and dn_b     stops at 5.003 us
all but those on sum, bot and out          stops at 5.003 us
only those to vdd and vss                  runs through the folds
none                                       runs through the folds
=========================================  ==========================

A search over the couplings between signal nets first named isns to the
reset middle node (4.2 fF), dump to iref (1.3 fF) and the couplings between
the inner nodes of the filter resistor, which was drawn as ten segments in
series. The tracks and spines of the core were then separated by vss
tracks and spines, and the resistor drawn as one snaked device. isns to the
middle node fell below 0.4 fF and the resistor has no inner node, but the
run still stops at 5.003 us. The search then named only the couplings
across S2 and S4 (dump to iref 0.53 fF, dump to isns 0.48 fF) and from bot
to iref and isns (0.13 and 0.14 fF), which the switches' own drain and
source stripes make.

In the stopped runs the pedestal ammeter's current rings between
-1.0e-7 A and +6.8e-8 A at 5.000 us while every node voltage stays put,
so the stop is numerical. In a copy of the run deck that measures the
pedestal across 1 ohm in place of the zero-volt source, the transient runs
through every fold.

The testbench also reads the integrating capacitance by the names of the
schematic's capacitors, which the extracted netlist does not have. The
extracted netlist adds 100 fF between sum and bot (plate edges and the
straps above the array) to the four units. A copy of the run deck was made
at each corner with the pedestal measured across 1 ohm and the capacitance
taken from the known-charge units. Because the net charge of a fold (up to
28 fC) is scaled by that capacitance, the residuals were then recomputed
with the integrating capacitance of the extracted core itself. At
tt_27C_1v80 the 100 fF was added to the four units. At ss_0C_1v71 and
ff_70C_1v89 the capacitance was taken from the up-ramps of held (vint
minus sum) at 0 and 5 nA, 2.357 pF and 1.859 pF, which agree with the
units plus 100 fF within 0.05 %. The residuals were the same for both
Ccell values. The table gives the recomputed figures:

=============  ==========  ==========  ==========  ==========
Corner         0 nA        2.5 nA      5 nA        spread
=============  ==========  ==========  ==========  ==========
tt_27C_1v80    -0.071 fC   -0.042 fC   -0.008 fC   0.062 fC
ss_0C_1v71     -0.073 fC   -0.054 fC   -0.025 fC   0.048 fC
ff_70C_1v89    +0.047 fC   +0.081 fC   +0.143 fC   0.096 fC
=============  ==========  ==========  ==========  ==========

These are estimates from copies of the testbench, not the testbench's own
figures. The spread at ff_70C_1v89 leaves 4 aC to the limit of the
specification, and no correction of this kind is exact to better than a few
aC. The testbench now measures the capacitance of the extracted core and reads
the pedestal across a 1 ohm resistor (see the note on the charge testbench
on the extracted core), and its own figures replace these estimates.
