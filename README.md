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

The pump is a current-steering pump whose up source is held to its down sink by a replica loop. Its 6-bit DAC gives 125 uA + 5 uA x code for codes 0 to 31 and 285 uA + 10 uA x (code - 32) for codes 32 to 63, so the current runs from 125 to 595 uA and a step is at most 3.9 % of the nominal current over the trim's range of 130 to 529 uA (208 to 51 MHz/V). The doubled step in the upper half keeps the full scale within the up source's headroom at 1.71 V, where a binary DAC with the 5 uA step would need 7 bits and 760 uA. Each mantissa leg has a twin that the range bit switches in series with the leg's own bit, so the pump decodes the code without logic gates. The filter is 19.5 kOhm in series with 36 pF, with 0.1 pF of MIM beside the oscillator's own 0.54 to 1.06 pF at vctrl. Every MOSFET of the tank stays within the 1.95 V for which the kit models its 1.8 V devices: the open bank switches sit with their plates at 1.10 V rather than vdd, and the varactor's section A, whose gates are biased at vreg, has its source and drain at 0.25 V rather than vss. The regulator scales vref, 0.757 V from a current-mode bandgap on the kit's vertical PNP, by 1.846, so vreg depends on resistor ratios and not on the resistor corner. The reference reaches the regulator through 8 Mohm into 3.2 pF once good is asserted, and the regulator has a PMOS input pair, a feedforward capacitor across a 30 uA divider and a latch that holds its soft-start switches open after good, so vreg carries at most 25.9 nV/rtHz at 1 and 4 MHz and settles within 0.5 mV by good (regulator rows, table below). The tail's gate line is filtered by 300 kohm and 40 pF, bypassed until good, and the tail node carries 20 pF. The oscillator's tail reference falls with temperature, and a resistor from vreg into the tail mirror adds a current that rises with it, which holds the drift at a fixed control voltage, at the search tap, to 13.1 to 38.8 MHz over -40 to 105 C at tt, ss and ff (vco bench, extracted tank, CI run on commit 702aa22), and the bias block's cascoded mirrors keep that reference nearly independent of the supply.

## 2 Operation

After reset, pll_ctrl enables the bias, then the regulator, and waits for the synchronised good flag. It then forces vctrl to tap 4 of the tap string (0.971 V), the upper half of the flat part of the varactor's gain, since the oscillator's drift after a calibration near room temperature moves vctrl down at either temperature extreme (doc/failures.md, note 82). It searches the band in four binary steps on the sign of the frequency error and keeps the better of the found band and its neighbour. The frequency meter reads the Gray steps of fb and fbq sampled on clk, whose direction gives the sign of the error and whose rate gives its size. The forced tap is then stepped towards the lock point, the gain K is taken as the slope of a quadratic fit at the interpolated lock voltage, and the target current is set to 270 uA x (100 MHz/V) / K. The code is the one whose DAC current lies nearest the target, clamped to 0 and 63, and is found by a second division in the half of the DAC that holds the target. The 270 uA places the trimmed bandwidth at tt at the geometric centre of the 3 to 5 MHz window, 3.87 MHz: the model bench gives 3.88 MHz at code 10, with 3.75 and 4.00 MHz one code either side (tt, model on schematic block runs, commit 89aa128). Last, the force is released, the detector is enabled, and lock is declared after LOCKCNT clk cycles in which win stays low and the sampled fbq does not change. After lock, a change of the sampled fbq, a stopped fb, or win in four clk cycles running clears locked and sets the loss-of-lock flag, and the loop relocks. A single win pulse, as from a 300 ps phase step, is ridden through. When no band or tap pair brackets 4 GHz, or the gain lies outside 51 to 208 MHz/V, cal_fail is set and the loop is closed on the nearest band with code 29 (270 uA), the code nearest the target at 100 MHz/V.

The register port (addr[3:0], wdata[7:0], we, rdata[7:0]) is synchronous to clk. The registers are listed below.

