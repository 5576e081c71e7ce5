* ---------------------------------------------------------------------------
* integrator.sp  folded-cascode integrator OTA
* ---------------------------------------------------------------------------

.subckt integrator inp inn out ibias vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 1 uA reference diode
xnbias  ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long L: mirror accuracy at 1 uA

* PMOS bias
xnpb    vbp   ibias vss   vss sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA, copy of the diode
xppb    vbp   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS diode for the tail

* NMOS cascode bias
xpcn    vbnc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA into the weak diode
xncd    vbnc  vbnc  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: cascode Vds near 0.2 V at vth

* PMOS cascode bias
xnpc    vbpc  ibias vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA out of the weak diode
xppd    vbpc  vbpc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: load Vsd near 0.25 V

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------

xptail  tail  vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA, twice the bias diode
xpinn   foldo inn   tail  vdd sky130_fd_pr__pfet_01v8_lvt w=64  l=6 ad=18.6 as=18.6 pd=129 ps=129    $ 384 um2 for matching, W/L near 11 keeps weak inversion
xpinp   foldm inp   tail  vdd sky130_fd_pr__pfet_01v8_lvt w=64  l=6 ad=18.6 as=18.6 pd=129 ps=129    $ matched to xpinn

* ---------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ---------------------------------------------------------------------------

xnsinkm foldm ibias vss   vss sky130_fd_pr__nfet_01v8 w=8   l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 2 uA, 160 um2 for matching
xnsinko foldo ibias vss   vss sky130_fd_pr__nfet_01v8 w=8   l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ matched to xnsinkm
xncasm  mirr  vbnc  foldm vss sky130_fd_pr__nfet_01v8 w=4   l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide: small Vdsat, out down to vth
xncaso  out   vbnc  foldo vss sky130_fd_pr__nfet_01v8 w=4   l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to xncasm

* ---------------------------------------------------------------------------
* PMOS low-voltage cascode mirror
* ---------------------------------------------------------------------------

xploadm mtop  mirr  vdd   vdd sky130_fd_pr__pfet_01v8 w=16  l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6       $ standard Vt matches twice as well as lvt
xploado otop  mirr  vdd   vdd sky130_fd_pr__pfet_01v8 w=16  l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6       $ matched to xploadm
xpcasm  mirr  vbpc  mtop  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ wide: small Vdsat, out up to vth + 0.75 V
xpcaso  out   vbpc  otop  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ matched to xpcasm

.ends integrator
