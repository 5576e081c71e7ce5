leakage into the integrator summing node at hold
* ---------------------------------------------------------------------------
* leakage.sp  leakage into sum across the vint swing
* ---------------------------------------------------------------------------

.include analog/core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice puts gmin across every junction, and 1 pS at 1 V would read as
* 1000 fA, so gmin and abstol are set far below the leakage being measured.
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 chgtol=1e-18 vntol=1e-9

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Known diode leakage
* ---------------------------------------------------------------------------

* A junction's reverse current hardly changes with bias, while a gmin
* artefact grows with it, so the ratio of these two shows which dominates.
vdio_hi  dio_hi 0 1.0
vdio_lo  dio_lo 0 0.5
xdio_hi  0 dio_hi sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
xdio_lo  0 dio_lo sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

* ---------------------------------------------------------------------------
* Hold controls through the kit cells
* ---------------------------------------------------------------------------

vhold    hold_s  0 0
rhold    hold_s  hold_i 100
xbhold   hold_i  0 0 vdd vdd hold   sky130_fd_sc_hd__buf_1
xihold   hold_i  0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_1

* up held on for the scale check
vscale   scale_s 0 {vdd}
rscale   scale_s scale_i 100
xbscale  scale_i 0 0 vdd vdd scale   sky130_fd_sc_hd__buf_1
xiscale  scale_i 0 0 vdd vdd scale_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Cores at hold, one for each vint
* ---------------------------------------------------------------------------

.subckt holdcore vint hold hold_b vdd
vcm    cm    0    {0.47*vdd}
rcm    cm    vcm  50k
vdump  dmp   0    {0.47*vdd}
rdump  dmp   dump 50k
ibias  vdd   ib   1u
rbias  vdd   ib   100meg
isns   isns  0    5n
rsns   isns  0    100g
csns   isns  0    50f
iref   vdd   iref 5n
rref   vdd   iref 100g
cref   iref  0    50f
xcore  isns iref dump vcm vint vint hold hold_b hold hold_b hold hold_b ib vdd 0 core
.ends holdcore

xhold1   vint1 hold hold_b vdd holdcore
xhold2   vint2 hold hold_b vdd holdcore
xhold3   vint3 hold hold_b vdd holdcore
xhold4   vint4 hold hold_b vdd holdcore
xhold5   vint5 hold hold_b vdd holdcore

* ---------------------------------------------------------------------------
* Scale check: 10 pA drawn out of sum through S3
* ---------------------------------------------------------------------------

vcm_s    cm_s    0 {0.47*vdd}
rcm_s    cm_s    vcm_s  50k
vdump_s  dmp_s   0 {0.47*vdd}
rdump_s  dmp_s   dump_s 50k
ibias_s  vdd     ib_s   1u
rbias_s  vdd     ib_s   100meg
iknown   isns_s  0      10p
csns_s   isns_s  0      50f
iref_s   vdd     iref_s 5n
rref_s   vdd     iref_s 100g
cref_s   iref_s  0      50f
xcore_s  isns_s iref_s dump_s vcm_s vint_s vint_s scale scale_b hold hold_b hold hold_b ib_s vdd 0 core

* ---------------------------------------------------------------------------
* Starting point: vint at each level, sum at vcm
* ---------------------------------------------------------------------------

.ic v(vint1)=0.5 v(vint2)=0.7 v(vint3)=0.9 v(vint4)=1.1 v(vint5)=1.3 v(vint_s)=0.9
.ic v(xhold1.xcore.sum)={0.47*vdd} v(xhold2.xcore.sum)={0.47*vdd} v(xhold3.xcore.sum)={0.47*vdd}
.ic v(xhold4.xcore.sum)={0.47*vdd} v(xhold5.xcore.sum)={0.47*vdd} v(xcore_s.sum)={0.47*vdd}

.control
save vint1 vint2 vint3 vint4 vint5 vint_s xhold1.xcore.sum xhold5.xcore.sum xcore_s.sum vdio_hi#branch vdio_lo#branch
tran 0.5u 260u

* diode check
let dio_hi = -vdio_hi#branch[0]
let dio_lo = -vdio_lo#branch[0]
echo "diode check, reverse current at 1.0 V and 0.5 V: $&dio_hi A, $&dio_lo A"
if dio_hi <= 0 or dio_lo <= 0
  echo "diode check failed"
  quit 1
end
if dio_hi / dio_lo > 1.3
  echo "diode check failed"
  quit 1
end

* slopes over the hold window, on a 0.5 us grid
linearize vint1 vint2 vint3 vint4 vint5 vint_s

* capacitance of one core
let cint = @c.xcore_s.xcint1.c1[capacitance] + @c.xcore_s.xcint2.c1[capacitance]
let cint = cint + @c.xcore_s.xcint3.c1[capacitance] + @c.xcore_s.xcint4.c1[capacitance]

let first = 120
let last  = 520
let window = time[last] - time[first]
let scale_fa = -cint * (v(vint_s)[last] - v(vint_s)[first]) / window * 1e15
echo "scale check, 10000 fA drawn out of sum, read into sum: $&scale_fa fA"
if scale_fa > -9000 or scale_fa < -11000
  echo "scale check failed"
  quit 1
end

let starts = vector(5)
let stops  = vector(5)
let starts[0] = v(vint1)[first]
let stops[0]  = v(vint1)[last]
let starts[1] = v(vint2)[first]
let stops[1]  = v(vint2)[last]
let starts[2] = v(vint3)[first]
let stops[2]  = v(vint3)[last]
let starts[3] = v(vint4)[first]
let stops[3]  = v(vint4)[last]
let starts[4] = v(vint5)[first]
let stops[4]  = v(vint5)[last]
let leak = -cint * (stops - starts) / window * 1e15
echo "leakage into sum at vint 0.5 0.7 0.9 1.1 1.3 V in fA: $&leak"
let sum_fa = vecmax(abs(leak))
echo "sum_fa = $&sum_fa"
.endc

.end
