# measuredlcpll

measuredlcpll is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the clock tree of a wide memory PHY. It multiplies a 125 MHz reference by 32 around a complementary LC oscillator that runs on its own 1.4 V regulator. A 4-bit switched MIM bank sets the band and a pfet_01v8 varactor tunes within it. The control logic, pll_ctrl, starts the bias and the regulator, searches the band, measures the tuning gain at the lock point of that band and trims the pump current, so that the product of pump current and tuning gain, and with it the loop bandwidth, stays near 4 MHz at every corner.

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

Every leaf block is one hand-written SPICE subcircuit in spice/, and spice/pll.spice wires them. The ports follow the plan, with three additions: pfd has an enable (en), so that the pump is idle while vctrl is forced during calibration; vco takes its tail reference current (iref) from the bias block; and the varactor takes vreg, from which its gate bias is divided. capbank has its own vdd for the switch drivers, and takes vreg too, from which the 1.10 V bias of its open bottom plates is divided.

The pump is a current-steering pump whose up source is held to its down sink by a replica loop. Its 6-bit DAC gives 125 uA + 5 uA x code for codes 0 to 31 and 285 uA + 10 uA x (code - 32) for codes 32 to 63, so the current runs from 125 to 595 uA and a step is at most 3.9 % of the nominal current over the trim's range of 130 to 529 uA (208 to 51 MHz/V). The doubled step in the upper half keeps the full scale within the up source's headroom at 1.71 V, where a binary DAC with the 5 uA step would need 7 bits and 760 uA. Each mantissa leg has a twin that the range bit switches in series with the leg's own bit, so the pump decodes the code without logic gates. The filter is 19.5 kOhm in series with 36 pF, with 0.1 pF of MIM beside the oscillator's own 0.54 to 1.06 pF at vctrl. Every MOSFET of the tank stays within the 1.95 V for which the kit models its 1.8 V devices: the open bank switches sit with their plates at 1.10 V rather than vdd, and the varactor's section A, whose gates are biased at vreg, has its source and drain at 0.25 V rather than vss. The regulator's error amplifier has its zero near 4 MHz, so vreg, and with it the oscillator, settles within about 200 ns of the good flag. The oscillator's tail reference falls with temperature, which holds its drift at a fixed control voltage to 30 to 39 MHz over -40 to 105 C, and the bias block's cascoded mirrors keep that reference nearly independent of the supply.

## 2 Operation

After reset, pll_ctrl enables the bias, then the regulator, and waits for the synchronised good flag. It then forces vctrl to tap 3 of the tap string (0.829 V), searches the band in four binary steps on the sign of the frequency error and keeps the better of the found band and its neighbour. The frequency meter reads the Gray steps of fb and fbq sampled on clk, whose direction gives the sign of the error and whose rate gives its size. The forced tap is then stepped towards the lock point, the gain K is taken as the slope of a quadratic fit at the interpolated lock voltage, and the target current is set to 270 uA x (100 MHz/V) / K. The code is the one whose DAC current lies nearest the target, clamped to 0 and 63, and is found by a second division in the half of the DAC that holds the target. The 270 uA places the trimmed bandwidth at tt at the geometric centre of the 3 to 5 MHz window, 3.87 MHz: the model bench gives 3.88 MHz at code 10, with 3.75 and 4.00 MHz one code either side (tt, model on schematic block runs, commit 89aa128). Last, the force is released, the detector is enabled, and lock is declared after LOCKCNT clk cycles in which win stays low and the sampled fbq does not change. After lock, a change of the sampled fbq, a stopped fb, or win in four clk cycles running clears locked and sets the loss-of-lock flag, and the loop relocks. A single win pulse, as from a 300 ps phase step, is ridden through. When no band or tap pair brackets 4 GHz, or the gain lies outside 51 to 208 MHz/V, cal_fail is set and the loop is closed on the nearest band with code 29 (270 uA), the code nearest the target at 100 MHz/V.

The register port (addr[3:0], wdata[7:0], we, rdata[7:0]) is synchronous to clk. The registers are listed below.

| Addr | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 start, 1 band override, 2 pump-code override | rw | 0x00 | bit 0 starts a calibration and reads 1 until the sequencer takes it; a start while busy is ignored |
| 1 | BAND | 3:0 | rw | BAND_PRESET | written: override value; read: band in use |
| 2 | ICP | 5:0 | rw | 29 | written: override value; read: code in use |
| 3 | TAP | 7 force, 2:0 tap | r | 0x03 | tap in use |
| 4 | LOCKCNT | 7:0 | rw | 128 | clean clk cycles before lock |
| 5 | STATUS | 0 locked, 1 loss of lock, 2 cal_fail, 3 busy, 4 reg_good, 5 fb active | r, bit 1 cleared by writing 1 | 0x08 (AUTO_CAL = 1) | |
| 6, 7 | FERR_LOW, FERR_HIGH | signed 16 bits | r | 0 | last frequency error at the oscillator, 1 MHz a count |
| 8 | KVCO | 7:0 | r | 0 | measured gain in MHz/V, saturating at 255 |
| 9 | STATE | 4:0 | r | 1 | sequencer state |

