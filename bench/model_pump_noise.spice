* model pump noise: current noise into the filter, both sources switched on
.include header.spice
.include cells.spice

.param code=29
.param vctrl=0.9
.param on=1

* ---------------------------------------------------------------- bias
Vdd    vdd  0  dc {vdd} ac 1
Xbias  vdd iref_cp iref_vco vref vbn vcm vdd 0 bias
* oscillator's reference diode as the bias block's second load
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* ---------------------------------------------------------------- pump
* In lock both sources reach the filter together for the reset pulse, and
* the steering pair sends them to the dummy for the rest of the cycle.
Vup    up   0  {vdd*on}
Vupb   upb  0  {vdd*(1-on)}
Vdn    dn   0  {vdd*on}
Vdnb   dnb  0  {vdd*(1-on)}
Vc5    c5   0  {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4    c4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3    c3   0  {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2    c2   0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1    c1   0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0    c0   0  {vdd*(code - 2*floor(code/2))}
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref_cp out vdd 0 cp

* ---------------------------------------------------------------- current sense
* The filter's control node is held at vctrl, and Hsense turns the
* short-circuit noise current into the pump's output into a voltage.
Vout   out  0  {vctrl}
Hsense sense 0 Vout 1

* ---------------------------------------------------------------- noise
* Sparse solver, the default, because KLU breaks .noise.
.control
set wr_singlescale
set wr_vecnames
op
noise v(sense) vdd dec 20 10k 1g
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
.end
