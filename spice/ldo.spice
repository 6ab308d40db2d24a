* ============================================================================
* ldo.spice        1.4 V oscillator regulator with filtered reference
* ============================================================================

.subckt ldo vref vbn en vreg good vdd vss

* ---------------------------------------------------------------- enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- reference filter and soft start
* After good, vref reaches ss only through XRF, 8 Mohm into XCF,
* a corner near 6 kHz, so the bandgap's noise at 1 MHz is divided by about
* 170. Before good ss charges through XRSL, about 60 kohm, and once gr
* rises at 95% of vreg also through XRS, about 11 kohm, which settles ss
* and vref before good. Switches:
*   XMSE closes while en is high, so a discharged ss does not load vref.
*   XMSR closes when gr rises and adds the fast path.
*   XMSF is closed until good and opens at good. ss has settled by then,
*        so no charge moves and vref is not pulled. Its channel charge
*        alone took ss down by about 0.2 mV, so the half-size XMSX,
*        closed as XMSF opens, takes it back.
*   XMSD pulls rs2 and, through XMSF, ss low while en is low.
* XMSF sits at the ss end of the soft-start path with XMSD behind it, so
* once it opens the only leak on ss is its own junction at zero Vds.
* LVT switches, because vref at 0.76 V leaves an 01v8 NMOS with almost no
* overdrive at ss, 1.71 V and -40 C.
XMSE vref en    rs1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF  rs1  ss    vss sky130_fd_pr__res_xhigh_po w=0.35 l=1088
XRSL rs1  rs2   vss sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRS  rs1  rs3   vss sky130_fd_pr__res_high_po  w=0.35 l=10
XMSR rs3  gr    rs2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSF rs2  start  ss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX ss   startb ss  vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD rs2  enb   vss vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCF  ss   vss   sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---------------------------------------------------------------- error amplifier tail
* 40 uA, four times the 10 uA that XMTN copies from the bias block's diode.
* The tail's gate line ptf is filtered at about 200 kHz (XRPT, 1 Mohm, into
* XCPT and the gate of XMT1), because the bias chain's noise otherwise
* leaks into ea through the imbalance between ma and ea (13 nV/rtHz at
* vreg at ss). XMPB shorts XRPT until good so the tail starts within about
* 0.1 us of en, and opens at good with ptf already at pt. Its channel
* charge alone moved ptf by 1.6 mV and the pair's offset by 3 mV with the
* oscillator as the load, so the half-size XMPX, closed as XMPB opens,
* takes it back.
XMTN pt    vbn   tsw vss sky130_fd_pr__nfet_01v8     w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tsw   en    vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP pt    pt    vdd vdd sky130_fd_pr__pfet_01v8     w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD pt    en    vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPT pt    ptf   vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
XMPB pt    start ptf vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPX ptf   startb ptf vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPT ptf   vdd   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMT1 tail1 ptf   vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=2   nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---------------------------------------------------------------- error amplifier
* PMOS pair, so the loop follows ss from 0 V and vreg rises with the soft
* start. An NMOS pair stayed off until ss passed about 0.6 V and then
* slammed vreg to 1.53 V. Wide LVT devices at 20 uA a side for gm, body on
* the tail for headroom at ss, -40 C and 1.71 V.
XMA1 ma ss  tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=12.325 pd=90.32 ps=95.98
XMA2 ea fb  tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=12.325 pd=90.32 ps=95.98
* l 3 LVT mirror, low gm for its noise. At w 2 ma reached 1.05 V at ff and
* 105 C, 0.09 V under tail1, and the pair's offset moved vreg to 1.50 V.
XMA3 ma ma  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4  l=3 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 ea ma  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4  l=3 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAD ea enb vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The output node of the regulator integrates (current load), so ea gets
* a zero near 3 MHz (6.1 kohm, 8.2 pF) to leave one integrator at the
* crossover. XRZ is scaled down from 10.6 um for the wider pair and XCFB,
* which leaves the crossover after good at 8.4 to 12.2 MHz with 48 to 59
* deg of phase margin over tt, ss and ff at 3.0 and 4.5 mA.
XRZ ea ez vss sky130_fd_pr__res_high_po w=0.35 l=5.6
XCZ ez vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* ---------------------------------------------------------------- pass device
* The pass device mirrors XMD (50:1) and XMD hangs from vdd, so the pass
* gate follows vdd steps without help from the loop.
* LVT, so ea sits about 0.12 V lower. With the 01v8 device ea came within
* 0.18 V of tail1 at ff, 105 C, 1.71 V and 4.5 mA, the pair's ea side
* neared triode and the DC loop gain fell to 32 dB.
XM3 pg ea s3  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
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
* 30 uA, fb at 0.54 vreg, gt at fb / 0.95 for the good comparator.
* Three equal legs in parallel keep the ratio of the single legs. With
* XCFB the upper resistance sets a closed-loop pole (XRA and XRB times
* XCFB), and at 10 uA that pole, near 1 us, held the start-up's leftover
* charge on XCFB for 0.3 to 0.9 us after good at 105 C. At 30 uA it is
* near 0.35 us, for about 4 nV/rtHz more at 1 MHz.
XRA1 vreg gt  vss sky130_fd_pr__res_high_po w=0.35 l=59.3
XRA2 vreg gt  vss sky130_fd_pr__res_high_po w=0.35 l=59.3
XRA3 vreg gt  vss sky130_fd_pr__res_high_po w=0.35 l=59.3
XRB1 gt   fb  vss sky130_fd_pr__res_high_po w=0.35 l=3.3
XRB2 gt   fb  vss sky130_fd_pr__res_high_po w=0.35 l=3.3
XRB3 gt   fb  vss sky130_fd_pr__res_high_po w=0.35 l=3.3
XRC1 fb   vss vss sky130_fd_pr__res_high_po w=0.35 l=74
XRC2 fb   vss vss sky130_fd_pr__res_high_po w=0.35 l=74
XRC3 fb   vss vss sky130_fd_pr__res_high_po w=0.35 l=74

