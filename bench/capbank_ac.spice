switched bank admittance at 4 GHz
* ============================================================================
* capbank_ac.spice        bank admittance at one band code
* ============================================================================
.include header.spice
.include cells.spice

.param vreg_v=1.4
.param cm_v=0.7
.param bit0=0

* ---------------------------------------------------------------- bank
vdd    vdd   0  {vdd}
vreg   vreg  0  {vreg_v}
vss    vss   0  0
vp     p     0  dc {cm_v} ac 0.5
vn     n     0  dc {cm_v} ac 0.5 180
vb0    b0    0  {vdd*bit0}
vb1    b1    0  0
vb2    b2    0  0
vb3    b3    0  0
Xbank  p n b0 b1 b2 b3 vreg vdd vss   capbank

* ---------------------------------------------------------------- 4 GHz
.control
ac lin 1 4e9 4e9
let re = -real(i(vp))
let im = -imag(i(vp))
echo real = $&re
echo imag = $&im
.endc
.end
