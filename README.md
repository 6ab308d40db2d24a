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

Every leaf block is one hand-written SPICE subcircuit in spice/, and spice/pll.spice wires them. The ports follow the plan, with four additions: pfd has an enable (en), so that the pump is idle while vctrl is forced during calibration; vco takes its tail reference current (iref) from the bias block; the varactor takes vreg, from which its gate bias is divided; and bias gives ldo the gate line of its 10 uA NMOS mirror (vbn) beside the reference vref. capbank has its own vdd for the switch drivers, and takes vreg too, from which the 1.10 V bias of its open bottom plates is divided.

The pump is a current-steering pump whose up source is held to its down sink by a replica loop. Its 6-bit DAC gives 125 uA + 5 uA x code for codes 0 to 31 and 285 uA + 10 uA x (code - 32) for codes 32 to 63, so the current runs from 125 to 595 uA and a step is at most 3.9 % of the nominal current over the trim's range of 130 to 529 uA (208 to 51 MHz/V). The doubled step in the upper half keeps the full scale within the up source's headroom at 1.71 V, where a binary DAC with the 5 uA step would need 7 bits and 760 uA. Each mantissa leg has a twin that the range bit switches in series with the leg's own bit, so the pump decodes the code without logic gates. The filter is 19.5 kOhm in series with 36 pF, with 0.1 pF of MIM beside the oscillator's own 0.54 to 1.06 pF at vctrl. Every MOSFET of the tank stays within the 1.95 V for which the kit models its 1.8 V devices: the open bank switches sit with their plates at 1.10 V rather than vdd, and the varactor's section A, whose gates are biased at vreg, has its source and drain at 0.25 V rather than vss. The regulator scales vref, 0.757 V from a current-mode bandgap on the kit's vertical PNP, by 1.846, so vreg depends on resistor ratios and not on the resistor corner. Its error amplifier has its zero near 3 MHz, so vreg, and with it the oscillator, settles within about 250 ns of the good flag. The oscillator's tail reference falls with temperature, which holds its drift at a fixed control voltage to 30 to 39 MHz over -40 to 105 C, and the bias block's cascoded mirrors keep that reference nearly independent of the supply.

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

The figures below come from the CI run of `signoff run signoff/pll.toml` on a clean clone of commit cba6aab with an empty HOME, one run per bench and corner, on schematics with estimated wire loads (no block is drawn yet). Model rows are the C++ loop model fed by block simulations of the same bench at the corner. The loop rows come from the settling run of the loop bench, and the rows marked check from its ten-cycle transistor check. The drift rows give the worst of four temperature ramps at each process corner (27 to -40 C, 27 to 105 C, -40 to 105 C and 105 to -40 C), each calibrated at its start temperature and then ramped with band and pump code frozen.

