vco band change
* ============================================================================
* vco_band_change.spice        oscillator settling after a band change
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.9714
.param from0=0
.param from1=0
.param from2=0
.param from3=1
.param to0=0
.param to1=0
.param to2=1
.param to3=0
.param first=0.3u
.param second=0.9u
.param stop=1.5u

* ---------------------------------------------------------------- bias and regulator
* Both blocks enabled from the operating point, so good is asserted. The
* pump's input diode is stood in for by an NMOS diode on iref_cp.
vdd    vdd   0  {vdd}
vss    vss   0  0
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank and loads
Xcoil  outp outn ct vss                          coil
Xvco   outp outn iref good vreg vss              vco
Xvar   outp outn ctrl vreg vss                   varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss        capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
rctrl  vctrl ctrl 100
vctrl  vctrl 0  {lock_v}
ikick  outp outn pulse(0 2m 20p 10p 10p 100p 1)

* ---------------------------------------------------------------- band
* Kit buffers drive the bits, as the logic's own output buffers would. The
* band moves at first and back at second.
vb0    d0    0  pwl(0 {vdd*from0} {first} {vdd*from0} {first+0.1n} {vdd*to0} {second} {vdd*to0} {second+0.1n} {vdd*from0})
vb1    d1    0  pwl(0 {vdd*from1} {first} {vdd*from1} {first+0.1n} {vdd*to1} {second} {vdd*to1} {second+0.1n} {vdd*from1})
vb2    d2    0  pwl(0 {vdd*from2} {first} {vdd*from2} {first+0.1n} {vdd*to2} {second} {vdd*to2} {second+0.1n} {vdd*from2})
vb3    d3    0  pwl(0 {vdd*from3} {first} {vdd*from3} {first+0.1n} {vdd*to3} {second} {vdd*to3} {second+0.1n} {vdd*from3})
Xbuf0  d0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1  d1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2  d2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3  d3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- transient
* Every node of the bank that holds a junction is read from the first change
* to the end, for the forward bias of its devices.
.csparam first={first}
.csparam stop={stop}
.options method=trap
.tran 5p {stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(vdd) v(vss) v(xbank.vplate) v(xbank.xp0) v(xbank.xp1) v(xbank.xp2) v(xbank.xp3) v(xbank.xn0) v(xbank.xn1) v(xbank.xn2) v(xbank.xn3) v(xbank.pb0) v(xbank.pb1) v(xbank.pb2) v(xbank.pb3) v(xbank.g0) v(xbank.g1) v(xbank.g2) v(xbank.g3) v(xbank.bn0) v(xbank.bn1) v(xbank.bn2) v(xbank.bn3)
run
foreach node outp outn vdd vss
  meas tran low_$node min v($node) from=$&first to=$&stop
  meas tran high_$node max v($node) from=$&first to=$&stop
end
foreach node vplate xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 pb0 pb1 pb2 pb3 g0 g1 g2 g3 bn0 bn1 bn2 bn3
  meas tran low_$node min v(xbank.$node) from=$&first to=$&stop
  meas tran high_$node max v(xbank.$node) from=$&first to=$&stop
end
wrdata change.txt v(outp) v(outn) v(b0) v(b1) v(b2) v(b3)
.endc
.end
