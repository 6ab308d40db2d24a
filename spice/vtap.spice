* ============================================================================
* vtap.spice        calibration tap string and vctrl force switch
* ============================================================================

.subckt vtap vreg tap2 tap1 tap0 force vctrl vss

* ---------------------------------------------------------------- string
* 7 kOhm total, 200 uA from vreg. Segments are w=5.73 l=11.2 (0.71 kOhm,
* 1/7 V), the foot is l=33.5 (2.0 kOhm, 0.40 V), heads included. vctrl
* reaches a tap through the filter's 19.5 kOhm and 36 pF, and the error
* left after a step is the share of the string and switches in that
* divider, so both are kept low.

XRs6    vreg t6   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs5    t6   t5   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs4    t5   t4   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs3    t4   t3   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs2    t3   t2   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs1    t2   t1   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRs0    t1   t0   vss sky130_fd_pr__res_high_po w=5.73 l=11.2
XRfoot  t0   vss  vss sky130_fd_pr__res_high_po w=5.73 l=33.5

* ---------------------------------------------------------------- decoder
* Runs from vreg. The 1.8 V code inputs only drive gates, so no path opens
* into the regulator.

Xinv2   tap2 vss vss vreg vreg tap2b sky130_fd_sc_hd__inv_1
Xinv1   tap1 vss vss vreg vreg tap1b sky130_fd_sc_hd__inv_1
Xinv0   tap0 vss vss vreg vreg tap0b sky130_fd_sc_hd__inv_1

Xdec0   tap2b tap1b tap0b vss vss vreg vreg selb0 sky130_fd_sc_hd__nand3_1
Xdec1   tap2b tap1b tap0  vss vss vreg vreg selb1 sky130_fd_sc_hd__nand3_1
Xdec2   tap2b tap1  tap0b vss vss vreg vreg selb2 sky130_fd_sc_hd__nand3_1
Xdec3   tap2b tap1  tap0  vss vss vreg vreg selb3 sky130_fd_sc_hd__nand3_1
Xdec4   tap2  tap1b tap0b vss vss vreg vreg selb4 sky130_fd_sc_hd__nand3_1
Xdec5   tap2  tap1b tap0  vss vss vreg vreg selb5 sky130_fd_sc_hd__nand3_1
Xdec6   tap2  tap1  tap0b vss vss vreg vreg selb6 sky130_fd_sc_hd__nand3_1
Xdec7   tap2  tap1  tap0  vss vss vreg vreg selb7 sky130_fd_sc_hd__nand3_1

Xsel0   selb0 vss vss vreg vreg sel0 sky130_fd_sc_hd__inv_1
Xsel1   selb1 vss vss vreg vreg sel1 sky130_fd_sc_hd__inv_1
Xsel2   selb2 vss vss vreg vreg sel2 sky130_fd_sc_hd__inv_1
Xsel3   selb3 vss vss vreg vreg sel3 sky130_fd_sc_hd__inv_1
Xsel4   selb4 vss vss vreg vreg sel4 sky130_fd_sc_hd__inv_1
Xsel5   selb5 vss vss vreg vreg sel5 sky130_fd_sc_hd__inv_1
Xsel6   selb6 vss vss vreg vreg sel6 sky130_fd_sc_hd__inv_1
Xsel7   selb7 vss vss vreg vreg sel7 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- tap select
* LVT on both sides because the gates only swing to vreg; regular devices
* would leave the 0.8 to 1.1 V taps barely connected.

XMn0    t0   sel0  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp0    t0   selb0 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn1    t1   sel1  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1    t1   selb1 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn2    t2   sel2  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2    t2   selb2 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn3    t3   sel3  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp3    t3   selb3 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn4    t4   sel4  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp4    t4   selb4 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn5    t5   sel5  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp5    t5   selb5 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn6    t6   sel6  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp6    t6   selb6 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn7    vreg sel7  pick vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp7    vreg selb7 pick vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- force switch
* The NMOS gate takes force at 1.8 V directly for a low on-resistance near
* 0.9 V. Only this pair loads vctrl when force is low.

Xforceb force vss vss vreg vreg forceb sky130_fd_sc_hd__inv_1
XMfn    pick force  vctrl vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfp    pick forceb vctrl vreg sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends vtap
