potentiostat local loops bench
* ---------------------------------------------------------------------------
* potentiostat_loops.sp  step response of the vr buffer and the cascode regulator
* ---------------------------------------------------------------------------

.option gmin=1e-15 abstol=1e-16
.param isensor = 0

* supply and bias
vdd     vdd     0       {vdd}
ibias   ibias   0       1u

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       {isensor}
ccel    we      0       100n
rcel    we      0       100g

* isns stepped by 5 mV at 1 ms, iref held at vcm
evcm    vcm_b   0       vdd     0       0.47
vstep   vcm_b   isns_b  pwl(0 0 1m 0 1.001m 0.005)
visns   isns_b  isns    0
viref   vcm_b   iref    0

* vr stepped by 0.5 uA at 3 ms through 10 Mohm, a test stimulus on the buffer
ikick   0       kick    pwl(0 0 3m 0 3.001m 0.5u)
rkick   kick    0       10meg
vkick   kick    xpot.vr 0

* loads of the other bias outputs
xlint   ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp   ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref    ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot    vpol we isns ib_pot vdd 0 potentiostat

.control
save i(visns) xpot.c xpot.vr
set worst_ring = 0
set worst_vr = 0
set runs = 0
foreach cur 0 5n
  alter isen dc = $cur
  tran 1u 5m 0 1u
  linearize
  let t = time
  let ip = i(visns)
  let c = v(xpot.c)
  let vr = v(xpot.vr)
  let last = length(t) - 1
  if last < 4000
    quit 1
  end

  * Each loop is judged by how often its node crosses its final value by more
  * than 5 % of the disturbance after the step. One crossing is the step
  * itself; a loop short of phase margin rings and crosses again and again.

  * cascode regulator: c must return to its value without ringing
  meas tran c0 find v(xpot.c) at=0.99m
  meas tran c1 find v(xpot.c) at=2.9m
  let dev = c - c1
  let peak = 0
  let k = 1010
  while k < 2900
    if abs(dev[k]) > peak
      let peak = abs(dev[k])
    end
    let k = k + 1
  end
  let crossings = 0
  let sign = 0
  let k = 1010
  while k < 2900
    if dev[k] > 0.05*peak
      if sign < 0
        let crossings = crossings + 1
      end
      let sign = 1
    end
    if dev[k] < -0.05*peak
      if sign > 0
        let crossings = crossings + 1
      end
      let sign = -1
    end
    let k = k + 1
  end
  if abs(c1 - c0) > 0.5m or peak = 0
    quit 1
  end
  if crossings > $worst_ring
    set worst_ring = "$&crossings"
  end
  let good = 0*crossings + 0*peak + 1

  * vr buffer: vr must settle on its new value without ringing
  meas tran v0 find v(xpot.vr) at=2.99m
  meas tran v1 find v(xpot.vr) at=4.99m
  if abs(v1 - v0) < 1m
    quit 1
  end
  let dev = vr - v1
  let crossings = 0
  let sign = 0
  let k = 3000
  while k < 4990
    if dev[k] > 0.05*abs(v1 - v0)
      if sign < 0
        let crossings = crossings + 1
      end
      let sign = 1
    end
    if dev[k] < -0.05*abs(v1 - v0)
      if sign > 0
        let crossings = crossings + 1
      end
      let sign = -1
    end
    let k = k + 1
  end
  if crossings > $worst_vr
    set worst_vr = "$&crossings"
  end

  * a measure that failed leaves good undefined, and the count short
  let runs = $runs + good + 0*crossings + 0*v1 + 1
  set runs = "$&runs"
  destroy all
end
if $runs < 4
  quit 1
end
echo "cascode_ringing_count = $worst_ring"
echo "buffer_ringing_count = $worst_vr"
.endc

.end
