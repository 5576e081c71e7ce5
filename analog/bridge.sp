* ---------------------------------------------------------------------------
* bridge.sp  current steering bridge and reset switch
* ---------------------------------------------------------------------------

.subckt bridge isns iref sum dump vint pw vcm up up_b dn dn_b rst rst_b vss vdd

* ---------------------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------------------

xs1     sum   dn    iref  pw  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: channel charge on sum
xs2     dump  dn_b  iref  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt: on at vcm with body at vss, minimum: its charge reaches sum through iref

* ---------------------------------------------------------------------------
* Sensor current
* ---------------------------------------------------------------------------

xs3     sum   up    isns  pw  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: channel charge on sum
xs4     dump  up_b  isns  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt: on at vcm with body at vss, minimum: its charge reaches sum through isns

* ---------------------------------------------------------------------------
* Reset T-switch and dummy
* ---------------------------------------------------------------------------

xrsout  vint  rst   mid   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt: on across the vint range
xrsin   sum   rst   mid   pw  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: channel charge on sum
xrsmid  vcm   rst_b mid   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the inner device at zero Vds
xdummy  sum   rst_b sum   pw  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xrsin: takes back its channel charge

.ends bridge
