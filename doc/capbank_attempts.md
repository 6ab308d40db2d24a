# Capacitor bank switch sizing

Each bit of the bank puts a MIM pair across the tank with an NMOS switch (nfet_01v8, l 0.15 um, 4 um fingers) between the bottom plates, and the switch widths stay binary from bit 0 to bit 3. The switch width sets the two rows that bit 0 is judged by on the extracted layout: unit_q, the Q at 4 GHz of the admittance that bit 0 adds when it closes (at least 25), and unit_step, the fall of a 4.0 GHz tank of 1.05 pF differential when bit 0 closes (30 to 50 MHz). The on-resistance of the switch is highest at ss (slow devices, 1.71 V, 105 C), so unit_q is lowest there.

## 1 Runs

Every figure below comes from `signoff run signoff/capbank.toml` on the extracted layout, at the commit given. The drawn bank is the starting point, and attempt 1 is the one kept.

| Run | Commit | Switch widths (um) | Fingers | unit_q tt / ss / ff | unit_step tt / ss / ff (MHz) | Verdict |
|---|---|---|---|---|---|---|
| drawn bank | 342022e | 16, 32, 64, 128 | 4, 8, 16, 32 | 34.53 / 17.22 / 158.1 | 40.42 / 47.15 / 34.27 | FAIL (unit_q at ss) |
| attempt 1, 1.5 times wider | 3f99e9a | 24, 48, 96, 192 | 6, 12, 24, 48 | 57.04 / 25.53 / 4752 | 37.06 / 43.57 / 31.18 | PASS |

Attempt 2 (twice the drawn widths, with less coupling between the metal-1 strips of xp and xn) was not run, because attempt 1 meets both rows at every corner. DRC (KLayout and Magic) and LVS are clean on attempt 1, and the cell stays 123.9 by 143.0 um, because every wider switch still fits within the width of its own MIM pair.

## 2 Notes

The wider switches add junction and strip capacitance to the open unit, so the step fell by 3 to 4 MHz at every corner. That leaves unit_step at ff 1.2 MHz above its lower limit, and unit_q at ss 0.5 above its own.

At ff the closed unit is barely lossier than the open one (code 1 reads Q 180, code 0 reads Q 166), so the real part of the difference is close to zero and unit_q reads 4752. Only its sign and size above 25 carry meaning there.

The gate drivers are unchanged. Bit 3's switch now presents 291 fF at its gate when closed and 166 fF when open with its plates at 1.1 V (tt), plus 26 fF of extracted wiring on g3, against about 194 fF closed before. The long pull-down (w 0.42 um, l 8 um) therefore takes g3 from 1.8 V to 0.18 V in about 79 ns at tt, where it took about 56 ns. Both figures come from an ngspice run of the driver and the bare switch at tt, outside sign-off.

# Open bank capacitance

With every bit open (code 0), each unit leaves its MIM pair in series with whatever joins its plates: the switch's junctions, the coupling between the interleaved xp and xn strips, the plates' capacitance to the substrate and the tank bars. Together with the varactor's, this fixed capacitance sets the top of the highest band at the ff corner. The rows of section 1 must still hold.

## 3 Runs

Every figure below comes from `signoff run signoff/capbank.toml` on the extracted layout. The code-0 capacitance is the differential figure that capbank_ac prints at 4 GHz, and xp to xn is the sum of the extracted coupling between each bit's plates.

| Run | xp to xn, 4 bits (fF) | Code 0 tt / ss / ff (fF) | unit_q tt / ss / ff | unit_step tt / ss / ff (MHz) | Verdict |
|---|---|---|---|---|---|
| bank before these runs | 60.8 | 124.60 / 132.35 / 116.52 | 57.1 / 25.58 / 1000 | 36.89 / 43.40 / 31.01 | PASS |
| attempt 1, xn strips on met2, landings at 0.68 um | 54.5 | 121.10 / 128.68 / 113.20 | 69.56 / 27.50 / 1000 | 37.27 / 43.81 / 31.35 | PASS |
| attempt 2, landings at 1.36 um | 47.3 | 117.56 / 124.96 / 109.84 | 72.36 / 28.01 / 1000 | 37.67 / 44.24 / 31.74 | PASS |

Attempt 2 is kept. It lowers the code-0 capacitance at tt by 7.0 fF, well short of the 25 fF sought.

## 4 Layout changes

In attempt 1 the xp strips stay on met1 over the whole diffusion, while each xn strip is carried on met2 from short met1 landings (an mcon and a via1 each) and met1 of xn is no longer drawn beside the xp strips. The gate lines now cross the switch row on met3 and drop to met2 1 um beyond the last bit, because met2 in the row carries the xn strips. Attempt 2 only widens the landing pitch from 0.68 to 1.36 um, which leaves three landings on each xn strip. No device size, net or bias was changed, and the schematic is unchanged.

## 5 Notes

Sign-off extracts capacitance only (parasitics "c"), so the fewer contacts on the xn strips cost nothing in unit_q as printed. By hand, the three landings (mcon and via1) and the local interconnect between them add about 6 ohm to each xn strip, which comes to roughly 1.7 ohm in series with bit 0's switch (about 32 ohm at tt). That would take unit_q at ss from 28.0 to about 27, but it was not simulated. Attempt 1 costs about a third as much.

The remaining xp to xn coupling is mostly the local interconnect strips over the source and drain columns. In a trial extraction of attempt 1 with those strips left out, bit 3's coupling fell from 29 to 16 fF, so the metal strips carry roughly half. The xp strips cannot leave met1 as drawn, because the LVS fault case patches that line. On bit 3 each met3 bottom plate adds about 5.5 fF to the substrate, which the MIM area sets, and each plate resistor adds less than 0.4 fF.
