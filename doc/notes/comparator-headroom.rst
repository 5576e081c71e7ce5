Preamplifier tail headroom at the slow corner
=============================================

With a standard-threshold PMOS input pair the schematic's tail node sat at 1.54 V at
ss_0C_1v71 with vth at 0.50 V, so the tail mirror had 0.17 V across it. An
operating point of the comparator alone at the three corners showed it.

The input pair was changed to low-threshold devices in their own n-well tied
to the tail, and the diode loads to low-threshold devices. The tail node is
now at 1.09 V and the preamplifier outputs at 0.67 V at ss_0C_1v71.
