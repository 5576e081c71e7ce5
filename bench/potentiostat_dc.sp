potentiostat dc bench
* ---------------------------------------------------------------------------
* potentiostat_dc.sp  Vpol error, Iref and Iped at 2.5 nA
* ---------------------------------------------------------------------------

* Lower gmin to avoid 1 pS from every junction of the stacks, which would
* add about 20 pA to the pass current and hide the pedestal.
.option gmin=1e-15 abstol=1e-16

.param isensor = 2.5n
.param ccell   = 100n

* supply and bias
vdd     vdd     0       {vdd}
ibias   ibias   0       1u
ribias  ibias   0       100meg

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       {isensor}
ccel    we      0       {ccell}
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
echo "vpol_error_mv = $&err"
echo "iref_na = $&iref_na"
echo "iped_pa = $&iped_pa"
.endc

.end
