* ============================================================================
* bias.spice        constant-gm bias, reference and common mode
* ============================================================================

.subckt bias en iref_cp iref_vco vref vcm vdd vss

* ---------------------------------------------------------------- enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- beta multiplier
* 10 uA a side, M2 four times M1. At this current the Vgs of M1 (vref)
* moves only 8 mV from -40 to 105 C at tt.
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2 pb nb rs  vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRS rs vss vss sky130_fd_pr__res_high_po w=0.35 l=7.9

* LVT mirrors, the standard PMOS needs about 1.1 V Vsg at 10 uA
XM3 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* ---------------------------------------------------------------- reference
* vref is the Vgs of a copy of M1 at 10 uA. The regulator mirrors it by
* placing its own w 4, l 2 sinks on vref.
XM5 vref pb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR vref vref vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- vref over resistor
* amplifier, 10 uA tail, LVT inputs for tail headroom at 0.76 V
XMT  tail nb   vss  vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA1 oa   vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA2 og   vr   tail vss sky130_fd_pr__nfet_01v8_lvt w=10  l=1    nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
XMA3 oa   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMA4 og   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XCA og vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMAD og   enb  vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* follower and resistor, 25 uA, LVT follower keeps og below 1.45 V
XMF pd og vr  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XRCP vr vss vss sky130_fd_pr__res_high_po w=0.35 l=29.3
XMD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2   nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16

* ---------------------------------------------------------------- outputs
* L 2 mirrors hold the currents within 1% over 0.5 to 0.8 V of compliance
XMCP iref_cp  pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16

* The oscillator frequency falls with its tail current (about 4 MHz/uA), so
* iref_vco falls with temperature to cancel the tank's own drift. It is
* 6.8 times the V/R current less 8.5 times the beta multiplier's PTAT
* current, about 99 uA at -40 C and 56 uA at 105 C at tt. The core's tail
* is in triode at the cold end, so its current falls less than iref_vco.
XMVC iref_vco pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=2 nf=16 ad=9.86 as=11.09 pd=72.64 ps=81.72
XMVS iref_vco nb vss vss sky130_fd_pr__nfet_01v8     w=34 l=2 nf=4  ad=4.93 as=7.395 pd=35.16 ps=52.74

* common mode, 25 uA into a resistor of the same kind as XRCP
XMCM vcm pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRCM vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=37.4
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends bias
