# Crossings of the specification's ranges

The three sign-off corners pair slow devices with a hot die, a low supply and high resistors and capacitors (ss), and fast devices with a cold die, a high supply and low resistors and capacitors (ff). The specification's ranges (1.71 to 1.89 V, -40 to 105 C, the kit's process and resistor and capacitor corners, coil Q 10 to 12) also allow the crossings below, at which every block's short bench is run once outside CI. crossings/crossings.toml includes signoff/pll.toml and adds the crossings as corners, so the locked limits file stays unchanged and CI, which runs only signoff/*.toml, does not run them. `make crossings` runs the vco, div, pfdcp, regulator, supply and model benches at each crossing with `signoff sim`, which compares every figure that a row holds with that row's limit, and crossings/table.py gathers the four logs into one table (build/crossings/figures.md). The model bench calibrates and locks on the crossing's own block runs, so its bandwidth, phase margin, cold start and drift rows are those of the crossing.

## 1 Crossings

The four crossings are listed below.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | 10 |
| fast_hot_low | ff | 1.71 V | 105 C | low | 12 |
| slow_fast_rc | ss | 1.71 V | 105 C | low | 10 |
| fast_slow_rc | ff | 1.89 V | -40 C | high | 12 |

slow_cold and fast_hot_low differ from the ss and ff corners only in supply and temperature, so a row's `at` key can hold them at every corner (ss with at = {temp = -40} is slow_cold, ff with at = {vdd = 1.71, temp = 105} is fast_hot_low). slow_fast_rc and fast_slow_rc pair a process with the opposite resistor and capacitor corner, which no row can reach, so their cases stand on the pending list with their figures (crossing_passives).

## 2 First run

The first run was made on commit f7485a8, with the reference and regulator, dividers and benches as they stood after the three-corner sign-off. fast_hot_low and fast_slow_rc met every row that their benches print. slow_cold and slow_fast_rc did not, as listed below. The jitter rows are not measured at any point, because the jitter estimate is not built yet (signoff/pending).

| Crossing | Row or run | Figure | Cause | Fix, and failure note |
|---|---|---|---|---|
| slow_cold | every vco row | stress run stopped | every stepping method failed and ngspice's transient operating point converged on the expected point, which the runs refused | a failed method is excused when a later one converges, and the run prints the count (note 72) |
| slow_cold | every model row | divider deck stopped | the same, in the divider deck | the same (note 72) |
| slow_cold | regulator_step_4ma5 | 17.47 mV, limit 10 mV | the regulator's driver XM3 ran in triode, with 0.09 V across it, because the pass gate sits lowest at -40 C | driver degeneration halved again, zero moved to about 3 MHz (note 73) |
| slow_fast_rc | regulator_output_3ma0, _4ma5 | 1.543, 1.536 V, limits 1.33 to 1.47 V | vref was the Vgs of the beta multiplier's diode, whose current goes as 1/R squared, so the low resistor corner raised it to 0.832 V | a current-mode bandgap on the kit's vertical PNP sets vref from resistor ratios, and the regulator's tails take the old diode's line, vbn (notes 77 to 79) |
| slow_fast_rc | regulator_step_3ma0, _4ma5 | 16.57, 26.73 mV, limit 10 mV | vreg at 1.54 V left the pass device 0.17 V at 1.71 V | the bandgap above |
| slow_fast_rc | vco_drift | 46.73 MHz, limit 45 MHz | the tail reference's temperature shaping was tuned against the old vref's own drift, which the resistor corner moved | the tail reference refitted to the bandgap's V/R current, with a small negative slope of vref (note 78) |
| slow_fast_rc | every div row, every model row | chain does not divide at 4.0 GHz | the second div2_cml did not start, because its latches lost gain with low-resistor loads at 105 C | loads 710 ohm and data and latch pairs 16 um wide (notes 75 and 76) |

fast_slow_rc kept vreg only 13 to 19 mV inside the low limit (1.349 V at 4.5 mA), from the same cause as slow_fast_rc, and fast_hot_low's detector and pump offset read 23.6 ps against 25 ps.

