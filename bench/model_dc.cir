* ---------------------------------------------------------------------------
* model_dc.cir  currents and levels at zero sensor current
* ---------------------------------------------------------------------------

* Deck body of the model parameters, after the header and the netlist.
* gmin sits across every junction, and 1 pS would add about 20 pA to the
* pass current and hide the pedestal.
.option gmin=1e-15 abstol=1e-16

vsupply  vdd     0       {vdd}
ibiassrc ibias   0       1u

* Vpol source
vpolsrc  vpol_s  0       0.6
rpol     vpol_s  vpol    1k

* sensor model at zero current
isensor  we      0       0
ccell    we      0       100n
rcell    we      0       100g

* isns and iref held at the divider's vcm, standing for sum and dump
evcm     vcm_b   0       vcm     0       1
vampass  vcm_b   isns    0
vamref   vcm_b   iref    0

* The pedestal is read across 1 ohm.
rped     we      we_ref  1

* loads of the other bias outputs
xlint    ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp    ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref     ibias iref we_ref vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot     vpol we isns ib_pot vdd 0 potentiostat

.control
op
let iref  = -i(vamref)
let ipass = i(vampass)
let iped  = v(we) - v(we_ref)
let sensor_leak = v(we)/100g
let we_error = abs(v(we) - 0.6)
if we_error > 0.3 or iref < 1n or iped < 10p or ipass < iped
  echo "model dc error: operating point failed"
  quit 1
end
let vcm = v(vcm)
let vth = v(vth)
echo "reference_current = $&iref"
echo "pass_current = $&ipass"
echo "pedestal_current = $&iped"
echo "sensor_leakage = $&sensor_leak"
echo "vcm = $&vcm"
echo "vth = $&vth"
.endc
