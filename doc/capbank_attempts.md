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
