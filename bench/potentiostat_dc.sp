potentiostat dc bench
* ---------------------------------------------------------------------------
* potentiostat_dc.sp  Vpol error, currents and output conductance
* ---------------------------------------------------------------------------

* Lower gmin to avoid 1 pS from every junction of the stacks, which would
* add about 20 pA to the pass current and hide the pedestal.
.option gmin=1e-15 abstol=1e-16

.param isensor = 2.5n
.param ccell   = 100n

* supply and bias
vdd     vdd     0       {vdd}
ibias   ibias   0       1u

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       {isensor}
ccel    we      0       {ccell}
rcel    we      0       100g

* WE clamp, open unless a run holds WE at its operating point
vhold   we_h    0       0.6
rhold   we      we_h    1e18

* isns and iref held at vcm, standing for the summing and dump nodes
evcm    vcm_b   0       vdd     0       0.47
vdisns  vcm_b   isns_b  0
visns   isns_b  isns    0
vdiref  vcm_b   iref_b  0
viref   iref_b  iref    0

* loads of the other bias outputs
xlint   ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp   ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref    ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot    vpol we isns ib_pot vdd 0 potentiostat

.control

* ---------------------------------------------------------------------------
* Vpol error, Iref and Iped at 2.5 nA
* ---------------------------------------------------------------------------
op

* Every figure comes from branch currents, so no device probe is needed.
let ipass = i(visns)
let iref  = -i(viref)
let iped  = ipass - @isen[dc] - v(we)/100g
let err   = (v(we) - 0.6)*1000

if abs(err) > 300 or ipass < 1n or iref < 1n
  quit 1
end

let iref_na = iref*1e9
let iped_pa = iped*1e12
set iref = "$&iref"
echo "vpol_error_mv = $&err"
echo "iref_na = $&iref_na"
echo "iped_pa = $&iped_pa"

* iref output conductance, drain stepped by 10 mV either way
alter vdiref dc = 0.01
op
let iup = -i(viref)
set iup = "$&iup"
alter vdiref dc = -0.01
op
let idown = -i(viref)
let ratio = abs($iup - idown)/0.02/$iref
echo "iref_gds_ratio = $&ratio"
alter vdiref dc = 0
destroy all

* ---------------------------------------------------------------------------
* WE error and pass output conductance over the pass current
* ---------------------------------------------------------------------------
* Sensor currents of 0, 2.4 and 4.9 nA give pass currents near 0.1, 2.5 and
* 5 nA with the pedestal. For the output conductance WE is clamped at its own
* operating point, which holds the pass gate too, and isns is stepped by
* 10 mV either way. Without the clamp the loop would restore the current.
* A case whose operating point or measure failed leaves the count short.
set worst_we = 0
set worst_gds = 0
set runs = 0
foreach cur 0 2.4n 4.9n
  unset werr
  alter isen dc = $cur
  alter rhold r = 1e18
  alter vdisns dc = 0
  op
  let we0 = v(we)
  let ip = i(visns)
  let werr = abs(we0 - 0.6)*1000
  if werr > 300 or ip < 1p
    quit 1
  end
  if werr > $worst_we
    set worst_we = "$&werr"
  end
  if $cur = 0
    let ip0 = ip*1e12
    set ipass0 = "$&ip0"
  end
  set we0 = "$&we0"
  set ip = "$&ip"
  set werr = "$&werr"
  destroy all

  alter vhold dc = $we0
  alter rhold r = 1
  alter vdisns dc = 0.01
  op
  let iup = i(visns)
  set iup = "$&iup"
  alter vdisns dc = -0.01
  op
  let idown = i(visns)
  let ratio = abs($iup - idown)/0.02/$ip
  if ratio > $worst_gds
    set worst_gds = "$&ratio"
  end
  let runs = $runs + 0*ratio + 0*$werr + 1
  set runs = "$&runs"
  destroy all
end
if $runs < 3
  quit 1
end
alter rhold r = 1e18
alter vdisns dc = 0
echo "we_error_mv = $worst_we"
echo "pass_gds_ratio = $worst_gds"

* ---------------------------------------------------------------------------
* Pass current at zero sensor current and N0
* ---------------------------------------------------------------------------
* N0 in LSB is the pass current over Iref times the up-clocks.
let n0_full = 16384*$ipass0*1e-12/$iref
let n0_short = 128*$ipass0*1e-12/$iref
echo "ipass0_pa = $ipass0"
echo "n0_full_lsb = $&n0_full"
echo "n0_short_lsb = $&n0_short"
.endc

.end
