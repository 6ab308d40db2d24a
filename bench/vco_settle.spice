vco settling after good and after a ctrl step
* ============================================================================
* vco_settle.spice        oscillator settling after good and a ctrl step
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.69
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0
.param step_v=0.05
.param step_at=4.2e-6
.param stop_after=0.9e-6

* ---------------------------------------------------------------- enables
* Kit buffers drive en of the bias block at 10 ns and of the regulator
* 0.9 us later, as in the start-up deck.
vdd    vdd   0  {vdd}
vbias  bias_in 0 pwl(0 0 10n 0 10.1n {vdd})
vldo   ldo_in  0 pwl(0 0 910n 0 910.1n {vdd})
Xbufb  bias_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbufl  ldo_in  vss vss vdd vdd ldo_en  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias and regulator
Xbias  bias_en iref_cp iref vref vcm vdd vss  bias
Xldo   vref ldo_en vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank and loads
Xcoil  outp outn ct vss                 coil
Xvco   outp outn iref vreg vss          vco
Xvar   outp outn ctrl vreg vss          varactor
Xbank  outp outn b0 b1 b2 b3 vdd vss    capbank
Cloadp outp vss 93f
Cloadn outn vss 93f
vss    vss   0  0

* ---------------------------------------------------------------- kick
ikick  outp outn pulse(0 8u 5n 10p 10p 80p 50n)

* ---------------------------------------------------------------- band and control
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
rctrl  vctrl ctrl 100
vctrl  vctrl 0  pwl(0 {lock_v} {step_at} {lock_v} {step_at + 1n} {lock_v + step_v})

* ---------------------------------------------------------------- transient
* The quiet tank before vreg rises runs at the 100 ps largest step, the
* running tank near 14 ps on its own truncation error.
.options method=trap
.tran 20p {step_at + stop_after} 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(good)
run
wrdata settle.txt v(outp) v(outn) v(good)
.endc
.end
