potentiostat supply step bench
* ---------------------------------------------------------------------------
* supply_step.sp  count error of a 1 mV vdd step
* ---------------------------------------------------------------------------

* The charge error is a few fC against some 90 pC of baseline charge in
* 34 ms, so the tolerances are tight.
.option gmin=1e-15 abstol=1e-16 reltol=1e-6 chgtol=1e-18 vntol=1e-9

* supply stepped by 1 mV at 1 ms, and bias
vdd     vdd     0       pwl(0 {vdd} 1m {vdd} 1.001m {vdd + 0.001})
ibias   ibias   0       1u

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       2.5n
ccel    we      0       100n
rcel    we      0       100g

* isns and iref held at vcm, standing for the summing and dump nodes
evcm    vcm_b   0       vdd     0       0.47
visns   vcm_b   isns    0
viref   vcm_b   iref    0

* loads of the other bias outputs
xlint   ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp   ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref    ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot    vpol we isns ib_pot vdd 0 potentiostat

.control
save i(visns) i(viref) we

* operating point before the step
op
let ipass = i(visns)
let werr = abs(v(we) - 0.6)
if werr > 0.05 or ipass < 2n
  quit 1
end
set ipass = "$&ipass"
destroy all

* The transient must start at rest, so the baseline from the operating point,
* the baseline just before the step and the drift before it are all checked.
tran 10u 35m 0 10u
meas tran ibase  avg i(visns) from=0.5m to=1m
meas tran iearly avg i(visns) from=0.1m to=0.5m
meas tran iref   avg i(viref) from=0.5m to=1m
meas tran charge integ i(visns) from=1m to=35m
meas tran imax   max i(visns) from=1.05m to=35m
meas tran imin   min i(visns) from=1.05m to=35m
let drift = abs(ibase - iearly)
let offset = abs(ibase - $ipass)
if drift > 0.01p or offset > 0.1p or abs(iref) < 1n
  quit 1
end

* One LSB is Iref x 1 us, and isns is on the summing node for 64 x 256 us of
* the 34 ms. The peak is read from 50 us after the step, because during the
* 1 us edge isns carries some 10 pA into its own junctions as vcm moves.
let share = 64*256u/34m
let lsb = abs(iref)*1u
let error = abs(charge - ibase*34m)*share/lsb
let rise = (imax - ibase)*1e12
let fall = (ibase - imin)*1e12
let peak = rise
if fall > rise
  let peak = fall
end
let iref_na = abs(iref)*1e9
echo "count_error_lsb = $&error"
echo "isns_peak_pa = $&peak"
echo "iref_na = $&iref_na"
.endc

.end