| Addr | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 start, 1 band override, 2 pump-code override | rw | 0x00 | bit 0 starts a calibration and reads 1 until the sequencer takes it; a start while busy is ignored |
| 1 | BAND | 3:0 | rw | BAND_PRESET | written: override value; read: band in use |
| 2 | ICP | 5:0 | rw | 29 | written: override value; read: code in use |
| 3 | TAP | 7 force, 2:0 tap | r | 0x04 | tap in use |
| 4 | LOCKCNT | 7:0 | rw | 128 | clean clk cycles before lock |
| 5 | STATUS | 0 locked, 1 loss of lock, 2 cal_fail, 3 busy, 4 reg_good, 5 fb active | r, bit 1 cleared by writing 1 | 0x08 (AUTO_CAL = 1) | |
| 6, 7 | FERR_LOW, FERR_HIGH | signed 16 bits | r | 0 | last frequency error at the oscillator, 1 MHz a count |
| 8 | KVCO | 7:0 | r | 0 | measured gain in MHz/V, saturating at 255 |
| 9 | STATE | 4:0 | r | 1 | sequencer state |

With the parameter AUTO_CAL = 1 the cold start runs from reset. With AUTO_CAL = 0, which the closed-loop transistor bench uses, pll_ctrl comes out of reset closed at its preset codes and calibrates when CTRL bit 0 is written.

## 3 Results

The figures below come from the CI run of `signoff run signoff/pll.toml` on a clean clone of commit 702aa22 with an empty HOME, which ended SIGNOFF PASS with 75 of 75 rows met, one run per bench and corner. The varactor and the bank are drawn: every bench that lists them simulates Magic's capacitance-only extraction, with each device's fingers merged into one multiplied device and varactor_rc's gate and well resistance, and the other blocks are schematics with estimated wire loads (marked "extracted tank" below). Model rows are the C++ loop model fed by block simulations of the same bench at the corner. The loop rows come from the settling run of the loop bench, and the rows marked check from its ten-cycle transistor check. The drift rows give the worst of four temperature ramps at each process corner (27 to -40 C, 27 to 105 C, -40 to 105 C and 105 to -40 C), each calibrated at its start temperature and then ramped with band and pump code frozen. The regulator rows at 1.71 and 1.89 V and -40 and 105 C give the range or the worst over those four points and the corner's own.

