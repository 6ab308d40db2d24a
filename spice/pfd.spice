* ============================================================================
* pfd.spice        tri-state phase-frequency detector
* ============================================================================

* ---------------------------------------------------------------- flip-flop
* Static master-slave flip-flop with an active-low reset, in the topology
* of the kit's dfrbp, with every device at four times that cell's width.
* The kit cell's minimum devices gave the detector a static phase spread
* of 17.8 ps (one sigma over 30 mismatch samples at tt), and these give
* 5.0 ps. Each node's load grows with its drive, so the clock-to-output
* and reset-to-output delays stay close to the kit cell's.

.subckt pfd_flop clk d rstb q qb vdd vss

* clock inverters
XNc1   clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPc1   clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=2.56  l=0.15  ad=0.742  as=0.742  pd=5.7   ps=5.7
XNc2   clkd   clkb   vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPc2   clkd   clkb   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=2.56  l=0.15  ad=0.742  as=0.742  pd=5.7   ps=5.7

* input inverter and master gate, open while clk is low
XNd    db     d      vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPd    db     d      vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XNm    db     clkb   m1     vss  sky130_fd_pr__nfet_01v8     w=1.44  l=0.15  ad=0.418  as=0.418  pd=3.46  ps=3.46
XPm    db     clkd   m1     vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94

* master latch, held while clk is high, m2 forced low by the reset
XNm2   m2     m1     vss    vss  sky130_fd_pr__nfet_01v8     w=2.56  l=0.15  ad=0.742  as=0.742  pd=5.7   ps=5.7
XPm2   m2     m1     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.3   ps=7.3
XPk1   mp     m2     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPr1   mp     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPk2   m1     clkb   mp     vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XNk2   m1     clkd   mn     vss  sky130_fd_pr__nfet_01v8     w=1.44  l=0.15  ad=0.418  as=0.418  pd=3.46  ps=3.46
XNk1   mn     m2     mr     vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XNr1   mr     rstb   vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94

* slave gate, open while clk is high
XNs    m2     clkd   s1     vss  sky130_fd_pr__nfet_01v8     w=1.44  l=0.15  ad=0.418  as=0.418  pd=3.46  ps=3.46
XPs    m2     clkb   s1     vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94

* slave latch, s2 = not (s1 and rstb), held while clk is low
XNs2   s2     s1     sr     vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XNr2   sr     rstb   vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPs2   s2     s1     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPr2   s2     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XNk3   s1     clkb   sn     vss  sky130_fd_pr__nfet_01v8     w=1.44  l=0.15  ad=0.418  as=0.418  pd=3.46  ps=3.46
XNk4   sn     s2     vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPk3   s1     clkd   sp     vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPk4   sp     s2     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94

* outputs
XNq    q      s2     vss    vss  sky130_fd_pr__nfet_01v8     w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78  ps=5.78
XPq    q      s2     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XNqi   qi     s2     vss    vss  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XPqi   qi     s2     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=2.56  l=0.15  ad=0.742  as=0.742  pd=5.7   ps=5.7
XNqb   qb     qi     vss    vss  sky130_fd_pr__nfet_01v8     w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78  ps=5.78
XPqb   qb     qi     vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends pfd_flop

.subckt pfd ref fb en up upb dn dnb win vdd vss

* ---------------------------------------------------------------- state

Xup_ff  ref vdd rstb qup qupb vdd vss  pfd_flop
Xdn_ff  fb  vdd rstb qdn qdnb vdd vss  pfd_flop

* ---------------------------------------------------------------- reset path
* No added delay. The flip-flop's reset-to-output time alone holds both
* outputs high for about 330 ps at tt, well clear of a dead zone. The
* reset gate is a21oi_4 because rstb drives four reset devices a flop.

Xenb    en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xreset  qup qdn enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_4

* ---------------------------------------------------------------- pump drive
* Each switch gate is one inverter from a flip-flop output. The strong
* flip-flop outputs switch the dummy side of each steering pair ahead of
* the output side, and with drivers in proportion to the switch gates
* (inv_16 and inv_8) the static phase read +41.6 ps at tt. The up
* output's driver is twice its dummy's and the down output's a quarter of
* its dummy's, which brings the charge at equal edges back to -0.7 fC a
* cycle, as with the kit flip-flops (spur pump deck by hand, tt, schematic).

Xupdrv  qupb vss vss vdd vdd up  sky130_fd_sc_hd__inv_8
Xupbdrv qup  vss vss vdd vdd upb sky130_fd_sc_hd__inv_16
Xdndrv  qdnb vss vss vdd vdd dn  sky130_fd_sc_hd__inv_2
Xdnbdrv qdn  vss vss vdd vdd dnb sky130_fd_sc_hd__inv_8

* ---------------------------------------------------------------- window
* Two delay cells give about 0.5 ns at tt, longer than any pulse in lock.
* clkdlybuf4s50 stands where dlygate4sd3 would, whose hvt PMOS falls in a
* model bin that fails BSIM4's parameter check at ss.

Xupdly1 qup    vss vss vdd vdd updly1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xupdly2 updly1 vss vss vdd vdd updly2 sky130_fd_sc_hd__dlygate4sd1_1
Xdndly1 qdn    vss vss vdd vdd dndly1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdndly2 dndly1 vss vss vdd vdd dndly2 sky130_fd_sc_hd__dlygate4sd1_1
Xwin    qup updly2 qdn dndly2 vss vss vdd vdd win sky130_fd_sc_hd__a22o_1

.ends pfd
