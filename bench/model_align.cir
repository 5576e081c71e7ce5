* ---------------------------------------------------------------------------
* model_align.cir  reset level and integrating capacitance, short run
* ---------------------------------------------------------------------------

* Deck body of the model parameters, after the header and the netlist.
* gmin sits across every junction in ngspice, so it is set far below the
* junction currents, and the tolerances are tight because 0.1 fC on 2 pF
* is only 50 uV. Gear integration and a higher itl4 let the switch edges
* converge at ss_0C_1v71, where the trapezoidal rule ended the run with
* "timestep too small".
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 chgtol=1e-18 vntol=1e-9 itl4=100 method=gear

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Fold timing, 1 us clocks
* ---------------------------------------------------------------------------

* Reset to 5 us, dn from the release of reset to 10 us, as in the sequencer,
* then up at 5 nA to 110 us.
* The controls are Norton sources behind their 100 ohm, because a voltage
* source's branch at abstol 1e-16 stopped the 1 uF runs with "timestep too
* small" at the switch edges.
.param sensor = 5n
.param ccell  = 100n
.param gate   = {vdd/100}

irst     0 rst_s pwl(0 {gate} 5u {gate} 5.005u 0)
iup      0 up_s  pwl(0 0 10u 0 10.005u {gate} 110u {gate} 110.005u 0)
idn      0 dn_s  pwl(0 0 5u 0 5.005u {gate} 10u {gate} 10.005u 0)
rrst     rst_s 0 100
rup      up_s  0 100
rdn      dn_s  0 100

xbrst    rst_s 0 0 vdd vdd rst   sky130_fd_sc_hd__buf_1
xirst    rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xbup     up_s  0 0 vdd vdd up    sky130_fd_sc_hd__buf_1
xiup     up_s  0 0 vdd vdd up_b  sky130_fd_sc_hd__inv_1
xbdn     dn_s  0 0 vdd vdd dn    sky130_fd_sc_hd__buf_1
xidn     dn_s  0 0 vdd vdd dn_b  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Converter path: reference, potentiostat, sensor, core and comparator
* ---------------------------------------------------------------------------

ibias    ib     0      1u
xref     ib iref_ref we_ref vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference

* sensor model and Vpol through 1 kohm, as a Norton source for the same reason
isensor  we     0      {sensor}
csensor  we     0      {ccell}
rsensor  we     0      100g
ipol     0      vpol   {0.6/1k}
rpol     vpol   0      1k
xpot     vpol we isns_pot ib_pot vdd 0 potentiostat

* reference and pass current ammeters
vamref   iref_ref iref   0
vampass  isns_pot isns   0

* The pedestal is read across 1 ohm. A zero-volt ammeter here rang
* numerically at the reset edge on the extracted core and stopped the run
* with "timestep too small" while every node voltage stayed put.
rped     we       we_ref 1

xcore    isns iref dump vcm vint vint up up_b dn dn_b rst rst_b ib_int vdd 0 core
xcmp     vint vth vdd cmp ib_cmp vdd 0 comparator

* wiring of the analog top
cw_isns  isns  0 15f
cw_iref  iref  0 15f
cw_vint  vint  0 10f
cw_vth   vth   0 10f
cw_vcm   vcm   0 10f
cw_dump  dump  0 10f

.control
op
let iref = i(vamref)
let iped = v(we) - v(we_ref)
let ipass = -i(vampass)
if iped < 10p or iref < 1n or ipass < iped
  echo "model align error: operating point failed"
  quit 1
end
set ipass = "$&ipass"

save vint vth xcore.sum
tran 0.1u 112u 0 0.5u
let ended = time[length(time) - 1]
if ended < 111u
  echo "model align error: transient stopped early"
  quit 1
end
linearize

* integrating capacitance from the up-ramp, 20 to 100 us
let held = v(vint) - v(xcore.sum)
let rise = held[1000] - held[200]
let window = time[1000] - time[200]
if rise <= 0
  echo "model align error: held voltage does not ramp up"
  quit 1
end
let ramp = $ipass * window / rise
if ramp < 1.6p or ramp > 2.5p
  echo "model align error: integrating capacitance read as $&ramp F"
  quit 1
end

echo "capacitance = $&ramp"

* The script takes the align level at the release of reset from this
* waveform, by extrapolating the down ramp back to the edge.
let comparator_input = v(vint) - v(vth)
wrdata edges comparator_input
.endc
