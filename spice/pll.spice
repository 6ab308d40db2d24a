* ============================================================================
* pll.spice        top level of the 4 GHz LC clock PLL
* ============================================================================
* Wiring only; pll_ctrl runs beside it in the bench through d_cosim. The kit
* inverter on ref feeds the clk divider, so clk falls 2 ns from every fbq edge.

.subckt pll ref clk_p clk_n vctrl clk fb fbq win good
+ band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force
+ pfd_en ldo_en bias_en vdd vss

* ---------------------------------------------------------------- bias and regulator
Xbias  bias_en iref_cp iref_vco vref vbn vcm vdd vss                 bias
Xldo   vref vbn ldo_en vreg good vdd vss                             ldo

* ---------------------------------------------------------------- detector, pump, filter
Xpfd   ref fb pfd_en up upb dn dnb win vdd vss                   pfd
Xcp    up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 iref_cp vctrl vdd vss cp
Xlpf   vctrl vss                                                 lpf
Xtap   vreg tap2 tap1 tap0 force vctrl vss                       vtap

* ---------------------------------------------------------------- oscillator and tank
Xvco   outp outn iref_vco good vreg vss                               vco
Xvar   outp outn vctrl vreg vss                                  varactor_rc
Xbank  outp outn band0 band1 band2 band3 vreg vdd vss           capbank
Xcoil  outp outn coil_ct vss                                     coil

* ---------------------------------------------------------------- feedback divider
Xcml1  outp outn vcm d2i d2ib d2q d2qb vdd vss                   div2_cml
Xcml2  d2i d2ib vcm d4i d4ib d4q d4qb vdd vss                    div2_cml
Xconv  d4i d4ib c1g vdd vss                                      cml2cmos
Xtspc1 c1g c500 c500b vdd vss                                    div2_tspc
Xtspc2 c500 c250 c250b vdd vss                                   div2_tspc
Xms    c250 fb fbq vdd vss                                       div2_ms

* ---------------------------------------------------------------- logic clock
Xrefb  ref vss vss vdd vdd refb                                  sky130_fd_sc_hd__clkinv_2
Xtspc3 refb clk clkb vdd vss                                     div2_tspc

* ---------------------------------------------------------------- output buffer
Xout   outp outn vcm clk_p clk_n vdd vss                         outbuf

* ---------------------------------------------------------------- estimated wire loads
* Estimates at about 0.2 fF/um of metal over the expected route lengths,
* until the top level is drawn.
Cw_ref   ref   vss 4f
Cw_refb  refb  vss 2f
Cw_up    up    vss 3f
Cw_upb   upb   vss 3f
Cw_dn    dn    vss 3f
Cw_dnb   dnb   vss 3f
Cw_win   win   vss 4f
Cw_vctrl vctrl vss 6f
Cw_d2i   d2i   vss 3f
Cw_d2ib  d2ib  vss 3f
Cw_d4i   d4i   vss 3f
Cw_d4ib  d4ib  vss 3f
Cw_c1g   c1g   vss 3f
Cw_c500  c500  vss 2f
Cw_c250  c250  vss 2f
Cw_fb    fb    vss 6f
Cw_fbq   fbq   vss 6f
Cw_clk   clk   vss 6f
Cw_vcm   vcm   vss 10f
Cw_vref  vref  vss 4f
Cw_vbn   vbn   vss 4f
Cw_icp   iref_cp  vss 4f
Cw_ivco  iref_vco vss 6f
Cw_good  good  vss 4f
Cw_clkp  clk_p vss 10f
Cw_clkn  clk_n vss 10f

.ends pll
