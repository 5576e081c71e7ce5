* ---------------------------------------------------------------------------
* core.sp  integrator, bridge and integrating capacitor
* ---------------------------------------------------------------------------

.subckt core isns iref dump vcm out bot up up_b dn dn_b rst rst_b ibias vdd vss

* ---------------------------------------------------------------------------
* Integrator and bridge
* ---------------------------------------------------------------------------

xamp    vcmf sum out ibias vdd vss integrator
xsteer  isns iref sum dump bot vcm vcm up up_b dn dn_b rst rst_b vss vdd bridge

* ---------------------------------------------------------------------------
* Integrating capacitor, 2 pF as four 0.5 pF units
* ---------------------------------------------------------------------------

xcint1  sum bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the square array
xcint2  sum bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the square array
xcint3  sum bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the square array
xcint4  sum bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the square array

* ---------------------------------------------------------------------------
* vcm filter for the non-inverting input
* ---------------------------------------------------------------------------

xrfilt  vcm vcmf vss sky130_fd_pr__res_high_po w=0.35 l=530 $ 500 kohm: 1 us with the filter capacitor
xcfilt1 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 2 pF in four units: kT/C near 45 uV
xcfilt2 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the filter array
xcfilt3 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the filter array
xcfilt4 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ unit of the filter array

.ends core