| Row | Limit | tt | ss | ff | Bench, run and view |
|---|---|---|---|---|---|
| lock, lock_typical: frequency error | at most 0.01 % | 0.0007 % | 0.0005 % | 0.0004 % | loop, settling run, extracted tank |
| lock_held, lock_held_typical: phase wander | at most 10 ps | 0.93 ps | 0.69 ps | 0.61 ps | loop, settling run, extracted tank |
| static_phase | at most 80 ps | 25.7 ps | 33.2 ps | 13.8 ps | loop, settling run, extracted tank |
| settled, the settling run's last 20 cycles | at least 1 | 1 | 1 | 1 | loop, settling run, extracted tank |
| power (tt) | at most 36 mW | 25.0 mW |  |  | loop, check, extracted tank |
| check_divide_min, check_divide_max | 32 | 32, 32 | 32, 32 | 32, 32 | loop, check, extracted tank |
| check_wrong_sign | at most 0 | 0 | 0 | 0 | loop, check, extracted tank |
| model_agreement | at most 20 % | 10.7 % | 14.7 % | 10.9 % | loop, model against settling run |
| bandwidth after trim | 3 to 5 MHz | 3.87 MHz | 3.76 MHz | 3.68 MHz | model |
| phase_margin after trim | at least 55 deg | 64.0 deg | 64.1 deg | 65.0 deg | model |
| cold_start | at most 40 us | 26.7 us | 26.3 us | 26.8 us | model |
| jitter (tt), 10 kHz to 62.5 MHz | at most 1.5 ps (stretch 1.2 ps) | 0.427 ps |  |  | model on SPICE noise runs, extracted tank |
| drift_lock, lock kept over four ramps | 1 | 1 | 1 | 1 | model, worst of four ramps |
| drift_bandwidth at the end of a ramp | 3 to 5 MHz | 3.38 MHz | 3.69 MHz | 3.68 MHz | model, worst of four ramps |
| drift_phase_margin at the end of a ramp | at least 55 deg | 63.0 deg | 62.6 deg | 64.1 deg | model, worst of four ramps |
| drift_vctrl_margin to the band's range | at least 0 V | 0.41 V | 0.44 V | 0.29 V | model, worst of four ramps |
| band_low | at most 3.90 GHz | 3.567 GHz | 3.542 GHz | 3.578 GHz | vco, extracted tank |
| band_high | at least 4.10 GHz | 4.190 GHz | 4.246 GHz | 4.122 GHz | vco, extracted tank |
| band_overlap | at least 0 MHz | 93.9 MHz | 94.7 MHz | 92.2 MHz | vco, extracted tank |
| vco_drift, -40 to 105 C at the search tap | at most 45 MHz | 13.1 MHz | 26.9 MHz | 38.8 MHz | vco, extracted tank |
| vco_ctrl_current | at most 1 uA | 0.127 uA | 0.127 uA | 0.208 uA | vco, extracted tank |
| vco_startup from the enables | at most 4000 ns | 1222 ns | 1624 ns | 976 ns | vco, extracted tank |
| vco_startup_kick | at most 1 mV | 0.61 mV | 0.54 mV | 0.66 mV | vco, extracted tank |
| vco_settle after good or a 50 mV ctrl step | at most 400 ns | 20.2 ns | 15.1 ns | 20.1 ns | vco, extracted tank |
| band_settle, band 8 to 4 and back | at most 192 ns | 143.2 ns | 143.1 ns | 124.0 ns | vco, extracted tank |
| band_change_forward | at most 0.3 V | 0.148 V | 0.149 V | 0.156 V | vco, extracted tank |
| fm_noise_vreg, worse of 1 and 4 MHz | at most 10 Hz/rtHz | 5.38 | 1.91 | 9.56 | vco, .noise and pushing runs, extracted tank |
| fm_noise_tail | at most 10 Hz/rtHz | 2.80 | 3.06 | 2.33 | vco, .noise and pushing runs, extracted tank |
| fm_noise_tank_bias | at most 10 Hz/rtHz | 2.52 | 3.25 | 2.19 | vco, .noise and pushing runs, extracted tank |
| vco_device_stress, largest terminal-pair voltage | at most 1.95 V | 1.844 V | 1.749 V | 1.939 V | vco, extracted tank |
| vco_junction_forward | at most 0.3 V | 0.044 V | 0.039 V | 0.057 V | vco, extracted tank |
| supply_pushing | at most 0.05 % | 0.0103 % | 0.0124 % | 0.0118 % | supply, extracted tank |
| supply_vreg_shift | at most 10 mV | 0.28 mV | 0.39 mV | 0.23 mV | supply, extracted tank |
| reference_spur (ss) | at most -42 dBc |  | -68.7 dBc |  | spur, extracted tank |
| static_phase_mismatch (tt), mean less and plus three sigma | -80 to 80 ps | -35.3 to +22.7 ps | | | spur, extracted tank, 30 mismatch samples |
| static_phase_mismatch_worst (tt) | at most 80 ps | 25.1 ps | | | spur, extracted tank, 30 mismatch samples |
| pump_mismatch, codes 0, 29, 63 over 0.45 to 1.35 V | at most 5 % | 0.14 % | 0.49 % | 0.22 % | pfdcp, schematic |
| detector_pump_offset | at most 25 ps | 0.36 ps | 0.20 ps | 16.4 ps | pfdcp, schematic |
| forced_tap_error | at most 10 mV | 2.2 mV | 3.1 mV | 1.3 mV | pfdcp, schematic |
| fbq_clearance | at least 1.5 ns | 1.97 ns | 2.00 ns | 1.94 ns | div, schematic |
| regulator_output at 3.0 and 4.5 mA, with the four points | 1.33 to 1.47 V | 1.392 to 1.413 V | 1.392 to 1.420 V | 1.402 to 1.410 V | regulator, schematic |
| regulator_step at 3.0 and 4.5 mA, with the four points | at most 10 mV | 3.3 mV | 3.4 mV | 3.4 mV | regulator, schematic |
| regulator_noise at 1 and 4 MHz, with the four points | at most 35 nV/rtHz | 24.6 nV | 24.0 nV | 25.9 nV | regulator, .noise, schematic |
| regulator_start_peak, enables to good, with the four points | at most 1.47 V | 1.413 V | 1.420 V | 1.410 V | regulator, schematic |
| regulator_settle after good at 3.0 and 4.5 mA, with the four points | at most 250 ns | 0 ns | 0 ns | 0 ns | regulator, schematic |
| reference_voltage at the four points | 0.738 to 0.776 V | 0.749 to 0.760 V | 0.750 to 0.764 V | 0.750 to 0.757 V | regulator, schematic |
| cml_clock_margin | at least 1.5 | 3.67 | 3.36 | 3.67 | div, schematic |
| cml_clock_margin_hot_low at 1.71 V and 105 C | at least 1.5 | 2.83 | 3.36 | 2.18 | div, schematic |
| logic_bench failures (cases) | at most 0 | 0 (37) |  |  | logic, model around the Verilated pll_ctrl |
| logic_reset unknown outputs | at most 0 | 0 |  |  | logic, Icarus reset test |
| setup_slack, slow and fast library corners | at least 0 ns | 0.956 ns |  |  | flow, routed layout with its parasitics |
| hold_slack, slow and fast library corners | at least 0 ns | 0.157 ns |  |  | flow, routed layout with its parasitics |
| routed: DRC, unrouted and antenna violations | at most 0 | 0 |  |  | flow, routed layout |

