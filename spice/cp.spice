* ============================================================================
* cp.spice        current-steering charge pump with replica loop
* ============================================================================

.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 iref out vdd vss

* ---------------------------------------------------------------- transfer function
* 6-bit code c, mantissa m = c[4:0] and range bit r = c[5]:
*   r = 0   125 uA + 5 uA x m            codes  0 to 31, 125 to 280 uA
*   r = 1   285 uA + 10 uA x m           codes 32 to 63, 285 to 595 uA
* The trim spans 130 to 529 uA (208 to 51 MHz/V). A plain binary step
* small enough at the bottom, 5 uA, would need 7 bits and 760 uA of full
* scale to reach the top, past the up source's headroom at 1.71 V. The
* step doubles in the upper half instead, so it stays at 3.9 % of the
* current or less over the trim and the code stays monotonic. Each
* mantissa leg has a twin that doubles it, switched by its own bit and
* r in series, so the code needs no logic inside the pump.

* ---------------------------------------------------------------- reference
* Unit NMOS w=1 l=2 carries 2.5 uA, Vgs about 0.78 V and Vdsat 0.18 V at tt
* (5 uA/um at l=1 in the nfet_01v8 table). Every source below is a whole
* number of units, so the replica's half scale holds down to the LSB.
* Every device with m= carries mult= of the same count, as the kit's own
* schematic symbols write it. The kit draws one threshold offset for an
* instance, scaled to w x l x mult, so m= alone gave a 50-unit array the
* offset of a single unit.

XMref  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=10 mult=10   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- down sink
* Base 50 units, bits 2 to 32 units, range bit 64 units and the twins
* again 2 to 32. Each unit has its own switch, so every leg drops the same
* few mV. The switches are the kit's narrowest, w=0.42, because their
* drains load nn and that charge sets the lock offset: w=1 gave -15.9 ps
* at tt (pfdcp bench, schematic, commit 6a36862), w=0.42 about -3.8 ps
* (pfdcp_loop deck by hand, tt, schematic). The steering pair is w=10 to drop about 0.1 V at
* 595 uA and leave the sinks headroom at vctrl 0.45 V.

XSdno  out   dn    nn    vss  sky130_fd_pr__nfet_01v8     w=10   l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
XSdnd  dummy dnb   nn    vss  sky130_fd_pr__nfet_01v8     w=10   l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58

XMd    db    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=50 mult=50   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd    nn    vdd   db    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=50 mult=50   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd0   d0    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=2 mult=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd0   nn    icp0  d0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1   d1    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=4 mult=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd1   nn    icp1  d1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2   d2    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=8 mult=8     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd2   nn    icp2  d2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3   d3    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=16 mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd3   nn    icp3  d3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd4   d4    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=32 mult=32   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd4   nn    icp4  d4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd5   d5    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=64 mult=64   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd5   nn    icp5  d5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=64 mult=64   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMde0  de0   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=2 mult=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
XTde0  dx0   icp5  de0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XSde0  nn    icp0  dx0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMde1  de1   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=4 mult=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
XTde1  dx1   icp5  de1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XSde1  nn    icp1  dx1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMde2  de2   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=8 mult=8     ad=0.29 as=0.29 pd=2.58 ps=2.58
XTde2  dx2   icp5  de2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XSde2  nn    icp2  dx2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMde3  de3   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=16 mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58
XTde3  dx3   icp5  de3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
XSde3  nn    icp3  dx3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMde4  de4   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=32 mult=32   ad=0.29 as=0.29 pd=2.58 ps=2.58
XTde4  dx4   icp5  de4   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32   ad=0.122 as=0.122 pd=1.42 ps=1.42
XSde4  nn    icp4  dx4   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- up source
* Regular PMOS at l=1, about 6.5 uA/um at Vsg 1.4 V at ss (pfet_01v8 table),
* so 320 um still gives 595 uA in triode with about 0.2 V across it at
* vctrl 1.35 V on 1.71 V. Its gate comes from the replica loop, not from a
* diode.

