* bias_start.spice        bias start-up from enable, then a supply step
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param en_ns=100
.param ldo_gap_ns=512
.param edge_ns=1
.param step_v=0.05
.param step_ns=5000
.param stop_ns=7000
.param tmax_ps=2000

* ============================================================================
* supply and enable
* ============================================================================
Vss    vss    0      0
Vdd    vdd    0      pwl(0 {vdd} {step_ns*1e-9} {vdd} {(step_ns + edge_ns)*1e-9} {vdd + step_v})

* enable from a kit buffer, as the logic drives it
Ven    enin   vss    pwl(0 0 {en_ns*1e-9} 0 {(en_ns + edge_ns)*1e-9} {vdd})
Xbuf   enin vss vss vdd vdd en  sky130_fd_sc_hd__buf_2

* ldo_en follows bias_en by 512 ns (32 clk cycles), as pll_ctrl raises it
Vlin   lenin  vss    pwl(0 0 {(en_ns + ldo_gap_ns)*1e-9} 0 {(en_ns + ldo_gap_ns + edge_ns)*1e-9} {vdd})
Xlbuf  lenin vss vss vdd vdd len sky130_fd_sc_hd__buf_2

* ============================================================================
* bias with the regulator, the pump input and the oscillator tail as loads
* ============================================================================
Xbias  en iref_cp iref vref vbn vcm vdd vss    bias
Xldo   vref vbn len vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcoil  outp outn ct vss                    coil
Xvco   outp outn iref good vreg vss             vco
* a low resistor across the tank keeps the core from oscillating
Xdamp  outp outn vss  sky130_fd_pr__res_high_po w=1 l=0.5

* ============================================================================
* analysis
* ============================================================================
.options method=trap
.tran {tmax_ps*1e-12} {stop_ns*1e-9} 0 {tmax_ps*1e-12}
.control
run
set wr_singlescale
set wr_vecnames
wrdata start.txt v(en) v(len) v(good) v(vref) v(vcm) v(vreg) v(iref) v(iref_cp) v(xbias.pd) v(xbias.vr) v(xbias.pb) v(xbias.nb)
.endc
