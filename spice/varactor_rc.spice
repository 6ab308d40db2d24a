* ============================================================================
* varactor_rc.spice        varactor with its gate and well resistance
* ============================================================================
* The level above the drawn varactor, included by the decks and not a cell
* of its own. A capacitance-only extraction keeps no resistance, so the
* poly gate and accumulated well resistance and the n-well's junction to
* the substrate are added here from the drawn fingers and taps.

.subckt varactor_rc p n ctrl vreg vss
Xdrawn p n vreg vss gap gan gbp gbn gcp gcn iap ian ibp ibn icp icn
+ wap wan wbp wbn wcp wcn varactor

* ---------------------------------------------------------------- finger resistance
* Poly gate fed from one end (48.2 ohm/sq, W/3L) and accumulated n-well
* tapped at both ends (1700 ohm/sq, W/12L), fingers in parallel.
RGAP  gap   iap   0.122
RGAN  gan   ian   0.122
RGBP  gbp   ibp   0.365
RGBN  gbn   ibn   0.365
RGCP  gcp   icp   0.574
RGCN  gcn   icn   0.574
RWAP  wap   ctrl  1.07
RWAN  wan   ctrl  1.07
RWBP  wbp   ctrl  3.22
RWBN  wbn   ctrl  3.22
RWCP  wcp   ctrl  5.06
RWCN  wcn   ctrl  5.06

* ---------------------------------------------------------------- n-well junction
* 0.6 fF a finger, because the kit has no n-well diode model
CWAP  wap   vss   79.2f
CWAN  wan   vss   79.2f
CWBP  wbp   vss   26.4f
CWBN  wbn   vss   26.4f
CWCP  wcp   vss   16.8f
CWCN  wcn   vss   16.8f

.ends varactor_rc
