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
* Rows are paired about a shared poly bus, 0.33 um tall, with contacts
* only under the met2 gate straps, one strap every four fingers. A strap
* lands on three poly contacts, each with its own mcon, 58 ohm with the via.
* A finger is 39 ohm (W/3L over the channel and 0.47 sq of neck) and the bus
* is 126 ohm a finger pitch. The real part of that network at 4 GHz, solved
* node by node, is 17.5 ohm a pair of 22 fingers and 26.6 ohm a pair of 14.
* The met2 straps, their vias and the met1 collector, fed at its middle, add
* 0.6 to 0.8 ohm. A 3 pairs of 22, B 1 of 22, C 1 of 14.
RGAP  gap   iap   6.57
RGAN  gan   ian   6.57
RGBP  gbp   ibp   18.2
RGBN  gbn   ibn   18.2
RGCP  gcp   icp   27.4
RGCN  gcn   icn   27.4

* ---------------------------------------------------------------- well resistance
* Each diffusion strip has its n+ tap 0.27 um away on the side away from the
* bus, 298 ohm a finger, plus 184 ohm (W/3) under the gate, which is fed
* from that side only, 482 ohm a finger. Tap contacts every 0.43 um on one
* tap strip a pair plus one, met2 straps every four fingers and the bottom
* tap strip add 2.9 to 4.7 ohm.
RWAP  wap   ctrl  6.50
RWAN  wan   ctrl  6.50
RWBP  wbp   ctrl  14.6
RWBN  wbn   ctrl  14.6
RWCP  wcp   ctrl  21.9
RWCN  wcn   ctrl  21.9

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
