* ---------------------------------------------------------------------------
* sokfoldslope.sp  analog top of the folded dual-slope converter
* ---------------------------------------------------------------------------

* Leaf blocks and core come from their own files, included by the deck.
* The benches of this schematic top add its wire estimates from their own
* file, because LVS of the drawn macro refuses ideal capacitors.

.subckt sokfoldslope vdd vss vpol we ibias clk up dn rst comp

* ---------------------------------------------------------------------------
* Bias, reference and potentiostat
* ---------------------------------------------------------------------------

xreference ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd vss reference
xpotentiostat vpol we isns ib_pot vdd vss potentiostat

* ---------------------------------------------------------------------------
* Integrator core and comparator
* ---------------------------------------------------------------------------

* out and bot are joined here, so benches of the core alone can break the loop.
xcore isns iref dump vcm vint vint up_sw up_b dn_sw dn_b rst_sw rst_b ib_int vdd vss core
xcomparator vint vth clk_cmp comp_raw ib_cmp vdd vss comparator

* ---------------------------------------------------------------------------
* Clock and switch drivers
* ---------------------------------------------------------------------------

xclock   clk      vss vss vdd vdd clk_cmp  sky130_fd_sc_hd__clkbuf_2 $ squares the 5 ns edge for the latch
xcomp    comp_raw vss vss vdd vdd comp     sky130_fd_sc_hd__buf_2    $ drives the pad and the logic input

* Each control makes its true and complement gate through one buffer and one
* inverter, so the two edges are a single inverter delay apart.
xup_sw   up       vss vss vdd vdd up_sw    sky130_fd_sc_hd__buf_1    $ S3 gate, minimum switch load
xup_b    up       vss vss vdd vdd up_b     sky130_fd_sc_hd__inv_1    $ S4 gate
xdn_sw   dn       vss vss vdd vdd dn_sw    sky130_fd_sc_hd__buf_1    $ S1 gate
xdn_b    dn       vss vss vdd vdd dn_b     sky130_fd_sc_hd__inv_1    $ S2 gate
xrst_sw  rst      vss vss vdd vdd rst_sw   sky130_fd_sc_hd__buf_1    $ reset T-switch gates
xrst_b   rst      vss vss vdd vdd rst_b    sky130_fd_sc_hd__inv_1    $ T-switch shunt and dummy gates

.ends sokfoldslope
