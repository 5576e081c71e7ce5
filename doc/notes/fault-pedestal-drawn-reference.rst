Pedestal fault on the drawn reference
=====================================

Once the reference was drawn, the planted fault that removes the pedestal
sink was no longer caught. The patch moved a drain in the schematic only,
while every bench that instantiates the reference simulates its extracted
netlist, so pedestal_current kept its 99 to 114 pA and the run of ``make
test`` on a clean clone ended with "no item of spec:pedestal_current went
from pass to fail".

The fault now puts the gate of the pedestal stack's first device on vss in
the schematic and in ``layout/reference.tcl`` alike, and its entry rebuilds
the layout. LVS still matches, and with the patch applied
``signoff sim signoff/sokfoldslope.toml potentiostat_dc --corner tt_27C_1v80
--samples 0`` gives a pedestal of 0.10 pA against the 50 pA minimum. Moving
the drain to nd in both views, as before, left the we port without a drawn
shape and failed LVS instead.
