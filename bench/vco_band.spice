vco band sweep
* ============================================================================
* vco_band.spice          one band against the control voltage
* ============================================================================
.include header.spice
.include cells.spice

.param vreg_v=1.40
.param iref_a=80u
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0

* ---------------------------------------------------------------- stand-in supply
* Sources at the operating point of the bias and regulator blocks, which
* cut the CPU time of the band sweeps to a third.
vdd    vdd   0  {vdd}
vreg0  vreg0 0  {vreg_v}
vprobe vreg0 vreg 0
iref   0     iref {iref_a}
vgood  good  0  {vdd}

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
vctrl  vctrl 0  0.9

* ---------------------------------------------------------------- control sweep
* Each point starts from rest with a kick and counts 6 cycles from 3.8 ns.
.options method=trap
.control
let index = 0
foreach volts 0.35 0.40 0.60 0.70 0.80 0.90 0.971429 1.10 1.20 1.30 1.40 1.45
  alter vctrl dc = $volts
  tran 5p 6n 0 5p
  meas tran first when v(outp)=v(outn) rise=1 td=3.8n
  meas tran last when v(outp)=v(outn) rise=7 td=3.8n
  let freq = 6/(last - first)
  echo volts$&index = $volts
  echo point$&index = $&freq
  let index = index + 1
end
.endc
.end
