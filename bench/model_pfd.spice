* model pfd: detector reset pulse, net charge against feedback delay, and window delay
.include header.spice
.include cells.spice

.param offset=0
.param period=8n
.param edge=30p

* ---------------------------------------------------------------- clocks
* Each clock comes through a kit inverter, so both have real edges and the
* same source impedance. fb has five edges and then stops, so the sixth
* reference edge leaves up high until win rises.
Vdd    vdd   0  {vdd}
Vrefs  refs  0  pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfbs   fbs   0  pwl(0 {vdd}
+ {1n+offset}            {vdd} {1n+offset+edge}            0 {1n+offset+period/2}            0 {1n+offset+period/2+edge}            {vdd}
+ {1n+offset+period}     {vdd} {1n+offset+period+edge}     0 {1n+offset+1.5*period}          0 {1n+offset+1.5*period+edge}          {vdd}
+ {1n+offset+2*period}   {vdd} {1n+offset+2*period+edge}   0 {1n+offset+2.5*period}          0 {1n+offset+2.5*period+edge}          {vdd}
+ {1n+offset+3*period}   {vdd} {1n+offset+3*period+edge}   0 {1n+offset+3.5*period}          0 {1n+offset+3.5*period+edge}          {vdd}
+ {1n+offset+4*period}   {vdd} {1n+offset+4*period+edge}   0 {1n+offset+4.5*period}          0 {1n+offset+4.5*period+edge}          {vdd})
Xrefd  refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xfbd   fbs  0 0 vdd vdd fb  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- detector, pump and filter
Xbias  vdd iref_cp iref_vco vref vbn vcm vdd 0 bias
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Vc5    c5   0  0
Vc4    c4   0  {vdd}
Vc3    c3   0  {vdd}
Vc2    c2   0  {vdd}
Vc1    c1   0  0
Vc0    c0   0  {vdd}
Xpfd   ref fb vdd up upb dn dnb win vdd 0 pfd
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref_cp out vdd 0 cp
Vq     out  vctrl 0
Xlpf   vctrl 0 lpf
* kit flip-flop standing in for the logic's window synchroniser
Xsync  clk win 0 0 vdd vdd wins sky130_fd_sc_hd__dfxtp_1
Vclk   clk  0  0
.ic v(vctrl)=0.9 v(xlpf.mid)=0.9 v(out)=0.9 v(xcp.dummy)=0.9

* ---------------------------------------------------------------- measures
* Charge over cycles 2 to 4 after the pump has settled, pulse widths of
* cycle 4, and the window from cycle 5, where fb no longer comes.
* A 20 ps largest step with chgtol at 1e-16 C moved the offset by 0.03, 0.63
* and 0.60 ps at tt, ss and ff against 5 ps steps, and the window by at most
* 1.5 ps. A 10 ps step moved the offset by 0.52 ps at tt. With the default
* chgtol the logic nodes lose their truncation control, and the window moved
* by 6 ps at tt.
.options method=trap chgtol=1e-16
.tran 5p {1n+5*period+2n} 0 20p
.meas tran charge  integ i(vq) from={1n+2*period} to={1n+5*period}
.meas tran uprise  when v(up)={vdd/2} rise=1 td={1n+3.5*period}
.meas tran upfall  when v(up)={vdd/2} fall=1 td={1n+3.5*period}
.meas tran dnrise  when v(dn)={vdd/2} rise=1 td={1n+3.5*period}
.meas tran dnfall  when v(dn)={vdd/2} fall=1 td={1n+3.5*period}
.meas tran winmax  max v(win) from={1n+2*period} to={1n+5*period}
.meas tran lateup  when v(up)={vdd/2} rise=1 td={1n+4.5*period}
.meas tran winrise when v(win)={vdd/2} rise=1 td={1n+4.5*period}
.end
