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

* up of the measured core, on after the hold window for the capacitance
vramp    ramp_s  0 pwl(0 0 262u 0 262.005u {vdd})
rramp    ramp_s  ramp_i 100
xbramp   ramp_i  0 0 vdd vdd ramp   sky130_fd_sc_hd__buf_1
xiramp   ramp_i  0 0 vdd vdd ramp_b sky130_fd_sc_hd__inv_1

* up held on for the scale check
vscale   scale_s 0 {vdd}
rscale   scale_s scale_i 100
xbscale  scale_i 0 0 vdd vdd scale   sky130_fd_sc_hd__buf_1
xiscale  scale_i 0 0 vdd vdd scale_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Converter path: reference, potentiostat and sensor
* ---------------------------------------------------------------------------

.subckt holdpath pass iref dump vcm ib_int vdd
ibias    ibias  0      1u
xref     ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference

* comparator bias load
xlcmp    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sensor model at full scale and Vpol through 1 kohm
vpolsrc  vpol_s 0      0.6
rpol     vpol_s vpol   1k
isensor  we     0      5n
ccell    we     0      100n
rcell    we     0      100g
xpot     vpol we pass ib_pot vdd 0 potentiostat

* wiring of the analog top
cw_pass  pass   0      15f
cw_iref  iref   0      15f
cw_vth   vth    0      10f
cw_vcm   vcm    0      10f
cw_dump  dump   0      10f
.ends holdpath

* ---------------------------------------------------------------------------
* Core at hold
* ---------------------------------------------------------------------------

* The pass current is read on its way into the core, because from 262 us it
* ramps the integrator and gives its capacitance.
xpath    pass iref dump vcm ib vdd holdpath
vampass  pass isns 0
xcore    isns iref dump vcm vint vint ramp ramp_b hold hold_b hold hold_b ib vdd 0 core

* ---------------------------------------------------------------------------
* Scale check: 10 pA drawn out of sum through S3
* ---------------------------------------------------------------------------

* The pass current of this path goes to vdd and the known source takes its
* place on isns.
xpath_s  vdd iref_s dump_s vcm_s ib_s vdd holdpath
iknown   isns_s  0      10p
csns_s   isns_s  0      15f
xcore_s  isns_s iref_s dump_s vcm_s vint_s vint_s scale scale_b hold hold_b hold hold_b ib_s vdd 0 core

* ---------------------------------------------------------------------------
* Starting point: vint at the level, sum at vcm (8/17 of vdd)
* ---------------------------------------------------------------------------

.param level = 0.5
.ic v(vint)={level} v(xcore.sum)={8/17*vdd} v(vint_s)=0.9 v(xcore_s.sum)={8/17*vdd}

.control
* Five copies of the path in one transient took 17 minutes at
* ff_70C_1v89 at these tolerances, while one copy takes seconds, so the
* levels run one after the other on the same core.
set worst = 0
let first = 120
let last  = 520
foreach level 0.5 0.7 0.9 1.1 1.3
  alterparam level = $level
  reset
  save vint vint_s xcore.sum vcm vdio_hi#branch vdio_lo#branch vampass#branch
  tran 0.5u 290u
  let ended = time[length(time) - 1]
  if ended < 289u
    echo "leakage error: transient stopped early at vint $level V"
    quit 1
  end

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

  * ---------------------------------------------------------------------
  * Integrating capacitance from the pass current, 270 to 285 us
  * ---------------------------------------------------------------------
  * The extracted core has no unit capacitors to read and adds about 100 fF
  * between sum and bot, so the capacitance is the charge that the pass
  * current draws out of sum over the rise of the held voltage.
  linearize vint vint_s xcore.sum vcm vampass#branch
  let held = v(vint) - v(xcore.sum)
  let rise = held[570] - held[540]
  let drawn = -mean(vampass#branch[540,570]) * (time[570] - time[540])
  if drawn < 10f or rise <= 0
    echo "leakage error: no capacitance ramp at vint $level V"
    quit 1
  end
  let cint = drawn / rise
  echo "integrating capacitance from the ramp: $&cint F"
  if cint < 1.6p or cint > 2.5p
    echo "leakage error: integrating capacitance out of range"
    quit 1
  end

  * slopes over the hold window, on a 0.5 us grid
  let window = time[last] - time[first]

  let scale_fa = -cint * (v(vint_s)[last] - v(vint_s)[first]) / window * 1e15
  echo "scale check, 10000 fA drawn out of sum, read into sum: $&scale_fa fA"
  if scale_fa > -9000 or scale_fa < -11000
    echo "scale check failed"
    quit 1
  end

  * vint must start from this level, or the sweep repeats one point
  let start = v(vint)[first]
  if abs(start - $level) > 0.05
    echo "leakage error: vint at $&start V in the window, not at $level V"
    quit 1
  end

  * sum against the well (vcm) biases the sum-side junctions
  let leak = -cint * (v(vint)[last] - v(vint)[first]) / window * 1e15
  let offset = 1000 * (v(xcore.sum)[last] - v(vcm)[last])
  echo "leakage into sum at vint $level V: $&leak fA, sum - vcm $&offset mV"
  let magnitude = abs(leak)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  destroy all
end
echo "sum_fa = $worst"
.endc

.end
