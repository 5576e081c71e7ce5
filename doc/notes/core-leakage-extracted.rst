Leakage testbench on the extracted core
=======================================

With the drawn core in place of the schematic, the leakage testbench at
ff_70C_1v89 (`signoff sim signoff/sokfoldslope.toml leakage --corner
ff_70C_1v89`) stops before its transient with "no such device or model
name c.xcore_s.xcint1.c1". The testbench reads the integrating capacitance
by the names of the schematic's capacitors, and the extracted netlist names
its devices by number. No leakage figure has been taken on the extracted
core. The testbench must take the capacitance from the extracted core (for
example from a known current into it), which also counts the 100 fF that
the extraction adds between sum and bot.