The drawn cells' own rows, from signoff/varactor.toml and signoff/capbank.toml on the extracted layout, are given below.

| Row | Limit | tt | ss | ff | Configuration and view |
|---|---|---|---|---|---|
| unit_step, bit 0 on a 1.05 pF tank | 30 to 50 MHz | 37.7 MHz | 44.2 MHz | 31.7 MHz | capbank, extracted |
| unit_q, bit 0 closed | at least 25 | 72.4 | 28.0 | 1000 (bound) | capbank, extracted |
| varactor_q, least over ctrl 0.35 to 1.45 V | at least 40 | 12.7 | 13.0 | 12.5 | varactor, extracted (pending) |
| varactor_ratio | at least 2 | 1.92 | 1.97 | 1.87 | varactor, extracted (pending) |

The lines into the oscillator are each held to 10 Hz/rtHz of frequency noise at 1 and 4 MHz. The vco bench takes each line's noise density from .noise of the blocks that drive it at their operating point with good asserted, and multiplies it by the oscillator's frequency change per volt of that line alone, in the preset band at lock. vreg carries 22.3, 24.0 and 20.7 nV/rtHz at 1 MHz with the oscillator as its load, and the oscillator moves 241, 79 and 462 MHz/V with vreg and 2.44, 3.67 and 1.45 MHz/uA with iref at tt, ss and ff (same CI run, extracted tank). After a vsd step the drawn varactor's gates recover over about 80 ns at ss, so the bench waits 90 ns before that line's window (doc/failures.md, note 100). The tail's gate line is filtered by 300 kohm and 40 pF after good, and a resistor from vreg into the tail mirror keeps vco_drift within its limit at ff with the tail capacitor in place (doc/failures.md, notes 87 and 95). The static phase over mismatch reads a mean of -6.3 ps and a sigma of 9.7 ps over the 30 samples (spur bench at tt, extracted tank, same CI run).

The integrated jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. The model bench at tt takes the oscillator's impulse sensitivity from 32 charge kicks of about 1 % of q_max spread over the phases of one cycle, across the tank, on one output and on the tail node (half of them at half the charge), in one transient at the lock point after trim. The devices' noise comes from .noise at sixteen frozen phases of the cycle, for the core pairs, the tail device, the coil's loss, the varactor and the bank, and each line into the oscillator adds its noise density times the oscillator's measured sensitivity to it, as in the fm_noise rows. The pump's noise is taken with both sources switched on and averaged over its on-time, and the filter resistor's noise is the model's own. The model shapes every source by the closed-form loop at the trimmed point and integrates from 10 kHz to 62.5 MHz. It gave 0.427 ps against 1.5 ps (the CI run above, and the same in the model bench at tt on commit 0f17c65, on SPICE noise runs of the extracted varactor and bank with the other blocks as schematics), with the pump at 29.2 % of the variance, the tail device's flicker noise at 26.7 %, vreg through the pushing at 22.5 % and the tail's gate line at 11.1 %. The oscillator's own devices give -105.1 dBc/Hz at 1 MHz open loop, and the closed loop -108.8 dBc/Hz. The reference is not part of the IP: a crystal oscillator at -140 dBc/Hz at 10 kHz falling 10 dB a decade to a -155 dBc/Hz floor is assumed, which adds 0.077 ps (0.434 ps together). doc/plots/phase_noise.png plots each source through the loop, and the detector's own timing noise is not in the figure (jitter_detector on the pending list).

