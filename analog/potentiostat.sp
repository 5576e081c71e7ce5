* ---------------------------------------------------------------------------
* potentiostat.sp  working-electrode potentiostat
* ---------------------------------------------------------------------------

.subckt potentiostat vpol we isns ibias vdd vss

* bias and tail
xmb    ibias ibias vss   vss  sky130_fd_pr__nfet_01v8      w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ long and wide: low flicker
xmt    tail  ibias vss   vss  sky130_fd_pr__nfet_01v8      w=40 l=20 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 uA, four copies of the diode

* OTA_P input pair
xm1a   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 16000 um2 a side: flicker, lvt: tail headroom
xm1b   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1c   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1d   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1e   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1f   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1g   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1h   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1i   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1j   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1k   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1l   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1m   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1n   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1o   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1p   x1    vpol  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2a   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches xm1a to xm1p
xm2b   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2c   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2d   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2e   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2f   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2g   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2h   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2i   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2j   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2k   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2l   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2m   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2n   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2o   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2p   o1    we    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58

* OTA_P cascodes
* x follows vdd and out does not. Without the cascodes the pair's drain
* conductance turned each mV of vdd into about 5 uV of offset.
xm5a   x     vq    x1    vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ gate on vq: 0.4 V across the pair
xm5b   out   vq    o1    vss  sky130_fd_pr__nfet_01v8_lvt  w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ matches xm5a

* OTA_P mirror load
xm3a   x     x     x3    vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ four times xm3b: self-cascode
xm3b   x3    x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low gm, small share of flicker
xm4a   out   x     x4    vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xm3a and xm3b
xm4b   x4    x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gain setting and compensation
* The resistor returns out to vr, the gate level that the pass device needs
* near 2 nA, so the balanced output follows the pass device over corners and the
* tail's noise cancels in the mirror. It holds the DC gain near 3.5.
xrg1   out   rg1   vss        sky130_fd_pr__res_high_po  w=0.35 l=36                                    $ 37 kohm
xrg2   rg1   vr    vss        sky130_fd_pr__res_high_po  w=0.35 l=36                                    $ 37 kohm
xcc0   out   vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                      $ 5 pF in three units: OTA_P pole
xcc1   out   vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc2   out   vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* pass gate level
* Twelve W 4 / L 20 units in parallel, four deep, carry 90 to 115 nA at the
* current density of the pass stack at 2 nA, so vq sits where the pass gate
* must be. A unity-gain buffer drives vr from vq, below 15 kohm against the
* 74 kohm resistor. The replica's current returns through vpol.

* replica feed
* The replica is fed from ibias through a cascoded NMOS sink and a cascoded
* PMOS mirror, because vq must move less than 1 uV per mV of vdd. Every noise
* of the feed current reaches vq as nVt dI/I, so the sink and the mirror are
* degenerated by poly resistors. The 1 Mohm between pb and pc sets the PMOS
* cascode gates, as in the reference.
xmbr    nb    ibias ns    vss  sky130_fd_pr__nfet_01v8_lvt  w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ lvt, low density: 0.2 V of Vgs(ibias) left on xrn
xrn1    ns    nm    vss        sky130_fd_pr__res_high_po  w=0.35 l=975                                   $ 2 x 1 Mohm: about 100 nA
xrn2    nm    vss   vss        sky130_fd_pr__res_high_po  w=0.35 l=975
xmbrc   pc    ibias nb    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58   $ W/L 25 times xmbr's on the same gate: cascode
xrpc    pb    pc    vss        sky130_fd_pr__res_high_po  w=0.35 l=975                                   $ 1 Mohm
xrpd1   vdd   rp1   vss        sky130_fd_pr__res_high_po  w=0.35 l=975                                   $ 2 x 1 Mohm: 0.2 V degeneration
xrpd2   rp1   sd    vss        sky130_fd_pr__res_high_po  w=0.35 l=975
xmpd    dd    pb    sd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 160 um2: flicker
xmpdc   pb    pc    dd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide: leaves xmpd 0.19 V at ss
xrpq1   vdd   rq1   vss        sky130_fd_pr__res_high_po  w=0.35 l=975                                   $ matches xrpd1 and xrpd2
xrpq2   rq1   sq    vss        sky130_fd_pr__res_high_po  w=0.35 l=975
xmpq    dq    pb    sq    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches xmpd
xmpqc   vq    pc    dq    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ matches xmpdc