| Row | Limit | tt | ss | ff | Bench, run and view |
|---|---|---|---|---|---|
| lock, lock_typical: frequency error | at most 0.01 % | 0.0005 % | 0.0004 % | 0.0006 % | loop, settling run, schematic |
| lock_held, lock_held_typical: phase wander | at most 10 ps | 1.00 ps | 0.91 ps | 1.17 ps | loop, settling run, schematic |
| static_phase | at most 80 ps | 37.7 ps | 40.8 ps | 25.4 ps | loop, settling run, schematic |
| settled, the settling run's last 20 cycles | at least 1 | 1 | 1 | 1 | loop, settling run, schematic |
| power (tt) | at most 36 mW | 24.8 mW |  |  | loop, check, schematic |
| check_divide_min, check_divide_max | 32 | 32, 32 | 32, 32 | 32, 32 | loop, check, schematic |
| check_wrong_sign | at most 0 | 0 | 0 | 0 | loop, check, schematic |
| model_agreement | at most 20 % | 14.7 % | 17.2 % | 8.9 % | loop, model against settling run |
| bandwidth after trim | 3 to 5 MHz | 3.86 MHz | 3.76 MHz | 3.62 MHz | model |
| phase_margin after trim | at least 55 deg | 64.7 deg | 62.4 deg | 66.3 deg | model |
| cold_start | at most 40 us | 27.1 us | 26.0 us | 26.2 us | model |
| drift_lock, lock kept over four ramps | 1 | 1 | 1 | 1 | model, worst of four ramps |
| drift_bandwidth at the end of a ramp | 3 to 5 MHz | 3.38 MHz | 3.76 MHz | 3.11 MHz | model, worst of four ramps |
| drift_phase_margin at the end of a ramp | at least 55 deg | 64.7 deg | 61.4 deg | 65.5 deg | model, worst of four ramps |
| drift_vctrl_margin to the band's range | at least 0 V | 0.27 V | 0.41 V | 0.16 V | model, worst of four ramps |
| band_low | at most 3.90 GHz | 3.570 GHz | 3.569 GHz | 3.593 GHz | vco, schematic |
| band_high | at least 4.10 GHz | 4.276 GHz | 4.332 GHz | 4.237 GHz | vco, schematic |
| band_overlap | at least 0 MHz | 88.8 MHz | 87.1 MHz | 94.5 MHz | vco, schematic |
| vco_drift, -40 to 105 C at the search tap | at most 45 MHz | 29.2 MHz | 30.8 MHz | 40.7 MHz | vco, schematic |
| vco_ctrl_current | at most 1 uA | 0.104 uA | 0.011 uA | 0.050 uA | vco, schematic |
| vco_startup from the enables | at most 4000 ns | 2160 ns | 2295 ns | 1703 ns | vco, schematic |
| vco_settle after good or a 50 mV ctrl step | at most 400 ns | 131 ns | 226 ns | 120 ns | vco, schematic |
| vco_device_stress, largest terminal-pair voltage | at most 1.95 V | 1.832 V | 1.745 V | 1.918 V | vco, schematic |
| vco_junction_forward | at most 0.3 V | 0.044 V | 0.041 V | 0.045 V | vco, schematic |
| supply_pushing | at most 0.05 % | 0.0194 % | 0.0179 % | 0.0222 % | supply, schematic |
| supply_vreg_shift | at most 10 mV | 1.46 mV | 1.55 mV | 1.44 mV | supply, schematic |
| reference_spur (ss) | at most -42 dBc |  | -82.7 dBc |  | spur, schematic |
| pump_mismatch, codes 0, 29, 63 over 0.45 to 1.35 V | at most 5 % | 0.14 % | 0.49 % | 0.22 % | pfdcp, schematic |
| detector_pump_offset | at most 25 ps | 3.6 ps | 0.1 ps | 6.3 ps | pfdcp, schematic |
| forced_tap_error | at most 10 mV | 2.2 mV | 3.1 mV | 1.3 mV | pfdcp, schematic |
| fbq_clearance | at least 1.5 ns | 1.97 ns | 2.00 ns | 1.94 ns | div, schematic |
| regulator_output at 3.0 mA | 1.33 to 1.47 V | 1.409 V | 1.406 V | 1.418 V | regulator, schematic |
| regulator_output at 4.5 mA | 1.33 to 1.47 V | 1.405 V | 1.401 V | 1.415 V | regulator, schematic |
| regulator_step at 3.0 mA | at most 10 mV | 3.7 mV | 4.8 mV | 3.4 mV | regulator, schematic |
| regulator_step at 4.5 mA | at most 10 mV | 4.7 mV | 7.8 mV | 4.0 mV | regulator, schematic |
| logic_bench failures (cases) | at most 0 | 0 (28) |  |  | logic, model around the Verilated pll_ctrl |
| logic_reset unknown outputs | at most 0 | 0 |  |  | logic, Icarus reset test |
| static_phase_mismatch, worst of 10 samples (tt) | at most 80 ps | 68.8 ps | | | spur, schematic, 10 mismatch samples |

The worst ramp is -40 to 105 C at tt (3.38 MHz), 27 to -40 C at ss (3.76 MHz) and 27 to 105 C at ff (3.11 MHz), where vctrl falls from 0.79 to 0.51 V and the gain from 158 to 138 MHz/V. The drift at a fixed control voltage is U-shaped with its minimum between 27 and 66 C, so a band chosen at 27 C moves up in frequency towards either extreme. pll_ctrl neither re-trims the pump nor changes the band while running, and the ff ramp keeps 0.11 MHz of margin to 3 MHz. Along a ramp only the band curves follow the temperature: the pump, filter, detector, tap string and dividers keep their figures at the corner's temperature, so the drift rows leave out their temperature coefficients.

The worst of the ten mismatch samples of static phase rose from 48.7 ps (CI run on commit 17ac21a) to 68.8 ps with the 6-bit pump, whose unit devices are w 1 in place of w 2 and whose code switches are the kit's narrowest. No run has separated the two, and the row keeps 11 ps of margin.

