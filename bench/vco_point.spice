vco operating point and control capacitance
* ============================================================================
* vco_point.spice         plateau at the lock voltage, then a ramp
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.69
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0

* ---------------------------------------------------------------- bias and regulator
* Both blocks enabled. The pump's input diode is stood in for by an NMOS
* diode on iref_cp, and vprobe measures the vreg current.
vdd    vdd   0  {vdd}
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg0 good vdd vss         ldo
vprobe vreg0 vreg 0
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank and loads
* Cloadp and Cloadn stand in for the input networks of the first div2_cml
* (33 fF a side) and the outbuf (26 fF differential).
Xcoil  outp outn ct vss                 coil
Xvco   outp outn iref good vreg vss          vco
Xvar   outp outn ctrl vreg vss          varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss    capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0
rctrl  vctrl ctrl 100
ikick  outp outn pulse(0 2m 20p 10p 10p 100p 1)

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}

* ---------------------------------------------------------------- control
* Plateau at the lock voltage to 12 ns, then 0.2 V, then a ramp of
* 0.05 V/ns to 1.6 V from 15 ns, whose current gives the capacitance.
vctrl  vctrl 0  pwl(0 {lock_v} 12n {lock_v} 12.1n 0.2 15n 0.2 43n 1.6)

* ---------------------------------------------------------------- transient
.options method=trap
.tran 5p 43n 0 5p
.control
run
wrdata point.txt v(outp) v(outn) i(vprobe) i(vctrl) v(vreg)
.endc
.end
