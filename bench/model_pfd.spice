* model pfd: detector reset pulse, window delay and net charge against feedback delay
.include header.spice
.include cells.spice

.param offset=0
.param period=8n
.param edge=30p

* ---------------------------------------------------------------- clocks
* Each clock comes through a kit inverter, so both have real edges and the
* same source impedance.
Vdd    vdd   0  {vdd}
Vrefs  refs  0  pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfbs   fbs   0  pulse({vdd} 0 {1n+offset} {edge} {edge} {period/2-edge} {period})
Xrefd  refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xfbd   fbs  0 0 vdd vdd fb  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- detector, pump and filter
Xbias  vdd iref_cp iref_vco vref vcm vdd 0 bias
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Vc4    c4   0  0
Vc3    c3   0  {vdd}
Vc2    c2   0  0
Vc1    c1   0  {vdd}
Vc0    c0   0  {vdd}
Xpfd   ref fb vdd up upb dn dnb win vdd 0 pfd
Xcp    up upb dn dnb c4 c3 c2 c1 c0 iref_cp out vdd 0 cp
Vq     out  vctrl 0
Xlpf   vctrl 0 lpf
.ic v(vctrl)=0.9 v(xlpf.mid)=0.9 v(out)=0.9 v(xcp.dummy)=0.9

* ---------------------------------------------------------------- measures
* Cycles 3 to 5 after the pump has settled; the widths are of the last pulse.
.options method=trap
.tran 5p {1n+5*period}
.meas tran charge  integ i(vq) from={1n+2*period} to={1n+5*period}
.meas tran uprise  when v(up)={vdd/2} rise=last
.meas tran upfall  when v(up)={vdd/2} fall=last
.meas tran dnrise  when v(dn)={vdd/2} rise=last
.meas tran dnfall  when v(dn)={vdd/2} fall=last
.meas tran winmax  max v(win) from={1n+2*period} to={1n+5*period}
.end
