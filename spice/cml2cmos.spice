* ============================================================================
* cml2cmos.spice        CML to rail-to-rail clock converter
* ============================================================================

.subckt cml2cmos inp inn out vdd vss

* ---------------------------------------------------------------- input coupling
* The CML outputs sit near 1.6 V, which leaves the mirror amplifier no room to
* pull its output low, so the inputs are AC-coupled and rebiased at mid-supply.
XCP   inp  gp    sky130_fd_pr__cap_mim_m3_1 w=7 l=7         $ 98 fF
XCN   inn  gn    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRP   mid  gp    vss  sky130_fd_pr__res_high_po w=0.35 l=40  $ 40 k, corner near 40 MHz
XRN   mid  gn    vss  sky130_fd_pr__res_high_po w=0.35 l=40
XRT   vdd  mid   vss  sky130_fd_pr__res_high_po w=0.35 l=40  $ 0.9 V at 22 uA
XRD   mid  vss   vss  sky130_fd_pr__res_high_po w=0.35 l=40
CBP   gp   vss   4f                                          $ estimated MIM bottom plate and wire
CBN   gn   vss   4f                                          $ estimated MIM bottom plate and wire

* ---------------------------------------------------------------- tail bias
XRB   vdd  nbias vss  sky130_fd_pr__res_high_po w=0.35 l=20  $ about 40 uA
XMB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT   tail nbias vss vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 4x mirror, 160 uA

* ---------------------------------------------------------------- mirror amplifier
XM1   mirror gp tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2   amp    gn tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM3   mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4   amp    mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---------------------------------------------------------------- output inverters
XN1   ampb amp  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1   ampb amp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2   out  ampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2   out  ampb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cml2cmos
