Integrator gain at the ends of its swing
========================================

integrator_ac measured the open-loop gain only with the output at vcm. With
the output moved to vth and to vth + 0.75 V (the two ends of the largest
fold's ramp at cap low), the schematic gave 58.97 dB at the top at
ss_0C_1v71, and 59.25 dB at vth and 56.95 dB at the top at ff devices,
70 C, 1.71 V, res and cap low. The PMOS cascode and its W 8 / L 4 load
left the output about 0.22 V of room below the load, and the NMOS cascode
had 0.18 V above the folding node at vth, so the output resistance fell at
both ends.

A larger cascode bias diode (xppd) alone did not help, because the load
then lost its own saturation. The PMOS load and cascode were doubled to
W 16, the NMOS cascodes widened to W 4 and the NMOS cascode diode (xncd)
shortened to L 12, with xppd at L 2.5. At ff devices, 70 C, 1.71 V the
load now has 0.25 V across it against a Vdsat of 0.13 V, and the NMOS
cascode 0.20 V at vth.

integrator_ac prints gain_vth_db, gain_top_db and their minimum
swing_gain_db, held to 60 dB at every corner. The first table was taken on
the schematic with the integrator alone, driven at its non-inverting input
(`signoff sim signoff/sokfoldslope.toml integrator_ac --corner CORNER` before
the core was drawn, and the crossing from a scratch configuration that adds
it):

================  ==========  ==========  =========
Corner            at vth      at top      gain_db
================  ==========  ==========  =========
tt_27C_1v80       64.9 dB     66.6 dB     67.9 dB
ss_0C_1v71        63.8 dB     64.0 dB     66.7 dB
ff_70C_1v89       65.7 dB     68.6 dB     69.1 dB
ff, 70 C, 1.71 V  63.4 dB     63.2 dB     68.3 dB
================  ==========  ==========  =========

The testbench now drives the extracted core through S3 and takes the gain
from sum to out. The second table is from the same commands on the
extracted core:

================  ==========  ==========  =========
Corner            at vth      at top      gain_db
================  ==========  ==========  =========
tt_27C_1v80       65.8 dB     67.9 dB     69.9 dB
ss_0C_1v71        65.4 dB     65.8 dB     69.6 dB
ff_70C_1v89       65.7 dB     69.0 dB     70.2 dB
ff, 70 C, 1.71 V  63.2 dB     61.7 dB     69.2 dB
================  ==========  ==========  =========
