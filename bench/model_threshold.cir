* ---------------------------------------------------------------------------
* model_threshold.cir  threshold noise referred to vint
* ---------------------------------------------------------------------------

* Deck body of the model parameters, after the header and the netlist.
* KLU gives wrong .noise results, so the sparse solver is forced here.
.options sparse

vsupply  vdd     0      {vdd}

* ---------------------------------------------------------------------------
* Reference: levels, bias currents and Iref
* ---------------------------------------------------------------------------

ibias    ibias   0      1u
xref     ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference

* The potentiostat holds WE at Vpol for the pedestal sink. Its pass current
* is returned to vdd, so that its noise stays out of the summing node. The
* core takes the sensor current from the source below instead.
vpolsrc  vpol_s  0      0.6
rpol     vpol_s  vpol   1k
isensor  we      0      2.5n
ccell    we      0      100n
rcell    we      0      100g
xpot     vpol we vdd ib_pot vdd 0 potentiostat

* wiring of the analog top
cw_iref  iref    0      15f
cw_vth   vth     0      10f
cw_vcm   vcm     0      10f
cw_dump  dump    0      10f

* ---------------------------------------------------------------------------
* Sensor current
* ---------------------------------------------------------------------------

isns     isns    0      2.5n
rsns     isns    0      100g
csns     isns    0      50f

* ---------------------------------------------------------------------------
* Integrate state through the kit cells
* ---------------------------------------------------------------------------

vup      up_s    0      {vdd}
vdn      dn_s    0      0
vrst     rst_s   0      0
rup      up_s    up_i   100
rdn      dn_s    dn_i   100
rrst     rst_s   rst_i  100
xbup     up_i    0 0 vdd vdd up    sky130_fd_sc_hd__buf_1
xiup     up_i    0 0 vdd vdd up_b  sky130_fd_sc_hd__inv_1
xbdn     dn_i    0 0 vdd vdd dn    sky130_fd_sc_hd__buf_1
xidn     dn_i    0 0 vdd vdd dn_b  sky130_fd_sc_hd__inv_1
xbrst    rst_i   0 0 vdd vdd rst   sky130_fd_sc_hd__buf_1
xirst    rst_i   0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* DC point near vint = vth
* ---------------------------------------------------------------------------

* Bench only: the inductor closes the integrator from vint to sum (through S3
* and isns) at DC and is open from 1 mHz up. The series source copies the
* divider's vth - vcm across the capacitor, so vint sits at vth as at a
* comparison whatever the taps.
lset     vint    vset   1e12
eset     vset    isns   vth  vcm  1

* ---------------------------------------------------------------------------
* Core, comparator and input-referred source
* ---------------------------------------------------------------------------

xcore    isns iref dump vcm vint vint up up_b dn dn_b rst rst_b ib_int vdd 0 core
cw_vint  vint    0      10f

* 0 V source in series with the comparator input, so that .noise refers the
* preamplifier output noise to vint. clk is held high, the latch in reset.
vin      vint    cmp_in dc 0 ac 1
vclk     clk     0      {vdd}
xcmp     cmp_in vth clk cmp_out ib_cmp vdd 0 comparator
xload    cmp_out 0 0 vdd vdd cmp_out_b sky130_fd_sc_hd__inv_1

.control
op
let vint_dc = v(vint)
let vth_dc  = v(vth)
let pre_dc  = v(xcmp.pre_p) - v(xcmp.pre_n)
if abs(vint_dc - vth_dc) > 0.005 or abs(pre_dc) > 0.1
  echo "operating point off: vint $&vint_dc V, vth $&vth_dc V"
  quit 1
end

noise v(xcmp.pre_p, xcmp.pre_n) vin dec 20 30 1meg
setplot noise2
let total = inoise_total
if total <= 0
  echo "no input-referred noise"
  quit 1
end
echo "threshold_noise = $&total"
.endc

