* model ldo: regulator start from its enable to good, bias already running
.include header.spice
.include cells.spice

.param bias_on=0.1u
.param ldo_on=0.612u
.param stop=5u
.param load=400

* ---------------------------------------------------------------- supply and enables
* ldo_en follows bias_en by 512 ns (32 clk cycles), as pll_ctrl raises it.
Vdd    vdd  0  {vdd}
Vben   ben  0  pwl(0 0 {bias_on} 0 {bias_on+10n} {vdd})
Vlen   len  0  pwl(0 0 {ldo_on} 0 {ldo_on+10n} {vdd})

* ---------------------------------------------------------------- bias and regulator
Xbias  ben iref_cp iref_vco vref vbn vcm vdd 0 bias
XMcp   iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xldo   vref vbn len vreg good vdd 0 ldo
* oscillator core as a resistor at its operating point
Rload  vreg 0 {load}
* good drives a synchroniser flip-flop in the logic
Xsync  clk good 0 0 vdd vdd goods sky130_fd_sc_hd__dfxtp_1
Vclk   clk  0  0

.options method=trap
.tran 2n {stop}
.meas tran tgood when v(good)={vdd/2} rise=1
.meas tran vreg_end find v(vreg) at={stop}
.end
