Potentiostat supply step
========================

A 1 mV step on vdd at 5 ms, with 2.5 nA into Ccell 100 nF, moved the count by
16.2 LSB at tt_27C_1v80 (14 to 19 over the corners). Above the loop crossover
nothing suppresses a move of the pass gate, and Ccell turns it into charge:
1 uV at the gate is about 0.07 pA at 2.5 nA, and up to 0.23 LSB over the 34 ms
of a conversion once it is weighted by the up-time share.

The bench supply_step makes the figure in 5 s a corner. A scratch copy of its
deck moved the vdd pin of one group of devices at a time to a quiet source of
the same voltage. At tt_27C_1v80 the count error fell by 10.6 LSB with the
replica's feed quiet, by 4.4 LSB with OTA_P's mirror load quiet, by 1.1 LSB
with the vr buffer's load quiet, and by 0.06 LSB with the cascode regulator's
load quiet. The reference's outputs and the pedestal gave nothing, and with
all of these quiet the error was 0.003 LSB. The three paths were these:

* The six 1 Mohm resistors from vdd fed the replica, so vq moved about
  60 uV per mV of vdd at 0.1 Hz.
* OTA_P's diode node x follows vdd while out does not. The input pair's drain
  conductance (gds/Id near 0.14 /V) turned that into about 5 uV of offset per
  mV.
* The vr buffer's diode node xq follows vdd while vr does not, which gave
  about 6 uV per mV on vr, divided by the loop gain of about 4.5 at WE.

The replica is now fed from ibias. A first feed, an NMOS copy of ibias into a
cascoded PMOS mirror, still moved vq 2.9 uV per mV, because the sink's drain
follows vdd. With an lvt device over the sink on the same gate as a cascode,
vq moved 0.12 uV per mV and the error at tt_27C_1v80 fell to 5.6 LSB, the
figure of an ideal current feed. In a first version, NMOS cascodes on OTA_P's
pair brought it to 1.54 LSB and cascodes on the buffer's pair to 0.56 LSB. A
self-cascode mirror load in OTA_P, with four devices in parallel over one in
place of four over four, took the final circuit from 0.77 to 0.56 LSB at
ss_0C_1v71.

``signoff sim signoff/sokfoldslope.toml supply_step --corner NAME`` now gives
0.37, 0.56 and 0.27 LSB at tt_27C_1v80, ss_0C_1v71 and ff_70C_1v89 on the
schematic, against an own row of 1 LSB. At ss_0C_1v71 the rest comes from
OTA_P's load (0.26 LSB), the buffer's load (0.17 LSB), the cascode
regulator's load (0.07 LSB) and the feed's PMOS mirror (0.03 LSB). The planted
fault replica_fed_from_vdd feeds the replica from vdd through 2 Mohm again and
gave 14.6, 16.8 and 13.1 LSB.
