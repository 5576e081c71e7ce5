comparator_tran: decisions, delay and kickback of the comparator
* ---------------------------------------------------------------------------
* comparator_tran.sp  comparator decisions, delay and kickback
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* Supply, bias and clock
* ---------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vsense     vdd     vdd_cmp 0
ibias      vdd     ibias   1u

vclk       clk_src 0       pulse({vdd} 0 0.5u 5n 5n 495n 1u)
rclk       clk_src clk     100

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* Each overdrive is applied 150 ns after a falling edge and decided at the
* next one, so every recovery gets one clock period. Run without mismatch,
* because the offset under mismatch is a few mV and 0.5 mV decisions then
* fail by design. The offset cancels in the count.
vth        vth     0       {0.29*vdd}
vover      inp_src vth     pwl(
+ 0 0.5m
+ 0.65u 0.5m 0.655u -0.5m
+ 1.65u -0.5m 1.655u 0.5m
+ 2.65u 0.5m 2.655u 2m
+ 3.65u 2m 3.655u -2m
+ 4.65u -2m 4.655u -0.5m
+ 5.65u -0.5m 5.655u 700m
+ 6.65u 700m 6.655u -0.5m
+ 7.65u -0.5m 7.655u -5m
+ 8.65u -5m 8.655u 0.5m
+ 9.65u 0.5m 9.655u 750m
+ 10.65u 750m 10.655u -0.5m
+ 11.65u -0.5m 11.655u -0.5m
+ 12.65u -0.5m 12.655u 2m
+ 13.65u 2m 13.655u -0.5m
+ 14.65u -0.5m 14.655u 0.5m )
rinp       inp_src inp     10k
rinn       vth     inn     10k

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------

xcmp       inp inn clk out ibias vdd_cmp 0 comparator
xload      out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

* The 0.1 ns step is also the grid of the figures below.
.tran 0.1n 16.6u
.save v(vdd) v(clk) v(out) v(inp) v(inp_src) i(vsense) v(xcmp.pre_p) v(xcmp.pre_n)

.control
set noaskquit
op
if abs(v(xcmp.pre_p) - v(xcmp.pre_n)) > 0.1
  echo "operating point of the preamplifier is off"
  quit 1
end

run
let charge = integ(i(vsense))
let ends   = length(time) - 1
let supply_ua = 1e6 * charge[ends] / time[ends]
echo "supply_ua = $&supply_ua"

* Uniform 0.1 ns grid, so that a sample time is an index
linearize v(vdd) v(clk) v(out) v(inp) v(inp_src)
let step   = 1e-10
let supply = v(vdd)[0]
let high   = 0.9 * supply
let low    = 0.1 * supply
let half   = 0.5 * supply

* Overdrives in mV, as applied by vover
compose overdrive values 0.5 (-0.5) 0.5 2 (-2) (-0.5) 700 (-0.5) (-5) 0.5 750 (-0.5) (-0.5) 2 (-0.5) 0.5
let cycles = length(overdrive)

* Decisions, sampled at the rising edge that follows each falling edge
let errors = 0
let k = 0
while k < cycles
  let sample = v(out)[floor((0.995e-6 + k * 1e-6) / step)]
  if overdrive[k] > 0
    if sample < high
      let errors = errors + 1
      echo "cycle $&k wrong, out at $&sample V"
    end
  else
    if sample > low
      let errors = errors + 1
      echo "cycle $&k wrong, out at $&sample V"
    end
  end
  let k = k + 1
end

* Delay, clk falling to out crossing half supply, where out toggles. The
* search ends 350 ns after the falling edge, before the sequencer samples
* comp at the next rising edge, so that a drawn latch several times slower
* than the schematic still gives a figure for the delay row.
let delay = -1
let k = 1
while k < cycles
  let before = k - 1
  if overdrive[k] * overdrive[before] < 0
    let n    = floor((0.45e-6 + k * 1e-6) / step)
    let last = n + 4000
    while v(clk)[n] > half
      let n = n + 1
      if n > last
        echo "clk edge of cycle $&k not found"
        quit 1
      end
    end
    let t_clk = time[n]
    let previous = n - 1
    while (v(out)[n] - half) * (v(out)[previous] - half) > 0
      let previous = n
      let n = n + 1
      if n > last
        echo "out edge of cycle $&k not found"
        quit 1
      end
    end
    let t_out = time[n]
    if t_out - t_clk > delay
      let delay = t_out - t_clk
    end
  end
  let k = k + 1
end
if delay < 0
  echo "no toggling cycle"
  quit 1
end

* Kickback, inp against its source outside each input step
let phase    = time - floor(time / 1e-6 + 1e-6) * 1e-6
let outside  = (phase lt 0.645e-6) + (phase gt 0.8e-6)
let kickback = vecmax(abs(v(inp) - v(inp_src)) * outside)

let delay_ns    = delay * 1e9
let kickback_mv = kickback * 1e3
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kickback_mv"
.endc

.end
