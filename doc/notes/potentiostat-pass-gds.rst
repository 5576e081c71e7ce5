Pass device output conductance
==============================

A single nfet_01v8_lvt pass device at 2.5 nA and Vds 0.2 V gave gds/Id of
0.28 to 0.30 /V for L from 4 to 20 um, ten times the 0.03 /V that the fold
charge spread needs. Subthreshold drain-induced barrier lowering in the kit
model does not fall with length. A plain stack of eight 20 um devices still gave
0.06 /V. The pass device is now a wide lvt device (W 20, L 20) over sixteen
narrow ones (W 4, L 20) on one gate, which acts as a self-cascode and gives
0.005 /V at typical and at most 0.018 /V at the slow corner. The sweeps were
device-level DC runs at tt, ss 0 C and ff 70 C outside signoff.