* XCFB, 16 pF, takes fb to vreg above about 450 kHz, so the pair's noise
* reaches vreg at 4 MHz with a gain near 1 rather than 1.85, and shunts
* the divider's own noise.
* Alone it leaves a pole near 450 kHz in the path from ss to vreg, and
* the soft start left vreg 2 to 5 mV short at good, settling over several
* microseconds. Until good XCB therefore completes a capacitive divider
* with the same ratio as the resistors, so fb follows vreg at every
* frequency and XCFB charges with the ramp. XMBS is closed until good and
* opens at good, when XCB keeps fb's voltage and no charge moves. XCB is
* sized on the start-up runs at tt, ss and ff, with the pair's gate in its
* share, and a 2% error in its area leaves about 0.4 mV at good. The
* half-size XMBX, closed as XMBS opens, takes back XMBS's channel charge on fb.
XCFB vreg fb sky130_fd_pr__cap_mim_m3_1 w=90 l=90
XMBS fb  start cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBX fb  startb fb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB  cb  vss sky130_fd_pr__cap_mim_m3_1 w=82.9 l=82.9
* keeps cb at fb's voltage after good, for the operating point
XRCB cb  fb  vss sky130_fd_pr__res_xhigh_po w=0.35 l=272

* ---------------------------------------------------------------- decoupling
* MOS capacitance, about 350 pF, with 20 pF MIM above it for the 4 GHz ripple.
* XCFB, XCB, XCZ and XCF also sit above the MOS capacitance.
XCMOS vss vreg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 m=560 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCMIM vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---------------------------------------------------------------- good comparator
XMT3 tail2 vbn  tsw   vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMC1 mc    gt   tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMC2 cmp   vref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMC3 mc    mc   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMC4 cmp   mc   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMCD cmp   enb  vss   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* gr = cmp and en
XMI1 cmpb cmp  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI2 cmpb cmp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG1 gn   cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMG2 gr   enb  gn  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMG3 gr   cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG4 gr   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 grb  gr   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMR2 grb  gr   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- good delay
* good follows gr by 0.7 to 1.4 us (ff to ss), so ss, vref and the charge
* on XCFB have settled when the switches above open, and falls with gr at
* once. XRD, 3.5 Mohm, into XCD; XMDD empties XCD when gr falls.
XRD  gr   dl   vss sky130_fd_pr__res_xhigh_po w=0.35 l=480
XCD  dl   vss  sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XMDD dl   grb  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
* long devices, so the slow edge on dl draws little current
XMB1 dlb  dl   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 dlb  dl   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* good = gr and dl
XMH1 hn   dlb  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMH2 good grb  hn  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMH3 good dlb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4 good grb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- start-up latch
* start is high from en until good first rises, and holds the switches
* that open at good closed. Only en falling raises it again, so a later
* fall of good leaves ss filtered. With the switches on good, ss fell on
* its 8 Mohm under gmin stepping, vreg and good fell with it, XMSF closed
* and ss came back, so the operating point fell back from dynamic gmin
* stepping at 20 to 25 of 30 corner, supply and load points, and at ss,
* -40 C and 1.71 V to ngspice's transient operating point, which stopped
* with ss 1.7 mV above vref. Latched, all 30 converge on the first method.
* start = not (good or startb), startb = not (enb or start)
XML1 ln1    good   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XML2 start  startb ln1 vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XML3 start  good   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML4 start  startb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML5 ln2    enb    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XML6 startb start  ln2 vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XML7 startb enb    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML8 startb start  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ldo
