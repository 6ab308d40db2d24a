* model vtap: Thevenin voltage and resistance of every forced tap at vctrl
.include header.spice
.include cells.spice

.param load=3.5m

* ---------------------------------------------------------------- regulator
Vdd    vdd  0  {vdd}
Xbias  vdd iref_cp iref_vco vref vbn vcm vdd 0 bias
XMcp   iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvco  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xldo   vref vbn vdd vreg good vdd 0 ldo
* oscillator core as its mean supply current
Iload  vreg 0 {load}

* ---------------------------------------------------------------- tap string, forced
Vt2    t2   0  0
Vt1    t1   0  0
Vt0    t0   0  0
Xtap   vreg t2 t1 t0 vdd vctrl 0 vtap
Iprobe 0 vctrl 0

* Every operating point here ends in dynamic gmin stepping, so noopiter skips
* the plain Newton attempt before it. The taps came out with the same digits
* at tt with 22 % less CPU.
.options noopiter
.control
op
let level = v(vdd)
set level = "$&level"
let vreg_v = v(vreg)
echo vreg_v = $&vreg_v
foreach tap 0 1 2 3 4 5 6 7
  let b0 = (floor($tap/1) - 2*floor($tap/2))*$level
  let b1 = (floor($tap/2) - 2*floor($tap/4))*$level
  let b2 = (floor($tap/4) - 2*floor($tap/8))*$level
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter iprobe dc = 0
  op
  let open = v(vctrl)
  set open = "$&open"
  alter iprobe dc = 10u
  op
  let loaded = v(vctrl)
  echo tap_$tap : $open $&loaded >> vtap.txt
end
.endc
.end
