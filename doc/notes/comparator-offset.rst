Comparator decisions under mismatch
===================================

The comparator transient testbench run on the schematic with three mismatch samples at
tt_27C_1v80 fails every sample. Two samples have an input-referred offset
between -2 mV and -5 mV, and one between +0.5 mV and +2 mV, so the 0.5 mV
decisions cannot hold. The offset is a shift of the threshold that every fold
and the align phase share, so it does not reach the count. The testbench is
meant to run without mismatch, and its 0.5 mV decisions check the resolution
and recovery of the comparator, not its offset.
