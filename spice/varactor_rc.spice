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
* A finger is fed from its bus at one end: W/3L of poly over the channel and
* 0.52 sq of neck up to the contact row, 41 ohm. Each row has 2F-1 poly
* contacts, met2 straps every two fingers and a met1 collector, assumed fed
* at its middle. A 6 rows of 22, B 2 of 22, C 2 of 14.
RGAP  gap   iap   1.51
RGAN  gan   ian   1.51
RGBP  gbp   ibp   3.41
RGBN  gbn   ibn   3.41
RGCP  gcp   icp   5.22
RGCN  gcn   icn   5.22

* ---------------------------------------------------------------- well resistance
* Each diffusion row has an n+ tap 0.27 um below and 0.71 um above, past the
* gate bus. Over a finger's 0.86 um pitch that is 298 ohm in parallel with
* 784 ohm, plus 46 ohm (W/12) under the gate, 469 ohm a finger. Tap contacts
* every 0.43 um, met2 straps and the bottom tap strip add 0.3 to 0.6 ohm.
RWAP  wap   ctrl  5.11
RWAN  wan   ctrl  5.11
RWBP  wbp   ctrl  13.0
RWBN  wbn   ctrl  13.0
RWCP  wcp   ctrl  19.8
RWCN  wcn   ctrl  19.8

* ---------------------------------------------------------------- n-well junction
* Magic's extraction already puts 0.12 fF/um2 from every n-well to vss, more
* than the kit's ps2nw junction gives at 0.35 V (0.073 fF/um2), so only the
* sidewall is added here: 0.58 aF/um at zero bias, 0.51 aF/um at 0.35 V, on
* well perimeters of 63.5, 48.4 and 34.6 um.
CWAP  wap   vss   0.033f
CWAN  wan   vss   0.033f
CWBP  wbp   vss   0.025f
CWBN  wbn   vss   0.025f
CWCP  wcp   vss   0.018f
CWCN  wcn   vss   0.018f

.ends varactor_rc
