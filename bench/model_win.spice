* model win: delay from up rising to win rising with the feedback far behind
.include header.spice
.include cells.spice

.param offset=1.5n
.param period=8n
.param edge=30p

* ---------------------------------------------------------------- clocks
Vdd    vdd   0  {vdd}
Vrefs  refs  0  pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfbs   fbs   0  pulse({vdd} 0 {1n+offset} {edge} {edge} {period/2-edge} {period})
Xrefd  refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xfbd   fbs  0 0 vdd vdd fb  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- detector and pump drive load
Xbias  vdd iref_cp iref_vco vref vcm vdd 0 bias
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Vc4    c4   0  0
Vc3    c3   0  {vdd}
Vc2    c2   0  0
Vc1    c1   0  {vdd}
Vc0    c0   0  {vdd}
Xpfd   ref fb vdd up upb dn dnb win vdd 0 pfd
Xcp    up upb dn dnb c4 c3 c2 c1 c0 iref_cp vctrl vdd 0 cp
Xlpf   vctrl 0 lpf
* kit flip-flop standing in for the logic's window synchroniser
Xsync  clk win 0 0 vdd vdd wins sky130_fd_sc_hd__dfxtp_1
Vclk   clk  0  0
.ic v(vctrl)=0.9 v(xlpf.mid)=0.9 v(xcp.dummy)=0.9

.options method=trap
.tran 5p {1n+3*period}
.meas tran uprise  when v(up)={vdd/2} rise=2
.meas tran winrise when v(win)={vdd/2} rise=2
.meas tran winfall when v(win)={vdd/2} fall=2
.meas tran upfall  when v(up)={vdd/2} fall=2
.end
