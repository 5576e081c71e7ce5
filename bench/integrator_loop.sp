integrator loop stability in the integrate and reset states
* ---------------------------------------------------------------------------
* integrator_loop.sp  integrator loop margin, integrate and reset
* ---------------------------------------------------------------------------

.include analog/core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Integrate state: up on, loop broken between out and bot
* ---------------------------------------------------------------------------

* shared levels through their source resistances
vcm_a    cm_a    0 {0.47*vdd}
rcm_a    cm_a    vcm_a  50k
vdump_a  dmp_a   0 {0.47*vdd}
rdump_a  dmp_a   dump_a 50k
ibias_a  vdd     ib_a   1u

* sensor and reference sources
isns_a   isns_a  0      5n
rsns_a   isns_a  0      100g
csns_a   isns_a  0      50f
iref_a   vdd     iref_a 5n
rref_a   vdd     iref_a 100g
cref_a   iref_a  0      50f

* DC path for sum through S3: a short at DC, open from 1 mHz up
lbias_a  out_a   isns_a 1e12

* static controls through the kit cells
vup_a    up_s_a  0 {vdd}
vdn_a    dn_s_a  0 0
vrst_a   rst_s_a 0 0
rup_a    up_s_a  up_i_a  100
rdn_a    dn_s_a  dn_i_a  100
rrst_a   rst_s_a rst_i_a 100
xbup_a   up_i_a  0 0 vdd vdd up_a    sky130_fd_sc_hd__buf_1
xiup_a   up_i_a  0 0 vdd vdd up_b_a  sky130_fd_sc_hd__inv_1
xbdn_a   dn_i_a  0 0 vdd vdd dn_a    sky130_fd_sc_hd__buf_1
xidn_a   dn_i_a  0 0 vdd vdd dn_b_a  sky130_fd_sc_hd__inv_1
xbrst_a  rst_i_a 0 0 vdd vdd rst_a   sky130_fd_sc_hd__buf_1
xirst_a  rst_i_a 0 0 vdd vdd rst_b_a sky130_fd_sc_hd__inv_1

* loop break and comparator load
vinj_a   bot_a   out_a  dc 0 ac 1
iinj_a   0       out_a  dc 0 ac 0
xcore_a  isns_a iref_a dump_a vcm_a out_a bot_a up_a up_b_a dn_a dn_b_a rst_a rst_b_a ib_a vdd 0 core
vth_a    th_a    0 {0.29*vdd}
ibcmp_a  vdd     ibc_a  1u
vclk_a   clk_a   0 {vdd}
xcmp_a   bot_a th_a clk_a cmp_a ibc_a vdd 0 comparator

* ---------------------------------------------------------------------------
* Reset state: rst on, loop broken between out and bot
* ---------------------------------------------------------------------------

vcm_b    cm_b    0 {0.47*vdd}
rcm_b    cm_b    vcm_b  50k
vdump_b  dmp_b   0 {0.47*vdd}
rdump_b  dmp_b   dump_b 50k
ibias_b  vdd     ib_b   1u

isns_b   isns_b  0      5n
rsns_b   isns_b  0      100g
csns_b   isns_b  0      50f
iref_b   vdd     iref_b 5n
rref_b   vdd     iref_b 100g
cref_b   iref_b  0      50f

vup_b    up_s_b  0 0
vdn_b    dn_s_b  0 0
vrst_b   rst_s_b 0 {vdd}
rup_b    up_s_b  up_i_b  100
rdn_b    dn_s_b  dn_i_b  100
rrst_b   rst_s_b rst_i_b 100
xbup_b   up_i_b  0 0 vdd vdd up_b    sky130_fd_sc_hd__buf_1
xiup_b   up_i_b  0 0 vdd vdd up_b_b  sky130_fd_sc_hd__inv_1
xbdn_b   dn_i_b  0 0 vdd vdd dn_b    sky130_fd_sc_hd__buf_1
xidn_b   dn_i_b  0 0 vdd vdd dn_b_b  sky130_fd_sc_hd__inv_1
xbrst_b  rst_i_b 0 0 vdd vdd rst_b   sky130_fd_sc_hd__buf_1
xirst_b  rst_i_b 0 0 vdd vdd rst_b_b sky130_fd_sc_hd__inv_1

vinj_b   bot_b   out_b  dc 0 ac 1
iinj_b   0       out_b  dc 0 ac 0
xcore_b  isns_b iref_b dump_b vcm_b out_b bot_b up_b up_b_b dn_b dn_b_b rst_b rst_b_b ib_b vdd 0 core
vth_b    th_b    0 {0.29*vdd}
ibcmp_b  vdd     ibc_b  1u
vclk_b   clk_b   0 {vdd}
xcmp_b   bot_b th_b clk_b cmp_b ibc_b vdd 0 comparator

.control
op
let vsup = v(vdd)
let bias_a = v(out_a)
let bias_b = v(out_b)
let sum_a  = v(xcore_a.sum)
let sum_b  = v(xcore_b.sum)
let half   = 0.47 * vsup
if abs(bias_a - half) > 0.05 or abs(bias_b - half) > 0.05
  echo "operating point failed"
  quit 1
end
if abs(sum_a - half) > 0.02 or abs(sum_b - half) > 0.02
  echo "operating point failed"
  quit 1
end

* Middlebrook double injection: voltage run, then current run
ac dec 40 1 1g
let tv_a = -v(out_a) / v(bot_a)
let tv_b = -v(out_b) / v(bot_b)
alter vinj_a acmag = 0
alter vinj_b acmag = 0
alter iinj_a acmag = 1
alter iinj_b acmag = 1
ac dec 40 1 1g
let iy_a = -i(vinj_a)
let iy_b = -i(vinj_b)
let ti_a = -(iy_a - 1) / iy_a
let ti_b = -(iy_b - 1) / iy_b
let loop_a = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let loop_b = (ac1.tv_b * ti_b - 1) / (ac1.tv_b + ti_b + 2)

* unity-gain crossing of each loop, interpolated in log frequency
let margins = vector(2)
let state = 0
while state < 2
  if state = 0
    let gain  = db(loop_a)
    let phase = 180 / pi * cph(loop_a)
  else
    let gain  = db(loop_b)
    let phase = 180 / pi * cph(loop_b)
  end
  let count = length(gain)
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
  let margins[state] = 180 + p0 + weight * (p1 - p0)
  let state = state + 1
end

let integrate_margin = margins[0]
let reset_margin     = margins[1]
echo "integrate state margin $&integrate_margin deg, reset state margin $&reset_margin deg"
let phase_margin_deg = vecmin(margins)
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
