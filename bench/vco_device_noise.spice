vco device noise at one phase
* ============================================================================
* vco_device_noise.spice        oscillator frozen at one phase, .noise
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=1.035
.param bit0=0
.param bit1=0
.param bit2=1
.param bit3=0
.param f0=4e9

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

* ---------------------------------------------------------------- phase
* Node voltages of the running oscillator at this phase
.param v_outp=1.2
.param v_outn=0.2
.param v_tail=0.15
.param v_gap=1.4
.param v_gan=1.4
.param v_gbp=1.1
.param v_gbn=1.1
.param v_gcp=0.6
.param v_gcn=0.6
.param v_iap=1.4
.param v_ian=1.4
.param v_ibp=1.1
.param v_ibn=1.1
.param v_icp=0.6
.param v_icn=0.6
.param v_wap=1.035
.param v_wan=1.035
.param v_wbp=1.035
.param v_wbn=1.035
.param v_wcp=1.035
.param v_wcn=1.035
.param v_xp0=1.1
.param v_xn0=1.1
.param v_xp1=1.1
.param v_xn1=1.1
.param v_xp2=0
.param v_xn2=0
.param v_xp3=1.1
.param v_xn3=1.1

.csparam f0={f0}
.csparam fmax={8*f0}

* ---------------------------------------------------------------- pinned lines
* As in the kick deck, so that the lines' own noise stays out of the tank.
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
Xcoil  outp outn ct vss                      coil
Xvco   outp outn iref good vcore vss         vco
Xvar   outp outn ctrl va vss                 varactor_rc
Xbank  outp outn b0 b1 b2 b3 va vdd vss      capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0
rctrl  vctrl ctrl 100

vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
vctrl  vctrl 0  {lock_v}

* ---------------------------------------------------------------- injection nodes
* outp, outn and the tail are held by sources, and the noise current that
* the devices drive into each source is the one that the kicks weigh.
* hp, hn, hd and ht turn those currents into voltages at 1 V/A, hd being
* half of outp's less outn's.
vfp    outp       0  {v_outp} ac 1
vfn    outn       0  {v_outn}
vft    xvco.tail  0  {v_tail}
hp     sp   0  vfp 1
hn     sn   0  vfn 1
hd1    sd1  0  vfp 0.5
hd     sd   sd1 vfn -0.5
ht     st   0  vft 1

* ---------------------------------------------------------------- held nodes
* The other nodes that swing with the tank are held at their voltages on
* this phase for the operating point only. 1 MH is a short at DC and
* leaves each node free from 10 kHz up.
lgap  xvar.gap   hgap  1meg
lgan  xvar.gan   hgan  1meg
lgbp  xvar.gbp   hgbp  1meg
lgbn  xvar.gbn   hgbn  1meg
lgcp  xvar.gcp   hgcp  1meg
lgcn  xvar.gcn   hgcn  1meg
liap  xvar.iap   hiap  1meg
lian  xvar.ian   hian  1meg
libp  xvar.ibp   hibp  1meg
libn  xvar.ibn   hibn  1meg
licp  xvar.icp   hicp  1meg
licn  xvar.icn   hicn  1meg
lwap  xvar.wap   hwap  1meg
lwan  xvar.wan   hwan  1meg
lwbp  xvar.wbp   hwbp  1meg
lwbn  xvar.wbn   hwbn  1meg
lwcp  xvar.wcp   hwcp  1meg
lwcn  xvar.wcn   hwcn  1meg
lxp0  xbank.xp0  hxp0  1meg
lxn0  xbank.xn0  hxn0  1meg
lxp1  xbank.xp1  hxp1  1meg
lxn1  xbank.xn1  hxn1  1meg
lxp2  xbank.xp2  hxp2  1meg
lxn2  xbank.xn2  hxn2  1meg
lxp3  xbank.xp3  hxp3  1meg
lxn3  xbank.xn3  hxn3  1meg
vgap  hgap  0  {v_gap}
vgan  hgan  0  {v_gan}
vgbp  hgbp  0  {v_gbp}
vgbn  hgbn  0  {v_gbn}
vgcp  hgcp  0  {v_gcp}
vgcn  hgcn  0  {v_gcn}
viap  hiap  0  {v_iap}
vian  hian  0  {v_ian}
vibp  hibp  0  {v_ibp}
vibn  hibn  0  {v_ibn}
vicp  hicp  0  {v_icp}
vicn  hicn  0  {v_icn}
vwap  hwap  0  {v_wap}
vwan  hwan  0  {v_wan}
vwbp  hwbp  0  {v_wbp}
vwbn  hwbn  0  {v_wbn}
vwcp  hwcp  0  {v_wcp}
vwcn  hwcn  0  {v_wcn}
vxp0  hxp0  0  {v_xp0}
vxn0  hxn0  0  {v_xn0}
vxp1  hxp1  0  {v_xp1}
vxn1  hxn1  0  {v_xn1}
vxp2  hxp2  0  {v_xp2}
vxn2  hxn2  0  {v_xn2}
vxp3  hxp3  0  {v_xp3}
vxn3  hxn3  0  {v_xn3}

* ---------------------------------------------------------------- noise
* Sparse solver, the default, because KLU breaks .noise. The last field of
* each noise line asks for every generator's share, which stays in the
* plot before the current one. Harmonics 1 to 8 of f0, then the offsets.
.control
set wr_singlescale
set wr_vecnames
op
echo op_icore = $&i(vcore)
noise v(sp) vfp lin 8 $&f0 $&fmax 1
setplot previous
wrdata harm_p.txt all
noise v(sn) vfp lin 8 $&f0 $&fmax 1
setplot previous
wrdata harm_n.txt all
noise v(sd) vfp lin 8 $&f0 $&fmax 1
setplot previous
wrdata harm_d.txt all
noise v(st) vfp lin 8 $&f0 $&fmax 1
setplot previous
wrdata harm_t.txt all
noise v(sp) vfp dec 20 10k 100meg 1
setplot previous
wrdata low_p.txt all
noise v(sn) vfp dec 20 10k 100meg 1
setplot previous
wrdata low_n.txt all
noise v(sd) vfp dec 20 10k 100meg 1
setplot previous
wrdata low_d.txt all
noise v(st) vfp dec 20 10k 100meg 1
setplot previous
wrdata low_t.txt all
.endc
.end