The rows of the first run are listed below, as crossings/table.py wrote them from the run's logs (schematic, model rows on the crossing's block runs).

| Row | Limit | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|---|
| band_low | at most 3.9 | not measured | 3.627 GHz | 3.7 GHz | 3.473 GHz |
| band_high | at least 4.1 | not measured | 4.228 GHz | 4.322 GHz | 4.249 GHz |
| band_overlap | at least 0 | not measured | 87.01 MHz | 95.08 MHz | 79.74 MHz |
| supply_pushing | at most 0.05 | 0.03511 % | 0.003977 % | 0.008169 % | 0.02116 % |
| bandwidth | at least 3, at most 5 | not measured | 3.713 MHz | not measured | 3.742 MHz |
| phase_margin | at least 55 | not measured | 65.77 deg | not measured | 64.26 deg |
| cold_start | at most 40 | not measured | 26.04 us | not measured | 26.42 us |
| jitter |  | not measured | not measured | not measured | not measured |
| jitter_stretch |  | not measured | not measured | not measured | not measured |
| divider_range_low | at most 3.5 | 3.5 GHz | 3.5 GHz | not measured | 3.5 GHz |
| divider_range_high | at least 4.6 | 4.6 GHz | 4.6 GHz | not measured | 4.6 GHz |
| fbq_clearance | at least 1.5 | 2.084 ns | 1.967 ns | not measured | 1.938 ns |
| fbq_lag | at least 1.5, at most 2.5 | 2.079 ns | 2.047 ns | not measured | 2.042 ns |
| forced_tap_error | at most 10 | 3.148 mV | 0.5486 mV | 1.808 mV | 2.415 mV |
| win_stopped_feedback | at least 1 | 1 | 1 | 1 | 1 |
| win_in_lock | at most 0 | 0 | 0 | 0 | 0 |
| pump_mismatch | at most 5 | 0.3237 % | 0.5063 % | 0.4905 % | 0.2207 % |
| detector_pump_offset | at most 25 | 15.05 ps | 23.59 ps | 0.2322 ps | 4.047 ps |
| regulator_output_3ma0 | at least 1.33, at most 1.47 | 1.426 V | 1.43 V | **1.543 V, missed** | 1.353 V |
| regulator_output_4ma5 | at least 1.33, at most 1.47 | 1.421 V | 1.426 V | **1.536 V, missed** | 1.349 V |
| regulator_step_3ma0 | at most 10 | 4.782 mV | 4.798 mV | **16.57 mV, missed** | 3.53 mV |
| regulator_step_4ma5 | at most 10 | **17.47 mV, missed** | 7.307 mV | **26.73 mV, missed** | 4.258 mV |
| vco_ctrl_current | at most 1 | not measured | 0.05106 uA | 0.01414 uA | 0.1586 uA |
| vco_startup | at most 4000 | not measured | 1537 ns | 1585 ns | 2535 ns |
| vco_startup_kick | at most 1 | not measured | 0.5577 mV | 0.5708 mV | 0.6448 mV |
| vco_drift | at most 45 | not measured | 38.57 MHz | **46.73 MHz, missed** | 36.76 MHz |
| vco_device_stress | at most 1.95 | not measured | 1.758 V | 1.866 V | 1.919 V |
| vco_junction_forward | at most 0.3 | not measured | 0.03859 V | 0.03974 V | 0.04664 V |
| vco_settle | at most 400 | not measured | 150.8 ns | 220.7 ns | 215.9 ns |
| drift_lock | at least 1 | not measured | 1 | not measured | 1 |
| drift_vctrl_margin | at least 0 | not measured | 0.2128 V | not measured | 0.2631 V |
| drift_phase_margin | at least 55 | not measured | 65.43 deg | not measured | 62.5 deg |
| drift_bandwidth | at least 3, at most 5 | not measured | 3.343 MHz | not measured | 3.381 MHz |
| supply_vreg_shift | at most 10 | 1.755 mV | 1.658 mV | 2.866 mV | 1.477 mV |

