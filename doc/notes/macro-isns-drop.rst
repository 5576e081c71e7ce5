isns coupled to ib_pot along the potentiostat's spines
======================================================

The first macro turned the potentiostat upside down like the core and
continued every port spine from its labelled end into the channel. In a
scratch extraction with the drawn potentiostat, isns coupled 34.8 fF to
ib_pot. The potentiostat's isns spine is 2 um long at the pass stack near
its bottom edge, so its drop ran almost 400 um up the spine column beside
the ibias spine at 0.6 um pitch.

The script now follows each spine through its metal2 and starts the drop at
the end nearest the channel, and the potentiostat stays upright above the
channel, because all its spines reach down to its bottom edge. isns then
leaves the potentiostat near the channel, and its coupling to ib_pot fell to
3.3 fF, most of it where the two drops run side by side from the
potentiostat's bottom edge to their tracks (0.2 fF of it lies inside the
potentiostat).
