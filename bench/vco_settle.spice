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
.param step_after=0.9
.param stop=3.5u

* ---------------------------------------------------------------- enables
* Kit buffers drive en of the bias block at 10 ns and of the regulator
* 512 ns later, as pll_ctrl raises them. At ss and -40 C the bias block
* comes up only after the regulator's enable.
vdd    vdd   0  {vdd}
vbias  bias_in 0 pwl(0 0 10n 0 10.1n {vdd})
vldo   ldo_in  0 pwl(0 0 522n 0 522.1n {vdd})
Xbufb  bias_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbufl  ldo_in  vss vss vdd vdd ldo_en  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias and regulator
Xbias  bias_en iref_cp iref vref vbn vcm vdd vss  bias
Xldo   vref vbn ldo_en vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank and loads
Xcoil  outp outn ct vss                 coil
Xvco   outp outn iref good vreg vss          vco
Xvar   outp outn ctrl vreg vss          varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss    capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0

* ---------------------------------------------------------------- kick
ikick  outp outn pulse(0 8u 5n 10p 10p 80p 50n)

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}

* ---------------------------------------------------------------- time since good
* since rises at 1 V/us from good, so the ctrl step keeps its distance
* from good at every corner. The step comes 0.9 us after good, because at ff
* the tail reference creeps for about 0.6 us after good as vref recovers.
* The run stops at a fixed time, because a stop on since ended the run with
* a non-convergence message. Where good rises too late for that time, the
* script runs the deck again with a later stop.
Bsince 0 since I = 1u * (1 + tanh((v(good) - {vdd/2}) / 0.05)) / 2
Csince since 0 1p
Rsince since 0 1e12

* ---------------------------------------------------------------- control
Bctrl  vctrl 0 V = {lock_v} + {step_v} * (1 + tanh((v(since) - {step_after}) / 0.5m)) / 2
rctrl  vctrl ctrl 100

* ---------------------------------------------------------------- transient
* The step is held at 5 ps, 50 steps a cycle, because the truncation-error
* control moved it around 14 ps by about 20 % and the trapezoidal rule's
* dispersion with it, which moved the frequency in 5 ns windows by up to
* 3.6 MHz.
.options method=trap
.tran 5p {stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(good) v(vctrl)
run
wrdata settle.txt v(outp) v(outn) v(good) v(vctrl)
.endc
.end