* replica
xmr0    vq    vq    rn1   vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=5 m=12 ad=5.8 as=2.9 pd=40.58 ps=20.29   $ W/L 80 times the stack: holds its drain low
xmr1    rn1   vq    rn2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 m=12 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmr2    rn2   vq    rn3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 m=12 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmr3    rn3   vq    rn4   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 m=12 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmr4    rn4   vq    vpol  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 m=12 ad=0.58 as=1.16 pd=4.29 ps=8.58
xcq0   vq    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                      $ 5 pF in three units
xcq1   vq    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcq2   vq    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* vr buffer
* xq follows vdd and vr does not, so the pair has cascodes as in OTA_P. Their
* gates are on vq, which leaves the pair only 0.1 V, so each cascode sits in an
* isolated p-well tied to its source to avoid the body effect. The cascodes of
* OTA_P and of the buffer take vq rather than vr, because vr is the buffer's
* own output and held at zero it would keep the buffer off at power-up.
xmqa   q1    vq    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58  $ 4000 um2 a side: vr flicker reaches the pass gate
xmqb   q1    vq    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmqc   q1    vq    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmqd   q1    vq    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmva   v1    vr    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58  $ matches xmqa to xmqd
xmvb   v1    vr    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmvc   v1    vr    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmvd   v1    vr    tq    vss  sky130_fd_pr__nfet_01v8_lvt  w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xmcq   xq    vq    q1    q1   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58   $ W/L 2.5 times a side of the pair
xmcv   vr    vq    v1    v1   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58   $ matches xmcq
xmbt   tq    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=40 l=20 m=6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 uA
xmw1   xq    xq    xq3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ two in series: low gm
xmw2   xq3   xq    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmw3   vr    xq    xv3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xmw1 and xmw2
xmw4   xv3   xq    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvr0  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                      $ 10 pF in six units: buffer pole
xcvr1  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvr2  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvr3  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvr4  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvr5  vr    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* pass device
* Inner nodes of the stack are shared diffusions without contacts. That leaves
* their junctions little isolation sidewall, where most of the leakage at
* 70 C arises.
xmc    isns  gc    c     vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ cascode, narrow: small junction on isns
xmp1    c     out   pn1   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=1.16 as=0.58 pd=8.58 ps=4.29   $ 1280 um2 stack: own flicker at 1 Hz
xmp2    pn1   out   pn2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp3    pn2   out   pn3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp4    pn3   out   pn4   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp5    pn4   out   pn5   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp6    pn5   out   pn6   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp7    pn6   out   pn7   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp8    pn7   out   pn8   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp9    pn8   out   pn9   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp10   pn9   out   pn10  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp11   pn10  out   pn11  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp12   pn11  out   pn12  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp13   pn12  out   pn13  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp14   pn13  out   pn14  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp15   pn14  out   pn15  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp16   pn15  out   we    vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=20 ad=0.58 as=1.16 pd=4.29 ps=8.58

* cascode regulator
* The pair is unequal, 27 to 1, so it balances with c about nVt ln 27 above WE,
* near 0.1 V at 0 C. That keeps the stack saturated and leaves the cascode the
* rest of the 0.2 V from WE to isns.
xmaw   ya    we    ta    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=6 m=27 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 27 units: sets the offset; 9 um2 for flicker
xmac   gc    c     ta    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ one unit
xmat   ta    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=0.8 l=20 ad=0.23 as=0.23 pd=2.18 ps=2.18   $ 20 nA, 1/50 of the diode
xmay   ya    ya    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmag   gc    ya    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ matches xmay
xcgc0  gc    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                      $ 5 pF in three units: regulator pole
xcgc1  gc    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcgc2  gc    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* working electrode capacitor
xcwe0  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                      $ 10 pF in six units: bounds the WE pole without a sensor
xcwe1  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcwe2  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcwe3  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcwe4  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcwe5  we    vss              sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends potentiostat
