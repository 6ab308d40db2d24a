# Varactor fixed capacitance

The varactor tunes the tank through pfet_01v8 fingers (w 0.5 um, l 0.5 um) in n-well, in three sections of a p and an n half each: A with 132 fingers, B with 44 and C with 28. The fixed capacitance on the finger gates (poly bus, necks, endcaps, contacts and straps) adds to the least differential capacitance at ctrl 1.45 V, and with the rest of the tank it sets the top of the oscillator's highest band at the fast corner. The layout must take at least 35 fF off that least capacitance at tt and stay clean in DRC and LVS. The rows varactor_ratio (at least 2) and varactor_q (at least 40) judge the same curve.

## 1 Runs

Every figure below comes from `signoff run signoff/varactor.toml` on the extracted layout at the commit given, with the gate and well resistance of varactor_rc as committed there. Each cell gives Cmax / Cmin in fF, Q min and the ratio Cmax/Cmin, and attempt 3 is the one kept.

| Run | Commit | Change | tt | ss | ff | DRC, LVS |
|---|---|---|---|---|---|---|
| drawn cell | 048badc | one gate bus a row, 2F-1 bus contacts, met1 and li along the bus, every strap every two fingers | 241.2 / 144.4, 21.68, 1.670 | 240.0 / 141.4, 22.31, 1.697 | 241.0 / 147.1, 21.08, 1.639 | clean |
| attempt 1, first draw | d723aa0 | rows paired about one shared bus, bus contacts 0.19 um from the diffusion | 221.2 / 121.2, 19.11, 1.824 | 219.2 / 117.7, 19.68, 1.862 | 221.8 / 124.6, 18.57, 1.780 | DRC fails (licon.9 with psdm.5a, via.5a) |
| attempt 1 | ce9e11b | bus contacts 0.235 um from the diffusion, straps spread | 221.7 / 122.0, 18.87, 1.818 | 219.8 / 118.4, 19.44, 1.855 | 222.3 / 125.3, 18.34, 1.775 | clean |
| attempt 2 | ceeac69 | bus contacted only under the gate straps, one strap and three contacts every four fingers, no met1 or li along the bus | 211.7 / 111.0, 12.71, 1.908 | 209.5 / 107.2, 13.01, 1.954 | 212.6 / 114.5, 12.44, 1.857 | clean |
| attempt 3 | 325f7a8 | well straps every four fingers, placed between the gate straps | 210.3 / 109.4, 12.72, 1.923 | 208.0 / 105.6, 13.03, 1.971 | 211.3 / 113.0, 12.46, 1.871 | clean |

Attempt 3 takes 35.0 fF off the least capacitance at tt. Both rows stay unmet at every corner. The cell stays 128.3 by 107.8 um, because the MIM capacitors set its height.

## 2 Kept geometry

Two rows of fingers share one poly bus and are drawn mirrored about it, so each diffusion strip has its n+ tap 0.27 um away on the outer side only. The bus and its contacts stay inside the n-well. Taking the well away under the bus needs 1.27 um of well spacing, which would lengthen every neck, and the poly would then couple to the substrate instead of the well. That variant was not drawn. Endcaps are at the minimum of 0.13 um. The necks end where the bus contacts are 0.235 um from the p+ diffusion, the least Magic takes for a poly contact there (licon.9 with psdm.5a).

The gate straps on met2 run every four fingers and each lands on three poly contacts, and the well straps run every four fingers between them. No device size, net or bias is changed, and spice/varactor.spice is unchanged.

The gate and well resistance of varactor_rc for the kept geometry are given in the following table.

| Half-section | RG (ohm) | RW (ohm) | CW (fF) |
|---|---|---|---|
| A, 3 row pairs of 22 fingers | 6.57 | 6.50 | 0.029 |
| B, 1 row pair of 22 fingers | 18.2 | 14.6 | 0.023 |
| C, 1 row pair of 14 fingers | 27.4 | 21.9 | 0.016 |

## 3 Notes

The loss of Q from attempt 1 to attempt 2 comes from the gate resistance. The drawn cell's contact on every finger and between fingers gave RG of 1.5 to 5.2 ohm, and contacts every four fingers give 6.6 to 27.4 ohm, because the poly bus (126 ohm a finger pitch) and the contacts (152 ohm each) now carry the gate current. A run of the kept layout with the drawn cell's varactor_rc, outside the table, read Q min of 21.3 to 22.9 at the same capacitance.

Removing the fixed capacitance also lowers Q directly, because the fixed part was nearly lossless and the fingers' own loss is now a larger share of the total. One contact under each gate strap instead of three would take about 2 fF more off Cmin and roughly double RG. It was not run.