pll_ctrl is taken through the stock OpenROAD flow scripts on sky130hd with a 16 ns clk, repaired at the slow and fast library corners together, and the flow bench times the routed design with its extracted parasitics at each corner alone with a 5% derate. It read a worst setup slack of 0.956 ns (slow corner) and a worst hold slack of 0.157 ns (fast corner), with no routing DRC violation, unrouted net or antenna violation, on 5583 cells and 53616 um2 in a core of 313.7 by 312.8 um (`signoff sim signoff/pll.toml flow` on commit fa32a45 and the CI run above, routed layout). The flow took 14.1 minutes on two cores alone and 15.3 minutes in the CI run, over the 10 minutes that a bench in CI should take, most of it in detailed routing, and it stays in `signoff run`. flow/README.md gives its settings and constraints, and doc/plots/pll_ctrl.png shows the routed metal.

The drift rows are met at every corner in this run. drift_bandwidth reads its lowest, 3.38 MHz, at tt on the ramp from -40 to 105 C, where the loop calibrated at -40 C locks in band 4 at 0.983 V and the tuning gain falls as the oscillator warms (model bench on block runs with the extracted tank, same CI run). At a fixed control voltage the oscillator's frequency is lowest between 27 and 66 C, so a loop calibrated near room temperature moves vctrl down whichever way the temperature goes, and pll_ctrl searches the band at tap 4 so that the lock point starts high enough on the varactor's flat gain (doc/failures.md, note 82). pll_ctrl neither re-trims the pump nor changes the band while running. Along a ramp only the band curves follow the temperature: the pump, filter, detector, tap string and dividers keep their figures at the corner's temperature, so the drift rows leave out their temperature coefficients.

The regulator's load is the oscillator core with the varactor's and the bank's bias dividers, and the tap string. The core draws 3.56, 2.92 and 4.11 mA at tt, ss and ff (core_ma of the vco bench in the same CI run, read at the regulator's output), and the tap string 0.202, 0.171 and 0.243 mA at 1.40 V (tap deck by hand at each corner on the circuits before the bandgap, schematic). The regulator rows run at 3.0 and 4.5 mA at every corner, which covers that load. The oscillator core draws more than the plan's 3 mA, the price of its temperature-compensated tail.

The drawn varactor's Q and Cmax/Cmin are not met and stand on the pending list, signoff/pending, with their figures, and so do the parts not built: the datasheet, and the detector's timing noise in the jitter estimate. The crossings that pair a process with the opposite resistor and capacitor corner, which no row can reach, stand there too (crossing_passives), with figures from doc/crossings.md, and so does the run of the vco, supply, model and pfdcp benches at the crossings on the present circuits, which has not been made (crossings_quiet_lines). This CI run took 5098 s (85.0 minutes), against the 30 minutes that the specification aims at (ci_time).

The whole transistor loop takes about an hour of CPU for 1 us at tt, over the 30 minutes a corner that the sign-off allows, so the loop bench uses the two runs that the specification allows in its place. The settling run keeps the detector, pump, filter, tap string, bias, regulator, clk divider and the logic (in d_cosim) on transistors, with the oscillator and dividers as an ideal phase integrator. The integrator is fitted to the vco bench, scaled to the whole loop's frequency by a short probe run of the whole transistor loop, and scaled again by the oscillator's own settled frequency, read 1.2 us after start-up in a run of the oscillator with its bias and regulator on transistors (doc/failures.md, note 65). fb's edges and the output frequency are read from the integrator's phase, and the time step is held near 20 ps from 0.8 ns before every reference edge for 2 ns and may grow to 200 ps in between (note 49). The run stops where the filter zero's tail, started from the bench's phase error, drifts by at most 1.25 ps over the 20 cycles that the settling test reads (1.46 to 1.52 us here). A run that ends unsettled is run once more, up to 4 us, and a second unsettled run fails the bench with no figure printed (note 64). The transistor check runs every block on transistors for ten reference cycles from lock, with fb 0.25 ns ahead, counts the output cycles in each feedback period, and reads the pump's net charge in each cycle at its output. The whole transistor loop was also run once at tt for 1.2 us outside CI (`make loop-whole`, doc/whole_loop.md): it locked, with 0.0015 % of frequency error, 2.15 ps of wander and 11.8 ps of static phase error, on the circuits before the pump and oscillator rework and before the tank's bias, the regulator's zero and the 6-bit pump.

## 4 Use

The project needs the sign-off command `signoff`, installed on the build machine, besides ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++, Magic, netgen and KLayout with its Python module in $PYTHON_EXE, the OpenROAD flow scripts in $FLOW_HOME with OpenROAD, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3 with numpy, pytest and gdstk (`.ci/run` installs the Python packages with pip from the package registry). `make plot-noise` also needs matplotlib. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

