potentiostat settling bench
* ---------------------------------------------------------------------------
* potentiostat_settling.sp  current step and power-up settling
* ---------------------------------------------------------------------------

.option gmin=1e-15 abstol=1e-16
.param ccell = 100n
.param vstart = {vdd}

* supply and bias
* vdd starts at zero and ramps at 1 ms only in the power-up runs, so that Ccell
* starts discharged.
vdd     vdd     0       pwl(0 {vstart} 1m {vstart} 1.01m {vdd})
ibias   ibias   0       1u

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model, 5 nA stepped to zero at 1 ms
isen    we      0       pwl(0 5n 1m 5n 1.001m 0)
ccel    we      0       {ccell}
rcel    we      0       100g

* isns on vcm in the step runs, on the dump tap in the power-up runs
evcm    vcm_b   0       vdd     0       0.47
visns   isns_b  isns    0
rsel    vcm_b   isns_b  1
rdump   dump    isns_b  1e12
viref   vcm_b   iref    0

* loads of the other bias outputs
xlint   ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp   ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref    ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot    vpol we isns ib_pot vdd 0 potentiostat

.control

* ---------------------------------------------------------------------------
* sensor step, 5 nA to zero
* ---------------------------------------------------------------------------
foreach cap 100n 1u
  alterparam ccell = $cap
  reset

  * final pass current from an operating point at zero sensor current
  alter @isen[pwl] = [ 0 0 1 0 ]
  op
  let ifinal = i(visns)
  set ifinal = "$&ifinal"
  alter @isen[pwl] = [ 0 5n 1m 5n 1.001m 0 ]

  if $cap = 100n
    tran 1m 120 0 0.05
  else
    tran 10m 1200 0 0.5
  end
  let error = abs(i(visns) - $ifinal)
  let k = length(error) - 1
  while k > 0 and error[k] < 0.3p
    let k = k - 1
  end
  let s03 = time[k] - 1m
  while k > 0 and error[k] < 39p
    let k = k - 1
  end
  let ms39 = (time[k] - 1m)*1e3
  if error[length(error) - 1] > 0.3p
    quit 1
  end
  if $cap = 100n
    echo "step_100n_39pa_ms = $&ms39"
    echo "step_100n_0p3pa_s = $&s03"
  else
    echo "step_1u_39pa_ms = $&ms39"
    echo "step_1u_0p3pa_s = $&s03"
  end
  destroy all
end

* ---------------------------------------------------------------------------
* power-up, Ccell discharged, isns on the dump tap
* ---------------------------------------------------------------------------
foreach cap 100n 1u
  alterparam ccell = $cap
  alterparam vstart = {vdd}
  reset
  alter rsel r = 1e12
  alter rdump r = 1
  alter @isen[pwl] = [ 0 0 1 0 ]
  op
  let ifinal = i(visns)
  set ifinal = "$&ifinal"

  alterparam vstart = 0
  reset
  alter rsel r = 1e12
  alter rdump r = 1
  alter @isen[pwl] = [ 0 0 1 0 ]
  if $cap = 100n
    tran 1m 120 0 0.05
  else
    tran 10m 1200 0 0.5
  end
  let error = abs(i(visns) - $ifinal)
  let k = length(error) - 1
  while k > 0 and error[k] < 0.3p
    let k = k - 1
  end
  let s03 = time[k] - 1m
  if error[length(error) - 1] > 0.3p
    quit 1
  end
  if $cap = 100n
    echo "powerup_100n_0p3pa_s = $&s03"
  else
    echo "powerup_1u_0p3pa_s = $&s03"
  end
  destroy all
end
.endc

.end