## 3 Second run

The second run was made on commit 51dd807, with the bandgap reference, the regulator's driver, the CML dividers' wider pairs and the run wrapper's operating-point rule in. Every row that the benches printed was met at all four crossings, with the regulator within 1.380 to 1.430 V and its step peaks at most 7.0 mV, and the dividers' clock margin at least 2.18. The vco bench completed at fast_hot_low and slow_fast_rc, where vco_drift read 35.5 and 38.2 MHz against 46.7 MHz before at slow_fast_rc. It stopped in its settling run at slow_cold and fast_slow_rc, where the frequency was still moving by 0.41 and 0.20 MHz over the last 800 cycles before the ctrl step. Closing the soft-start switch at good drew the soft-start capacitor's charge from the bandgap's output, whose source resistance is several times that of the old reference, and vref dipped by about 42 mV (doc/failures.md, note 81). The soft-start capacitor is now a quarter the size behind a resistor four times longer, and the dip is about 8 mV. At ff the oscillator's tail reference, which follows vref through the V/R current, still creeps by about 1.3 MHz over 0.6 us after good, so the settling run now steps ctrl 0.9 us after good, where the final frequency before the step is read after the creep.

## 4 Final run

The final run holds the circuits of commit 273780c. `make crossings` on that commit ran the div, pfdcp, regulator, supply and model benches, and its vco runs were stopped once the settling run's timing changed, so the vco bench was run again at each crossing with `signoff sim crossings/crossings.toml vco` on commit b98a76f, whose circuits are the same. Every row that the benches print was met at all four crossings. vco_settle reads 332.6 ns at slow_cold, whose good rises last, and 135.8 to 180.8 ns at the other three, vco_drift 25.2 to 38.2 MHz, and the largest device stress 1.921 V at fast_slow_rc. The regulator holds vreg within 1.380 to 1.430 V and vref within 0.740 to 0.768 V over the crossings and the supply and temperature points of its rows, and the second CML stage's clock margin is at least 2.18. The jitter rows are not measured, as in the first run.

The rows of the final run are listed below, as crossings/table.py wrote them from the two runs' logs (schematic, model rows on the crossing's block runs). A row with an at key runs at its own supply and temperature at each crossing, and its cell names the point that signoff reports.

