vco start-up loop gain
* ============================================================================
* vco_gain.spice          tank admittance at the balance point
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

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
vctrl  vctrl 0  {lock_v}
iac    outn  outp dc 0 ac 1

* ---------------------------------------------------------------- small signal
* No kick. The pair conductance and the tank admittance are taken at the
* unstable balance point.
.control
op
let gmn = @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gm_n = $&gmn
echo gm_p = $&gmp
ac lin 801 3g 5g
let yr = real(1/(v(outp)-v(outn)))
let yi = imag(1/(v(outp)-v(outn)))
wrdata admittance.txt yr yi
.endc
.end
