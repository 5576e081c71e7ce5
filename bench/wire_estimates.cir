* ---------------------------------------------------------------------------
* wire_estimates.cir  top-level wire loads of the schematic top
* ---------------------------------------------------------------------------

* Benches of the schematic top place these lines inside the sokfoldslope
* subcircuit, ahead of its .ends. The drawn macro is extracted with its own
* wiring, and LVS refuses ideal capacitors, so they are kept out of the top.

cw_isns  isns  vss 15f $ potentiostat to bridge
cw_iref  iref  vss 15f $ reference to bridge
cw_vint  vint  vss 10f $ core to comparator
cw_vth   vth   vss 10f $ divider to comparator
cw_vcm   vcm   vss 10f $ divider to core
cw_dump  dump  vss 10f $ divider to bridge
