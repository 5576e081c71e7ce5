Leakage testbench on the extracted core
=======================================

With the drawn core in place of the schematic, the leakage testbench at
ff_70C_1v89 (`signoff sim signoff/sokfoldslope.toml leakage --corner
ff_70C_1v89`) stops before its transient with "no such device or model
name c.xcore_s.xcint1.c1". The testbench reads the integrating capacitance
by the names of the schematic's capacitors, and the extracted netlist names
its devices by number. The testbench now takes the capacitance from a known charge drawn through
S3 of the same extracted core, which also counts the 100 fF that the
extraction adds between sum and bot (see the note on the leakage testbench
on the extracted core).
