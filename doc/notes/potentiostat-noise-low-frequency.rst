Potentiostat noise below the fold frequency
===========================================

The potentiostat was sized to keep OTA_P gain times input noise at or below
0.35 uV/rtHz from 2.6 kHz up. The count, however, weights the isns noise
through the whole 64-window train, so most of its response lies below 40 Hz,
where Ccell does not hold WE and the pass device follows OTA_P.

The first circuit gave 1.19 LSB rms at tt_27C_1v80 against 0.40 LSB allotted
to the potentiostat, with 65 fA/rtHz at 10 Hz and 26 fA/rtHz at 2.6 kHz. A
per-device .noise run at 10 Hz put three quarters of the power in the flicker
of the bias chain that feeds OTA_P's tail (the reference's bias output xmbpot
28 %, the bias diode xmb 21 %, the reference's input diodes 28 %). The
resistor from out to the mirror's diode node spoilt the mirror's cancellation
of tail noise.

With the resistor returned to vr (see the note on OTA_P balance) the tail's
noise cancels in the mirror, and a replica density of 2 nA keeps the input
pair near balance at 2.5 nA. The other sizes were then chosen for flicker
from 1 Hz up. A .noise run of single devices (W 10, L 10, 1 uA, tt_27C_1v80,
outside signoff) gave these input-referred densities at 10 Hz: nfet_01v8
634 nV, nfet_01v8_lvt 491 nV, pfet_01v8 475 nV and pfet_01v8_lvt 236 nV. The
PMOS lvt device is the quietest, but a PMOS input pair would leave only about
0.2 V across its output-side device at ss_0C_1v71, so the lvt NMOS pair was
kept and doubled to 16,000 um2 a side. The mirror load became two 20 um lvt
devices in series, which halves its gm. xmbpot became forty strings of four
units (W/L as before, sixteen times the area), and still gives 0.98 to 1.00 uA
over the corners. The OTA_P tail halved to 4 uA.

The excess over the shot noise (see the note on the excess measure) is now
0.30, 0.33 and 0.27 LSB at tt_27C_1v80, ss_0C_1v71 and ff_70C_1v89, and the
density at 10 Hz is 27.6, 28.2 and 27.4 fA/rtHz, from ``signoff sim
signoff/sokfoldslope.toml potentiostat_ac --corner NAME`` on the schematic.
