vco temperature drift at a fixed control voltage
* ============================================================================
* vco_drift.spice         frequency against temperature at one voltage
* ============================================================================
.include header.spice
.include cells.spice

.param vctrl_v=0.828571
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
vctrl  vctrl 0  {vctrl_v}

* ---------------------------------------------------------------- temperature sweep
* Each point starts from its own operating point and counts 8 cycles from
* 6 ns. Every device is evaluated at each temperature, so a model bin that
* is invalid anywhere in -40 to 105 C stops the run. The ninth rise comes
* by 8.6 ns down to 3.5 GHz, below the lowest band, so the run stops at 9 ns.
.options method=trap
.control
let index = 0
foreach celsius -40 -5 27 66 105
  option temp=$celsius
  tran 5p 9n 0 5p
  meas tran first when v(outp)=v(outn) rise=1 td=6n
  meas tran last when v(outp)=v(outn) rise=9 td=6n
  let freq = 8/(last - first)
  echo celsius$&index = $celsius
  echo freq$&index = $&freq
  let index = index + 1
end
.endc
.end
