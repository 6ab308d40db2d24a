vco line noise
* ============================================================================
* vco_lines_noise.spice        noise on the lines into the oscillator
* ============================================================================
.include header.spice
.include cells.spice

.param core_a=3.47m
.param lock_v=0.97
.param bit0=0
.param bit1=1
.param bit2=1
.param bit3=0

* ---------------------------------------------------------------- bias and regulator
* Both blocks enabled, so good is asserted. The pump's input diode is
* stood in for by an NMOS diode on iref_cp.
vdd    vdd   0  {vdd} ac 1
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss          ldo
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- oscillator
* At its DC point the cross-coupled core is a latch at rest, not the
* running oscillator, so the core's supply pin sits on a quiet source and
* vreg carries the core's current at lock as a current load instead. The
* tail's diode and filter, the varactor and the bank keep their own pins.
vcore  vcore 0  1.4
iload  vreg  0  {core_a}
Xcoil  outp outn ct vss                      coil
Xvco   outp outn iref good vcore vss         vco
Xvar   outp outn ctrl vreg vss               varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss    capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0
vctrl  ctrl  0  {lock_v}

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}

* ---------------------------------------------------------------- where the lines meet the tank
* The varactor's gates and the bank's plates are read after their bias
* resistors, whose noise counts. Only the common mode of a pair moves the
* frequency, so each pair is read as its mean.
Bgatesa gatesa 0 V = (v(xvar.gap) + v(xvar.gan)) / 2
Bgatesb gatesb 0 V = (v(xvar.gbp) + v(xvar.gbn)) / 2
Bgatesc gatesc 0 V = (v(xvar.gcp) + v(xvar.gcn)) / 2
Bplate0 plate0 0 V = (v(xbank.xp0) + v(xbank.xn0)) / 2
Bplate1 plate1 0 V = (v(xbank.xp1) + v(xbank.xn1)) / 2
Bplate2 plate2 0 V = (v(xbank.xp2) + v(xbank.xn2)) / 2
Bplate3 plate3 0 V = (v(xbank.xp3) + v(xbank.xn3)) / 2

* ---------------------------------------------------------------- operating point and noise
* Sparse solver, the default, because KLU breaks .noise. Each noise run
* leaves its spectrum in the plot before the current one.
.control
set wr_singlescale
set wr_vecnames
op
let iref_dc = @m.xvco.xmd.msky130_fd_pr__nfet_01v8[id]
let gm_diode = @m.xvco.xmd.msky130_fd_pr__nfet_01v8[gm]
let gds_diode = @m.xvco.xmd.msky130_fd_pr__nfet_01v8[gds]
echo op_vreg = $&v(vreg)
echo op_tg = $&v(xvco.tg)
echo op_vhigh = $&v(xvar.xdrawn.vhigh)
echo op_vlow = $&v(xvar.xdrawn.vlow)
echo op_vsd = $&v(xvar.xdrawn.vsd)
echo op_vplate = $&v(xbank.vplate)
echo op_pb0 = $&v(xbank.pb0)
echo op_pb1 = $&v(xbank.pb1)
echo op_pb2 = $&v(xbank.pb2)
echo op_pb3 = $&v(xbank.pb3)
echo op_good = $&v(good)
echo op_iref = $&iref_dc
echo op_gm_diode = $&gm_diode
echo op_gds_diode = $&gds_diode
noise v(vreg) vdd dec 20 10k 100meg
setplot previous
wrdata noise_vreg.txt onoise_spectrum
noise v(xvco.tg) vdd dec 20 10k 100meg
setplot previous
wrdata noise_tail.txt onoise_spectrum
noise v(gatesa) vdd dec 20 10k 100meg
setplot previous
wrdata noise_gates_a.txt onoise_spectrum
noise v(gatesb) vdd dec 20 10k 100meg
setplot previous
wrdata noise_vhigh.txt onoise_spectrum
noise v(gatesc) vdd dec 20 10k 100meg
setplot previous
wrdata noise_vlow.txt onoise_spectrum
noise v(xvar.xdrawn.vsd) vdd dec 20 10k 100meg
setplot previous
wrdata noise_vsd.txt onoise_spectrum
noise v(xbank.vplate) vdd dec 20 10k 100meg
setplot previous
wrdata noise_vplate.txt onoise_spectrum
noise v(plate0) vdd dec 20 10k 100meg
setplot previous
wrdata noise_pb0.txt onoise_spectrum
noise v(plate1) vdd dec 20 10k 100meg
setplot previous
wrdata noise_pb1.txt onoise_spectrum
noise v(plate2) vdd dec 20 10k 100meg
setplot previous
wrdata noise_pb2.txt onoise_spectrum
noise v(plate3) vdd dec 20 10k 100meg
setplot previous
wrdata noise_pb3.txt onoise_spectrum
.endc
.end
