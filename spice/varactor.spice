* ============================================================================
* varactor.spice        split-bias accumulation varactor
* ============================================================================
* pfet_01v8 fingers are used as MOS capacitors on the n-well, which is ctrl.
* The gates reach the tank through MIM capacitors, so their bias can sit
* above the tank common mode and the capacitance falls as ctrl rises. Source
* and drain sit at or near vss so that no finger can invert, which keeps the
* C-V curve monotonic up to 1.45 V. The three sections have their C-V steps
* 0.3 to 0.5 V apart to hold the tuning gain within 51 to 208 MHz/V over the
* control range and the corners.

.subckt varactor p n ctrl vreg vss

* ---------------------------------------------------------------- gate bias
* 280 kohm divider, 5 uA from vreg
XRD1  vreg  vhigh vss sky130_fd_pr__res_high_po w=0.35 l=64.6
XRD2  vhigh vlow  vss sky130_fd_pr__res_high_po w=0.35 l=107.7
XRD3  vlow  vsd   vss sky130_fd_pr__res_high_po w=0.35 l=75.4
XRD4  vsd   vss   vss sky130_fd_pr__res_high_po w=0.35 l=53.8
XCSD  vsd   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- parasitic estimates
* RG and RW are the gate and channel resistance of each section. A finger
* is a poly gate fed from one end (48.2 ohm/sq, W/3L) over accumulated
* n-well tapped at both ends (1700 ohm/sq, W/12L). CW is the n-well to
* substrate capacitance at 0.6 fF a finger, because the kit has no n-well
* diode model. With these, fingers of w 0.5 l 0.5 give Q 51 at 4 GHz and
* Cmax/Cmin 4.4 in the varactor map. The gate bias settles in about 20 ns
* through the 14 kohm bias resistors.

* ---------------------------------------------------------------- section A, gate at 1.40 V
* Source and drain at vsd, 0.25 V, because the gates swing to 2.08 V at ff,
* -40 C (band 0, ctrl 1.45 V). vsd stays below the 0.35 V low end of ctrl, so
* the diffusions stay reverse biased to the well.
XCAP  p     gap   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCAN  n     gan   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XRAP  gap   vreg  vss sky130_fd_pr__res_high_po w=0.35 l=15
XRAN  gan   vreg  vss sky130_fd_pr__res_high_po w=0.35 l=15
RGAP  gap   iap   0.122
RGAN  gan   ian   0.122
RWAP  wap   ctrl  1.07
RWAN  wan   ctrl  1.07
CWAP  wap   vss   79.2f
CWAN  wan   vss   79.2f
* 132 fingers
XVAP  vsd   iap   vsd wap sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=132 ad=9.57 as=9.715 pd=104.28 ps=105.86
XVAN  vsd   ian   vsd wan sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=132 ad=9.57 as=9.715 pd=104.28 ps=105.86

* ---------------------------------------------------------------- section B, gate at 1.10 V
XCBP  p     gbp   sky130_fd_pr__cap_mim_m3_1 w=20 l=22.5
XCBN  n     gbn   sky130_fd_pr__cap_mim_m3_1 w=20 l=22.5
XRBP  gbp   vhigh vss sky130_fd_pr__res_high_po w=0.35 l=15
XRBN  gbn   vhigh vss sky130_fd_pr__res_high_po w=0.35 l=15
RGBP  gbp   ibp   0.365
RGBN  gbn   ibn   0.365
RWBP  wbp   ctrl  3.22
RWBN  wbn   ctrl  3.22
CWBP  wbp   vss   26.4f
CWBN  wbn   vss   26.4f
* 44 fingers
XVBP  vss   ibp   vss wbp sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=44 ad=3.19 as=3.335 pd=34.76 ps=36.34
XVBN  vss   ibn   vss wbn sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=44 ad=3.19 as=3.335 pd=34.76 ps=36.34

* ---------------------------------------------------------------- section C, gate at 0.60 V
XCCP  p     gcp   sky130_fd_pr__cap_mim_m3_1 w=18 l=20
XCCN  n     gcn   sky130_fd_pr__cap_mim_m3_1 w=18 l=20
XRCP  gcp   vlow  vss sky130_fd_pr__res_high_po w=0.35 l=15
XRCN  gcn   vlow  vss sky130_fd_pr__res_high_po w=0.35 l=15
RGCP  gcp   icp   0.574
RGCN  gcn   icn   0.574
RWCP  wcp   ctrl  5.06
RWCN  wcn   ctrl  5.06
CWCP  wcp   vss   16.8f
CWCN  wcn   vss   16.8f
* 28 fingers
XVCP  vss   icp   vss wcp sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=28 ad=2.03 as=2.175 pd=22.12 ps=23.7
XVCN  vss   icn   vss wcn sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=28 ad=2.03 as=2.175 pd=22.12 ps=23.7

.ends varactor
