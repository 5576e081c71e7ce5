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
straps above the array) to the four units. With both changes made in a
copy of the run deck, and the residuals recomputed with the 100 fF added
to the capacitance of the known-charge units, the residual charge at
tt_27C_1v80 is -0.071, -0.042 and -0.008 fC at 0, 2.5 and 5 nA (both
Ccell values), a spread of 0.062 fC. Without the 100 fF the same run
reads 0.04 to 0.75 fC, because the net charge of a fold (up to 16 fC) is
then scaled by a capacitance 5 % low. These are estimates from a copy of
the testbench and not the testbench's own figure, which cannot be taken on
the extracted core until the testbench reads the capacitance of the
extracted core and its pedestal ammeter no longer stops the run.