XMup   pn    pg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=1    m=20 mult=20   ad=4.64 as=4.64 pd=32.58 ps=32.58
XSupo  out   upb   pn    vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15                ad=5.8 as=5.8 pd=40.58 ps=40.58
XSupd  dummy up    pn    vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15                ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- replica branch
* Half-scale copy of the output path, switches held on. The loop below
* sets pg so that this branch balances with rep at out, so the up source
* matches the down sink at out even when it is pushed into triode.

XMrp   pr    pg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=1    m=10 mult=10   ad=4.64 as=4.64 pd=32.58 ps=32.58
XSrp   rep   vss   pr    vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
XSrn   rep   vdd   nr    vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15                ad=1.45 as=1.45 pd=10.58 ps=10.58

XMh    hb    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=25 mult=25   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh    nr    vdd   hb    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=25 mult=25   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh0   h0    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=1 mult=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh0   nr    icp0  h0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 mult=1     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh1   h1    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=2 mult=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh1   nr    icp1  h1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh2   h2    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=4 mult=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh2   nr    icp2  h2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh3   h3    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=8 mult=8     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh3   nr    icp3  h3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh4   h4    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=16 mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh4   nr    icp4  h4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh5   h5    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=32 mult=32   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh5   nr    icp5  h5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhe0  he0   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=1 mult=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
XThe0  hx0   icp5  he0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 mult=1     ad=0.122 as=0.122 pd=1.42 ps=1.42
XShe0  nr    icp0  hx0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 mult=1     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhe1  he1   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=2 mult=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
XThe1  hx1   icp5  he1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XShe1  nr    icp1  hx1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhe2  he2   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=4 mult=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
XThe2  hx2   icp5  he2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XShe2  nr    icp2  hx2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhe3  he3   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=8 mult=8     ad=0.29 as=0.29 pd=2.58 ps=2.58
XThe3  hx3   icp5  he3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XShe3  nr    icp3  hx3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8     ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhe4  he4   iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=16 mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58
XThe4  hx4   icp5  he4   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
XShe4  nr    icp4  hx4   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- replica amplifier
* Symmetrical OTA with both input pairs, so that it works from 0.45 to
* 1.35 V. Each pair's drain currents are mirrored onto pg, which then
* swings nearly rail to rail. pg rises when rep is above out.

* tails, 12.5 uA each from five reference units
XMtn   tn    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=5 mult=5     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn   pb    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=5 mult=5     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp   pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    m=2 mult=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp   tp    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    m=2 mult=2     ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, 0.4 uA/um, weak inversion (gm/ID about 18 in the nfet_01v8_lvt
* table). With body effect Vgs is about 0.6 V, so the pair is live above
* about 0.75 V. Loads and mirrors are l=1 so that their mismatch sets a
* small offset, and it only moves rep against out by millivolts.
XMn1   na    rep   tn    vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5  m=2 mult=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2   nb    out   tn    vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5  m=2 mult=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
XPa    na    na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPao   pg    na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb    nb    nb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPbo   nc    nb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58
XNc    nc    nc    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58
XNco   pg    nc    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pair, Vsg near 0.6 V, live below about 0.95 V at ss, so the two
* pairs overlap over 0.75 to 0.95 V at every corner
XMp1   pa    rep   tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  m=2 mult=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2   pc    out   tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  m=2 mult=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
XNa    pa    pa    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58
XNao   pg    pa    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb    pc    pc    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbo   pd    pc    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58
XPd    pd    pd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPdo   pg    pd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller capacitor across the replica source splits the poles of pg and rep
XCc    pg    rep   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- dummy follower
* Holds the dummy branch at out, within 25 mV from 0.7 to 1.3 V at tt.
* In lock it only carries what the two sources leave over, so 50 uA and
* the dummy capacitor are enough. Far from lock the dummy node sags,
* which only disturbs acquisition.

XMtail tail  iref  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=20 mult=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp  ld    out   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  m=2 mult=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn  dummy dummy tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  m=2 mult=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMld   ld    ld    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5  m=2 mult=2     ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlo   dummy ld    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5  m=2 mult=2     ad=1.45 as=1.45 pd=10.58 ps=10.58
XCdum  dummy vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends cp
