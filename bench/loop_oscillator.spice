loop oscillator settled at the lock voltage
* ============================================================================
* loop_oscillator.spice        oscillator frequency settled after start-up
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.79
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0
.param step=10p
.param stop=1.2u

* ---------------------------------------------------------------- bias and regulator
* As in the vco bench's lock check, both started at time zero as the loop
* starts them, since their settling moves the frequency for about 1 us.
vdd    vdd   0  {vdd}
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank and loads
* input networks of the first div2_cml and the outbuf, with wire, as in the
* lock check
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
vctrl  vctrl 0  {lock_v}

* ---------------------------------------------------------------- transient
* Only frequency ratios within this run are read, so the trapezoidal rule's
* dispersion at the coarser step cancels.
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata oscillator.txt out
.endc
.end