| Row | Limit | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|---|
| band_low | at most 3.9 | 3.578 GHz | 3.634 GHz | 3.743 GHz | 3.479 GHz |
| band_high | at least 4.1 | 4.398 GHz | 4.237 GHz | 4.395 GHz | 4.226 GHz |
| band_overlap | at least 0 | 82.87 MHz | 86.83 MHz | 102.7 MHz | 71.21 MHz |
| supply_pushing | at most 0.05 | 0.02869 % | 0.004452 % | 0.009811 % | 0.01665 % |
| bandwidth | at least 3, at most 5 | 3.763 MHz | 3.525 MHz | 3.907 MHz | 3.759 MHz |
| phase_margin | at least 55 | 62.97 deg | 67.2 deg | 64.96 deg | 63.53 deg |
| cold_start | at most 40 | 26.98 us | 25.75 us | 25.19 us | 27.19 us |
| jitter |  | not measured | not measured | not measured | not measured |
| jitter_stretch |  | not measured | not measured | not measured | not measured |
| divider_range_low | at most 3.5 | 3.5 GHz | 3.5 GHz | 3.5 GHz | 3.5 GHz |
| divider_range_high | at least 4.6 | 4.6 GHz | 4.6 GHz | 4.6 GHz | 4.6 GHz |
| fbq_clearance | at least 1.5 | 2.084 ns | 1.967 ns | 2.004 ns | 1.938 ns |
| fbq_lag | at least 1.5, at most 2.5 | 2.079 ns | 2.047 ns | 2.066 ns | 2.042 ns |
| cml_clock_margin | at least 1.5 | 4 | 2.181 | 2.181 | 4 |
| cml_clock_margin_hot_low | at least 1.5 | 3.364 at temp=105 vdd=1.71 | 2.181 at temp=105 vdd=1.71 | 2.181 at temp=105 vdd=1.71 | 3.085 at temp=105 vdd=1.71 |
| forced_tap_error | at most 10 | 3.148 mV | 0.5486 mV | 1.808 mV | 2.415 mV |
| win_stopped_feedback | at least 1 | 1 | 1 | 1 | 1 |
| win_in_lock | at most 0 | 0 | 0 | 0 | 0 |
| pump_mismatch | at most 5 | 0.3237 % | 0.5063 % | 0.4905 % | 0.2207 % |
| detector_pump_offset | at most 25 | 15.05 ps | 23.59 ps | 0.2322 ps | 4.047 ps |
| regulator_output_3ma0 | at least 1.33, at most 1.47 | 1.419 V | 1.4 V | 1.41 V | 1.407 V |
| regulator_output_4ma5 | at least 1.33, at most 1.47 | 1.416 V | 1.397 V | 1.408 V | 1.405 V |
| regulator_step_3ma0 | at most 10 | 5.492 mV | 4.608 mV | 4.927 mV | 5.244 mV |
| regulator_step_4ma5 | at most 10 | 7.223 mV | 6.177 mV | 6.843 mV | 5.788 mV |
| regulator_output_3ma0_extremes | at least 1.33, at most 1.47 | 1.424 V at temp=-40 vdd=1.89, worst of 4 | 1.415 V at temp=-40 vdd=1.89, worst of 4 | 1.43 V at temp=-40 vdd=1.89, worst of 4 | 1.383 V at temp=105 vdd=1.71, worst of 4 |
| regulator_output_4ma5_extremes | at least 1.33, at most 1.47 | 1.422 V at temp=-40 vdd=1.89, worst of 4 | 1.413 V at temp=-40 vdd=1.89, worst of 4 | 1.428 V at temp=-40 vdd=1.89, worst of 4 | 1.38 V at temp=105 vdd=1.71, worst of 4 |
| regulator_step_3ma0_extremes | at most 10 | 5.492 mV at temp=-40 vdd=1.71, worst of 4 | 5.245 mV at temp=-40 vdd=1.71, worst of 4 | 4.927 mV at temp=105 vdd=1.71, worst of 4 | 6.164 mV at temp=-40 vdd=1.71, worst of 4 |
| regulator_step_4ma5_extremes | at most 10 | 7.223 mV at temp=-40 vdd=1.71, worst of 4 | 6.377 mV at temp=-40 vdd=1.71, worst of 4 | 6.843 mV at temp=105 vdd=1.71, worst of 4 | 7.532 mV at temp=-40 vdd=1.71, worst of 4 |
| reference_voltage | at least 0.738, at most 0.776 | 0.7644 V at temp=-40 vdd=1.89, worst of 4 | 0.7499 V at temp=105 vdd=1.71, worst of 4 | 0.7678 V at temp=-40 vdd=1.71, worst of 4 | 0.7402 V at temp=105 vdd=1.71, worst of 4 |
| vco_ctrl_current | at most 1 | 0.5572 uA | 0.01381 uA | 0.003517 uA | 0.09338 uA |
| vco_startup | at most 4000 | 2620 ns | 1652 ns | 1747 ns | 2421 ns |
| vco_startup_kick | at most 1 | 0.5739 mV | 0.5447 mV | 0.5419 mV | 0.6459 mV |
| vco_drift | at most 45 | 34.73 MHz | 35.49 MHz | 38.23 MHz | 25.21 MHz |
| vco_device_stress | at most 1.95 | 1.743 V | 1.739 V | 1.739 V | 1.921 V |
| vco_junction_forward | at most 0.3 | 0.04604 V | 0.03818 V | 0.03579 V | 0.0433 V |
| vco_settle | at most 400 | 332.6 ns | 135.8 ns | 135.6 ns | 180.8 ns |
| drift_lock | at least 1 | 1 | 1 | 1 | 1 |
| drift_vctrl_margin | at least 0 | 0.4216 V | 0.1528 V | 0.338 V | 0.4588 V |
| drift_phase_margin | at least 55 | 62.2 deg | 67.06 deg | 63.98 deg | 62.66 deg |
| drift_bandwidth | at least 3, at most 5 | 4.251 MHz | 3.338 MHz | 3.602 MHz | 3.753 MHz |
| supply_vreg_shift | at most 10 | 1.506 mV | 1.436 mV | 1.465 mV | 1.476 mV |

