detector, pump and filter with fb offset from ref
* ============================================================================
* pfdcp_loop.spice        detector, pump and filter at a set fb offset
* ============================================================================
.include header.spice
.include cells.spice

.param iref=25u
.param code=29
.param vstart=0.9
.param offset=0
.param fb_stop=1
.param period=8n
.param edge=30p
.param tstop=41n
.param window_start=17n
.param last_start=17n
.param tmax=10p
.param chgtol=1e-14

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place + 1))}

* ---------------------------------------------------------------- supply, reference current and code

VDD    vdd  0  {vdd}
VEN    en   0  {vdd}
IREF   vdd  iref  {iref}

VC5    c5   0  {vdd*bit(code, 5)}
VC4    c4   0  {vdd*bit(code, 4)}
VC3    c3   0  {vdd*bit(code, 3)}
VC2    c2   0  {vdd*bit(code, 2)}
VC1    c1   0  {vdd*bit(code, 1)}
VC0    c0   0  {vdd*bit(code, 0)}

* ---------------------------------------------------------------- clocks
* Pulses with real edges through kit NAND gates. fb's gate closes at
* fb_stop, after which fb stays high and sends no more edges.

VREFS  refs  0  pulse({vdd} 0 1n {edge} {edge} {period/2 - edge} {period})
VFBS   fbs   0  pulse({vdd} 0 {1n + offset} {edge} {edge} {period/2 - edge} {period})
VFBEN  fben  0  pwl(0 {vdd} {fb_stop} {vdd} {fb_stop + edge} 0)
Xrefg  refs vdd 0 0 vdd vdd ref  sky130_fd_sc_hd__nand2_1
Xfbg   fbs  fben 0 0 vdd vdd fb  sky130_fd_sc_hd__nand2_1

* ---------------------------------------------------------------- detector, pump and filter

Xpfd   ref fb en up upb dn dnb win vdd 0  pfd
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref out vdd 0  cp
VQ     out vctrl 0
Xlpf   vctrl 0  lpf

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart} v(out)={vstart} v(xcp.dummy)={vstart}

* ---------------------------------------------------------------- measures
* The offset runs keep a 10 ps step and the default chgtol. A 50 ps step
* with chgtol at 1e-16 moved the lock offset by -0.9 ps at tt and +1.4 ps
* at ss, and a 5 ps step by -0.5 ps at both. The stopped-feedback run only
* reads win's level, so it takes that 50 ps step, with chgtol low enough
* that the step control still follows the logic edges.

.options klu chgtol={chgtol}
.save v(up) v(dn) v(win) i(VQ) i(VDD)
.tran 10p {tstop} 0 {tmax}
.meas tran charge  integ i(VQ) from={window_start} to={tstop}
.meas tran supply  avg i(VDD) from={window_start} to={tstop}
.meas tran winmax  max v(win) from={window_start} to={tstop}
.meas tran winmin  min v(win) from={last_start} to={tstop}
.meas tran uprise  when v(up)={vdd/2} rise=last
.meas tran dnrise  when v(dn)={vdd/2} rise=last
.meas tran upfall  when v(up)={vdd/2} fall=last
.meas tran dnfall  when v(dn)={vdd/2} fall=last

.end
