* ---------------------------------------------------------------------------
* reference.sp  5 nA reference, bias currents and divider
* ---------------------------------------------------------------------------

.subckt reference ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd vss

* input diode
* The 126 kohm resistor sets the cascode gates about 0.13 V below the mirror
* gates, which holds every mirror stack in saturation. Every device fed from
* pg is 2 um wide, because the kit's current per square changes by up to
* 2.5 times across its width bins. The 2 x 16 um unit keeps Iref's sigma
* under mismatch near 0.4 %.
xmd0    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror unit: 100 nA, strong inversion
xmd1    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd7    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd8    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd9    ain    pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmci0   pg     ibias  ain    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ short: vsg within 6 mV of xmcr's over the corners
xmci1   pg     ibias  ain    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1    pg     rb1    vss         sky130_fd_pr__res_high_po w=0.35 l=41                                           $ 3 x 42 kohm
xrb2    rb1    rb2    vss         sky130_fd_pr__res_high_po w=0.35 l=41
xrb3    rb2    ibias  vss         sky130_fd_pr__res_high_po w=0.35 l=41

* reference output, 190:1
* Nineteen units in series put Iref 5 % above 5 nA, so that 5 nA still gives
* a 14-bit code at Iref's mean - 3 sigma with ibias 2 % low.
xmr0    r1     pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 19 units in series: 5.26 nA
xmr1    r2     pg     r1     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2    r3     pg     r2     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3    r4     pg     r3     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4    r5     pg     r4     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5    r6     pg     r5     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr6    r7     pg     r6     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr7    r8     pg     r7     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr8    r9     pg     r8     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr9    r10    pg     r9     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr10   r11    pg     r10    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr11   r12    pg     r11    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr12   r13    pg     r12    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr13   r14    pg     r13    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr14   r15    pg     r14    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr15   r16    pg     r15    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr16   r17    pg     r16    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr17   r18    pg     r17    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr18   aref   pg     r18    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcr    iref   ibias  aref   vdd  sky130_fd_pr__pfet_01v8  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ cascode: aref within 8 mV of ain

* pedestal, 5 nA mirrored down to about 100 pA
xmq0    p1     pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 20 units in series: 5 nA
xmq1    p2     pg     p1     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2    p3     pg     p2     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3    p4     pg     p3     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq4    p5     pg     p4     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq5    p6     pg     p5     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq6    p7     pg     p6     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq7    p8     pg     p7     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq8    p9     pg     p8     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq9    p10    pg     p9     vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq10   p11    pg     p10    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq11   p12    pg     p11    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq12   p13    pg     p12    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq13   p14    pg     p13    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq14   p15    pg     p14    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq15   p16    pg     p15    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq16   p17    pg     p16    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq17   p18    pg     p17    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq18   p19    pg     p18    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq19   aped   pg     p19    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcq    nd     ibias  aped   vdd  sky130_fd_pr__pfet_01v8  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ matches xmcr
xmn0    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ diode: five units in parallel
xmn1    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0    we     nd     n1     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 12 in series, 60:1: 83 pA, near 100 pA with DIBL
xmo1    n1     nd     n2     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2    n2     nd     n3     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3    n3     nd     n4     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo4    n4     nd     n5     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo5    n5     nd     n6     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo6    n6     nd     n7     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo7    n7     nd     n8     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo8    n8     nd     n9     vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo9    n9     nd     n10    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo10   n10    nd     n11    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo11   n11    nd     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs, 1 uA each
xmbpot0 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ ten mirror units: 1 uA
xmbpot1 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot2 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot3 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot4 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot5 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot6 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot7 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot8 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpot9 apot   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbint0 aint   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ five half-length units: 1 uA
xmbint1 aint   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbint2 aint   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbint3 aint   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbint4 aint   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcmp0 acmp   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ five half-length units: 1 uA
xmbcmp1 acmp   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcmp2 acmp   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcmp3 acmp   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcmp4 acmp   pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpot0 ib_pot ibias  apot   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same as xmci
xmcpot1 ib_pot ibias  apot   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcint0 ib_int ibias  aint   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same as xmci
xmcint1 ib_int ibias  aint   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmccmp0 ib_cmp ibias  acmp   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same as xmci
xmccmp1 ib_cmp ibias  acmp   vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, vcm and vth
* Seventeen equal units give vcm at 8/17 and vth at 5/17 of vdd. The units are
* 1.41 um wide, so the two strings match to about 0.4 mV.
* dump has a string of its own, so its steps never reach vcm.
xra1    vss    da1    vss         sky130_fd_pr__res_high_po w=1.41 l=180                                 $ 42 kohm unit, 2.5 uA
xra2    da1    da2    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra3    da2    da3    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra4    da3    da4    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra5    da4    vth    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra6    vth    da6    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra7    da6    da7    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra8    da7    vcm    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra9    vcm    da9    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra10   da9    da10   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra11   da10   da11   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra12   da11   da12   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra13   da12   da13   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra14   da13   da14   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra15   da14   da15   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra16   da15   da16   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xra17   da16   vdd    vss         sky130_fd_pr__res_high_po w=1.41 l=180

* divider, dump
xrd1    vss    db1    vss         sky130_fd_pr__res_high_po w=1.41 l=180                                 $ matches the vcm string
xrd2    db1    db2    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd3    db2    db3    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd4    db3    db4    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd5    db4    db5    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd6    db5    db6    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd7    db6    db7    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd8    db7    dump   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd9    dump   db9    vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd10   db9    db10   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd11   db10   db11   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd12   db11   db12   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd13   db12   db13   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd14   db13   db14   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd15   db14   db15   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd16   db15   db16   vss         sky130_fd_pr__res_high_po w=1.41 l=180
xrd17   db16   vdd    vss         sky130_fd_pr__res_high_po w=1.41 l=180

* decoupling
xcvcm0  vcm    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                  $ 5 pF in three units
xcvcm1  vcm    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvcm2  vcm    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp0  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                  $ 20 pF in twelve units: softens the 5 nA steps
xcdmp1  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp2  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp3  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp4  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp5  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp6  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp7  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp8  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp9  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp10 dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdmp11 dump   vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvth0  vth    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                  $ 5 pF in three units
xcvth1  vth    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcvth2  vth    vss                sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends reference
