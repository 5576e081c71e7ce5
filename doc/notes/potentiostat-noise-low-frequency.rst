Potentiostat noise below the fold frequency
===========================================

The potentiostat was sized to keep OTA_P gain times input noise at or below
0.35 uV/rtHz from 2.6 kHz up. The count, however, weights the isns noise
through the whole 64-window train, so most of its response lies below 40 Hz,
where Ccell does not hold WE and the pass device follows OTA_P.

potentiostat_ac now integrates the .noise spectrum of isns from 1 Hz to
10 kHz, at 2.5 nA with Ccell 100 nF, weighted by the window train (64 windows
of 256 us every 388 us). On the schematic at tt_27C_1v80 this gives 1.19 LSB rms, against
0.40 LSB allotted to the potentiostat and 1.2 LSB for the whole code noise.
The density is 65 fA/rtHz at 10 Hz and 26 fA/rtHz at 2.6 kHz. This is not
fixed. OTA_P must lower its noise below 40 Hz, including flicker and the pass
device's own channel noise, and the row isns_code_noise stays on the pending
list.
