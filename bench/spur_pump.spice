* spur_pump.spice        detector, pump and filter held at a lock offset
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param offset_ps=0
.param vlock=0.9
.param icp0=1
.param icp1=0
.param icp2=1
.param icp3=1
.param icp4=1
.param icp5=0
.param tap0=0
.param tap1=0
.param tap2=1
.param c_ctrl=0.81p
.param i_ctrl=13n
.param ref_mhz=125
.param edge_ps=50
.param start_ns=2
.param cycles=1
.param tmax_ps=10

* ============================================================================
* supply, bias and regulator
* ============================================================================
Vss    vss    0      0
Vdd    vdd    0      {vdd}
Xbias  vdd iref_cp iref_vco vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss             ldo

* oscillator's tail reference diode and its core current on vreg
XMvco  iref_vco iref_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Rcore  vreg   vss    500

* ============================================================================
* reference and feedback through kit inverters
* ============================================================================
* Both clocks get the same source, resistor and driver, so that the offset
* at the detector is the source delay plus the difference of their loads.
Vrefs  refs   vss    pulse({vdd} 0 {start_ns*1e-9} {edge_ps*1e-12} {edge_ps*1e-12}
+                          {0.5e-6/ref_mhz - edge_ps*1e-12} {1e-6/ref_mhz})
Rrefs  refs   refi   100
Xrefd  refi   vss vss vdd vdd ref   sky130_fd_sc_hd__inv_2
Vfbs   fbs    vss    pulse({vdd} 0 {start_ns*1e-9 + offset_ps*1e-12} {edge_ps*1e-12} {edge_ps*1e-12}
+                          {0.5e-6/ref_mhz - edge_ps*1e-12} {1e-6/ref_mhz})
Rfbs   fbs    fbi    100
Xfbd   fbi    vss vss vdd vdd fb    sky130_fd_sc_hd__inv_2

* next stages of ref (clk divider) and fb (pll_ctrl synchroniser)
Xrefb  ref    vss vss vdd vdd refb  sky130_fd_sc_hd__clkinv_2
Xsync  clk    fb vss vss vdd vdd fbs_q sky130_fd_sc_hd__dfxtp_1
Vclk   clk    vss    0

* ============================================================================
* detector, pump, filter and tap string
* ============================================================================
Bicp0  c0     vss    V={icp0 * vdd}
Bicp1  c1     vss    V={icp1 * vdd}
Bicp2  c2     vss    V={icp2 * vdd}
Bicp3  c3     vss    V={icp3 * vdd}
Bicp4  c4     vss    V={icp4 * vdd}
Bicp5  c5     vss    V={icp5 * vdd}
Btap0  t0     vss    V={tap0 * vdd}
Btap1  t1     vss    V={tap1 * vdd}
Btap2  t2     vss    V={tap2 * vdd}
Vforce force  vss    0
Ven    en     vss    {vdd}

Xpfd   ref fb en up upb dn dnb win vdd vss                 pfd
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref_cp vctrl vdd vss  cp
Vlpf   vctrl  lpfin  0
Xlpf   lpfin  vss                                          lpf
Xtap   vreg t2 t1 t0 force vctrl vss                       vtap

* oscillator's control node: capacitance and varactor current
Cvco   vctrl  vss    {c_ctrl}
Ivco   vctrl  vss    {i_ctrl}

* estimated wire loads, as in pll.spice
Cw_ref   ref    vss  4f
Cw_refb  refb   vss  2f
Cw_fb    fb     vss  6f
Cw_up    up     vss  3f
Cw_upb   upb    vss  3f
Cw_dn    dn     vss  3f
Cw_dnb   dnb    vss  3f
Cw_win   win    vss  4f
Cw_vctrl vctrl  vss  6f
Cw_icp   iref_cp  vss 4f
Cw_ivco  iref_vco vss 6f
Cw_vref  vref   vss  4f

.ic v(vctrl)={vlock} v(lpfin)={vlock}

* ============================================================================
* analysis
* ============================================================================
* KLU gives the same charge, phase and tone as the default solver, with
* about 7 % less CPU a run.
.options method=trap klu
* The measured cycles start half a period after the first reference edge,
* so the run ends half a period and a little after the last one.
.tran {tmax_ps*1e-12} {start_ns*1e-9 + (cycles + 0.5)*1e-6/ref_mhz + 0.5e-9} 0 {tmax_ps*1e-12}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) i(Vlpf) v(vreg) v(win)
run
wrdata pump.txt v(ref) v(fb) v(vctrl) i(Vlpf) v(vreg) v(win)
.endc
