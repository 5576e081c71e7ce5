* ---------------------------------------------------------------------------
* model_charge.cir  integrating capacitance, residual charge and align level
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

* Reset to 5 us, align 5 to 140 us with dn rising as reset is released, as
* in the sequencer, up 144 to 400 us, then down for as many clocks as
* (Is + Iped) x 256 / Iref needs: 6, 134 and 262.
* The controls are Norton sources behind their 100 ohm, because a voltage
* source's branch at abstol 1e-16 stopped the 1 uF runs with "timestep too
* small" at the switch edges.
.param sensor = 0
.param ccell  = 100n
.param gate   = {vdd/100}

irst     0 rst_s pwl(0 {gate} 5u {gate} 5.005u 0)
iup      0 up_s  pwl(0 0 144u 0 144.005u {gate} 400u {gate} 400.005u 0)
idn      0 dn_s  pwl(0 0 5u 0 5.005u {gate} 140u {gate} 140.005u 0 400u 0 400.005u {gate} 406u {gate} 406.005u 0)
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

* ---------------------------------------------------------------------------
* Known charge: 1 fC into 2 pF
* ---------------------------------------------------------------------------

iknown   0 known pwl(0 0 300u 0 300.005u 1n 301u 1n 301.005u 0)
xknown1  known 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xknown2  known 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xknown3  known 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xknown4  known 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
rknown   known 0 1t

.control
* gate drive of the Norton controls at this corner's supply
op
let gate = v(vdd)/100
set gate = "$&gate"
destroy all

set cint = 0
let up = 256u
let first = 1420
let ramp_start = 1500
let ramp_end = 3900

* Ccell is 100 nF, as in the other parameter decks. 5 nA runs first,
* because its up-ramp gives the integrating capacitance for all three.
foreach point 2 1 0

  * -----------------------------------------------------------------------
  * Fold at one sensor current
  * -----------------------------------------------------------------------
  let sensor = 2.5n * $point
  let down = 6u + 128u * $point
  let stop = 4100 + 1280 * $point
  let fall = 400u + down
  let fallen = fall + 5n
  set sensor = "$&sensor"
  set down = "$&down"
  set stop = "$&stop"
  set fall = "$&fall"
  set fallen = "$&fallen"
  alterparam sensor = $sensor
  reset
  alter @idn[pwl] = [ 0 0 5u 0 5.005u $gate 140u $gate 140.005u 0 400u 0 400.005u $gate $fall $gate $fallen 0 ]

  op
  let iref = i(vamref)
  let iped = v(we) - v(we_ref)
  let ipass = -i(vampass)
  if iped < 10p or iref < 1n or ipass < iped
    echo "model charge error: operating point failed at point $point"
    quit 1
  end
  set iref = "$&iref"
  set ipass = "$&ipass"

  save vint vth xcore.sum known
  tran 0.1u 670u 0 0.5u
  let ended = time[length(time) - 1]
  if ended < 669u
    echo "model charge error: transient stopped early at point $point"
    quit 1
  end
  linearize

  * known charge check
  let cknown = @c.xknown1.c1[capacitance] + @c.xknown2.c1[capacitance]
  let cknown = cknown + @c.xknown3.c1[capacitance] + @c.xknown4.c1[capacitance]
  let known_fc = cknown * (v(known)[3100] - v(known)[2900]) * 1e15
  if abs(known_fc - 1) > 0.01
    echo "model charge error: known charge of 1 fC read as $&known_fc fC"
    quit 1
  end

  * integrating capacitance from the up-ramp, 150 to 390 us
  let held = v(vint) - v(xcore.sum)
  let rise = held[ramp_end] - held[ramp_start]
  let window = time[ramp_end] - time[ramp_start]
  if rise <= 0
    echo "model charge error: held voltage does not ramp up at point $point"
    quit 1
  end
  let ramp = $ipass * window / rise
  if $point = 2
    set cint = "$&ramp"
    echo "capacitance = $&ramp"
  end

  * The script takes the align level at the release of reset and the step
  * at the fall of up from this waveform, each by extrapolating the ramps
  * on both sides to the edge.
  let comparator_input = v(vint) - v(vth)
  wrdata edges_$point comparator_input
  if $cint < 1.6p or $cint > 2.5p
    echo "model charge error: integrating capacitance read as $cint F"
    quit 1
  end
  let deviation = abs(ramp / $cint - 1)
  if $point = 1 and deviation > 1e-3
    echo "model charge error: the 2.5 nA ramp gives $&ramp F against $cint F"
    quit 1
  end

  * residual charge referred to the pass current with isns on dump
  let charge = $cint * (held[$stop] - held[first])
  let ideal = $ipass * up - $iref * $down
  let residual = charge - ideal
  echo "fold_pass_$point = $ipass"
  echo "fold_charge_$point = $&residual"
  destroy all
end
.endc
