* bias_supply.spice        bias outputs at two supply levels
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param step_v=0.05

* ============================================================================
* supply and enable
* ============================================================================
Vss    vss    0      0
Vdd    vdd0   0      {vdd}
Vstep  vdd    vdd0   0
Ven    en     vss    {vdd}

* the step size as a node, so that the control block can read it
Vsize  size   0      {step_v}
Rsize  size   0      1meg

* ============================================================================
* bias with the regulator, the pump input and the oscillator core as loads
* ============================================================================
Xbias  en iref_cp iref vref vbn vcm vdd vss    bias
Xldo   vref vbn en vreg good vdd vss           ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcoil  outp outn ct vss                    coil
Xvco   outp outn iref good vreg vss             vco

* ============================================================================
* operating points at vdd and vdd + step_v
* ============================================================================
.control
op
let size = v(size)
foreach step 0 1
  alter Vstep dc = $step * $&size
  op
  let iref_vco = @m.xvco.xmd.msky130_fd_pr__nfet_01v8[id]
  let i_source = abs(@m.xbias.xmvc.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_sink   = @m.xbias.xmvs.msky130_fd_pr__nfet_01v8[id]
  let i_vr     = abs(@m.xbias.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_beta   = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
  let i_cp     = @m.xmcp.msky130_fd_pr__nfet_01v8[id]
  let i_core   = @m.xvco.xmt.msky130_fd_pr__nfet_01v8[id]
  echo step $step
  print i_cp iref_vco i_source i_sink i_vr i_beta i_core v(vref) v(vcm) v(vreg) v(iref)
  print v(xbias.vr) v(xbias.pd) v(xbias.pb) v(xbias.nb) v(xbias.pc) v(xbias.nc) v(xbias.x2) v(xbias.a4) v(xbias.a3) v(xbias.rs)
end
.endc