The regulator's load is the oscillator core and the tap string. The core draws 3.58, 2.86 and 4.09 mA at tt, ss and ff (core_ma of the vco bench in the same CI run, read at the regulator's output, so the varactor's and the bank's bias dividers are included), and the tap string 0.202, 0.171 and 0.243 mA at 1.40 V (tap deck by hand at each corner, schematic). The load is therefore 3.78, 3.03 and 4.34 mA, inside the 3.0 to 4.5 mA at which the regulator rows run at every corner. The oscillator core draws more than the plan's 3 mA, the price of its temperature-compensated tail.

Rows that are not met or not built (jitter and the OpenROAD flow) and the parts not built (the layout and the datasheet) stand on the pending list, signoff/pending, with their reasons. The crossings that pair a process with the opposite resistor and capacitor corner, which no row can reach, stand there too (crossing_passives), with figures from doc/crossings.md.

The whole transistor loop takes about an hour of CPU for 1 us at tt, over the 30 minutes a corner that the sign-off allows, so the loop bench uses the two runs that the specification allows in its place. The settling run keeps the detector, pump, filter, tap string, bias, regulator, clk divider and the logic (in d_cosim) on transistors, with the oscillator and dividers as an ideal phase integrator. The integrator is fitted to the vco bench, scaled to the whole loop's frequency by a short probe run of the whole transistor loop, and scaled again by the oscillator's own settled frequency, read 1.2 us after start-up in a run of the oscillator with its bias and regulator on transistors (doc/failures.md, note 65). fb's edges and the output frequency are read from the integrator's phase, and the time step is held near 20 ps from 0.8 ns before every reference edge for 2 ns and may grow to 200 ps in between (note 49). The run stops where the filter zero's tail, started from the bench's phase error, drifts by at most 1.25 ps over the 20 cycles that the settling test reads (1.46 to 1.52 us here). A run that ends unsettled is run once more, up to 4 us, and a second unsettled run fails the bench with no figure printed (note 64). The transistor check runs every block on transistors for ten reference cycles from lock, with fb 0.25 ns ahead, counts the output cycles in each feedback period, and reads the pump's net charge in each cycle at its output. The whole transistor loop was also run once at tt for 1.2 us outside CI (`make loop-whole`, doc/whole_loop.md): it locked, with 0.0015 % of frequency error, 2.15 ps of wander and 11.8 ps of static phase error, on the circuits before the pump and oscillator rework and before the tank's bias, the regulator's zero and the 6-bit pump.

## 4 Use

The project needs the sign-off command `signoff`, installed on the build machine, besides ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3 with numpy and pytest (`.ci/run` installs the Python packages with pip). Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

The closed loop at the typical corner runs and prints its figures with

    make loop

and the unit tests, the model's tests, the logic tests and `signoff run` on every configuration in signoff/ run with

    make test

A CI run took 2589 s (43 minutes) on 8 cores on a clean clone of commit cba6aab with an empty HOME, over the 30 minutes that the specification aims at: about 110 s of tests, 2171 s of benches and 306 s of faults. The three runs before this design's tank, pump, regulator and ramp rows took 28 to 33 minutes. The vco bench now holds the settling run at a fixed 10 ps step (doc/failures.md, note 67) and six stress runs, and took 1540 to 1910 s of CPU a corner against 475 to 670 s before, the model bench sweeps the calibrated bands at five temperatures for its four ramps, and the loop bench runs the oscillator to 1.2 us beside its probe. signoff starts eight runs at a time in the order of the specification's rows, so the loop bench starts behind the vco, supply and spur runs, and every ngspice run except the loop bench's chain up to the end of its settling run runs at nice 10 (note 58). The measured time stands on the pending list as ci_time.

The blocks' short benches (vco, div, pfdcp, regulator, supply and model) run at the four crossings of the specification's ranges with

    make crossings

outside CI, from the configuration crossings/crossings.toml, which includes signoff/pll.toml and adds the crossings as corners. It takes about 40 minutes on 8 cores and gathers the rows of all four into build/crossings/figures.md. doc/crossings.md records its runs.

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
| crossings/ | the configuration of the crossings and the script that tabulates their rows |
| doc/ | design review table, design failure notes, the crossing runs, the whole-loop run, device tables (generated by bench/tables.py) |
| tests/ | unit tests of the measurement code, cases/, fixtures/, faults/ |

The specification names gdstk, Magic and netgen for the drawn block and OpenROAD for the logic. They are not used yet, because neither the layout nor the flow is built.
