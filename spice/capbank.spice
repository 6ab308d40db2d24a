* ============================================================================
* capbank.spice        4-bit switched MIM capacitor bank
* ============================================================================
* Band code 0 opens every switch and gives the highest frequency. Each unit
* is a MIM pair with an NMOS switch between the bottom plates, which are
* biased through res_high_po. A closed switch has its plates at vss and its
* gate at vdd. An open one has its gate at vss and its plates at vplate,
* 1.1 V divided from vreg, so that the tank swing of up to 0.72 V a side
* keeps its junctions reverse biased and its gate within 1.95 V.
*
* A unit that opens must have its plates on the way up before its gate
* falls, or the gate's edge and the channel charge pull them about 0.6 V
* below vss. The gate pull-down is therefore long and takes about 80 ns on
* bit 3, while an LVT plate driver lifts the plates from the reservoir on vplate.

.subckt capbank p n b0 b1 b2 b3 vreg vdd vss

* ---------------------------------------------------------------- plate bias
* 15 kohm, 93 uA from vreg, 1.10 V at vreg 1.40 V. Bit 3 takes about 1 pC
* from vplate when it opens. XCV holds the sag near 35 mV, and the divider's
* 2.6 kohm recharges it in about 50 ns.
XRV1  vreg   vplate vss sky130_fd_pr__res_high_po w=0.35 l=2.31
XRV2  vplate vss    vss sky130_fd_pr__res_high_po w=0.35 l=10.92
XCV   vplate vss    sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---------------------------------------------------------------- bit 0, 1 unit
* 50 fF a side, about 40 MHz. The switch is sized for Ron near 32 ohm at tt,
* so the unit Q stays above 25 at ss after the layout's own losses.
XCP0  p    xp0  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN0  n    xn0  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMS0  xp0  g0   xn0  vss  sky130_fd_pr__nfet_01v8  w=24   l=0.15 nf=6   ad=3.48   as=4.64   pd=25.74   ps=34.32
XRP0  xp0  pb0  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XRN0  xn0  pb0  vss  sky130_fd_pr__res_high_po w=0.35 l=40
* switch gate driver, full swing; pull-down length in proportion to the switch
XMA0  bn0  b0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMB0  bn0  b0   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMC0  g0   bn0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMD0  g0   bn0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
* plate driver from vplate; its gate sits 0.7 V above its source when off
XME0  pb0  b0   vplate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMF0  pb0  b0   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* ---------------------------------------------------------------- bit 1, 2 units
XCP1  p    xp1  sky130_fd_pr__cap_mim_m3_1 w=5 l=10
XCN1  n    xn1  sky130_fd_pr__cap_mim_m3_1 w=5 l=10
XMS1  xp1  g1   xn1  vss  sky130_fd_pr__nfet_01v8  w=48   l=0.15 nf=12  ad=6.96   as=8.12   pd=51.48   ps=60.06
XRP1  xp1  pb1  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XRN1  xn1  pb1  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XMA1  bn1  b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMB1  bn1  b1   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMC1  g1   bn1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMD1  g1   bn1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2    nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XME1  pb1  b1   vplate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMF1  pb1  b1   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* ---------------------------------------------------------------- bit 2, 4 units
XCP2  p    xp2  sky130_fd_pr__cap_mim_m3_1 w=5 l=20
XCN2  n    xn2  sky130_fd_pr__cap_mim_m3_1 w=5 l=20
XMS2  xp2  g2   xn2  vss  sky130_fd_pr__nfet_01v8  w=96   l=0.15 nf=24  ad=13.92  as=15.08  pd=102.96  ps=111.54
XRP2  xp2  pb2  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XRN2  xn2  pb2  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XMA2  bn2  b2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMB2  bn2  b2   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMC2  g2   bn2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMD2  g2   bn2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4    nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XME2  pb2  b2   vplate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMF2  pb2  b2   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* ---------------------------------------------------------------- bit 3, 8 units
XCP3  p    xp3  sky130_fd_pr__cap_mim_m3_1 w=5 l=40
XCN3  n    xn3  sky130_fd_pr__cap_mim_m3_1 w=5 l=40
XMS3  xp3  g3   xn3  vss  sky130_fd_pr__nfet_01v8  w=192  l=0.15 nf=48  ad=27.84  as=29     pd=205.92  ps=214.5
XRP3  xp3  pb3  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XRN3  xn3  pb3  vss  sky130_fd_pr__res_high_po w=0.35 l=40
XMA3  bn3  b3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMB3  bn3  b3   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMC3  g3   bn3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMD3  g3   bn3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=8    nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XME3  pb3  b3   vplate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMF3  pb3  b3   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

.ends capbank