## 5 Run after the search tap moved

The mends of sections 2 to 4 moved one row at the standard corners. With the tail reference refitted to the bandgap, drift_bandwidth read 2.745 MHz at tt and 2.882 MHz at ss against its 3 MHz minimum (model bench on schematic block runs, CI run on commit b98a76f), while it held at every crossing in the final run. The frequency at a fixed control voltage is lowest between 27 and 66 C, so a loop calibrated near room temperature moves vctrl down at either extreme, and the search at tap 3 (0.83 V) could leave the lock point low enough for that drift to carry it below 0.6 V, where the varactor's gain falls at -40 C. pll_ctrl now searches the band at tap 4 (0.97 V), and the binary search's quick windows end at 128 cycles, which keeps the cold start clear of its limit when a lock point lies on that tap (doc/failures.md, notes 82 and 83).

The move changes the band and lock point that the vco, supply and model benches take, so `make crossings CROSSING_BENCHES="vco supply model"` ran those three benches again at all four crossings on commit 63b04f9. The div, pfdcp and regulator benches were not run again: their circuits and decks are those of the final run, and none of them reads the search tap. Every row that the three benches print was met at all four crossings, and the jitter rows are not measured. drift_bandwidth reads 3.248 to 4.380 MHz, against 3.338 to 4.251 MHz in the final run, cold_start 25.24 to 27.64 us, vco_drift at the new tap 25.67 to 37.43 MHz and vco_settle 135.7 to 333.2 ns. The smallest drift_vctrl_margin is 0.131 V, at fast_slow_rc.

The rows of this run are listed below, as crossings/table.py wrote them from the run's logs (schematic, model rows on the crossing's block runs).

| Row | Limit | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|---|
| band_low | at most 3.9 | 3.578 GHz | 3.634 GHz | 3.743 GHz | 3.479 GHz |
| band_high | at least 4.1 | 4.398 GHz | 4.237 GHz | 4.395 GHz | 4.226 GHz |
| band_overlap | at least 0 | 82.87 MHz | 86.83 MHz | 102.7 MHz | 71.21 MHz |
| supply_pushing | at most 0.05 | 0.03101 % | 0.00577 % | 0.009791 % | 0.01661 % |
| bandwidth | at least 3, at most 5 | 3.757 MHz | 3.546 MHz | 3.873 MHz | 3.766 MHz |
| phase_margin | at least 55 | 63.76 deg | 67.93 deg | 65.87 deg | 63.56 deg |
| cold_start | at most 40 | 25.43 us | 27.64 us | 25.24 us | 25.67 us |
| jitter |  | not measured | not measured | not measured | not measured |
| jitter_stretch |  | not measured | not measured | not measured | not measured |
| vco_ctrl_current | at most 1 | 0.473 uA | 0.01348 uA | 0.07081 uA | 0.0933 uA |
| vco_startup | at most 4000 | 2619 ns | 1652 ns | 1747 ns | 2424 ns |
| vco_startup_kick | at most 1 | 0.5577 mV | 0.5447 mV | 0.5303 mV | 0.6459 mV |
| vco_drift | at most 45 | 32.55 MHz | 35.35 MHz | 37.43 MHz | 25.67 MHz |
| vco_device_stress | at most 1.95 | 1.743 V | 1.739 V | 1.739 V | 1.921 V |
| vco_junction_forward | at most 0.3 | 0.04604 V | 0.03818 V | 0.03579 V | 0.0433 V |
| vco_settle | at most 400 | 333.2 ns | 140.9 ns | 135.7 ns | 180.8 ns |
| drift_lock | at least 1 | 1 | 1 | 1 | 1 |
| drift_vctrl_margin | at least 0 | 0.2827 V | 0.2263 V | 0.3395 V | 0.1309 V |
| drift_phase_margin | at least 55 | 61.16 deg | 66.9 deg | 65.67 deg | 62.01 deg |
| drift_bandwidth | at least 3, at most 5 | 3.248 MHz | 3.381 MHz | 3.517 MHz | 4.38 MHz |
| supply_vreg_shift | at most 10 | 1.505 mV | 1.436 mV | 1.466 mV | 1.475 mV |

