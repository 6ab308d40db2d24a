vco device stress
* ============================================================================
* vco_stress.spice        tank and its loads at full swing
* ============================================================================
.include header.spice
.include cells.spice

.param vctrl_v=0.35
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=0
.param start_ns=60
.param stop_ns=64

* ---------------------------------------------------------------- bias and regulator
* Both blocks enabled. The pump's input diode is stood in for by an NMOS
* diode on iref_cp.
vdd    vdd   0  {vdd}
vss    vss   0  0
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- tank
Xcoil  outp outn ct vss                          coil
Xvco   outp outn iref good vreg vss                   vco
Xvar   outp outn ctrl vreg vss                   varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss        capbank

* ---------------------------------------------------------------- tank loads
* The first two divider stages and the output buffer as in the top level,
* with their wire estimates, so that the input devices see their own swing.
Xcml1  outp outn vcm d2i d2ib d2q d2qb vdd vss   div2_cml
Xcml2  d2i d2ib vcm d4i d4ib d4q d4qb vdd vss    div2_cml
Xout   outp outn vcm clk_p clk_n vdd vss         outbuf
Cw_d2i  d2i   vss 3f
Cw_d2ib d2ib  vss 3f
Cw_d4i  d4i   vss 3f
Cw_d4ib d4ib  vss 3f
Cw_vcm  vcm   vss 10f
Cl_clkp clk_p vss 200f
Cl_clkn clk_n vss 200f

* ---------------------------------------------------------------- band and control
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
vctrl  vctrl 0  {vctrl_v}
rctrl  vctrl ctrl 100
ikick  outp outn pulse(0 2m 20p 10p 10p 100p 1)

* ---------------------------------------------------------------- transient
* Every node is kept from start_ns, after the gate and plate biases behind
* their coupling capacitors have settled, for the device voltages.
.options method=trap
.tran 5p {stop_ns*1e-9} {start_ns*1e-9} 5p
.control
set filetype=ascii
run
write stress.raw
.endc
.end
