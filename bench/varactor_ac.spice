varactor capacitance and Q at 4 GHz over the control range
* ============================================================================
* varactor_ac.spice        varactor capacitance and Q over ctrl
* ============================================================================
.include header.spice
.include cells.spice

.param vreg_v=1.4
.param cm_v=0.7

* ---------------------------------------------------------------- varactor
vreg   vreg  0  {vreg_v}
vss    vss   0  0
vp     p     0  dc {cm_v} ac 0.5
vn     n     0  dc {cm_v} ac 0.5 180
vctrl  ctrl  0  0.35
Xvar   p n ctrl vreg vss   varactor_rc

* ---------------------------------------------------------------- control sweep at 4 GHz
* The differential admittance is the current out of vp for 1 V between p
* and n.
.control
let index = 0
foreach volts 0.35 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.45
  alter vctrl dc = $volts
  ac lin 1 4e9 4e9
  let re = -real(i(vp))
  let im = -imag(i(vp))
  echo ctrl$&index = $volts
  echo real$&index = $&re
  echo imag$&index = $&im
  let index = index + 1
end
.endc
.end