## 6 Run on the quiet regulator

The regulator after the design review's findings on the lines into the oscillator has a filtered reference, a PMOS input pair, a feedforward capacitor and a 30 uA divider, and its decks start the bias and the regulator 512 ns apart as pll_ctrl does (doc/failures.md, notes 84, 85, 91 and 92). `make crossings CROSSING_BENCHES=regulator` ran the regulator bench at all four crossings on commit b80463a. Every row that it prints was met at every crossing and at the supply and temperature points of its rows: vreg within 1.368 to 1.430 V, step peaks at most 3.9 mV, noise at most 26.6 nV/rtHz at 1 and 4 MHz, a start-up peak of at most 1.430 V and 0 ns of settling after good. The rows are listed below, as crossings/table.py wrote them from the run's logs (schematic).

| Row | Limit | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|---|
| regulator_output_3ma0 | at least 1.33, at most 1.47 | 1.419 V | 1.407 V | 1.419 V | 1.398 V |
| regulator_output_4ma5 | at least 1.33, at most 1.47 | 1.416 V | 1.402 V | 1.415 V | 1.394 V |
| regulator_step_3ma0 | at most 10 | 2.261 mV | 2.305 mV | 2.573 mV | 1.5 mV |
| regulator_step_4ma5 | at most 10 | 3.337 mV | 3.419 mV | 3.894 mV | 1.844 mV |
| regulator_output_3ma0_extremes | at least 1.33, at most 1.47 | 1.42 V at temp=-40 vdd=1.89, worst of 4 | 1.41 V at temp=-40 vdd=1.89, worst of 4 | 1.43 V at temp=-40 vdd=1.89, worst of 4 | 1.379 V at temp=105 vdd=1.71, worst of 4 |
| regulator_output_4ma5_extremes | at least 1.33, at most 1.47 | 1.417 V at temp=-40 vdd=1.89, worst of 4 | 1.407 V at temp=-40 vdd=1.89, worst of 4 | 1.427 V at temp=-40 vdd=1.89, worst of 4 | 1.368 V at temp=105 vdd=1.71, worst of 4 |
| regulator_step_3ma0_extremes | at most 10 | 2.263 mV at temp=105 vdd=1.71, worst of 4 | 2.305 mV at temp=105 vdd=1.71, worst of 4 | 2.573 mV at temp=105 vdd=1.71, worst of 4 | 2.197 mV at temp=105 vdd=1.71, worst of 4 |
| regulator_step_4ma5_extremes | at most 10 | 3.428 mV at temp=105 vdd=1.71, worst of 4 | 3.419 mV at temp=105 vdd=1.71, worst of 4 | 3.894 mV at temp=105 vdd=1.71, worst of 4 | 3.242 mV at temp=105 vdd=1.71, worst of 4 |
| reference_voltage | at least 0.738, at most 0.776 | 0.7644 V at temp=-40 vdd=1.89, worst of 4 | 0.7499 V at temp=105 vdd=1.71, worst of 4 | 0.7678 V at temp=-40 vdd=1.71, worst of 4 | 0.7402 V at temp=105 vdd=1.71, worst of 4 |
| regulator_noise_1mhz | at most 35 | 19.5 nV | 25.94 nV | 24.67 nV | 20.63 nV |
| regulator_noise_4mhz | at most 35 | 19.34 nV | 22.8 nV | 20.71 nV | 21.03 nV |
| regulator_noise_1mhz_extremes | at most 35 | 23.93 nV at temp=105 vdd=1.71, worst of 4 | 25.94 nV at temp=105 vdd=1.71, worst of 4 | 24.67 nV at temp=105 vdd=1.71, worst of 4 | 25.69 nV at temp=105 vdd=1.71, worst of 4 |
| regulator_noise_4mhz_extremes | at most 35 | 24.01 nV at temp=105 vdd=1.71, worst of 4 | 22.8 nV at temp=105 vdd=1.71, worst of 4 | 20.71 nV at temp=105 vdd=1.71, worst of 4 | 26.6 nV at temp=105 vdd=1.89, worst of 4 |
| regulator_start_peak | at most 1.47 | 1.42 V | 1.408 V | 1.419 V | 1.398 V |
| regulator_start_peak_extremes | at most 1.47 | 1.42 V at temp=-40 vdd=1.89, worst of 4 | 1.41 V at temp=105 vdd=1.89, worst of 4 | 1.43 V at temp=-40 vdd=1.89, worst of 4 | 1.398 V at temp=-40 vdd=1.89, worst of 4 |
| regulator_settle_3ma0 | at most 250 | 0 ns | 0 ns | 0 ns | 0 ns |
| regulator_settle_4ma5 | at most 250 | 0 ns | 0 ns | 0 ns | 0 ns |
| regulator_settle_3ma0_extremes | at most 250 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 |
| regulator_settle_4ma5_extremes | at most 250 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 | 0 ns at temp=-40 vdd=1.71, worst of 4 |

