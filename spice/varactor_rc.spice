* ============================================================================
* varactor_rc.spice        varactor with its gate and well resistance
* ============================================================================
* The level above the drawn varactor, included by the decks and not a cell
* of its own. A capacitance-only extraction keeps no resistance, so the
* poly gate and n-well resistance of the drawn fingers are added here. The
* values are hand estimates from the layout with the kit's sheet and contact
* resistances (poly 48.2 ohm/sq, n-well 1700 ohm/sq, poly contact 152 ohm,
* tap contact 185 ohm, mcon 9.3 ohm, via 4.5 ohm, met1 and met2 0.125 ohm/sq).

.subckt varactor_rc p n ctrl vreg vss
Xdrawn p n vreg vss gap gan gbp gbn gcp gcn iap ian ibp ibn icp icn
+ wap wan wbp wbn wcp wcn varactor

* ---------------------------------------------------------------- gate resistance
* Rows are paired about a shared bus. A finger is fed from the bus at one
* end: W/3L of poly over the channel and 0.47 sq of neck up to the contact
* row, 39 ohm. Each pair has 2F-1 poly contacts, met2 straps every two
* fingers and a met1 collector, assumed fed at its middle. A 3 pairs of 22,
* B 1 of 22, C 1 of 14.
RGAP  gap   iap   2.08
RGAN  gan   ian   2.08
RGBP  gbp   ibp   5.12
RGBN  gbn   ibn   5.12
RGCP  gcp   icp   7.96
RGCN  gcn   icn   7.96

* ---------------------------------------------------------------- well resistance
* Each diffusion strip has its n+ tap 0.27 um away on the side away from the
* bus, 298 ohm a finger, plus 184 ohm (W/3) under the gate, which is fed
* from that side only, 482 ohm a finger. Tap contacts every 0.43 um on one
* tap strip a pair plus one, met2 straps and the bottom tap strip add 1.5
* to 4.6 ohm.
RWAP  wap   ctrl  6.38
RWAN  wan   ctrl  6.38
RWBP  wbp   ctrl  14.5
RWBN  wbn   ctrl  14.5
RWCP  wcp   ctrl  21.8
RWCN  wcn   ctrl  21.8

* ---------------------------------------------------------------- n-well junction
* Magic's extraction already puts 0.12 fF/um2 from every n-well to vss, more
* than the kit's ps2nw junction gives at 0.35 V (0.073 fF/um2), so only the
* sidewall is added here: 0.58 aF/um at zero bias, 0.51 aF/um at 0.35 V, on
* well perimeters of 56.4, 46.0 and 32.2 um.
CWAP  wap   vss   0.029f
CWAN  wan   vss   0.029f
CWBP  wbp   vss   0.023f
CWBN  wbn   vss   0.023f
CWCP  wcp   vss   0.016f
CWCN  wcn   vss   0.016f

.ends varactor_rc
