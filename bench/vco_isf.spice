vco impulse sensitivity
* ============================================================================
* vco_isf.spice        charge kicks on the running oscillator
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=1.035
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0
.param stop=200n
.param snap=20n
.param period=250p
.param phases=16
.param tstep=1.25p

* ---------------------------------------------------------------- operating point
* Values of the line noise deck's operating point
.param iref_a=72.4u
.param vreg_v=1.410
.param tg_v=0.7916
.param vhigh_v=1.1072
.param vlow_v=0.6055
.param vsd_v=0.2529
.param vplate_v=1.1053
.param pb0_v=1.1053
.param pb1_v=1.1053
.param pb2_v=0
.param pb3_v=1.1053

.csparam snap={snap}
.csparam period={period}
.csparam phases={phases}

* ---------------------------------------------------------------- pinned lines
* Every line into the oscillator sits on an ideal source, as in the push
* deck, so the kicks see the tank alone and the lines' own noise is counted
* apart. The kick sources come with the cells.
vdd    vdd          0  {vdd}
vgood  good         0  {vdd}
iref   0            iref {iref_a}
vcore  vcore        0  {vreg_v}
vtg    xvco.tg      0  {tg_v}
va     va           0  {vreg_v}
vhigh  xvar.xdrawn.vhigh   0  {vhigh_v}
vlow   xvar.xdrawn.vlow    0  {vlow_v}
vsd    xvar.xdrawn.vsd     0  {vsd_v}
vplate xbank.vplate 0  {vplate_v}
vpb0   xbank.pb0    0  {pb0_v}
vpb1   xbank.pb1    0  {pb1_v}
vpb2   xbank.pb2    0  {pb2_v}
vpb3   xbank.pb3    0  {pb3_v}

* ---------------------------------------------------------------- tank and loads
* Cloadp and Cloadn stand in for the input networks of the first div2_cml
* (33 fF a side) and the outbuf (26 fF differential).
Xcoil  outp outn ct vss                      coil
Xvco   outp outn iref good vcore vss         vco
Xvar   outp outn ctrl va vss                 varactor_rc
Xbank  outp outn b0 b1 b2 b3 va vdd vss      capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0
rctrl  vctrl ctrl 100
istart outp outn pulse(0 2m 20p 10p 10p 100p 1)

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
vctrl  vctrl 0  {lock_v}

* ---------------------------------------------------------------- transient
* tstep is 1.25 ps, 200 steps a cycle, for the kicks and 5 ps for the
* steady currents. One clean cycle from snap is sampled at phases points
* for the frozen noise runs, on every node that those runs hold.
.options method=trap
.tran {tstep} {stop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xvco.tail) i(vcore)
+ v(xvar.gap) v(xvar.gan) v(xvar.gbp) v(xvar.gbn) v(xvar.gcp) v(xvar.gcn)
+ v(xvar.iap) v(xvar.ian) v(xvar.ibp) v(xvar.ibn) v(xvar.icp) v(xvar.icn)
+ v(xvar.wap) v(xvar.wan) v(xvar.wbp) v(xvar.wbn) v(xvar.wcp) v(xvar.wcn)
+ v(xbank.xp0) v(xbank.xn0) v(xbank.xp1) v(xbank.xn1)
+ v(xbank.xp2) v(xbank.xn2) v(xbank.xp3) v(xbank.xn3)
run
let diff = v(outp) - v(outn)
let tail = v(xvco.tail)
let icore = -i(vcore)
wrdata isf.txt diff tail icore
let k = 0
while k < phases
  let at = snap + k * period / phases
  meas tran f_outp find v(outp) at=$&at
  meas tran f_outn find v(outn) at=$&at
  meas tran f_tail find v(xvco.tail) at=$&at
  meas tran f_gap find v(xvar.gap) at=$&at
  meas tran f_gan find v(xvar.gan) at=$&at
  meas tran f_gbp find v(xvar.gbp) at=$&at
  meas tran f_gbn find v(xvar.gbn) at=$&at
  meas tran f_gcp find v(xvar.gcp) at=$&at
  meas tran f_gcn find v(xvar.gcn) at=$&at
  meas tran f_iap find v(xvar.iap) at=$&at
  meas tran f_ian find v(xvar.ian) at=$&at
  meas tran f_ibp find v(xvar.ibp) at=$&at
  meas tran f_ibn find v(xvar.ibn) at=$&at
  meas tran f_icp find v(xvar.icp) at=$&at
  meas tran f_icn find v(xvar.icn) at=$&at
  meas tran f_wap find v(xvar.wap) at=$&at
  meas tran f_wan find v(xvar.wan) at=$&at
  meas tran f_wbp find v(xvar.wbp) at=$&at
  meas tran f_wbn find v(xvar.wbn) at=$&at
  meas tran f_wcp find v(xvar.wcp) at=$&at
  meas tran f_wcn find v(xvar.wcn) at=$&at
  meas tran f_xp0 find v(xbank.xp0) at=$&at
  meas tran f_xn0 find v(xbank.xn0) at=$&at
  meas tran f_xp1 find v(xbank.xp1) at=$&at
  meas tran f_xn1 find v(xbank.xn1) at=$&at
  meas tran f_xp2 find v(xbank.xp2) at=$&at
  meas tran f_xn2 find v(xbank.xn2) at=$&at
  meas tran f_xp3 find v(xbank.xp3) at=$&at
  meas tran f_xn3 find v(xbank.xn3) at=$&at
  echo snap_at_$&k = $&at
  echo snap_outp_$&k = $&f_outp
  echo snap_outn_$&k = $&f_outn
  echo snap_tail_$&k = $&f_tail
  echo snap_gap_$&k = $&f_gap
  echo snap_gan_$&k = $&f_gan
  echo snap_gbp_$&k = $&f_gbp
  echo snap_gbn_$&k = $&f_gbn
  echo snap_gcp_$&k = $&f_gcp
  echo snap_gcn_$&k = $&f_gcn
  echo snap_iap_$&k = $&f_iap
  echo snap_ian_$&k = $&f_ian
  echo snap_ibp_$&k = $&f_ibp
  echo snap_ibn_$&k = $&f_ibn
  echo snap_icp_$&k = $&f_icp
  echo snap_icn_$&k = $&f_icn
  echo snap_wap_$&k = $&f_wap
  echo snap_wan_$&k = $&f_wan
  echo snap_wbp_$&k = $&f_wbp
  echo snap_wbn_$&k = $&f_wbn
  echo snap_wcp_$&k = $&f_wcp
  echo snap_wcn_$&k = $&f_wcn
  echo snap_xp0_$&k = $&f_xp0
  echo snap_xn0_$&k = $&f_xn0
  echo snap_xp1_$&k = $&f_xp1
  echo snap_xn1_$&k = $&f_xn1
  echo snap_xp2_$&k = $&f_xp2
  echo snap_xn2_$&k = $&f_xn2
  echo snap_xp3_$&k = $&f_xp3
  echo snap_xn3_$&k = $&f_xn3
  let k = k + 1
end
.endc
.end
