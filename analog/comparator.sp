* ---------------------------------------------------------------------------
* comparator.sp  preamplifier, StrongARM latch and set-reset latch
* ---------------------------------------------------------------------------

.subckt comparator inp inn clk out ibias vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xmn_bias   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long L: mirror matching at 1 uA
xmn_mirror pbias ibias vss   vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of the diode, 1 uA
xmp_bias   pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long L: 1 uA in strong inversion
xmp_tail1  tail  pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ tail copy 1 of 3, 1 uA each
xmp_tail2  tail  pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ tail copy 2 of 3
xmp_tail3  tail  pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ tail copy 3 of 3

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The input pair sits in its own n-well tied to tail, which keeps its drains
* in saturation at vth = 0.50 V at the slow corner.
xmp_inp    pre_n inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=20  l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6 $ large area: flicker noise and offset
xmp_inn    pre_p inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=20  l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6 $ matched to xmp_inp
xmn_load_p pre_p pre_p vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ low gm/Id load: clamps the swing for fast recovery
xmn_load_n pre_n pre_n vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matched to xmn_load_p
xmn_fb_p   pre_p pre_n vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4    ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.8 of the load gm: gain near 10, no hysteresis
xmn_fb_n   pre_n pre_p vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4    ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matched to xmn_fb_p

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------

xmp_ck1    clk_b clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ squares the 5 ns input edge
xmn_ck1    clk_b clk   vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xmp_ck2    clk_d clk_b vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives tail and four resets
xmn_ck2    clk_d clk_b vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives tail and four resets

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

* PMOS inputs suit the low common mode of the preamplifier, and the tail
* conducts while clk is low, so the latch evaluates on the falling edge.
* The tail is kept weak on purpose. With a fast common-mode rise, a transient
* with a 1 ns step lost the few millivolts from the preamplifier and decided
* against the input.
xmp_clk    ltail clk_d vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: slow common-mode rise
xmp_lat_p  mid_p pre_n ltail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: least kickback into the preamplifier
xmp_lat_n  mid_n pre_p ltail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xmp_lat_p
xmp_x_p    lat_p lat_n mid_p vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ cross-coupled, fast
xmp_x_n    lat_n lat_p mid_n vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ cross-coupled, fast
xmn_x_p    lat_p lat_n vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled, fast
xmn_x_n    lat_n lat_p vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled, fast
xmn_rst1   lat_p clk_d vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only, minimum
xmn_rst2   lat_n clk_d vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only, minimum
xmn_rst3   mid_p clk_d vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only, minimum
xmn_rst4   mid_n clk_d vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only, minimum

* ---------------------------------------------------------------------------
* Set-reset latch
* ---------------------------------------------------------------------------

* The inverters switch high so that the losing latch node, which rises with
* the winner before regeneration, never asserts both set and reset.
xmp_set    set_b lat_p vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ high switching point
xmn_set    set_b lat_p vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
xmp_reset  reset_b lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xmp_set
xmn_reset  reset_b lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xmn_set

* q = nand(set_b, q_b)
xmp_q1     q     set_b vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xmp_q2     q     q_b   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xmn_q1     q     set_b qs    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, double width
xmn_q2     qs    q_b   vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, double width

* q_b = nand(reset_b, q)
xmp_qb1    q_b   reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xmp_qb2    q_b   q     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xmn_qb1    q_b   reset_b qbs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, double width
xmn_qb2    qbs   q     vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, double width

* Output buffer
xmp_out    out   q_b   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives a standard cell input
xmn_out    out   q_b   vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a standard cell input

.ends comparator
