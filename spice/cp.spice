* ============================================================================
* cp.spice        current-steering charge pump with 5-bit trim
* ============================================================================

.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out vdd vss

* ---------------------------------------------------------------- reference
* Unit NMOS w=2 l=2 carries 6.25 uA at Vgs about 0.79 V, long for matching and ro

XMref  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- half-scale DAC
* 62.5 uA + 6.25 uA x code into the PMOS diode, which mirrors 1:2 into the
* up source. Series switches are one per unit so every unit sees the same drop.

XMh    hb    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh    pg    vdd   hb    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh0   h0    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh0   pg    icp0  h0    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1   h1    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh1   pg    icp1  h1    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2   h2    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh2   pg    icp2  h2    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh3   h3    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh3   pg    icp3  h3    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh4   h4    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh4   pg    icp4  h4    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LVT at l=2, about 16 uA a unit at Vsg 0.95 V, wide to keep headroom at vctrl 1.3 V
XMpd   pg    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=2    m=8  ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------- up source

XMup   pn    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=2    m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSupo  out   upb   pn    vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15      ad=4.64 as=4.64 pd=32.58 ps=32.58
XSupd  dummy up    pn    vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15      ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- down sink
* Full-scale DAC, 125 uA + 12.5 uA x code, drawn straight from the steering pair

XSdno  out   dn    nn    vss  sky130_fd_pr__nfet_01v8     w=4  l=0.15      ad=1.16 as=1.16 pd=8.58 ps=8.58
XSdnd  dummy dnb   nn    vss  sky130_fd_pr__nfet_01v8     w=4  l=0.15      ad=1.16 as=1.16 pd=8.58 ps=8.58

XMd    db    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd    nn    vdd   db    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd0   d0    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd0   nn    icp0  d0    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1   d1    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd1   nn    icp1  d1    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2   d2    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd2   nn    icp2  d2    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3   d3    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd3   nn    icp3  d3    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4   d4    iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd4   nn    icp4  d4    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- replica amplifier
* Follower that holds the dummy branch at out, within 25 mV from 0.7 to 1.3 V
* at tt. In lock it only carries the up/down mismatch, so 50 uA and the dummy
* capacitor are enough. Far from lock the dummy node sags, which only
* disturbs acquisition.

XMtail tail  iref  vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=2    m=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinp  ld    out   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  m=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn  dummy dummy tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  m=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMld   ld    ld    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5  m=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlo   dummy ld    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5  m=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
XCdum  dummy vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends cp
