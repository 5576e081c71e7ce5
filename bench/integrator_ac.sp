integrator open-loop gain and phase margin
* ---------------------------------------------------------------------------
* integrator_ac.sp  integrator open-loop gain and phase margin
* ---------------------------------------------------------------------------

.include analog/core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Shared levels, bias and the reference current
* ---------------------------------------------------------------------------

vcm      cm   0 {0.47*vdd}
rcm      cm   vcm 50k
vdump    dmp  0 {0.47*vdd}
rdump    dmp  dump 50k
ibias    vdd  ib 1u
iref     vdd  iref 5n
rref     vdd  iref 100g
cref     iref 0 50f

* ---------------------------------------------------------------------------
* Static controls through the kit cells: up on, so S3 joins sum to isns
* ---------------------------------------------------------------------------

vup      up_s  0 {vdd}
vdn      dn_s  0 0
vrst     rst_s 0 0
rup      up_s  up_i  100
rdn      dn_s  dn_i  100
rrst     rst_s rst_i 100
xbup     up_i  0 0 vdd vdd up    sky130_fd_sc_hd__buf_1
xiup     up_i  0 0 vdd vdd up_b  sky130_fd_sc_hd__inv_1
xbdn     dn_i  0 0 vdd vdd dn    sky130_fd_sc_hd__buf_1
xidn     dn_i  0 0 vdd vdd dn_b  sky130_fd_sc_hd__inv_1
xbrst    rst_i 0 0 vdd vdd rst   sky130_fd_sc_hd__buf_1
xirst    rst_i 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Open loop: the input drives sum through S3, the bottom plate is held
* ---------------------------------------------------------------------------

* The inductor closes the loop at DC only and vshift sets the output level
* with the inputs at vcm. The gain is taken from sum, inside the core, to
* out, so S3 and the capacitor on sum do not enter it.
vac      ac   0 0 ac 1
cac      ac   isns 1
vshift   out  shift 0
lbreak   shift isns 1e12
vbot     bot  0 {0.47*vdd}

xcore    isns iref dump vcm out bot up up_b dn dn_b rst rst_b ib vdd 0 core

* ---------------------------------------------------------------------------
* Loads: 2 pF and the comparator input
* ---------------------------------------------------------------------------

cload    out 0 2p
vth      th 0 {0.29*vdd}
ibcmp    vdd ibcmp 1u
xcmp     out th vdd cmp ibcmp vdd 0 comparator

.control
op
let vout = v(out)
let vin  = v(xcore.sum)
let vsup = v(vdd)
set supply = $&vsup
if vout < 0.2 or vout > vsup - 0.2 or abs(vout - vin) > 0.01
  echo "operating point failed"
  quit 1
end

ac dec 40 0.1 1g
let ratio  = -v(out) / v(xcore.sum)
let gain   = db(ratio)
let phase  = 180 / pi * cph(ratio)
let count  = length(gain)

* unity-gain crossing, interpolated in log frequency
let index = 0
let found = -1
while index < count - 1
  if found < 0 and gain[index] >= 0 and gain[index + 1] < 0
    let found = index
  end
  let index = index + 1
end
if found < 0
  echo "no unity-gain crossing"
  quit 1
end
let g0 = gain[found]
let g1 = gain[found + 1]
let p0 = phase[found]
let p1 = phase[found + 1]
let weight = g0 / (g0 - g1)
let phase_unity = p0 + weight * (p1 - p0)

let gain_db          = gain[0]
let phase_margin_deg = 180 + phase_unity
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $&phase_margin_deg"

* ---------------------------------------------------------------------------
* Gain across the swing, output at vth and at vth + 0.75 V
* ---------------------------------------------------------------------------

* Each op and ac opens a new plot, so the levels and results travel in variables.
let shift = -0.18 * $supply
alter vshift dc = $&shift
op
let target = 0.29 * $supply
if abs(v(out) - target) > 0.01 or abs(v(xcore.sum) - 0.47 * $supply) > 0.01
  echo "operating point failed with the output at vth"
  quit 1
end
ac dec 10 0.1 1
let gain_vth_db = db(v(out)[0] / v(xcore.sum)[0])
set gain_vth = $&gain_vth_db

let shift = -0.18 * $supply + 0.75
alter vshift dc = $&shift
op
let target = 0.29 * $supply + 0.75
if abs(v(out) - target) > 0.01 or abs(v(xcore.sum) - 0.47 * $supply) > 0.01
  echo "operating point failed with the output at vth + 0.75 V"
  quit 1
end
ac dec 10 0.1 1
let gain_top_db = db(v(out)[0] / v(xcore.sum)[0])
let gain_vth_db = $gain_vth
let swing_gain_db = min(gain_vth_db, gain_top_db)
echo "gain_vth_db = $&gain_vth_db"
echo "gain_top_db = $&gain_top_db"
echo "swing_gain_db = $&swing_gain_db"
.endc

.end
