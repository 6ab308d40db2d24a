* model pump: up and down currents of one code against vctrl, switches held
.include header.spice
.include cells.spice

.param code=29

* ---------------------------------------------------------------- bias
Vdd    vdd  0  {vdd}
Xbias  vdd iref_cp iref_vco vref vbn vcm vdd 0 bias
* oscillator's reference diode as the bias block's second load
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* ---------------------------------------------------------------- pump
Vup    up   0  0
Vupb   upb  0  0
Vdn    dn   0  0
Vdnb   dnb  0  0
Vc5    c5   0  {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4    c4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3    c3   0  {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2    c2   0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1    c1   0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0    c0   0  {vdd*(code - 2*floor(code/2))}
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref_cp out vdd 0 cp
Vout   out  0  0.9

* ---------------------------------------------------------------- sweeps
* Every point of these sweeps falls back to gmin stepping, which sets the
* run's CPU time, so a run holds one code and the bench asks only for the
* codes that the model will use. noopiter sends each operating point
* straight to the gmin stepping where it ends anyway, which gave the same
* tables at tt with 15 to 27 % less CPU.
.options noopiter
.control
op
let level = v(vdd)
set level = "$&level"
let bits = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/v(vdd)
echo pump_bits : $&bits >> pump.txt

alter vup dc = $level
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $level
dc vout 0.35 1.45 0.1
let current = i(vout)
echo pump_up : $&current >> pump.txt

alter vup dc = 0
alter vupb dc = $level
alter vdn dc = $level
alter vdnb dc = 0
dc vout 0.35 1.45 0.1
let current = -i(vout)
echo pump_down : $&current >> pump.txt
.endc
.end
