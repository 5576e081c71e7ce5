integrator open-loop gain and phase margin
* ---------------------------------------------------------------------------
* integrator_ac.sp  integrator open-loop gain and phase margin
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

vsupply vdd 0 {vdd}
ibias   vdd ibias 1u
rbias   vdd ibias 100meg

* ---------------------------------------------------------------------------
* Input at vcm through its source resistance
* ---------------------------------------------------------------------------

vcm     cm 0 {0.47*vdd} ac 1
rcm     cm inp 1k

* DC bias only: the inductor closes the loop at DC and opens it from 1 Hz up.
* vshift sets the output level with the inputs left at vcm.
vshift  out shift 0
lbreak  shift inn 1e12
cbreak  inn 0 1

* ---------------------------------------------------------------------------
* Integrator and its loads
* ---------------------------------------------------------------------------

xdut    inp inn out ibias vdd 0 integrator
cint    out 0 2p
vth     th 0 {0.29*vdd}
ibcmp   vdd ibcmp 1u
rbcmp   vdd ibcmp 100meg
xcmp    out th vdd cmp ibcmp vdd 0 comparator

.control
op
let vout = v(out)
let vin  = v(inn)
let vsup = v(vdd)
set supply = $&vsup
if vout < 0.2 or vout > vsup - 0.2 or abs(vout - vin) > 0.01
  echo "operating point failed"
  quit 1
end

ac dec 40 0.1 1g
let ratio  = v(out) / v(inp)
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
if abs(v(out) - target) > 0.01 or abs(v(inn) - 0.47 * $supply) > 0.01
  echo "operating point failed with the output at vth"
  quit 1
end
ac dec 10 0.1 1
let gain_vth_db = db(v(out)[0] / v(inp)[0])
set gain_vth = $&gain_vth_db

let shift = -0.18 * $supply + 0.75
alter vshift dc = $&shift
op
let target = 0.29 * $supply + 0.75
if abs(v(out) - target) > 0.01 or abs(v(inn) - 0.47 * $supply) > 0.01
  echo "operating point failed with the output at vth + 0.75 V"
  quit 1
end
ac dec 10 0.1 1
let gain_top_db = db(v(out)[0] / v(inp)[0])
let gain_vth_db = $gain_vth
let swing_gain_db = min(gain_vth_db, gain_top_db)
echo "gain_vth_db = $&gain_vth_db"
echo "gain_top_db = $&gain_top_db"
echo "swing_gain_db = $&swing_gain_db"
.endc

.end
