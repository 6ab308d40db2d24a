vco start-up from the enables
* ============================================================================
* vco_enable.spice        oscillator start-up from bias and regulator enable
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.69
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0
.param kick_a=8u

* ---------------------------------------------------------------- enables
* Kit buffers drive en of the bias block at 10 ns and of the regulator
* 512 ns later, 32 clk cycles, as pll_ctrl raises them.
vdd    vdd   0  {vdd}
vbias  bias_in 0 pwl(0 0 10n 0 10.1n {vdd})
vldo   ldo_in  0 pwl(0 0 522n 0 522.1n {vdd})
Xbufb  bias_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbufl  ldo_in  vss vss vdd vdd ldo_en  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias and regulator
Xbias  bias_en iref_cp iref vref vbn vcm vdd vss  bias
Xldo   vref vbn ldo_en vreg0 good vdd vss         ldo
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
vctrl  vctrl 0  {lock_v}

* ---------------------------------------------------------------- kick
* A symmetric tank never leaves its balance point in simulation. Charge
* kicks of below 1 mV differential every 50 ns stand in for device noise,
* the first at 5 ns while everything is still off, so that its size can be
* read from the quiet tank.
ikick  outp outn pulse(0 {kick_a} 5n 10p 10p 80p 50n)

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}

* ---------------------------------------------------------------- transient
* The tank's own truncation error holds the step near 14 ps once it runs, so
* tmax only paces the quiet tank, which lasts until vreg rises.
* Against 20 ps, 100 ps moved startup_ns by at most 4.2 ns and startup_swing_v
* by at most 0.17 % over tt, ss and ff.
.options method=trap
.tran 20p 3.5u 0 100p
.control
save v(outp) v(outn) v(bias_en) v(vreg)
run
wrdata enable.txt v(outp) v(outn) v(bias_en) v(vreg)
.endc
.end
