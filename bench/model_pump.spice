* model pump: up and down currents of every code against vctrl, switches held
.include header.spice
.include cells.spice

* ---------------------------------------------------------------- bias
Vdd    vdd  0  {vdd}
Xbias  vdd iref_cp iref_vco vref vcm vdd 0 bias
* oscillator's reference diode as the bias block's second load
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* ---------------------------------------------------------------- pump
Vup    up   0  0
Vupb   upb  0  0
Vdn    dn   0  0
Vdnb   dnb  0  0
Vc4    c4   0  0
Vc3    c3   0  0
Vc2    c2   0  0
Vc1    c1   0  0
Vc0    c0   0  0
Xcp    up upb dn dnb c4 c3 c2 c1 c0 iref_cp out vdd 0 cp
Vout   out  0  0.9

* ---------------------------------------------------------------- codes
.control
op
let level = v(vdd)
set level = "$&level"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = (floor($code/1) - 2*floor($code/2))*$level
  let b1 = (floor($code/2) - 2*floor($code/4))*$level
  let b2 = (floor($code/4) - 2*floor($code/8))*$level
  let b3 = (floor($code/8) - 2*floor($code/16))*$level
  let b4 = (floor($code/16) - 2*floor($code/32))*$level
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4

  alter vup dc = $level
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $level
  dc vout 0.35 1.45 0.1
  let current = i(vout)
  echo pump_up $code : $&current >> pump.txt

  alter vup dc = 0
  alter vupb dc = $level
  alter vdn dc = $level
  alter vdnb dc = 0
  dc vout 0.35 1.45 0.1
  let current = -i(vout)
  echo pump_down $code : $&current >> pump.txt
end
.endc
.end
