* ============================================================================
* coil.spice        centre-tapped 1.52 nH tank coil model
* ============================================================================
* Ideal pi model with the inductance and shunt parasitics of the kit's
* sky130_fd_pr__ind_03_90. The series resistance follows the corner's
* coil_q, so the windings alone have Q equal to coil_q at 4 GHz.

.subckt coil lp ln ct vss
.param lhalf = 760.5p
.param rhalf = {2*3.14159265*4e9*lhalf/coil_q}

* ---------------------------------------------------------------- windings
L1     lp   wp   {lhalf}
R1     wp   ct   {rhalf}
L2     ct   wn   {lhalf}
R2     wn   ln   {rhalf}

* ---------------------------------------------------------------- oxide and substrate
Coxp   lp   sp   53.8f
Rsubp  sp   vss  21.56
Coxn   ln   sn   53.8f
Rsubn  sn   vss  21.56

* ---------------------------------------------------------------- interwinding
Cw     lp   cw   8.34f
Rw     cw   ln   50.1

.ends coil
