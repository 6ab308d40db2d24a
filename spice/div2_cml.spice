* ============================================================================
* div2_cml.spice        CML master-slave divide-by-2
* ============================================================================

.subckt div2_cml inp inn vcm outi outib outq outqb vdd vss

* ---------------------------------------------------------------- input coupling
* The tank sits at 0.55 to 0.8 V, too low for the clock pair over its tail, so
* the clock is AC-coupled and rebiased to vcm. Top plates face the driver.
XCP   inp  clkp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 200 fF, 83 % of the swing reaches the gate
XCN   inn  clkn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRP   vcm  clkp  vss  sky130_fd_pr__res_high_po w=0.35 l=20   $ 21 k, corner near 50 MHz
XRN   vcm  clkn  vss  sky130_fd_pr__res_high_po w=0.35 l=20
CBP   clkp vss   6f                                       $ estimated MIM bottom plate and wire
CBN   clkn vss   6f                                       $ estimated MIM bottom plate and wire

* ---------------------------------------------------------------- tail bias
XRB   vdd  nbias vss  sky130_fd_pr__res_high_po w=0.35 l=8    $ about 110 uA
XMB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---------------------------------------------------------------- master latch, tracks while inp is high
* XRM2 is made 1 % longer than XRM1 on purpose. A perfectly symmetric divider
* stays at its balanced operating point in simulation and never starts.
XRM1  vdd  outq  vss  sky130_fd_pr__res_high_po w=2.85 l=5.0   $ 710 ohm, 0.6 V swing at tt
XRM2  vdd  outqb vss  sky130_fd_pr__res_high_po w=2.85 l=5.05  $ 1 % long, see below
XMT1  tailm nbias vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.25 nf=27 ad=8.12 as=8.12 pd=64.12 ps=64.12   $ 9x mirror, 0.85 mA
XMC1  trackm clkp tailm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMC2  holdm  clkn tailm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMD1  outqb outib trackm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ wide for latch gain with low loads at 105 C
XMD2  outq  outi  trackm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XML1  outqb outq  holdm  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ as wide as the data pair
XML2  outq  outqb holdm  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* ---------------------------------------------------------------- slave latch, tracks while inn is high
XRS1  vdd  outi  vss  sky130_fd_pr__res_high_po w=2.85 l=5.0
XRS2  vdd  outib vss  sky130_fd_pr__res_high_po w=2.85 l=5.0
XMT2  tails nbias vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.25 nf=27 ad=8.12 as=8.12 pd=64.12 ps=64.12
XMC3  tracks clkn tails vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMC4  holds  clkp tails vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMD3  outib outq  tracks vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMD4  outi  outqb tracks vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XML3  outib outi  holds  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XML4  outi  outib holds  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends div2_cml