The closed loop at the typical corner runs and prints its figures with

    make loop

and the unit tests, the model's tests, the logic tests and `signoff run` on every configuration in signoff/ run with

    make test

A CI run took 5098 s (85.0 minutes) on 8 cores on a clean clone of commit 702aa22 with an empty HOME, over the 30 minutes that the specification aims at, of which the pll configuration's rows took 4426 s and its faults 584 s. The vco bench takes about 4400 to 5600 s of CPU a corner on the extracted tank and sets the end, and the flow bench adds about 15 minutes on two cores beside it. The vco bench holds the settling run at a fixed 10 ps step (doc/failures.md, note 67) and six stress runs, the model bench sweeps the calibrated bands at five temperatures for its four ramps, and the loop bench runs the oscillator to 1.2 us beside its probe. signoff starts eight runs at a time in the order of the specification's rows, and every ngspice run except the loop bench's chain up to the end of its settling run runs at nice 10 (note 58). The measured time stands on the pending list as ci_time.

The blocks' short benches (vco, div, pfdcp, regulator, supply and model) run at the four crossings of the specification's ranges with

    make crossings

outside CI, from the configuration crossings/crossings.toml, which includes signoff/pll.toml and adds the crossings as corners. It takes about 40 minutes on 8 cores and gathers the rows of all four into build/crossings/figures.md. doc/crossings.md records its runs.

A single block bench runs with `make bench-NAME CORNER=tt` (NAME one of vco, div, pfdcp, regulator, supply, spur, loop, model, logic, tables), and `make flow` runs the flow bench alone in build/flow. Every bench deck is a plain ngspice file in bench/, and `make hand-DECK` runs one with its default parameters at tt in build/hand/. `make loop-whole` runs the whole transistor loop at tt for an hour of CPU, `make loop-behavioural` the behavioural loop that fixed the loop dynamics before the transistor blocks were swapped in, and `make varactor-map` the varactor's Q and Cmax/Cmin against finger size at 4 GHz, for ten fingers in one device with the gate fed from one end and the well tapped at the fingers' ends, which the drawn cell cannot give (doc/failures.md, note 96).

## 5 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, pll.spice for the top level, and varactor_rc.spice, the level above the drawn varactor with its gate and well resistance |
| layout/ | the gdstk scripts of the drawn varactor and bank, and the script that draws their PNGs |
| bench/ | bench scripts and plain ngspice decks, the measurement code and the behavioural loop |
| rtl/, tb/ | pll_ctrl in SystemVerilog, its co-simulation wrapper, the SystemVerilog testbench and the reset test |
| flow/ | pll_ctrl's settings and constraints for the OpenROAD flow scripts, the script that runs the flow, and the script that draws the routed layout's PNG |
| model/ | the C++ loop model around the Verilated pll_ctrl, its jitter mode, its parameter sets for the logic bench, its tests and the phase noise plot script |
| signoff/ | the locked limits, pll.toml, the configurations of the drawn varactor and bank, and the pending list |
| crossings/ | the configuration of the crossings and the script that tabulates their rows |
| doc/ | design review table, design failure notes, the crossing runs, the whole-loop run, the drawn blocks' attempt records, device tables (generated by bench/tables.py), layout plots (generated by `make layout`), the phase noise plot (generated by `make plot-noise` from the model bench's table) and the routed logic's plot (flow/plot.py) |
| tests/ | unit tests of the measurement code, cases/, fixtures/, faults/ |

The varactor and the switched bank are drawn by one gdstk script each, layout/varactor.py and layout/capbank.py, which `make layout` runs into build/gds before it draws doc/plots/varactor.png and doc/plots/capbank.png with KLayout. signoff/varactor.toml and signoff/capbank.toml judge each cell alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, capacitance-only extraction, and the cell's own rows on the extracted netlist. signoff/pll.toml gives both cells their layout, so every bench that lists them simulates the extracted netlists. The extraction keeps no resistance, so spice/varactor_rc.spice adds the gate and well resistance and the n-well's sidewall junction computed from the drawn fingers, and every deck includes it. pll_ctrl is taken through the stock OpenROAD flow scripts on sky130hd (flow/README.md), and the flow bench times the routed design at the slow and fast library corners.