## 7 Rows that hold the cases

Each case that a crossing showed is held in CI as listed below, except where a process meets the opposite resistor and capacitor corner.

| Case | Crossing | Held by |
|---|---|---|
| vref following the resistor corner | slow_fast_rc, fast_slow_rc | reference_voltage and the regulator rows at 1.71 and 1.89 V and -40 and 105 C at every corner; the two crossings themselves stand on the pending list as crossing_passives |
| regulator driver in triode at 4.5 mA | slow_cold | regulator_step_4ma5_extremes, whose ss point at 1.71 V and -40 C is slow_cold |
| second CML stage not starting | slow_fast_rc, fast_hot_low | cml_clock_margin at every corner, and cml_clock_margin_hot_low, whose ff point at 1.71 V and 105 C is fast_hot_low |
| vref dip and tail creep after good | slow_cold, fast_slow_rc, and ff | vco_settle at every corner |
| settling run ending before its ctrl step settled | slow_cold | unit tests of the settling script |
| operating points reached only by the transient operating point | slow_cold | unit tests of the run wrapper |
| lock point carried into the varactor's low-gain region by the drift after calibration | tt and ss, after the mends | drift_bandwidth at every corner, the worst over four ramps |
| cold start lengthened by a lock point on the search tap | ss, after the search tap moved | the logic bench's cases with band 6 on the search tap at every typed-in corner, and cold_start at every corner |

The regulator rows with their at points run the regulator bench at 12 more points and the clock-margin row runs the div bench at 3 more, which adds about 3 and 5 minutes of CPU to CI.

## 8 Open

No row that the benches print was missed at a crossing in the runs above. The vco, supply and model benches have not been run at the crossings since the tail filter, the bank's plate bias and the quiet regulator went in, nor the pfdcp bench since the detector got its own flip-flops, so their figures above are those of the earlier circuits and the case stands on the pending list (crossings_quiet_lines). slow_fast_rc and fast_slow_rc, which pair a process with the opposite resistor and capacitor corner, stand on the pending list as crossing_passives, with their figures from the runs above.
