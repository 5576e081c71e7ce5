reference dc currents and divider taps
* ---------------------------------------------------------------------------
* reference_dc.sp  Iref, bias currents and divider taps
* ---------------------------------------------------------------------------

* gmin sits across every junction, and 1 pS would swamp the pedestal.
.option gmin=1e-15 abstol=1e-16

vsupply  vdd     0       {vdd}
ibiassrc ibias   0       1u

* iref held at vcm and WE at Vpol, as in the converter
evcm     vcm_b   0       vdd     0       0.47
vamref   vcm_b   iref    0
vwe      we      0       0.6

* bias loads, like the blocks that take them
xlpot    ib_pot  ib_pot  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlint    ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp    ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vampot   ib_pot  pot_m   0
vamint   ib_int  int_m   0
vamcmp   ib_cmp  cmp_m   0

xref     ibias iref we vcm dump vth pot_m int_m cmp_m vdd 0 reference

.control

* ---------------------------------------------------------------------------
* ibias at 1 uA
* ---------------------------------------------------------------------------
op
let iref    = -i(vamref)
let iped    = -i(vwe)
let ipot    = -i(vampot)
let iint    = -i(vamint)
let icmp    = -i(vamcmp)
let vcmr    = v(vcm)/v(vdd)
let vthr    = v(vth)/v(vdd)
let dumpr   = v(dump)/v(vdd)
let dumpvcm = abs(v(dump) - v(vcm))

if iref < 1n or iped < 10p or ipot < 0.5u or iint < 0.5u or icmp < 0.5u
  echo "reference dc error: operating point failed"
  quit 1
end

let iref_na     = iref*1e9
let iped_pa     = iped*1e12
let ib_pot_ua   = ipot*1e6
let ib_int_ua   = iint*1e6
let ib_cmp_ua   = icmp*1e6
let dump_vcm_mv = dumpvcm*1e3
echo "iref_na = $&iref_na"
echo "iped_pa = $&iped_pa"
echo "ib_pot_ua = $&ib_pot_ua"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "vcm_ratio = $&vcmr"
echo "vth_ratio = $&vthr"
echo "dump_ratio = $&dumpr"
echo "dump_vcm_mv = $&dump_vcm_mv"

* ---------------------------------------------------------------------------
* ibias at the low end of its tolerance, 2 % low
* ---------------------------------------------------------------------------
alter ibiassrc dc = 0.98u
op
let iref_low = -i(vamref)
if iref_low < 1n or iref_low > iref
  echo "reference dc error: operating point with ibias low failed"
  quit 1
end
let iref_low_na = iref_low*1e9
echo "iref_low_na = $&iref_low_na"
.endc

.end
