* ============================================================================
* bias.spice        constant-gm bias, bandgap reference and common mode
* ============================================================================

.subckt bias en iref_cp iref_vco vref vbn vcm vdd vss

* ---------------------------------------------------------------- enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- beta multiplier
* 10 uA a side, M2 four times M1. The current goes roughly as 1/R^2, so it
* follows the resistor corner, and so does the Vgs of M1.
XM1  nb  nb vss vss sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2  x2  nb rs  vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRS  rs  vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5

* LVT mirrors, the standard PMOS needs about 1.1 V Vsg at 10 uA
XM3  a3  pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XM4  a4  pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16

* cascodes
* Without them the drains of M2 and M3 followed vdd, and the current rose
* 0.76 % for a 50 mV supply step. The PMOS side is a wide-swing cascode,
* because pb sits at only 0.76 V at ss, -40 C and 1.71 V.
XMC2 pb  nc x2  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=1 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMC3 nb  pc a3  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMC4 pb  pc a4  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

* cascode bias, 10 uA each
XMPC pc  pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMNP pc  nb vss vss sky130_fd_pr__nfet_01v8     w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMPN nc  pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMNC nc  nc vss vss sky130_fd_pr__nfet_01v8     w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------- start-up and shutdown
* The weak pull-up holds kick high until the core conducts, then XMSN
* pulls it low, so the start-up draws well under 1 uA once running.
* Two l 8 devices in series, because the single l 20 device falls in a
* model bin whose Pclm is negative at ss.
XMSP1 kick1 enb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 kick  enb kick1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN kick nb   vss vss sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMSK pb   kick nb  vss sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMSD kick enb  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XMOP pb   en   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMON nb   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ---------------------------------------------------------------- tail bias
* vbn is the gate line of a copy of M1 at 10 uA. The regulator's tail
* sinks sit on it with their own w 4, l 2 devices.
XM5  a5  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMC5 vbn pc  a5  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMR  vbn vbn vss vss sky130_fd_pr__nfet_01v8     w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCR  vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- bandgap
* Current mode, because a 1.2 V output leaves no headroom at 1.71 V. Each
* core branch carries VBE/R1 plus dVBE/R0 and the output branch six times
* that into R2. Every resistor is res_high_po, so only ratios set vref.

* 1 to 8, W 0.68 for the higher VBE (0.65 V at 105 C), which the NMOS
* input pair of the amplifier needs for its tail
XQ1  vss vss ga  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h vss vss qb  sky130_fd_pr__pnp_05v5_W0p68L0p68

* R0 is about 6 % above the flat-vref value, which gives vref a slope of
* about -11 mV over -40 to 105 C. The oscillator's drift needs that slope
* together with the shaping of iref_vco below.
XR0  gb  qb  vss sky130_fd_pr__res_high_po w=0.35 l=23.3
* 150 kohm a side, about 5 uA of VBE current
XR1a ga  r1a vss sky130_fd_pr__res_high_po w=0.35 l=80.8
XR1b r1a vss vss sky130_fd_pr__res_high_po w=0.35 l=80.8
XR1c gb  r1c vss sky130_fd_pr__res_high_po w=0.35 l=80.8
XR1d r1c vss vss sky130_fd_pr__res_high_po w=0.35 l=80.8
* vref 0.757 V at 27 C, so the regulator's divider keeps its ratio. R2,
* about 19 kohm, is vref's source resistance, so the regulator's soft-start
* capacitor is kept small.
XR2  vref vss vss sky130_fd_pr__res_high_po w=0.35 l=16.83
XCV  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sources, cascoded from pc as the beta multiplier's mirrors
XMB1 b1  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMB2 b2  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMB3 b3  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* Narrow cascodes, because their gates load pc. Four times this width held
* the beta multiplier's start for about 7 us at ss and -40 C.
XMK1 ga  pc  b1  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMK2 gb  pc  b2  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMK3 vref pc b3  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* amplifier, 10 uA tail from the beta multiplier
* Wide LVT inputs at 0.25 uA/um keep the tail above 0.16 V with the inputs
* at 0.65 V (ss, 105 C).
XMGT gt   nb  vss vss sky130_fd_pr__nfet_01v8     w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMG1 og   gb  gt  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMG2 pg   ga  gt  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMG3 og   og  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5  l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMG4 pg   og  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5  l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMGD pg   en  vdd vdd sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole, and holds the sources' Vsg through a supply step
XCG  pg   vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up
* kickg stays high until vref passes a threshold and pulls pg down
* meanwhile, so the amplifier's inputs leave the off region. XMSG at l 4
* keeps every operating point of the regulator and drift decks on dynamic
* gmin stepping, where l 8 or a source on ga did not.
* XMSL limits the pull to about 5 uA from nb. Pulled straight to vss, pg
* sat at 0 V until the cascode line pc came down, and vref then overshot
* to 1.43 V at ss, 1.71 V and -40 C, after ldo_en.
XMSP3 kickg1 enb vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP4 kickg  enb kickg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 kickg vref vss    vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMSD2 kickg enb  vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSG  pg   kickg ksg    vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL  ksg  nb    vss    vss sky130_fd_pr__nfet_01v8 w=2    l=2  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------- vref over resistor
* The V/R current takes the bandgap's vref, so iref_cp, iref_vco and vcm
* follow the resistor corner alone and no longer the beta multiplier.
* amplifier, 10 uA tail, LVT inputs for tail headroom at 0.76 V
XMT  tail nb   vss  vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA1 oa   vr   tail vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA2 pd   vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA3 oa   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMA4 pd   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMAD pd   en   vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* The amplifier drives the gate of XMD directly, so XMD and its copies sit
* at nearly the same Vsd and follow vdd together. A follower into a PMOS
* diode here ran out of headroom at ss, -40 C and 1.71 V. XCA to vdd sets
* the dominant pole and holds Vsg through a supply step.
XMD  vr   pd   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10  l=2    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XRCP vr   vss  vss      sky130_fd_pr__res_high_po   w=0.35 l=29.3
XCA  pd   vdd           sky130_fd_pr__cap_mim_m3_1  w=40  l=40

* ---------------------------------------------------------------- outputs
* L 2 mirrors hold the currents within 1% over 0.5 to 0.8 V of compliance
XMCP iref_cp  pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16

* The oscillator frequency falls with its tail current (about 5 MHz/uA
* below 70 uA, 1.5 MHz/uA above), so iref_vco falls with temperature to
* cancel the tank's own drift. It is 5.0 times the V/R current less 5.0
* times the beta multiplier's current, about 85 uA at -40 C and 55 uA at
* 105 C at tt. The two ratios were fitted to drift runs with an ideal tail
* current at tt, ss, ff and the four crossings, together with vref's slope.
XMVC iref_vco pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7   pd=52.9  ps=63.48
XMVS iref_vco nb vss vss sky130_fd_pr__nfet_01v8     w=20 l=2 nf=4  ad=2.9  as=4.35  pd=21.16 ps=31.74

* common mode, 25 uA into a resistor of the same kind as XRCP
XMCM vcm pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRCM vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=37.4
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends bias
