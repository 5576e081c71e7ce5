* ---------------------------------------------------------------------------
* potentiostat.sp  working-electrode potentiostat
* ---------------------------------------------------------------------------

.subckt potentiostat vpol we isns ibias vdd vss

* bias and tail
xmb    ibias ibias vss   vss  sky130_fd_pr__nfet_01v8      w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ long and wide: tail flicker reaches the output
xmt    tail  ibias vss   vss  sky130_fd_pr__nfet_01v8      w=40 l=20 m=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8 uA, eight copies of the diode

* OTA_P input pair
xm1a   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 4000 um2 a side: flicker, lvt: tail headroom
xm1b   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1c   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1d   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1e   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1f   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1g   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1h   x     vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2a   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches xm1a to xm1h
xm2b   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2c   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2d   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2e   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2f   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2g   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2h   out   we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58

* OTA_P mirror load
xm3    x     x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ vsg near 0.68 V: balanced out at the pass gate
xm4    out   x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xm3

* gain setting and compensation
* The resistor from out to the diode node holds the DC gain near 3, so OTA_P
* input noise stays small at the pass gate. It carries no current when balanced.
xrg1   out   rg1   vss        sky130_fd_pr__res_high_po  w=0.35 l=36                                    $ 37 kohm
xrg2   rg1   x     vss        sky130_fd_pr__res_high_po  w=0.35 l=36                                    $ 37 kohm
xcc    out   vss              sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                      $ 5 pF: OTA_P pole

* pass device
* A wide lvt device over sixteen narrow ones acts as a self-cascode and gives
* gds/Id near 0.005 /V at Vds 0.2 V, where a single 20 um device gives 0.3 /V.
xmp0   isns  out   pn1   vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ wide: holds the narrow stack in saturation
xmp1   pn1   out   pn2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 1280 um2 stack: own flicker at 1 Hz
xmp2   pn2   out   pn3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3   pn3   out   pn4   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4   pn4   out   pn5   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5   pn5   out   pn6   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6   pn6   out   pn7   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7   pn7   out   pn8   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp8   pn8   out   pn9   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp9   pn9   out   pn10  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp10  pn10  out   pn11  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp11  pn11  out   pn12  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp12  pn12  out   pn13  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp13  pn13  out   pn14  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp14  pn14  out   pn15  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp15  pn15  out   pn16  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp16  pn16  out   we    vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* working electrode capacitor
xcwe   we    vss              sky130_fd_pr__cap_mim_m3_1 w=100 l=100                                    $ 20 pF: bounds the WE pole without a sensor

* wire estimates
cw_out   out    vss              20f  $ wire estimate
cw_we    we     vss              50f  $ wire estimate
cw_x     x      vss              20f  $ wire estimate
cw_tail  tail   vss              20f  $ wire estimate

.ends potentiostat
