# measuredlcpll

measuredlcpll is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the clock tree of a wide memory PHY. It multiplies a 125 MHz reference by 32 around a complementary LC oscillator that runs on its own 1.4 V regulator. A 4-bit switched MIM bank sets the band and a pfet_01v8 varactor tunes within it. The control logic, pll_ctrl, holds the registers and the lock detector. Its calibration sequencer, which will measure the tuning gain in the chosen band and trim the pump current so that the loop bandwidth stays near 4 MHz at every corner, is not built yet.

## 1 Block diagram

```
          up, dn            icp        vctrl
ref --> [ pfd ] -------> [ cp ] -----+----------> [ vco, varactor, capbank ] ---> [ outbuf ] ---> clk_p, clk_n
         ^   | win          ^ code   |                 ^ band     |   coil (pi model, outside)
         |   v              |      [ lpf ]  [ vtap ]    |          v
         |  [ pll_ctrl ] ---+---------------+----------+     [ div2_cml ] -> [ div2_cml ] -> [ cml2cmos ]
         |   ^ clk, fb, fbq, good                                                                |
         |   |                                                                                   v
         +---+------ fb, fbq --- [ div2_ms ] <------- [ div2_tspc ] <------- [ div2_tspc ] <-----+

[ bias ] ---> [ ldo ] ---> vreg 1.4 V to the vco            ref inverted ---> [ div2_tspc ] ---> clk 62.5 MHz
```

Every leaf block is one hand-written SPICE subcircuit in spice/, and spice/pll.spice wires them. The ports follow the plan, with three additions: pfd has an enable (en), so that the pump is idle while vctrl is forced during calibration; vco takes its tail reference current (iref) from the bias block; and the varactor takes vreg, from which its gate bias is divided. capbank has its own vdd for the switch drivers.

## 2 Results

Every figure below comes from the CI run of `signoff run signoff/pll.toml` on this tree (bench and corner named in the table), on schematics with estimated wire loads. The loop figures come from the settling run of the loop bench unless the row names the transistor check.

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| lock, lock_typical: frequency error | at most 0.01 % | 0.0017 % | 0.0025 % | 0.0073 % | loop, settling run |
| lock_held, lock_held_typical: phase wander | at most 10 ps | 2.7 ps | 3.7 ps | 10.7 ps (missed) | loop, settling run |
| static_phase: mean phase error | at most 80 ps | 26.3 ps | 12.4 ps | 63.7 ps | loop, settling run |
| locked from pll_ctrl at the end | 1 | 1 | 1 | 1 | loop, settling run |
| power from 1.8 V | at most 36 mW (tt) | 22.0 mW | 17.8 mW | 23.7 mW | loop, transistor check |
| output cycles per feedback period | 32 | 32 | 32 | 0 to 19 | loop, transistor check |
| cycles whose pump correction has the right sign | all | 67 % | 22 % | 33 % | loop, transistor check |
| band_low: lowest band at 0.35 V | at most 3.90 GHz | 3.62 GHz | 3.53 GHz | 3.71 GHz | vco |
| band_high: highest band at 1.45 V | at least 4.10 GHz | 4.31 GHz | 4.26 GHz | 4.35 GHz | vco |
| band_overlap | at least 0 MHz | 84 MHz | 84 MHz | 81 MHz | vco |
| divider range, low and high end | 3.5 and 4.6 GHz | 2.0 to 6.0 GHz | 2.0 to 6.0 GHz | 2.0 to 6.0 GHz | div |
| fbq_clearance: clk edge to fbq edge | at least 1.5 ns | 1.97 ns | 2.00 ns | 1.94 ns | div |
| fbq_lag: fbq after fb | 1.5 to 2.5 ns | 2.05 ns | 2.07 ns | 2.04 ns | div |
| forced_tap_error | at most 10 mV | 1.8 mV | 3.5 mV | 0.7 mV | pfdcp |
| pump_mismatch at code 11 | at most 5 % | 2.5 % | 6.9 % (missed) | 3.2 % | pfdcp |
| regulator_output: vreg at 3.5 mA | 1.33 to 1.47 V | 1.40 V | 1.39 V | 1.42 V | regulator |
| regulator_step: vreg after a 50 mV supply step | at most 10 mV | 5.2 mV | 8.4 mV | 4.4 mV | regulator |

Rows that are not built yet (supply pushing, reference spur, the model's bandwidth, phase margin, cold start and jitter, the logic bench and the flow) stand on the pending list with their reasons. The logic testbench, reset test and synthesis run in `make test` outside signoff: 33 cases with no failure, no unknown output after reset, and 188 cells with no latch.

The whole transistor loop takes about 39 minutes of CPU for 1 us at tt, over the 30 minutes a corner that the sign-off allows, so the loop bench uses the two runs that the specification allows in its place. The settling run keeps the detector, pump, filter, tap string, bias, regulator, clk divider and the logic (in d_cosim) on transistors, with the oscillator and dividers as an ideal phase integrator fitted to the vco bench at the corner. The transistor check runs every block on transistors for ten reference cycles, started at the fitted lock voltage, and counts the output cycles in each feedback period and the sign of the pump's correction. A first whole-transistor run of 1 us at tt did not settle (doc/failures.md, note 20), and the transistor check shows the same loss of charge on C1, so its correction does not yet have the right sign in every cycle. The lock rows are therefore met through the settling run alone, and lock of the whole transistor loop is not yet shown; both items stand on the pending list.

## 3 Use

The project needs the sign-off command `signoff`, installed on the build machine, besides ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Yosys with read_slang, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3 with numpy and pytest (`.ci/run` installs the Python packages with pip). Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

The closed loop at the typical corner runs and prints its figures with

    make loop

and the unit tests, the logic tests and `signoff run` on every configuration in signoff/ run with

    make test

A single block bench runs with `make bench-NAME CORNER=tt` (NAME one of vco, div, pfdcp, regulator, loop, tables), the behavioural loop that fixed the loop dynamics before the transistor blocks were swapped in runs with `make loop-behavioural`, and the varactor map (Q and Cmax/Cmin against finger size at 4 GHz) with `make varactor-map`.

## 4 Repository

The table below lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and pll.spice for the top level |
| bench/ | bench scripts and decks, the measurement code and the behavioural loop |
| rtl/, tb/ | pll_ctrl in SystemVerilog, its co-simulation wrapper, testbench and reset test |
| signoff/ | the locked limits, pll.toml and the pending list |
| doc/ | design review table, design failure notes, device tables (generated by bench/tables.py) |
| tests/ | unit tests of the measurement code, cases/, fixtures/, faults/ |

The specification names gdstk, Magic and netgen for the drawn block and OpenROAD for the logic; they are not used yet, because neither the layout nor the flow is built.
