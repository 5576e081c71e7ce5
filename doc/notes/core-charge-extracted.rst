Charge testbench on the extracted core
======================================

With the drawn core in place of the schematic, the charge testbench at
tt_27C_1v80 (`signoff sim signoff/sokfoldslope.toml charge --corner
tt_27C_1v80`) stops at 5.002 us, where the reset switch opens, with
"Timestep too small" on the branch of the pedestal ammeter. Copies of the
run deck showed the following:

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

The stop therefore comes from the couplings between signal nets of the
core. The largest are isns to the reset middle node (4.2 fF), isns to iref
(3.5 fF) and dump to iref (1.3 fF), from metal3 tracks of these nets that
run side by side across the core. The testbench also reads the integrating
capacitance by the names of the schematic's capacitors, which the extracted
netlist does not have. Neither is fixed, and no residual charge figure has
been taken on the extracted core.
