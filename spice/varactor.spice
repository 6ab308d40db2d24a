* ============================================================================
* varactor.spice        split-bias accumulation varactor, as drawn
* ============================================================================
* pfet_01v8 fingers are used as MOS capacitors in n-well. The gates reach
* the tank through MIM capacitors, so their bias can sit above the tank
* common mode and the capacitance falls as the wells rise. Source and drain
* sit at or near vss so that no finger can invert, which keeps the C-V
* curve monotonic up to 1.45 V. The three sections have their C-V steps
* 0.3 to 0.5 V apart to hold the tuning gain within 51 to 208 MHz/V over
* the control range and the corners.
*
* The cell holds kit devices only. Each half-section brings out its MIM
* node (g), its finger gates (i) and its own n-well (w), and varactor_rc
* joins them to ctrl through the fingers' gate and well resistance.

.subckt varactor p n vreg vss gap gan gbp gbn gcp gcn iap ian ibp ibn icp icn
+ wap wan wbp wbn wcp wcn

* ---------------------------------------------------------------- gate bias
* 280 kohm divider, 5 uA from vreg
XRD1  vreg  vhigh vss sky130_fd_pr__res_high_po w=0.35 l=64.6
XRD2  vhigh vlow  vss sky130_fd_pr__res_high_po w=0.35 l=107.7
XRD3  vlow  vsd   vss sky130_fd_pr__res_high_po w=0.35 l=75.4
XRD4  vsd   vss   vss sky130_fd_pr__res_high_po w=0.35 l=53.8
XCSD  vsd   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- section A, gate at 1.40 V
* Source and drain at vsd, 0.25 V, because the gates swing to 2.08 V at ff,
* -40 C (band 0, ctrl 1.45 V). vsd stays below the 0.35 V low end of ctrl, so
* the diffusions stay reverse biased to the well.
XCAP  p     gap   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCAN  n     gan   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XRAP  gap   vreg  vss sky130_fd_pr__res_high_po w=0.35 l=15
XRAN  gan   vreg  vss sky130_fd_pr__res_high_po w=0.35 l=15
* 132 fingers
XVAP  vsd   iap   vsd wap sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=132 ad=9.57 as=9.715 pd=104.28 ps=105.86
XVAN  vsd   ian   vsd wan sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=132 ad=9.57 as=9.715 pd=104.28 ps=105.86

* ---------------------------------------------------------------- section B, gate at 1.10 V
XCBP  p     gbp   sky130_fd_pr__cap_mim_m3_1 w=20 l=22.5
XCBN  n     gbn   sky130_fd_pr__cap_mim_m3_1 w=20 l=22.5
XRBP  gbp   vhigh vss sky130_fd_pr__res_high_po w=0.35 l=15
XRBN  gbn   vhigh vss sky130_fd_pr__res_high_po w=0.35 l=15
* 44 fingers
XVBP  vss   ibp   vss wbp sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=44 ad=3.19 as=3.335 pd=34.76 ps=36.34
XVBN  vss   ibn   vss wbn sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=44 ad=3.19 as=3.335 pd=34.76 ps=36.34

* ---------------------------------------------------------------- section C, gate at 0.60 V
XCCP  p     gcp   sky130_fd_pr__cap_mim_m3_1 w=18 l=20
XCCN  n     gcn   sky130_fd_pr__cap_mim_m3_1 w=18 l=20
XRCP  gcp   vlow  vss sky130_fd_pr__res_high_po w=0.35 l=15
XRCN  gcn   vlow  vss sky130_fd_pr__res_high_po w=0.35 l=15
* 28 fingers
XVCP  vss   icp   vss wcp sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=28 ad=2.03 as=2.175 pd=22.12 ps=23.7
XVCN  vss   icn   vss wcn sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=28 ad=2.03 as=2.175 pd=22.12 ps=23.7

.ends varactor
