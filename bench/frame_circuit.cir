* ---------------------------------------------------------------------------
* frame_circuit.cir  whole-converter short frame, shared by frame benches
* ---------------------------------------------------------------------------

* Included by the zero_frame deck and by the frame command, which set
* sensor_current. Not a deck on its own.

* ---------------------------------------------------------------------------
* Supply, sensor and host sources
* ---------------------------------------------------------------------------

vsupply  vdd_source 0 {vdd}
rsupply  vdd_source vdd 0.5

* Sensor model: high-impedance current source with the cell capacitance.
isensor  we   0 {sensor_current}
ccell    we   0 100n
rcell    we   0 100g

vpolsrc  vpol_source 0 0.6
rpol     vpol_source vpol 1k

ibiassrc ibias 0 1u

* 1 MHz with 5 ns edges through 100 ohm; rising edges at 1, 2, 3 us ...
vclock   clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclock   clk_source clk 100

* rst_n must fall after t = 0, because d_cosim sees no edge on a level that
* starts low and the sequencer would stay unknown.
vrstn    rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0 1.2u 0 1.21u {vdd})
vstart   start 0 pwl(0 0 1.6u 0 1.61u {vdd} 2.6u {vdd} 2.61u 0)

xdut vdd 0 vpol we ibias clk up dn rst comp sokfoldslope

* ---------------------------------------------------------------------------
* Fold sequencer through d_cosim
* ---------------------------------------------------------------------------

atodigital [clk rst_n start comp] [d_clk d_rst_n d_start d_comp] to_digital
* Logic threshold at half the lowest supply.
.model to_digital adc_bridge in_low=0.85 in_high=0.85

asequencer [d_clk d_rst_n d_start d_comp] [d_up d_dn ~d_rst d_done d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fold_sequencer_short.vvp"]

* The operating point has every d_cosim output at 0, which reads as rst high
* with both currents on dump (rst is inverted in the wrapper and back here).
acontrols [d_up d_dn d_rst d_done] [up dn rst done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

acount [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] to_analog
rdone done 0 1meg
rcount0 count0 0 1meg
rcount1 count1 0 1meg
rcount2 count2 0 1meg
rcount3 count3 0 1meg
rcount4 count4 0 1meg
rcount5 count5 0 1meg
rcount6 count6 0 1meg
rcount7 count7 0 1meg
rcount8 count8 0 1meg
rcount9 count9 0 1meg
rcount10 count10 0 1meg
rcount11 count11 0 1meg
rcount12 count12 0 1meg
rcount13 count13 0 1meg
rcount14 count14 0 1meg
rcount15 count15 0 1meg

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* ngspice puts gmin across every junction, and the default 1 pS adds about
* 25 pA to the pass current at tt, a quarter of the pedestal. gmin is set as
* in the block runs behind the model.
.option gmin=1e-15

* KLU ran a zero frame on the extracted blocks at tt_27C_1v80 in 375 s
* against 454 s with Sparse, with the same count and the residue within 1 uV.
.option klu

.save v(we) v(vdd) v(vdd_source) v(clk) v(up) v(dn) v(rst) v(comp) v(done) v(xdut.vint) v(xdut.vth) v(xdut.vcm) i(vsupply)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)

.control
* No separate op: a d_cosim instance does not survive a second analysis, so
* the operating point is checked at the first point of the transient.
* The transient ends at the first clock fall after done rises, at least a
* clock after the last count edge, or as soon as WE leaves Vpol by 0.1 V.
* 460 us only bounds a conversion that never ends.
stop when v(done) > 0.8 when v(clk) < 0.9
stop when v(we) > 0.7
stop when v(we) < 0.5
* With XSPICE devices in a circuit ngspice lowers trtol from its default 7
* to 1 for the whole transient. xtrtol keeps the 7 of every other bench: a
* zero frame on the extracted blocks at tt_27C_1v80 then took 230,212
* Newton iterations in place of 329,647, with the same count and the residue
* within 0.4 uV.
set xtrtol=7
tran 20n 460u

* A run stopped at its first point holds scalars, which cannot be indexed.
if length(time) lt 3
  let we_op = mean(v(we))
  echo "frame error: the transient stopped at its first point, WE at $&we_op V"
  quit 1
end

let we_op = v(we)[0]
if abs(we_op - 0.6) gt 0.1
  echo "frame error: operating point has WE at $&we_op V"
  quit 1
end
let we_last = v(we)[length(time) - 1]
if abs(we_last - 0.6) gt 0.1
  echo "frame error: WE left Vpol during the frame, at $&we_last V"
  quit 1
end
if abs(v(xdut.vint)[0] - v(xdut.vcm)[0]) gt 0.05
  echo "frame error: operating point has the integrator out of reset"
  quit 1
end

* A failed measure keeps its old value, so each starts from a marker.
let t_align = -1
let t_done = -1
meas tran t_align when v(rst)=0.8 fall=1
meas tran t_done  when v(done)=0.8 rise=1
if t_align lt 0 or t_done lt t_align
  echo "frame error: the conversion did not run to its end"
  quit 1
end

let last = length(time) - 1
let count = 0
let count = count + 1 * (v(count0)[last] gt 0.8)
let count = count + 2 * (v(count1)[last] gt 0.8)
let count = count + 4 * (v(count2)[last] gt 0.8)
let count = count + 8 * (v(count3)[last] gt 0.8)
let count = count + 16 * (v(count4)[last] gt 0.8)
let count = count + 32 * (v(count5)[last] gt 0.8)
let count = count + 64 * (v(count6)[last] gt 0.8)
let count = count + 128 * (v(count7)[last] gt 0.8)
let count = count + 256 * (v(count8)[last] gt 0.8)
let count = count + 512 * (v(count9)[last] gt 0.8)
let count = count + 1024 * (v(count10)[last] gt 0.8)
let count = count + 2048 * (v(count11)[last] gt 0.8)
let count = count + 4096 * (v(count12)[last] gt 0.8)
let count = count + 8192 * (v(count13)[last] gt 0.8)
let count = count + 16384 * (v(count14)[last] gt 0.8)
let count = count + 32768 * (v(count15)[last] gt 0.8)
echo "count = $&count"

meas tran up_time integ v(up) from=0 to=$&t_done
meas tran supply_level max v(vdd_source)
let up_clocks = up_time / supply_level / 1u
echo "up_clocks = $&up_clocks"

let t_residue = t_done - 10n
meas tran residue find v(xdut.vint) at=$&t_residue
meas tran threshold find v(xdut.vth) at=$&t_residue
let residue_mv = 1000 * (residue - threshold)
echo "residue_mv = $&residue_mv"

meas tran supply_avg avg i(vsupply) from=$&t_align to=$&t_done
let supply_ua = -1e6 * supply_avg
echo "supply_ua = $&supply_ua"

meas tran we_start find v(we) at=$&t_align
meas tran we_end   find v(we) at=$&t_done
let we_drift_mv = 1000 * (we_end - we_start)
echo "we_drift_mv = $&we_drift_mv"
.endc
