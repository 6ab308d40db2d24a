* ============================================================================
* ldo.spice        1.4 V oscillator regulator with soft start
* ============================================================================

.subckt ldo vref vbn en vreg good vdd vss

* ---------------------------------------------------------------- enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- soft start
* vref through 1 Mohm into 0.5 pF, tau about 0.5 us. When good closes XMSS,
* ss draws its last 60 to 80 mV from vref, which sits on R2 of the bandgap,
* so the capacitor is a quarter of the earlier 2 pF. Less than about 0.5 pF
* let supply steps through the error amplifier onto ss. XMSE opens the path
* while en is low so the discharged ss node does not load vref.
XMSE vref en  ssr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSS ssr ss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
XCSS ss vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMSD ss   enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* XMSS shorts XRSS once good is asserted. At l 1 it closes the gap over about
* 20 ns, since a short switch snapped ss across and vreg overshot by about
* 90 mV (step deck by hand at tt, schematic).
XMSS vref good ss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- error amplifier
* Tail sinks copy the bias block's diode (w 4, l 2 at 10 uA) with their
* gates on vbn, so bias must be enabled first.
XMT1 tail1 vbn  tsw vss sky130_fd_pr__nfet_01v8 w=8 l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT2 tsw   en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LVT pair at 10 uA a side, gm about 0.15 mS
XMA1 ma ss  tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA2 ea fb  tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA3 ma ma  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMA4 ea ma  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMAD ea enb vss   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* The output node of the regulator integrates (current load), so ea gets
* a zero to leave one integrator at the 3 to 5 MHz crossover. The zero sits
* near 3 MHz (11 kohm, 4.6 pF). At 1 MHz it left a closed-loop pole near
* 160 ns, which held vreg off its final value for about a microsecond
* after a load change or the end of the soft start. XRZ scales inversely
* with the driver's transconductance to hold the crossover.
XRZ ea ez vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XCZ ez vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* ---------------------------------------------------------------- pass device
* The pass device mirrors XMD (50:1) and XMD hangs from vdd, so the pass
* gate follows vdd steps without help from the loop.
XM3 pg ea s3  vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* About 1.3 kohm of degeneration, set by headroom. At ss, 1.71 V and -40 C
* the pass gate sits at 0.39 V, and twice this left XM3 in triode there.
* Two narrow legs rather than one w 0.69: with the wider leg the operating
* point fell back to true gmin stepping at -40 C.
XR3A s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.7
XR3B s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.7
XMD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* L 0.5 for ro (about 1.7 kohm at 3.5 mA), Vds sat 0.22 V at ss
XMP  vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5  nf=120 ad=174  as=176.9 pd=1235 ps=1255
XCFF vdd pg sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMPD pg   en vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1   ad=0.29 as=0.29  pd=2.58 ps=2.58

* ---------------------------------------------------------------- feedback divider
* 10 uA, fb at 0.54 vreg, gt at fb / 0.95 for the good comparator
XRA vreg gt  vss sky130_fd_pr__res_high_po w=0.35 l=59.3
XRB gt   fb  vss sky130_fd_pr__res_high_po w=0.35 l=3.3
XRC fb   vss vss sky130_fd_pr__res_high_po w=0.35 l=74

* ---------------------------------------------------------------- decoupling
* MOS capacitance, about 350 pF, with 20 pF MIM above it for the 4 GHz ripple
XCMOS vss vreg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 m=560 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCMIM vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---------------------------------------------------------------- good comparator
XMT3 tail2 vbn  tsw   vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMC1 mc    gt   tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMC2 cmp   vref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMC3 mc    mc   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMC4 cmp   mc   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMCD cmp   enb  vss   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* good = cmp and en
XMI1 cmpb cmp  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI2 cmpb cmp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG1 gn   cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMG2 good enb  gn  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMG3 good cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG4 good enb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ldo