With the parameter AUTO_CAL = 1 the cold start runs from reset. With AUTO_CAL = 0, which the closed-loop transistor bench uses, pll_ctrl comes out of reset closed at its preset codes and calibrates when CTRL bit 0 is written.

## 3 Results

The figures below come from the CI run of `signoff run signoff/pll.toml` on a clean clone of commit 17ac21a (the runs on commits 31c0c27 and 85583e6 gave the same figures), one run per bench and corner, on schematics with estimated wire loads (no block is drawn yet). Single-bench runs (`signoff sim`) of the loop bench at tt on the same commit's loop code, and of the loop, pfdcp and spur (ss) benches on commits 0a8506f to cb4cc95, gave the same figures. Model rows are the C++ loop model fed by block simulations of the same bench at the corner. The loop rows come from the settling run of the loop bench, and the rows marked check from its ten-cycle transistor check.

| Row | Limit | tt | ss | ff | Bench, run and view |
|---|---|---|---|---|---|
| lock, lock_typical: frequency error | at most 0.01 % | 0.0002 % | 0.0005 % | 0.0006 % | loop, settling run, schematic |
| lock_held, lock_held_typical: phase wander | at most 10 ps | 1.19 ps | 0.97 ps | 1.04 ps | loop, settling run, schematic |
| static_phase | at most 80 ps | 33.1 ps | 32.8 ps | 20.7 ps | loop, settling run, schematic |
| power (tt) | at most 36 mW | 25.1 mW | 18.7 mW | 32.6 mW | loop, check, schematic |
| check_divide_min, check_divide_max | 32 | 32, 32 | 32, 32 | 32, 32 | loop, check, schematic |
| check_wrong_sign (cycles judged) | at most 0 | 0 (8) | 0 (10) | 0 (8) | loop, check, schematic |
| model_agreement | at most 20 % | 13.4 % | 16.9 % | 10.5 % | loop, model against settling run |
| bandwidth after trim | 3 to 5 MHz | 3.59 MHz | 3.77 MHz | 3.47 MHz | model |
| phase_margin after trim | at least 55 deg | 63.9 deg | 61.9 deg | 65.9 deg | model |
| cold_start | at most 40 us | 26.6 us | 25.9 us | 30.1 us | model |
| drift_lock, lock kept over the temperature ramp | 1 | 1 | 1 | 1 | model, 27 to 105 C at tt, 105 to -40 C at ss, -40 to 105 C at ff |
| drift_bandwidth at the end of the ramp | 3 to 5 MHz | 3.13 MHz | 3.76 MHz | 3.23 MHz | model, same ramp |
| drift_phase_margin at the end of the ramp | at least 55 deg | 64.9 deg | 62.7 deg | 66.0 deg | model, same ramp |
| drift_vctrl_margin to the band's range | at least 0 V | 0.22 V | 0.37 V | 0.34 V | model, same ramp |
| band_low | at most 3.90 GHz | 3.571 GHz | 3.569 GHz | 3.594 GHz | vco, schematic |
| band_high | at least 4.10 GHz | 4.287 GHz | 4.343 GHz | 4.248 GHz | vco, schematic |
| band_overlap | at least 0 MHz | 88.7 MHz | 86.7 MHz | 94.4 MHz | vco, schematic |
| vco_drift, -40 to 105 C at the search tap | at most 45 MHz | 30.1 MHz | 30.9 MHz | 39.4 MHz | vco, schematic |
| vco_ctrl_current | at most 1 uA | 0.085 uA | 0.051 uA | 0.066 uA | vco, schematic |
| vco_startup from the enables | at most 4000 ns | 2541 ns | 2754 ns | 2205 ns | vco, schematic |
| supply_pushing | at most 0.05 % | 0.026 % | 0.018 % | 0.024 % | supply, schematic |
| supply_vreg_shift | at most 10 mV | 2.37 mV | 3.17 mV | 1.91 mV | supply, schematic |
| reference_spur (ss) | at most -42 dBc | -89.7 dBc | -84.5 dBc | | spur, schematic (tt from `signoff sim` of the nominal run beside the samples, commit 17ac21a's bench) |
| static_phase_mismatch, worst of 10 samples (tt) | at most 80 ps | 48.7 ps | | | spur, schematic, 10 mismatch samples |
| pump_mismatch, codes 0, 11, 31 over 0.45 to 1.35 V | at most 5 % | 0.16 % | 0.63 % | 0.19 % | pfdcp, schematic |
| detector_pump_offset | at most 25 ps | 0.9 ps | 6.2 ps | 3.6 ps | pfdcp, schematic |
| forced_tap_error | at most 10 mV | 2.2 mV | 3.1 mV | 1.3 mV | pfdcp, schematic |
| divider range, low and high end | 3.5 and 4.6 GHz | divides at both | divides at both | divides at both | div, schematic (bounds: the chain is run at 3.5, 4.0 and 4.6 GHz) |
| fbq_clearance | at least 1.5 ns | 1.97 ns | 2.00 ns | 1.94 ns | div, schematic |
| regulator_output at 3.5 mA | 1.33 to 1.47 V | 1.40 V | 1.40 V | 1.41 V | regulator, schematic |
| regulator_step | at most 10 mV | 4.9 mV | 8.4 mV | 4.1 mV | regulator, schematic |
| logic_bench failures (cases) | at most 0 | 0 (27) | | | logic, model around the Verilated pll_ctrl |
| logic_reset unknown outputs | at most 0 | 0 | | | logic, Icarus reset test |

The supply bench reads the frequency after the step 250 to 450 ns after it, within a slow mode of the regulator of about 300 ns, so its pushing figure lies above the settled one (doc/failures.md, note 44). The oscillator core draws 3.56, 2.85 and 4.07 mA at tt, ss and ff (vco bench), over the plan's 3 mA.

Rows that are not met or not built (jitter, the OpenROAD flow, the layout and the crossing runs) stand on the pending list, signoff/pending, with their reasons.

The whole transistor loop takes about an hour of CPU for 1 us at tt, over the 30 minutes a corner that the sign-off allows, so the loop bench uses the two runs that the specification allows in its place. The settling run keeps the detector, pump, filter, tap string, bias, regulator, clk divider and the logic (in d_cosim) on transistors, with the oscillator and dividers as an ideal phase integrator fitted to the vco bench and scaled to the whole loop's frequency, which a short probe run of the whole transistor loop measures at the corner. fb's edges and the output frequency are read from the integrator's phase, and the time step is held near 20 ps from 0.8 ns before every reference edge for 2 ns and may grow to 200 ps in between (doc/failures.md, note 49). The transistor check runs every block on transistors for ten reference cycles from lock, with fb 0.25 ns ahead, counts the output cycles in each feedback period, and reads the pump's net charge in each cycle at its output. The whole transistor loop was also run once at tt for 1.2 us outside CI (`make loop-whole`, doc/whole_loop.md): it locked, with 0.0015 % of frequency error, 2.15 ps of wander and 11.8 ps of static phase error, on the circuits before the pump and oscillator rework.

## 4 Use

The project needs the sign-off command `signoff`, installed on the build machine, besides ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3 with numpy and pytest (`.ci/run` installs the Python packages with pip). Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

The closed loop at the typical corner runs and prints its figures with

    make loop

and the unit tests, the model's tests, the logic tests and `signoff run` on every configuration in signoff/ run with

    make test

A CI run takes 28 to 33 minutes on 8 cores, around the 30 minutes that the specification aims at. Three runs on clean clones with an empty HOME gave the same figures and took 1685 s (commit 17ac21a: 114 s of tests, 1418 s of benches, 133 s of faults), 2004 s (commit 31c0c27: 70, 1694 and 213 s) and 1882 s (commit 85583e6: 99, 1556 and 227 s). signoff starts eight runs at a time in the order of the specification's rows, so the loop bench starts after the vco, supply and spur runs, 9 to 11 minutes into the benches, and its three corners set the end. Since commit 85583e6 every ngspice run except the loop bench's chain up to the end of its settling run runs at nice 10, which cut the loop bench from 1104 to 1226 s of wall time to 884 to 1025 s, but the benches ahead of it ran slower in that run with the same work, so the time varies with the machine's load. The benches took 9,400 to 10,500 s of CPU in all (their cpu_s figures), against 15,500 in the run on commit 8be0f35, and doc/failures.md (notes 49 to 58) gives what each change moved.

A single block bench runs with `make bench-NAME CORNER=tt` (NAME one of vco, div, pfdcp, regulator, supply, spur, loop, model, logic, tables). Every bench deck is a plain ngspice file in bench/, and `make hand-DECK` runs one with its default parameters at tt in build/hand/. `make loop-whole` runs the whole transistor loop at tt for an hour of CPU, `make loop-behavioural` the behavioural loop that fixed the loop dynamics before the transistor blocks were swapped in, and `make varactor-map` the varactor's Q and Cmax/Cmin against finger size at 4 GHz.

## 5 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and pll.spice for the top level |
| bench/ | bench scripts and plain ngspice decks, the measurement code and the behavioural loop |
| rtl/, tb/ | pll_ctrl in SystemVerilog, its co-simulation wrapper, the SystemVerilog testbench and the reset test |
| model/ | the C++ loop model around the Verilated pll_ctrl, its parameter sets for the logic bench and its tests |
| signoff/ | the locked limits, pll.toml and the pending list |
| doc/ | design review table, design failure notes, the whole-loop run, device tables (generated by bench/tables.py) |
| tests/ | unit tests of the measurement code, cases/, fixtures/, faults/ |

The specification names gdstk, Magic and netgen for the drawn block and OpenROAD for the logic. They are not used yet, because neither the layout nor the flow is built.
