OTA_P output noise from the tail
================================

The first OTA_P (tail and bias diode W 2, L 2) gave 5.7 uV/rtHz at the OTA
output at 10 Hz, and enlarging the input pair barely changed it. With an ideal
tail current the figure fell to 0.66 uV/rtHz, so the flicker noise of the tail
and its bias diode dominated, because the gain resistor between out and the
diode node spoilt the common-mode cancellation of the mirror. The tail and the
diode were made W 40, L 20, which brought the output noise to about
0.5 uV/rtHz at 10 Hz and 0.14 uV/rtHz at 2.6 kHz. The runs were open-loop
.noise runs of OTA_P at tt outside signoff.

The gain resistor now returns to vr, a quiet level from the replica of the
pass stack, so the tail's noise cancels in the mirror. In per-device runs of
potentiostat_ac on the schematic at 10 Hz the tail, the bias diode and the
reference together hold under 2 % of the isns power at every corner.
