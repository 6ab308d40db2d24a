# Design failures

Each note gives what failed, its cause and its fix, in the order they were met.

## 1 Lock detector missed win in every cycle

A steady phase error that raised win in every reference cycle kept locked high in the logic testbench. win was caught by a single toggle flop, which flips twice per clk cycle when win pulses at the reference rate, so the synchronised toggle never changed. The catcher is now a 3-bit Johnson counter clocked by win, which repeats only after six pulses, and the testbench keeps the case.

## 2 Logic clocked twice by one clk edge in co-simulation

With separate low and high thresholds the adc_bridge emits an unknown state during each edge, and Icarus counts 0 to x and x to 1 as two rising edges, so lock came early and a win pulse was missed in the ngspice smoke run. The bridges now use one threshold at half the supply.

## 3 Regulator decoupling wired as a weak capacitor

The MOS decoupling on vreg had its gate on vss and its drain on vreg, so each device gave about 13 fF and the regulator's loop crossed over near 35 MHz. The gates now sit on vreg.

## 4 Regulator limit cycle

The current-loaded output and the high-gain error amplifier formed two integrators, and the pass device at L 0.15 um had only about 230 ohm of output resistance, so the regulator oscillated in a large limit cycle. The amplifier output now carries a resistor and capacitor zero, the pass gate driver is degenerated and the pass device is drawn at L 0.5 um.

## 5 Regulator good flag glitched at enable

good went high for a moment when en rose, because the comparator output floated high while its tail was still off. The comparator output is now pulled low while en is low.

## 6 Disabled regulator loaded the reference

With the regulator disabled, its soft-start discharge switch drew 3 uA from vref and pulled it 32 mV low. A series switch, open while en is low, now isolates the soft-start path from vref.

## 7 CML latches did not regenerate

The first div2_cml gave outputs of 0.1 V, because its tail mirror sat in triode and the regular-Vt data and hold pairs of 4 um had too little gain. The pairs are now LVT devices of 8 um and the tail is wider, at L 0.25 um.

## 8 CML divider held at its balanced point

The exactly symmetric divider stayed at its balanced operating point in simulation and never divided. One load resistor is drawn about 1% long, which starts it without an initial condition.

## 9 Second divider stage at low tank swing

At ss, 4.6 GHz and 0.3 V of tank swing, the second div2_cml did not divide, because the first stage's output swing was too small for the second stage's clock pair. The load is now 600 ohm and the clock pair is 12 um wide.

## 10 Operating point of the dynamic dividers

At ff the divider deck's operating point stopped with a gmin-stepping failure, because the TSPC stages' dynamic nodes float at DC. The decks that hold TSPC stages set gminsteps=0, so that ngspice goes straight to source stepping.

## 11 Static offset from unequal switch drivers

up was driven through a buffer and upb through an inverter, so both PMOS steering switches were open at every fall of up, which gave about 45 ps of static offset. Every switch gate is now driven by one inverter from the flip-flop's Q or Q_N.

## 12 up lagged dn at the pump switches

A wide LVT PMOS steering switch loaded the up drivers, so up lagged dn by about 100 ps and the static offset was 16 ps at tt. The switches are now regular pfet_01v8 devices (w 16, L 0.15) driven by inv_4 on up and inv_2 on dn, and the offset is 3 ps.

## 13 Tank start by initial condition stalled the simulator

An initial-condition difference across the tank nodes forced 57 mA through the ideal coil at the operating point, and ngspice stalled. The oscillator bench starts the tank with a short current pulse, and the closed loop uses a difference of a few millivolts.

## 14 Standard-Vt core starved on 1.4 V

A complementary core of standard-Vt devices on the 1.4 V rail drew only 0.7 mA, with its tail in deep triode. Both pairs are now LVT devices, with widths set by the start-up loop gain.

## 15 Varactor tuned the wrong way

A pfet_01v8 inversion varactor on a 1.4 V tank either tuned the wrong way or had a U-shaped C-V curve over 0.35 to 1.45 V. The varactor now uses accumulation fingers with source and drain on vss and MIM-coupled gates biased from vreg, which needs vreg as a fifth port.

## 16 Band steps at time zero corrupted the sweep

Band bits driven by a step at time zero charged the bank's bias network for about 15 ns, which corrupted the first points of each band sweep. The bench drives the band bits at DC.

## 17 Tuning gain too low at the range ends

A varactor of two sections gave only 37 to 47 MHz/V at the ends of the control range at ss and ff. A third section, with gate biases at 1.4, 1.1 and 0.6 V, spreads the gain over the range.

## 18 Logic outputs late and wrong at the start of the closed loop

In the first closed-loop runs the regulator and bias were off for the first nanosecond and the oscillator died. d_cosim holds its outputs at zero until the logic reports them and then applies its own default delay of 1 ns, so bias_en and ldo_en fell at time zero. The co-simulation model now has a 10 ps delay, every control output leaves the logic through a kit buffer whose output takes the reset value at the operating point, and rst_n falls at 1 ps so that the reset is an edge.

## 19 Settling-run operating point did not converge

The ideal phase integrator of the settling run had no DC path, and fbq sat exactly on the bridges' threshold at the operating point, so ngspice fell back to transient operating points again and again. The phase source is off at the operating point, a 1 GOhm resistor to the start phase gives the node its DC value, and the start phase is half a cycle short of a quarter feedback period.

## 20 Whole transistor loop did not settle at tt

The first whole transistor loop at tt (band 6, vctrl preset 0.844 V, 1 us, 39 minutes of CPU) held its phase error between +0.5 and +0.73 ns with a slow oscillation of about 300 ns and never declared lock, and the ten-cycle transistor check showed C1 losing about 8 mV a cycle whatever the sign of the phase error. Both decks ran with device bypass (note 23), which skips re-evaluating the varactor's charge and made vctrl leak. With bypass off the transistor check at tt moves C1 with the sign of the phase error in every cycle past the oscillator's start-up, and the loop bench now judges that.

## 21 Operating point of the whole loop at ss

The transistor check's operating point at ss failed with gmin stepping turned off (source stepping and the transient operating point both failed). The loop decks keep gmin stepping, and the bench accepts the fall-back from dynamic to true gmin stepping, while a failed operating point still stops the run.

## 22 Register write lost in the closed loop

The first settling run never declared lock, because the LOCKCNT write ended before the logic accepted writes (it ignores them for two clk cycles after reset), and the register-port PWL times were rounded to four digits, which made some of them non-increasing. The write now spans three clk edges from 100 ns, with full-precision times, and locked rises in the settling run at every corner.

## 23 Device bypass broke the varactor's charge at 4 GHz

With `bypass=1` in the loop decks ngspice skipped re-evaluating devices whose terminals moved little, so the varactor's charge was not conserved, vctrl lost charge in every reference cycle and a lightly kicked tank at ff died. The loop decks no longer set bypass (KLU stays, since it gave the same waveforms). The transistor check at tt then counted 32 output cycles in every feedback period and moved C1 with the error in 10 of 11 cycles (loop bench, schematic). The one exception was the first cycle, in which the oscillator's start-up still pushed the varactor's charge onto C1 (note 24).

## 24 Transistor check started inside the oscillator's start-up

vctrl rises about 65 mV above C1 in the first 5 ns while the tank's amplitude builds, because the varactor's mean charge changes with the swing. The first reference edge of the check came at 5 ns, so the charge that flowed from that step into C1 was counted as the pump's correction. The probe run also lost its reference: its copy of fb started at 1 ps, caught the dividers' start-up edge on the up flip-flop only, and pumped vctrl to 1.7 V for 4 ns. The copy now starts at 2.5 ns, inside fb's first low phase, the probe fails if win rises, and the check's reference copies fb until the second regular fb edge before the pulse train takes over 0.1 ns behind fb, so the loop starts in lock with the oscillator settled.

## 25 Fitted oscillator 1% slow against the whole loop

Held at the vco bench's lock voltage, the whole transistor loop ran 43 MHz (1.07%) above the bench's band curve at tt, because the bench's 93 fF a side stands in for the real divider and buffer inputs. The settling run therefore locked near 1.02 V where the whole loop locks near 0.8 V, and a band chosen on the bench's curves left the loop at 0.37 V, the end of its range. The loop bench now measures the whole loop's frequency in a probe run at the bench's lock voltage, scales every band curve by the ratio, and then chooses the band, the lock voltage and the settling run's oscillator from the scaled curves.

## 26 Band search one band off with every band slow

The frequency meter ignored two-quadrant jumps of the sampled fb and fbq pair above 500 MHz of error, so band 0, 507 MHz slow, was read wrongly and band 1 was kept (logic testbench, behavioural oscillator). A two-quadrant jump now counts twice in the direction of the last single step, so the meter aliases only beyond 1 GHz.

## 27 Gain read low near the lock point

A tap within about 1 MHz of lock reads zero, and the quadratic fit used that zero, so 51 MHz/V read 48.8 MHz/V and 60 MHz/V with the lock point at the end tap read 13% low (logic testbench). When the low bracket tap reads zero, the gain is now the central difference of its neighbours, and the settling wait after a tap change is 48 clk cycles instead of 24.

## 28 Gain arithmetic too long for 16 ns

The gain sum, range check and divider load in one state gave an estimated 22.8 ns path, and the divider's 18-bit ripple carry 16.1 ns, against the 16 ns clock at the slow corner (OpenSTA on the unplaced Yosys netlist at ss_100C_1v60 with a 5% derate and an ideal clock). The work is split over registered stages, the product uses a shift register, and the divider is non-restoring with a carry-select sum, so the worst estimated path is 14.45 ns. The same estimate shows the reset synchroniser driving about 680 flip-flops unbuffered, which the flow must buffer.

## 29 Oscillator drifted 311 MHz over temperature

At a fixed control voltage the oscillator fell from 4.149 to 3.838 GHz over -40 to 105 C at tt (vco drift deck, schematic), because the tail reference rose from 41 to 61 uA, the frequency falls 4 to 7 MHz per uA of tail current, and the LVT PMOS pair's capacitance drifts too. With vreg and the tail held by ideal sources the drift was still 177 MHz. The PMOS pair is now w 200 with the capacitance it gave moved into the bank's MIM base capacitor, and iref_vco falls with temperature (6.8 times the V/R current less 8.5 times the beta multiplier's PTAT current). The drift is 27.5, 40.4 and 37.2 MHz at tt, ss and ff against the 45 MHz left after half a band step.

## 30 Falling tail reference starved the start-up gain at ss

A reference steep enough to cancel the drift left 35 uA in the tail at ss and 105 C, and the start-up loop gain fell to 2.54. The reference level was raised and the NMOS pair drawn at L 0.2 for output resistance, which gives 3.07 at ss. A mix with less PTAT current left the ss drift at 46.25 MHz, because the PTAT term shrinks with high resistors, so its share was raised.

## 31 Tail in triode bends the compensation

At the cold end the core current stops rising at about 3.6 mA (tt) and 4.1 mA (ff) while the reference keeps rising, so the frequency against temperature is U-shaped and the ff hot end rises. This holds the margin to 37.2 against 45 MHz at ff, and the core draws 3.56 mA at tt against the 3 mA of the plan.

## 32 Pump up source out of headroom

The up source copied a PMOS diode, so at 1.71 V and vctrl 1.35 V it went into triode and fell 7 to 23% below the sink. Its gate is now driven by an amplifier that holds a half-scale replica branch, switches included, at the output voltage, so the up current follows the down current into triode. The worst mismatch over codes 0, 11 and 31 and 0.45 to 1.35 V is 0.63% at ss (pfdcp bench, schematic).

## 33 Replica node held by an initial condition

The first pfdcp run of the new pump gave a lock offset of -112 ps at tt. The deck's initial condition held the replica node during the operating point, so the amplifier started where its own inputs balanced, and its slow Miller loop had not recovered within 41 ns. The decks leave that node free, and the offset is 2 ps.

## 34 Forced tap slowed by the larger C1

With C1 at 36 pF, vctrl was still 9.4 mV from the forced tap after 1 us at tt, because C1 settles through the 19.5 kOhm resistor and the string's share of that path. The string is now 7 kOhm and its switches are twice as wide, and the error is 1.3 to 3.1 mV. The string now draws 200 uA from vreg.

## 35 Pump tables cut by model-check warnings

BSIM4 parameter warnings on standard error landed inside the long rows that the model bench's decks echoed to the ngspice log at ff, so rows were cut. The decks now write their tables to files of their own, and the bench refuses a short or missing row.

## 36 Loop counters lost in .control loops

Vectors made with `let` live in the current plot, and each `op` or `dc` makes a new one, so a loop counter vanished after one pass in the model bench's decks. The decks loop with `foreach` and carry values in `set` variables.

## 37 A 300 ps phase step in lock raised win and lost lock

The detector's window (580, 779 and 454 ps at tt, ss and ff; model bench, schematic) is shorter than a 300 ps step plus the reset pulse (364, 502 and 287 ps), so the logic bench's step case lost lock. A longer window cannot serve every corner, because the 4.002 GHz case must still never lock, and in the model 0.9 ns at tt already let it lock. pll_ctrl now drops lock only when win persists for four clk cycles, while a change of the sampled fbq or a stopped fb still drops it at once, and lock itself still needs LOCKCNT cycles with no win at all. The logic bench passes all 27 cases, the testbench keeps cases for a single pulse (lock kept) and for pulses in five clk cycles running (lock dropped), and the co-simulation smoke run holds win for five clk cycles.

## 38 Fitted oscillator misses the varactor's slow settling

The whole transistor loop at tt (make loop-whole, commit fd94d80, schematic) locked and held lock, but ended with vctrl at 0.907 V where the 26 ns probe run had put the lock point at 0.724 V. The varactor's gates are coupled through MIM capacitors and biased through resistors, so the oscillator keeps slowing for about a microsecond after start-up, while every run behind the settling run's fitted curve lasts under 200 ns. Open: the fit should be taken after the gate bias has settled, as the vco bench's ctrl current already is.

## 39 Divider range printed the ends of its sweep

The div bench swept the chain from 2 to 6 GHz and printed the lowest and highest frequencies that divided, so it printed the sweep's ends (2 and 6 GHz) as limits, and a chain that failed at 4.0 GHz would have printed 0, which meets the low-end row. The bench now runs 4.0, 3.5 and 4.6 GHz, prints an end that still divides as a bound (div_fmin_bound, div_fmax_bound), bisects towards 4.0 GHz when one fails, and stops with an error when 4.0 GHz fails.

## 40 Model bench's CPU time counted twice

The model bench read RUSAGE_CHILDREN around each block run in two threads, so a run that ended in the other thread was counted again, and block_cpu_s read 439 s at tt where the runs took about 312 s (model bench, tt, schematic block runs). Each run's CPU time is now read by wait4 on its own ngspice process, so the block runs go in two lanes again and every bench that runs in threads counts each run once.

## 41 Pump tables dominated the model bench

Every DC point of the pump falls back to gmin stepping, about 540 Newton iterations a point (model bench's pump deck at tt, schematic), and no solver option tried (itl2, gmin, rshunt, gear, gminsteps, KLU) made it faster. The model bench now measures code 11 and the trimmed code with its two neighbours, found by a trim-only run of the model before any pump table is read. That run first read a missing table, because it ran past the release of force with the detector on, and it now holds the detector off. noopiter, which was not among the options tried, later cut the model bench's pump and tap runs by 15 to 27 % and 22 % at tt with the same digits, and one pump code a deck cut the pfdcp bench's sweep by about 30 %. One DC sweep of the probe current a tap, in place of separate operating points, saved nothing, since both points still ran dynamic gmin stepping (model vtap deck at tt, schematic).

## 42 Bandwidth falls after cooling at ss

Calibrated at 105 C and ramped to -40 C in the model, the loop keeps lock, but vctrl ends at 0.605 V, where the band's gain is 113 MHz/V against 162 MHz/V at calibration, so the bandwidth falls to 2.39 MHz (model bench, ss, model on schematic block runs). pll_ctrl neither re-trims the pump nor re-centres the band while running. With the cascoded bias of note 46 the oscillator drifts 30.9 MHz at ss in place of 40.4 MHz, so the same case ends at 0.732 V with 154 MHz/V, and the bandwidth at the end of the ramp is 3.13, 3.76 and 3.23 MHz at tt, ss and ff (model bench, model on schematic block runs, commit 2e9e646). The margin at ff is 0.23 MHz, so a re-trim while running remains the remedy if the drift grows again.

## 43 Spur bench read the pump charge through the filter

A one-cycle window of filter current read 0.12 fC per ps of offset at ss against the pump's 0.26 fC per ps (spur bench, ss, schematic), because each pulse lands on the 0.7 pF at vctrl and reaches C1 through 19.5 kOhm with a time constant near 14 ns. The spur bench now adds the charge on the control node's capacitance, which reads 0.24 fC per ps from the first cycle and is zero at the same settled offset. Its pump runs keep a 10 ps step, because 20 ps moved the static phase by 0.81 ps at ss.

## 44 Supply pushing read within the regulator's slow settling

The supply bench reads the frequency after the step 250 to 450 ns after it, inside a slow mode of the regulator of about 300 ns. Run on to 1.7 us at ss by hand (supply decks, schematic, on the bias before note 46), the same decks give a pushing that keeps falling, from 0.0512 % (550 to 650 ns) to 0.0470 % (1.3 to 1.7 us), and vreg's shift from 4.09 to 3.25 mV. The bench's figure therefore overstates the settled pushing. A settled reading needs about 1 us more after the step, which doubles the bench's cost. Open.

## 45 V/R follower in triode at ss and -40 C

At 1.71 V the PMOS diode above the follower of the bias block's V/R source took 1.01 V, which left the follower's drain 5 mV above vr, so vr was 74 mV low and iref_vco moved 9.9 % for a 50 mV supply step (bias_supply hand deck, ss, -40 C, schematic). The vco bench's drift sweep at ss passes through that point. The amplifier now drives the gate of the source device directly, with its dominant pole set by a capacitor to vdd, so every copy of the source sits at the same source-drain voltage and tracks vdd.

## 46 Bias current followed the supply

The drains of the beta multiplier's M2 and M3 followed vdd, so its current rose 0.76 % for a 50 mV step, vref 0.78 mV, and vreg about 1.5 mV more (bias_supply hand deck, schematic). The change cancelled in iref_vco only at tt, and supply_pushing read 0.0506 % at ss. An NMOS cascode on M2 and a wide-swing PMOS cascode on M3, M4 and M5 bring the step to 0.05 mV of vref and 0.02 % of iref_vco (same hand deck), and supply_pushing to 0.026, 0.018 and 0.024 % at tt, ss and ff (supply bench, schematic, CI run on commit 8be0f35). iref_vco is now 6.46 times the V/R current less 7.7 times the PTAT current, and the drift is 30.1, 30.9 and 39.4 MHz (vco bench, schematic).

## 47 Operating point with the cascoded bias

The first cascoded bias failed dynamic gmin stepping at ss and -40 C in the vco bench's drift deck, which that bench counts as a failure. The branch that biases the NMOS cascode lost its own cascode, and an operating point of every bench deck that holds the bias, at five temperatures and three corners (run by hand), then failed once (model_div at ss, at a temperature outside that bench's corner, converging by source stepping), as often as with the old bias.

## 48 Settling-run figures move with the largest time step

fb and fbq in the settling run are tanh functions of the integrated phase, so with a 50 ps largest step about 10 % of fb's edges fall inside one step, and the phase error read from fb's waveform jitters by about 0.5 ps and shifts by about 1 ps. At ss the static phase read 29.2 ps at 50 ps against 34.1 ps at 20 ps, and 30 ps gave settled = 0 at tt (loop bench, schematic). A second reading of the same runs, with fb's edges taken from the phase node that the solver integrates smoothly (not merged), agreed with the waveform reading within 0.023 ps at 20 ps and 0.35 ps at 50 ps, and still gave 29.0 ps at ss, so the shift lies in the transistor detector and pump: at 50 ps their phase error scatters by 0.4 to 0.5 ps rms from cycle to cycle against 0.07 to 0.18 ps at 20 ps, with six co-simulation time reversals at ss, and trtol=1 changed nothing. The settling run keeps its 20 ps step, which makes it the loop bench's longest run (about 1100 s of CPU a corner).

## 49 Settling run held at 20 ps between the edges

The settling run's largest step of 20 ps (note 48) held the step everywhere, so its 79k time points cost about 1100 s of CPU a corner, and the loop bench, which signoff started about 17 minutes into CI, set the end of the run at 55 minutes. Between the reference edges the detector and pump are quiet. A sine of 450 ps period on an isolated 1 nF node, live from 0.8 ns before every reference edge for 2 ns, now keeps the truncation-error control near 20 ps there, and the largest step is 200 ps outside. The run takes about 37k points and 720 to 790 s of CPU, and against the 20 ps run on the same inputs (settling decks by hand, schematic) the static phase moved by -0.5, -1.7 and +2.0 ps at tt, ss and ff and the wander stayed within 1.3 ps. The static phase itself still drifts by 1 to 2 ps over the run's last 300 ns, so the settling run keeps its 1.5 us. A smaller chgtol (1e-16 or 1e-15) with a larger step, or 1 nF sensors on fb, ref, up and dn, brought back as many time points as the 20 ps run over the first 50 ns. The whole loop bench with the window (commit 0a8506f) reads 33.1, 32.8 and 20.7 ps of static phase, 1.19, 0.97 and 1.04 ps of wander and 13.4, 16.9 and 10.5 % of model agreement at tt, ss and ff, and takes 1350 to 1650 s of CPU a corner in place of 2030 to 2450. fb's edges and the output frequency are read from the integrator's phase, which the 200 ps steps sample exactly, and fb's waveform crossings agree with them within 0.2 ps.

## 50 Supply bench's long runs at a coarser step

The step and flat runs took 300 to 430 s of CPU each at 50 steps a cycle. At 25 steps a cycle the absolute frequency reads 10 to 12 MHz low, as the trapezoidal rule's dispersion predicts (11.7 MHz), but the error is common to both runs and pushing moves by +0.00018, +0.00013 and -0.00027 % at tt, ss and ff (supply long runs by hand at the baseline lock voltages, schematic). The runs now take 25 steps a cycle and run side by side, so the difference stays within 1 % of the 0.05 % limit while the tune runs, whose absolute frequency matters, keep 50. At 17 steps a cycle the truncation-error control took over, the CPU fell only 15 % more and pushing moved by 0.0017 % at tt. A stop 100 ns earlier reads 0.031 % in place of 0.026 % at tt, since the regulator is still settling (note 44), so the runs keep their 750 ns.

## 51 vco start-up run paced by its largest step

vreg stays near 0 V until about 2.05 us at tt, since the regulator's soft start (250 kOhm into 2 pF ahead of the error amplifier) ramps for about a microsecond after its enable at 0.91 us, so more than half of the start-up run's 197k time points stepped the quiet tank at the 20 ps largest step, while the running tank's own truncation error holds the step near 14 ps. The largest step is now 100 ps, which moved startup_ns by at most 4.2 ns and startup_swing_v by at most 0.17 % at tt, ss and ff (vco bench, schematic). trtol = 14 halved the running tank's points but moved startup_ns by -66 ns at tt, and a stop at 3.4 us moved it by -13 ns at ss, because the amplitude still grows 0.4 % per 100 ns there, so neither was taken.

## 52 Divider delays moved with the length of the run

The model bench averaged each divider stage's delay over the edges in the run's second half. Rising and falling edges differ by up to 30 ps, so an odd count of edges biased the mean, and divider_delay read 548 to 561 ps at tt for stops from 20 to 44 ns (model div deck, schematic). The bench now reads whole periods from 10 ns on, which gives 552.9 ps for every stop from 22 to 44 ns, and the deck stops at 26 ns.

## 53 A larger step needs a smaller chgtol on logic nodes

ngspice's default chgtol (1e-14 C) exceeds the charge of a small logic node, so the truncation-error control hardly acts there and the largest step alone holds the edges. With a 20 ps largest step and the default chgtol the detector run's window moved by 6.3 ps and the offset by 0.48 ps at tt; with chgtol at 1e-16 C they moved by 0.3 and 0.03 ps (model pfd deck, schematic), and the detector runs now take 17 s in place of 47. The same trade did not pay elsewhere. In the spur bench's pump runs a 20 ps step with chgtol 1e-16 moved the ss lock offset by 0.64 ps and the settings that matched the 10 ps run took as long, and in the pfdcp bench's offset runs a 50 ps step with chgtol 1e-16 moved the offset by 0.9 to 1.4 ps. Those runs keep their fixed 10 ps step, and only the stopped-feedback run of pfdcp, whose figure is a level, moved to 50 ps.

## 54 pfdcp lock offset extrapolated from noise

The offset search stepped by a secant through the two points of smallest charge, even when both lay on one side of zero. At tt those were -0.118 and -0.082 fC, a slope of 0.084 fC/ps against about 0.5 fC/ps over the range, and a run at the printed 1.961 ps read +0.505 fC (pfdcp bench, schematic), so the figure was uncertain by about 1 ps at tt and ss and up to 3.7 ps at ff. The search now keeps to the narrowest pair that brackets zero, as the spur bench's does, and the finder moved to measure.py for both. detector_pump_offset now reads 0.94, 6.20 and 3.63 ps at tt, ss and ff (pfdcp bench, schematic, commits 952b29d at tt and cb4cc95 at ss and ff, the same bench), against 1.96, 6.18 and 2.22 ps before.

## 55 Control-node capacitance read over part cycles

The spur bench reads the capacitance at vctrl from the charge that a 20 mV control step draws, averaged over 6 ns windows of the source current. That current carries the oscillation at about 1 mA peak to peak against a charging current of a few microamperes, so a window that ends inside a cycle moved the reading by 15 to 20 % between nearby voltages (895, 912, 896 and 728 fF at 0.950, 0.953, 0.960 and 0.970 V in band 5 at tt, spur decks by hand, schematic). Both windows now run over whole cycles between the oscillator's rising crossings. At ss the bench reads 845 fF, -84.45 dBc and 2.12 ps of static phase (spur bench, schematic, commit b89ed0a) against -84.50 dBc and 2.11 ps before. The bench's tune and gain runs were not shortened: the tuned frequency still drifts by 0.07 (ss) to 0.19 MHz/ns (tt) at 20 to 40 ns while vreg settles, and 10 mV of lock voltage moves the ss static phase by 0.56 ps (spur decks by hand, schematic).

## 56 Probe scale carries the trapezoidal rule's dispersion

The settling run's fitted oscillator takes the band sweep scaled by a 26 ns probe of the whole transistor loop, which reads 0.09, 0.11 and 0.15 % below the vco bench at tt, ss and ff. The probe runs at a 10 ps step against the sweep's 5 ps, and the supply bench's runs lost 0.29 % of frequency from 4.35 to 8.7 ps by the trapezoidal rule's dispersion (note 50), so most of that scale is numerical: against the sweep shifted to the point run's regulated plateau, as the model takes it, the probe reads 0.26, 0.31 and 0.28 % low (loop bench, schematic, branch wk-loop-shift). A fit to that shifted sweep alone puts the settling run's lock voltage on the model's (0.729, 0.725 and 0.856 V in place of 0.79, 0.80 and 0.93 V), but model_agreement then reads 16.6, 20.0 and 11.8 % against 13.4, 16.9 and 10.5 %, at the limit at ss, so the scaled fit stays and the cause of the wider gap at the lower lock voltage is open (pending, fitted_oscillator_settling).

## 57 Loop rows included first did not move the loop bench

The loop bench's own rows were put in a file that pll.toml included ahead of the locked limits, in the hope that signoff would start that bench first. In the CI run on commit 17ac21a signoff still started vco, supply and spur first and the loop bench about 9 minutes into the benches, so the order follows the specification's rows whatever the include order, and the rows went back into pll.toml. The run still ended within 28 minutes (README, section 4).

## 58 CI time varied around 30 minutes

Three CI runs of the same benches on clean clones took 1685, 2004 and 1882 s (commits 17ac21a, 31c0c27 and 85583e6), with identical figures. In the second the loop bench started two minutes earlier than in the first, but its settling runs took about 50 % more CPU time while every other bench ran beside them, and it ended at 33 minutes. Every ngspice run except the loop bench's chain up to the end of its settling run now runs at nice 10, which brought the loop bench from 1104 to 1226 s of wall time down to 884 to 1025 s in the third run. In that run the vco, supply and spur benches ahead of it took 10 to 20 % longer than before for the same CPU work, so the loop bench started later and the run still took 31 minutes. Open: CI is not yet held within 30 minutes (pending, ci_time).

## 59 Regulator out of regulation at 4.5 mA at ss

Run at both ends of the oscillator's and tap string's load, the regulator bench read a step peak of 10.41 mV at tt and 62.73 mV at ss with 4.5 mA against 10 mV, and vreg at ss sat at 1.356 V at 4.5 mA against 1.401 V at 3.0 mA (regulator bench, schematic, commit 544e2af). At 3.0 mA every corner holds, with 4.29, 6.17 and 3.76 mV at tt, ss and ff. A DC sweep of the load at ss (1.71 V, 105 C, by hand, schematic) puts the error amplifier's output ea at 1.50 V at 4.5 mA, 0.21 V under the supply, where its PMOS load leaves saturation and the loop gain collapses. The pass device's driver XM3 is degenerated by XR3 (about 3.3 kOhm), so ea must rise by about 0.3 V above XM3's threshold to sink the 90 uA that XMD mirrors into the pass device at 4.5 mA. The pass device is not the limit. On a copy of the cells with XR3 at l 1.8 in place of 3.6, vreg at ss stays within 1.401 to 1.406 V from 3.0 to 4.5 mA with ea at 1.17 V, and the step peak reads 4.82, 8.19 and 4.02 mV at tt, ss and ff with 4.5 mA and 3.70, 4.87 and 3.41 mV with 3.0 mA, with no overshoot at tt and ss (regulator step deck by hand, schematic). A 1.5 mA load step in 1 ns from 3.0 mA dips vreg by 99.5, 116 and 86.0 mV at tt, ss and ff on that copy against 142 and 210 mV at tt and ss on the cell as it is, again with no overshoot (same deck with a current step, by hand). A pass device 1.5 times wider with XMD and XCFF scaled, and XR3 unchanged, still left vreg at 1.379 V at ss and 4.5 mA. At each corner's own load (3.76, 3.02 and 4.31 mA) the unchanged cell holds, with 5.41, 6.23 and 4.78 mV, but at ss it misses from about 3.8 mA (11.27 mV at 3.76 mA). XR3 is now l 1.8 in the ldo cell, on top of the faster zero of note 66, and the regulator bench reads vreg 1.409 and 1.405 V at tt, 1.406 and 1.401 V at ss and 1.418 and 1.415 V at ff, and step peaks of 3.73 and 4.71 mV at tt, 4.79 and 7.81 mV at ss and 3.44 and 3.95 mV at ff, at 3.0 and 4.5 mA (regulator bench, schematic, commit ea13ff2). No AC run of the regulator's phase margin with the doubled driver gain was made. The rows regulator_output and regulator_step at 3.0 and 4.5 mA catch it.

## 60 Bandwidth below 3 MHz after a ramp from 27 C

The drift rows ramped only from the corner's own temperature, and at ff the oscillator's drift is smallest near 27 C, so no ramp left room temperature. With four ramps at every corner (27 to -40 C, 27 to 105 C, -40 to 105 C and 105 to -40 C, each calibrated at its start, band curves swept at -40, -6, 27, 66 and 105 C), the loop keeps lock everywhere, but the bandwidth at the end of the ramp falls to 2.99 MHz at tt (27 to -40 C) and 2.77 MHz at ff (27 to 105 C) against 3 to 5 MHz (model bench, model on schematic block runs, commits fbb3785 and 05364d9). The drift at the search tap is U-shaped at every corner, with its minimum between 27 and 66 C, so either extreme raises the frequency of the band chosen at 27 C. vctrl then falls (0.729 to 0.620 V at tt, 0.740 to 0.461 V at ff), where the gain is lower (161 to 136 and 158 to 135 MHz/V), and pll_ctrl neither re-trims the pump nor changes the band while running. The trim itself leaves the bandwidth low in its window (3.59 and 3.47 MHz after the cold start at tt and ff). The closed form falls by the same 18 % on both ramps, so a trim centred at 3.87 MHz would end near 3.2 MHz (scaled, not run). With the 6-bit pump DAC and the trim centred at 3.87 MHz (note 62), the same ramps end at 3.38 MHz at worst at tt (-40 to 105 C), 3.77 MHz at ss (105 to -40 C) and 3.11 MHz at ff (27 to 105 C), so every ramp holds 3 to 5 MHz without a re-trim while running (model bench, model on schematic block runs, commit aae9190). The margin at ff is 0.11 MHz. The row that catches it is drift_bandwidth, now the worst over the four ramps.

## 61 Tank devices over their 1.8 V rating

At ff, -40 C and 1.89 V each tank node swings from about 0.02 to 1.44 V. The open bank switches had their bottom plates biased at vdd through res_high_po, so their drains rose to 2.51 V with the gate at 0 V (bit 1 in band 4 at ctrl 0.83 V), and to 2.53 V on bit 0 in band 0 at 1.45 V. The gates of the varactor's section A, biased at vreg behind their MIM capacitors, reached 2.01 and 2.08 V in the same runs against source and drain at vss (vco_stress deck by hand with signoff's ff header, cells of commit 3717b7b, schematic). The kit rates its 1.8 V devices to 1.95 V on every terminal pair, and no row read device voltages. The open plates are now biased at vplate, 1.10 V divided from vreg inside capbank, through a plate inverter of their own, while the switch gates keep their full swing from vdd. Section A's source and drain now sit at 0.25 V, divided from vreg, which keeps them below the 0.35 V low end of ctrl, so its C-V curve is unchanged (band sweeps by hand at ss and ff within 0.1 MHz). The vco bench now reads every MOSFET of vco, varactor and capbank and the input devices of the first div2_cml and of outbuf in bands 0, 7 and 15 at ctrl 0.35 and 1.45 V. vco_device_stress reads 1.832, 1.745 and 1.917 V at tt, ss and ff, and vco_junction_forward 0.047, 0.044 and 0.044 V (vco bench, schematic, commit d00b6aa). The worst pair is now a closed switch's gate at vdd against its drain, which dips about 30 mV below vss with the tank's second harmonic. Since the open plates now follow vreg in place of vdd, The measurement judges gate to body as well, which the varactor's fingers (body at ctrl) and the closed switches (gate at vdd, body at vss) need: run again on the stress decks of the CI run on commit cba6aab (tt, ss and ff, by hand, schematic), the largest |Vgb| is 1.818, 1.721 and 1.913 V, each on a closed bank switch, and the row's figures are unchanged. supply_pushing rose from 0.026, 0.018 and 0.024 % to 0.031, 0.026 and 0.029 % at tt, ss and ff, and supply_vreg_shift reads 2.39, 3.17 and 1.91 mV (supply bench, schematic, cells of commit d00b6aa).

## 62 Pump trim on a coarse step at the low end of its DAC

The gain at the lock point is 153 to 162 MHz/V at tt, ss and ff (model bench, schematic block runs), so a trim of 260 uA x (100 MHz/V) / K on the 5-bit DAC of 125 uA + 12.5 uA x code landed on codes 3 and 4, where one step is 7.8 % of the current (3.26 and 3.87 MHz one code either side of the trim at tt), and a gain above 208 MHz/V clamped at code 0. The trimmed bandwidth also sat low in its window (3.59, 3.77 and 3.47 MHz at tt, ss and ff against the geometric centre of 3 to 5 MHz, 3.87 MHz). The DAC's step had been chosen for the nominal gain, not for the ends of the trim range. The pump now has a 6-bit DAC with 5 uA a code up to code 31 and 10 uA a code above (125 to 595 uA), so a step is at most 3.9 % of the current over the trim's 130 to 529 uA, and the target is 270 uA at 100 MHz/V, which places the trimmed bandwidth at tt at 3.88 MHz with 3.75 and 4.00 MHz one code either side (model bench, tt, model on schematic block runs, commit 89aa128). The logic bench's case on the step at both ends of the trim range, and the bw_code_below and bw_code_above figures of the model bench, would have caught it.

## 63 Code switches of the wider DAC set a lock offset

The first 6-bit DAC gave every 2.5 uA unit of the down sink its own w=1 switch, 300 in all against 82 before, and the lock offset moved from 0.94 to -15.9 ps at tt and from 6.2 to -13.8 ps at ss (pfdcp bench, schematic, commit 6a36862). The switches' drains load the node under the steering pair, and the charge that this node trades with vctrl at each down edge grows with its capacitance: at offset zero the detector and pump netted 7.1 fC over three cycles with w=1, 2.4 fC with w=0.5 and 1.7 fC with w=0.42, while narrower steering switches or a smaller up source moved it by under 0.8 fC (pfdcp_loop deck by hand, tt, schematic). The switches are now w=0.42, the kit's narrowest, and the offset reads 3.6 ps at tt and 0.09 ps at ss (pfdcp bench, schematic, commit 0f84e9b). detector_pump_offset caught it.

## 64 Settling run stopped at a fixed time

The settling run stopped at 1.5 us whatever its start, and printed its figures whether or not it had settled. Started with fb 1.2 ns behind the reference, twice the bench's start error and of the other sign, the loop bench at tt ended with settled = 0 and still printed 47.7 ps of static phase and 2.57 ps of wander, against 33.1 and 1.19 ps from the bench's own 0.6 ns lead. The tail is the closed-loop pole near the filter zero (R times C1, 0.703 us at tt), which keeps about 1/(2 pi f_bw R C1) of the start error. The stop now follows from the start error and the corner's R and C1, taken from the model's filter fit, so that the tail drifts by 1.25 ps across the settling test's 20 cycles at the specification's lowest bandwidth of 3 MHz, and is never below 1 us. A run that ends unsettled is run once more, longer by R C1 times the log of its drift over 1.25 ps (at least ln 2) and at most to 4 us, and a second unsettled run fails the bench with settled printed and no settling figure. The start error is the bench's --lead option. At tt (loop bench, schematic, commit 096b874) the bench's own start stops at 1.523 us and settles in one run with a drift of -0.62 ps, with the figures unchanged (33.1 ps, 1.19 ps, 13.4 % of model agreement), and a lead of -1.2 ns stops at 2.010 us and settles in one run with a drift of +0.33 ps, 42.9 ps of static phase, 0.61 ps of wander and 11.6 % of model agreement. The two static phases still differ by 9.7 ps because the settling test admits a tail of up to its 2 ps drift times R C1 over the window (about 9 ps at tt), and in the lagging run the mean error still moved from -45.1 to -42.9 ps between 1.7 and 2.0 us. The row settled, at every corner, now catches an unsettled run.

## 65 Fitted oscillator read before its frequency settled

The settling run's oscillator was fitted to band sweeps read 8 to 12 ns into each run and scaled by the 26 ns probe, while the frequency keeps moving for about a microsecond after start-up (note 38). A run of the oscillator with the transistor bias and regulator at tt, band 4 and 0.7936 V (loop_oscillator deck by hand at a 10 ps step, schematic) read 3.9996 GHz over the probe's window (17 to 25 ns), 4.0038 GHz at 50 to 60 ns, 3.9939 GHz at 200 ns, 3.9843 GHz at 600 ns and 3.9826 GHz from 1.1 to 1.2 us, 0.42 % below the probe's window and still falling by 0.09 MHz per 100 ns. The loop bench now runs that deck to 1.2 us at the bench's lock voltage beside the point run and the probe, and multiplies the probe's scale by the ratio of the frequency over the last 200 ns to that over the probe's window. Only a ratio within one run is read, so the 10 ps step's dispersion cancels. The ratio is -0.39, -0.17 and -0.38 % at tt, ss and ff, the settling run's lock voltage moves from 0.794 to 0.891 V at tt (the whole transistor loop ended at 0.907 V in note 38) and from 0.80 to 0.84 V at ss, and ff moves from band 4 at 0.93 V to band 3 at 0.80 V. model_agreement reads 11.6, 16.5 and 6.9 % at tt, ss and ff against 13.4, 16.9 and 10.5 % before (loop bench, schematic, commit c9db8b5). The shift moves vlock by about 0.1 V from the bench probe's, which raised the transistor check's largest phase error from 263 to 347 ps at tt (commit fb25706), so the check is now timed by a probe at vlock whenever vlock lies more than 40 mV from the bench probe's, which brings it to 290 ps. The long run adds 69 to 109 s of wall time ahead of the settling run. The probe's scale still carries the trapezoidal rule's dispersion at its 10 ps step (note 56). These figures were taken on the regulator before note 66, whose slow pole made most of the creep.

## 66 Regulator's slow pole held the oscillator for a microsecond after good

In a start-up run from the enables at tt (the start-up deck with probes on the bias, regulator and varactor nodes, band 4 at 0.79 V, by hand, schematic, commit 3717b7b), good rose at 2.84 us and the frequency then fell by 29 MHz over the next microsecond (3985.8 MHz in the window at 2.80 to 2.90 us, 3956.6 MHz at 3.90 to 4.00 us). vreg rose by 69 mV over the same time (1.333 to 1.402 V) with a time constant near 200 ns, and the frequency followed it at about 0.55 MHz per mV. The soft-start node ss was 20 mV short of vref at good and took about 115 ns to close the gap through the weak bypass switch. The same run from the operating point with both blocks enabled, as the whole transistor loop starts, gave a vreg that rose from 1.378 to 1.403 V and a frequency that fell by 16.7 MHz over about 1 us, while vref stayed within 0.2 mV and iref_vco within 0.5 %, so no node of the bias block moved. The error amplifier's zero (16 kOhm with 9.8 pF on ea) sat near 1 MHz, which left a closed-loop pole near 160 ns. The zero capacitor is now 2.45 pF, which puts the zero near 4 MHz and turns the two poles into a damped pair near 50 ns, and the bypass switch is w 1, l 0.15. A zero capacitor of 4.9 pF left vreg 1 mV short about 350 ns after the start (same run from the operating point). From the operating point vreg now comes within 0.5 mV of its final value in 175 ns, and from the enables good rises at 2.57 us and vreg stays within 0.3 mV of its final value from 210 ns after good (hand runs at tt, schematic, commit c2dd453). regulator_step reads 4.66, 7.84 and 3.89 mV at tt, ss and ff (regulator bench, schematic, commit c2dd453) against 4.9, 8.4 and 4.1 mV before. supply_pushing reads 0.0165, 0.0108 and 0.0173 % and supply_vreg_shift 1.62, 1.79 and 1.52 mV at tt, ss and ff (supply bench, schematic, commits 029b432 and later with the same circuits) against 0.026, 0.018 and 0.024 % and 2.37, 3.17 and 1.91 mV, since the bench's window no longer lies within a slow mode of the regulator (note 44). The new row vco_settle catches the case. It reads 205.9, 180.7 and 175.6 ns at tt, ss and ff, each the settling after good, against 35.2, 0.0 and 85.5 ns after the ctrl step (vco bench, schematic, tt on the deck of commit 0b14454 with a later ctrl step and stop, ss on commit 0b14454, ff on commit 029b432).

Two smaller effects remain. At the regulator's enable the soft start draws up to 3 uA from vref, which dips by 24 mV and takes iref_vco down by 5 % for about 2 us (start-up run above), well before vreg rises, so the oscillator does not see it. After a ctrl step, about 0.57 MHz of the 7.8 MHz step follows with a time constant near 90 ns, as the varactor's gate bias through its divider and 14 kOhm resistors settles (settling deck by hand at tt, schematic).

## 67 Frequency read in short windows carried the step control's scatter

The settling figure compares the frequency in windows of 20 cycles (5 ns) with a 0.5 MHz band. At the start-up deck's settings the truncation-error control held the running tank's step at 14.3 ps with a scatter of 2.6 ps rms, and the trapezoidal rule's dispersion, about 1 % of the frequency at that step, moved with it, so the settled frequency in 5 ns windows scattered by 0.69 MHz rms and 3.6 MHz peak to peak (start-up run of note 66 after the fix, tt, schematic). With the step held at 10 ps the scatter is 0.07 MHz rms and 0.36 MHz peak to peak (settling deck by hand, tt, schematic). trtol = 1 with the 100 ps largest step took longer than the fixed 10 ps step and was stopped. A correction of each step for the trapezoidal rule's phase error halved the scatter only. The settling deck therefore runs at a fixed 10 ps step from the start, including the quiet tank before vreg rises, which is why it is the vco bench's longest run. At ff about a third of the steps still fall below 10 ps, and the halves of the last 400 cycles before the ctrl step differed by 0.15 MHz against the 0.1 MHz that the measurement allows, so the first ff run of the row failed as unsettled (vco bench, ff, schematic, commit abab010) although the frequency stayed within 0.3 MHz of its final value from about 200 ns after good. The final value is now read over 800 cycles, which gives 176 and 86 ns on the same ff run and leaves the tt figures of the hand run unchanged (210.6 ns after good).

## 68 Probe's detector set by fb's start-up edge

On the merged tank and pump the loop bench's probe at tt stopped with win high (loop bench, tt, schematic, commit aae9190). The dividers now leave fb low at the operating point, so fb's first rising edge came at 1.5 ns, after pll_ctrl enabled the detector (0.25 ns) and before the reference copy starts in fb's first low phase after 2.5 ns. That edge set dn with no reference edge to clear it, and vctrl fell from 0.81 to 0.06 V in 10 ns (probe deck by hand with up, dn and pfd_en saved). The loop decks now hold the detector's enable low until the reference copy starts, through an and2 cell behind pll_ctrl's pfd_en, while the settling run's pulse train keeps it open from the start. The same probe then holds win low and vctrl within 0.07 V of the lock voltage over its 26 ns (probe deck by hand, tt, schematic).

## 69 Spur lock search lost its only point

One mismatch sample of the spur bench at ss stopped with an unpacking error (spur bench, ss, sample 1, schematic, commit aae9190). The band's frequency at the search tap was 3.99625 GHz, exactly 150 MHz/V times half the 50 mV span below 4 GHz, so the first control run landed on the search tap itself and replaced its point, and the secant step found one point where it needs two. With one point the search now runs a span towards the target, which completes a pair, and a unit test holds that case.

## 70 Operating points of the stand-in decks fell back to true gmin stepping

The CI run on commit bb149d6 stopped the model bench at tt and ss and the loop bench at ss, each on one operating point whose dynamic gmin stepping failed and whose true gmin stepping then converged: the stand-in supply deck at -40 C (model bench, tt) and the tap deck (model and loop benches, ss), both of which hold the bias block and the regulator. The same tap deck at ss, run by hand, converged by dynamic gmin stepping with XR3 back at l 3.6, and again with the bypass switch XMSS back at w 0.5, l 2, and fell back only with both changes in, so the fallback follows the solver's path rather than a fault of the circuit (tap deck by hand, ss, schematic, cells of commit bb149d6). The loop and pfdcp benches already accepted this fallback (note 21). The stand-in supply and tap decks now accept it too, count it and print the count, and an operating point that fails true gmin stepping as well still stops the run.

## 71 vco bench past its time-out in CI

The CI run on a clean clone of commit 6246bbc stopped the vco bench at ff after its 40 minutes of wall time, so every vco row had no value at ff. In the CI run on commit cba6aab the same bench took 1906 s of CPU at ff (cpu_s) and finished, but its settling run at a fixed 10 ps step (note 67) and its six stress runs had brought it from 475 to 670 s of CPU a corner to 1540 to 1910 s, and under CI's load of eight benches at once its wall time now crosses 40 minutes. The bench's time-out is now 60 minutes, as the supply and spur benches have. The CI run that follows this commit is the first to run with it.

## 72 Operating points at slow and cold reached only by ngspice's last method

At the crossing slow_cold (ss, 1.71 V, -40 C, res and cap high) the vco bench stopped on its stress run in band 0 at ctrl 1.45 V, and the model bench on its divider deck (make crossings on commit f7485a8, schematic). In both logs every stepping method failed in turn, dynamic and true gmin stepping and source stepping in the stress deck, source stepping alone in the divider deck, which turns gmin stepping off, and ngspice's transient operating point then converged. The operating point that it reached was the expected one (in the stress run vref 0.770 V, vreg 1.431 V, good high and the start-up node kick at 0.02 V), and both transients ran to their end. The runs had refused every failed method, because only a few decks accepted the fallback from dynamic to true gmin stepping (note 70). A failed method is now excused in every run when a later method of the same log reports success, the run prints how many failed, and an operating point that no method reaches still stops the run. Unit tests hold the slow_cold chain, a chain whose transient operating point fails and a failure after the last success. The crossing runs (make crossings) would have caught the case, and the tests now hold it.

## 73 Regulator driver out of headroom at ss and -40 C

At the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high) the regulator bench read a step peak of 17.47 mV at 4.5 mA against 10 mV, with 4.78 mV at 3.0 mA (regulator bench, slow_cold, schematic, commit f7485a8). The pass device's threshold is 1.12 V there against 0.88 V at ss and 105 C, so the pass gate sits at 0.39 V, while XR3 drops 0.30 V under the driver XM3. XM3 was left with 0.09 V across it against a saturation voltage of 0.15 V (operating point by hand, slow_cold, 4.5 mA, schematic). In triode XM3 no longer holds its current as the supply steps, so the pass gate followed the 50 mV step by only 46.7 mV and the pass device passed 0.22 mA of extra current into the output until the loop caught up. Halving XR3 once more leaves XM3 with 0.25 V across it against 0.13 V at the same point. This also raises the driver's transconductance, by an estimated 1.6 times from the operating points, so the zero resistor XRZ is scaled down by the same ratio, and XCZ raised to 48 um square, which moves the zero from about 4 to about 3 MHz. The lower zero damps the loop better, and vreg now settles within 0.5 mV of its final value 228 and 172 ns after good at tt with 3.0 and 4.5 mA, against 284 and 216 ns before (step deck by hand at tt, schematic, current-sink load). XR3 is two w 0.35 legs in parallel, since a single w 0.69 leg and several nearby lengths of XR3 and XRZ made the operating point fall back to true gmin stepping at -40 C (regulator_dc deck by hand at tt and slow_cold, schematic), which the regulator bench counted as a failure before note 72. The quiescent current is unchanged (99.7 and 132.2 uA at tt). The regulator bench now reads step peaks of 3.82 and 4.58 mV at tt, 4.85 and 7.04 mV at ss, 3.54 and 3.99 mV at ff, 4.70 and 6.60 mV at slow_cold, 4.92 and 7.19 mV at fast_hot_low and 3.61 and 4.15 mV at fast_slow_rc, at 3.0 and 4.5 mA (regulator bench, schematic, commit a261148). At slow_fast_rc it still reads 17.48 and 26.88 mV with vreg at 1.546 V, because vref reads 0.832 V there and the pass device has no headroom left. The row regulator_step_4ma5_extremes runs the regulator bench at 1.71 and 1.89 V and at -40 and 105 C at every corner, so ss at 1.71 V and -40 C holds the slow_cold case, and it would have caught this.

## 74 Oscillator settling run ended before its ctrl step settled at slow and cold

At slow_cold the vco bench stopped on its settling run with the frequency still moving by 0.126 MHz over the last 800 cycles (vco bench, slow_cold, schematic, commit a6daac2). good rose at 2.465 us there, against 1.63 us at tt and 2.18 us at ss in the CI run on commit cba6aab, and the ctrl step follows good by 0.6 us, so it came at 3.065 us, 35 ns before the deck's fixed stop at 3.1 us. The run had measured the step itself rather than the settling after it. The settling script now runs the deck once more when its ctrl step comes within 0.3 us of the end, with a stop 0.6 us past the step, rounded up to 0.1 us, and fails when the rerun still ends too early. With the step 0.9 us after good and the first stop at 3.5 us (note 81), slow_cold's rerun stops at 4.0 us. The standard corners keep their single run. The crossing runs caught the case, and unit tests hold the slow_cold timing and the failures.

## 75 Second CML stage stuck at slow devices with low resistors

At the crossing of ss devices, 1.71 V and 105 C with the resistors and capacitors at their low corner, the divider chain did not divide at 4.0 GHz (div bench, slow_fast_rc, schematic, commit f7485a8). The first div2_cml divided, but the second sat at its balanced point, with its outputs moving by 50 mV and the converter's output stuck low (div_chain deck by hand at that crossing, schematic, cells of commit f7485a8). The 600 ohm loads fall to about 510 ohm at the low resistor corner. The first stage's swing then shrinks to 0.46 V peak to peak on each side, and the latches' gain shrinks with the load, so the clock that reaches the second stage through its coupling capacitors no longer steers enough of the tail current to start it. With the same devices, supply and temperature but high resistors (the ss corner) the chain divided, so the resistor corner moves the failure rather than temperature or supply. The div bench now prints cml_clock_margin, the first stage's output swing at 4.0 GHz over the least sine amplitude at which the second stage alone still divides its 2.0 GHz clock. On the old loads it read 1.33 at ss and 0.65 at slow_fast_rc (div bench, schematic, old div2_cml with the bench of commit 6494472). The loads are now 710 ohm (l 5.0), with the tail current unchanged. The margin then reads 2.38, 2.09 and 2.23 at tt, ss and ff and 1.16 at slow_fast_rc, and the chain divides from 3.5 to 4.6 GHz there, with fbq_clearance 2.00 ns and fbq_lag 2.07 ns (div bench, schematic, commit 6494472). At the crossings slow_cold and fast_hot_low it reads 3.08 and 1.24 (div bench, schematic, commit 6fabf79), so the margin is smallest where low resistors meet 105 C, whichever the devices. The row cml_clock_margin, at least 1.5 at every corner (note 76), would have caught it at ss, where the old loads read 1.33.

## 76 Second CML stage's clock margin below 1.5 with low resistors at 105 C

With the 710 ohm loads of note 75, cml_clock_margin read 1.16 at slow_fast_rc and 1.24 at fast_hot_low, against 2.1 to 3.5 at the other five points (div bench, schematic, commits 6494472 and 6fabf79). The least clock that the second stage divided was about 0.21 V at both hot, low-resistor points and 0.13 V at tt, while the first stage's swing fell only from 305 to 251 mV, so the second stage's sensitivity rather than the first stage's swing set the margin. Hand runs of the stage deck (schematic, cells of commit e4f848f with each change) gave the least clock for each change. The first four rows come from a bisection over 8 ns runs, the last two from a 0.02 V grid over 24 ns runs.

| Change to div2_cml                          | slow_fast_rc | tt      |
|---------------------------------------------|--------------|---------|
| none                                        | 0.210 V      | 0.128 V |
| tail bias resistor l 8 to 6 (more current)  | 0.214 V      | 0.136 V |
| loads l 5.0 to 6.0 (852 ohm)                | 0.169 V      | 0.109 V |
| loads l 5.0 to 7.0 (994 ohm)                | 0.144 V      | 0.072 V |
| data and latch pairs w 8 to 12              | 0.12 to 0.16 V | 0.09 V |
| data and latch pairs w 8 to 16              | 0.10 V       | 0.06 V  |

More tail current does not help, because the short lvt pairs already run at a high overdrive and their gm hardly rises with current, while the lower loads at the low resistor corner and the lower mobility at 105 C take the latches' loop gain close to one. Wider data and latch pairs raise gm at the same current and leave the swing, the supply current and the output levels where they were, so they were chosen over longer loads.

The attempt with 12 um pairs read 4 (a bound) at slow_fast_rc on the bench (div bench, schematic, cells of that attempt on commit e4f848f) although a hand sweep showed the stage failing at 0.14 V and dividing again at 0.12 V. Near its threshold the stage pulls towards its own oscillation, and the bisection over a 4 cycle check then landed on a dividing band below a failing one. The bench now runs the stage for 8 settling and 16 checked output cycles and steps the clock down from twice the swing in steps of 2^(1/8), taking the last amplitude before the first failure, and a unit test holds a dividing band below a failure. With the same 12 um pairs the hand sweep gave about 0.16 V, a margin near 1.67 at slow_fast_rc.

The data and latch pairs are now 16 um wide (commit e47cdf3). The first stage's input network and clock pair are unchanged. The margin then reads 3.67, 3.36 and 3.67 at tt, ss and ff, 2.83 at tt with 1.71 V and 105 C, and at least 4 (a bound), 2.18, 2.18 and at least 4 at slow_cold, fast_hot_low, slow_fast_rc and fast_slow_rc (div bench, schematic, cells of commit e47cdf3). The chain divides from 3.5 to 4.6 GHz at every one of these points, fbq_clearance stays within 1.94 to 2.08 ns and fbq_lag within 2.04 to 2.08 ns, and div_ma is unchanged at 3.78 mA at tt. The rows cml_clock_margin (every corner) and cml_clock_margin_hot_low (at 1.71 V and 105 C, which is fast_hot_low at ff) both ask for at least 1.5 and would have caught it at fast_hot_low. Slow devices with low resistors stay a crossing that no row reaches.

## 77 Regulator reference followed the resistor corner

At the crossing slow_fast_rc (ss, 1.71 V, 105 C, resistors and capacitors low) the regulator bench read vreg 1.543 V at 3.0 mA and 1.536 V at 4.5 mA against 1.33 to 1.47 V, and step peaks of 16.6 and 26.7 mV against 10 mV, since the pass device kept only 0.17 V across it. At fast_slow_rc (ff, 1.89 V, -40 C, resistors and capacitors high) vreg read 1.343 to 1.349 V (regulator bench, make crossings on commit f7485a8, schematic). vref was the Vgs of a copy of the beta multiplier's diode, whose current goes roughly as 1/R squared, so vref read 0.832 and 0.725 V at the two crossings while process and temperature cancelled at tt, ss and ff. vref now comes from a current-mode bandgap on the kit's vertical PNP (1 to 8, W 0.68), in which each branch carries VBE/R1 plus dVBE/R0 and the output branch six times that into R2, all res_high_po, so only resistor ratios set it. The amplifier's tail is biased from the beta multiplier and the regulator's tail sinks take the old diode's gate line, now the bias port vbn. The regulator bench reads vreg 1.387 to 1.421 V at 3.0 and 4.5 mA over tt, ss, ff, the four crossings and the runs at 1.71 and 1.89 V and -40 and 105 C at tt, ss and ff, with step peaks of 2.9 to 7.2 mV except 17.2 mV at ss, -40 C, 1.71 V and 4.5 mA, which the crossing run had shown before at 17.5 mV (regulator bench, schematic, cells of commit 99a4620). vref reads 0.749 to 0.764 V over the same runs. The two crossings that pair a process with the opposite resistor corner cannot be held by a row. The rows regulator_output_3ma0_extremes, regulator_output_4ma5_extremes and reference_voltage hold the supply and temperature ends at every process corner.

## 78 Oscillator drift rose once vreg held still

With the bandgap in place and the tail reference unchanged, the drift at the search tap over -40 to 105 C read 35.0, 48.2 and 54.3 MHz at tt, ss and ff and 72.3 MHz at slow_fast_rc against 45 MHz (vco_drift deck by hand at each corner's band, schematic, cells of commit 85b2437), and with the V/R current still taken from the old diode's voltage it read 47.2 MHz at ss and 63.4 MHz at slow_fast_rc (same deck, schematic, cells of that commit with XMA2 on vbn). The old reference had moved vreg by 6 to 43 mV over temperature in a way that the tail reference's shaping had been tuned against, and the frequency moves by about 0.7 MHz per mV of vreg. Runs of the same deck with an ideal tail current of 30 to 120 uA at six corners gave the current each temperature needs, and a fit of the two mirror ratios to them set the tail reference at 5.0 times the V/R current less 5.0 times the beta multiplier's current, with the V/R current now taken from the bandgap. A small negative slope of vref (0.760 to 0.749 V from -40 to 105 C at tt) takes up the rest. The drift now reads 26.0, 31.8 and 37.2 MHz at tt, ss and ff and 31.8, 35.7, 38.3 and 25.4 MHz at slow_cold, fast_hot_low, slow_fast_rc and fast_slow_rc (vco_drift deck by hand, schematic, cells of commit 99a4620). iref_vco at tt falls from 85 to 55 uA over the range, against 99 to 56 uA before. vco_drift catches it at the three corners.

## 79 Bias start-up held by the cascode line at ss and -40 C

The first bandgap had wide cascodes on pc, the beta multiplier's cascode line, which tripled its gate load. At ss, -40 C and 1.71 V the beta multiplier then came up only after about 7 us, so the regulator bench's step run still had vreg at 0 V at the supply step and good rose at 8.9 us (regulator bench at slow_cold, schematic, commit 07a96c1). The cascodes are now w 4 and w 24, and the start-up from the enables gives good at 2.68 us, as before the bandgap (step deck by hand at slow_cold, schematic, cells of commit 99a4620). regulator_step_3ma0_extremes at ss, -40 C and 1.71 V would have caught it.

## 80 Operating points of bias and regulator fall back from dynamic gmin stepping

The regulator's dc run and the vco_drift deck stop on a fallback to true gmin stepping, and the combination of the bias block and the regulator meets one in about 3 to 6 % of operating points over the corners, supplies and temperatures, with the old reference as with the bandgap (op runs by hand of the regulator_dc circuit at 7 corners, 3 supplies and 5 temperatures, schematic). With the bias block alone none fell back. Removing the regulator's soft-start bypass switch XMSS, whose gate is the good flag, brought the count to 0 of 105 in the same runs, so the switch inside the regulator's own loop is the likely cause. With the bandgap's start-up pull-down at l 4 every operating point of the regulator bench at tt, ss, ff and the four crossings, of its runs at 1.71 and 1.89 V and -40 and 105 C at tt, ss and ff, and of the vco_drift deck at the seven corners converges on dynamic gmin stepping (schematic, cells of commit 99a4620). Open: the fragility itself stays in the regulator.

## 81 Oscillator still moving after good with the bandgap reference

The vco bench at tt stopped in its settling run, since the frequency came within 0.5 MHz of its final value only 0.30 us after good, while the ctrl step follows good by 0.6 us, so the settled stretch was too short to count (vco bench, tt, schematic, commit 0afa3b4). At slow_fast_rc the same run settled in 266 ns.

The soft-start node ss charged from vref through 250 kOhm into 2 pF, and vref now sits on R2 of the bandgap, about 19 kOhm, where the Vgs reference it replaced had a source resistance several times lower. The regulator's error amplifier stays off until ss passes about 0.62 V, then vreg catches up within about 150 ns and good rises with ss still 60 to 80 mV below vref. Closing XMSS then pulled that charge out of vref, which fell by 42 mV and recovered with a time constant near 80 ns (R2 with the capacitance on vref), and vreg and iref_vco followed it. In a run of the bias block and the regulator alone from the enables at tt (regulator_step circuit at 3.5 mA by hand, schematic, cells of commit 8deffc2), vreg stayed more than 0.5 mV from its final value until 348 ns after good.

Three attempts were made. Twice the bandgap's output current with a 0.2 pF vref capacitor moved operating points at ss, -40 C and in the tt drift deck onto true gmin stepping (note 80), so it is not in. A 0.2 pF ss node charged through 2.5 MOhm left vref within 1.1 mV at good, but with the w 1, l 0.15 switch vreg overshot by 104 mV, and with XMSS at w 0.42, l 6 the supply step peak at tt, -40 C, 1.71 V and 4.5 mA rose from 6.32 to 9.64 mV (step deck by hand, tt, schematic), since the supply reaches ss through the error amplifier once ss is small and weakly held. Sweeps of the node between 0.2 and 1 pF and of XMSS between l 0.15 and l 15 in the same two decks gave the choice below.

The fix puts ss on 0.5 pF (XCSS 16 um square) charged through 1 MOhm (XRSS l 136), so the soft start keeps its 0.5 us time constant, and XMSS at w 0.42, l 1 closes the gap over about 20 ns. The table below compares the hand runs before and after (schematic, regulator of commit 8deffc2 and of commit 93c5f05, the ss and ff runs on the kit's ss and ff sections at the temperature and supply given). The frequency error is estimated as 0.7 MHz per mV of vreg.

| Run                                   | vref dip after good | vreg peak after good | vreg within 0.5 mV | estimated 0.5 MHz settling |
|---------------------------------------|---------------------|----------------------|--------------------|----------------------------|
| tt, 27 C, 1.8 V, before               | 42.1 mV             | 28.6 mV              | 348 ns             | 356 ns                     |
| tt, 27 C, 1.8 V, after                | 8.9 mV              | 50.7 mV              | 242 ns             | 204 ns                     |
| ss, 105 C, 1.71 V, before             | 41.9 mV             | 1.7 mV               | 404 ns             | 390 ns                     |
| ss, 105 C, 1.71 V, after              | 8.3 mV              | 15.1 mV              | 272 ns             | 238 ns                     |
| ff, -40 C, 1.89 V, after              | 8.4 mV              | 84.2 mV              | 243 ns             | 187 ns                     |

What remains after good is the regulator's own settling (note 73). The regulator bench meets every row at tt, ss and ff with its runs at 1.71 and 1.89 V and -40 and 105 C (regulator bench, schematic, commit 93c5f05). The step peaks read 4.10 and 4.91 mV at tt, 4.86 and 6.79 mV at ss and 4.37 and 4.85 mV at ff at 3.0 and 4.5 mA, and the worst extreme is 7.22 mV (ss, -40 C, 1.71 V, 4.5 mA). vreg reads 1.393 to 1.424 V and vref 0.7487 to 0.7644 V, with vref unchanged from before since the bandgap was not touched. At the four crossings vreg reads 1.397 to 1.419 V, vref 0.750 to 0.764 V and the step peaks 4.61 to 7.22 mV (regulator bench on the crossings configuration, same commit). The vco bench was not run on this commit, so vco_settle, vco_startup, vco_drift and the supply rows have no new figure. The drift should be unchanged, since vref's slope and iref_vco did not move. vco_settle catches the case.

With the fix in, the vco bench met vco_settle at tt and ss (100 and 171 ns, each the settling after good) but stopped in its settling run at ff, where the two halves of the last 800 cycles before the ctrl step differed by 0.106 MHz against the 0.1 MHz that the measurement allows (vco bench, tt, ss and ff, schematic, commit 2c3ba70). At ff good rose at 0.97 us, and the frequency crept down by 1.3 MHz from 130 to 580 ns after good and then held (settling run of that bench, read in windows of 100 cycles). In the regulator's step circuit at ff by hand (schematic, same cells) vref recovered by 1.7 mV and iref_vco by 0.35 uA over the same stretch, and the oscillator falls by about 4 MHz per uA of tail current, so the creep is the tail reference following vref's recovery through the V/R current, which the tail reference takes five times. The ctrl step came 0.6 us after good, inside the creep. It now comes 0.9 us after good and the run stops at 3.5 us, so the final frequency before the step is read after the creep, and the creep counts in the settling time wherever it exceeds the 0.5 MHz band. The same settling deck at ff by hand then gave 332 ns after good and 30 ns after the step (schematic, cells of commit 2c3ba70, settling script of commit 8981672). The creep leaves ff 68 ns inside vco_settle's 400 ns, and a vref with a lower source resistance would shorten it.

## 82 Bandwidth after a ramp to -40 C below 3 MHz with the refitted tail reference

In the CI run on commit b98a76f drift_bandwidth read 2.745 MHz at tt, from the ramp 27 to -40 C, and 2.882 MHz at ss, from the ramp 105 to -40 C, against 3 to 5 MHz, and 3.390 MHz at ff (model bench on schematic block runs). At tt the loop calibrated at 27 C with vctrl at 0.707 V and a gain of 154 MHz/V, and at -40 C it held 4 GHz with vctrl at 0.572 V, where the band's gain is 115 MHz/V. At ss vctrl fell from 0.697 to 0.637 V and the gain from 162 to 128 MHz/V. The CI run on commit cba6aab, before the bandgap, had its worst ramps at 3.38 (tt), 3.76 (ss) and 3.11 MHz (ff). The tail reference was refitted to the bandgap's V/R current so that vco_drift, the spread of the frequency at a fixed control voltage over -40 to 105 C, stays under 45 MHz (note 78), and it reads 29.1, 34.7 and 37.0 MHz at tt, ss and ff in the same CI run. The fit held the spread but raised the frequency at -40 C against 27 C, so a loop calibrated at 27 C moves down into the varactor's low-gain region when it cools. The refit would have to hold the frequency at -40 C near that at the calibration temperature, not only the spread, and drift_bandwidth catches the case.

The shape behind it is the oscillator's, not the refit's alone. At a fixed control voltage the frequency is lowest between 27 and 66 C and rises towards either end: band 6 at the search tap reads 4.0060, 3.9951, 3.9886, 3.9894 and 4.0018 GHz at -40, -6, 27, 66 and 105 C at ss (model bench at ss, schematic block runs, commit 63b04f9). A loop calibrated near room temperature therefore moves vctrl down whichever way the temperature goes, and of the twelve ramps in the CI run on b98a76f, nine moved vctrl down. The varactor's gain in the tt band curves of that run is flat, 150 to 171 MHz/V, from about 0.7 to 1.1 V at -40 and 27 C, but at -40 C it falls to about 104 MHz/V between 0.4 and 0.6 V, and at 105 C it falls above 1.0 V (125 MHz/V from 1.1 to 1.2 V). pll_ctrl searched the band at tap 3 (0.83 V), so the lock point after calibration lay anywhere within half a band step of 0.83 V, about 0.70 to 0.96 V, and the drift then carried it below 0.6 V at -40 C.

Fix: pll_ctrl searches at tap 4 (0.97 V), so the lock point after calibration lies between about 0.85 and 1.1 V, and a drift of up to 0.26 V down ends in the flat part. The taps are 1/7 V apart, so no tap lies nearer the middle of the flat part. The benches that follow the calibration's choice (vco, model, supply, spur, loop and logic) take the new tap. In the model bench every ramp now ends between 3.37 and 4.73 MHz: the worst are 4.728 MHz at tt (105 to -40 C, band 6 calibrated at 1.084 V with 129 MHz/V, ending at 1.109 V with 154 MHz/V), 3.392 MHz at ss (-40 to 105 C) and 3.370 MHz at ff (-40 to 105 C), with lock kept in every ramp and vctrl at least 0.21 V inside its range (model bench at tt, ss and ff, schematic block runs, commit 63b04f9). The upper edge at tt keeps 0.27 MHz of margin, because the gain at 105 C falls above 1.0 V, where the 105 C calibration lands, and rises again at -40 C. On the same commit the vco bench at tt reads vco_drift 28.5 MHz at the new tap, and each band reaches at least 51.1 MHz above and 65.3 MHz below its value at the tap, against a band step of at most 46.6 MHz; the supply, spur and loop benches at tt meet every row (schematic). drift_bandwidth catches the case.

## 83 Cold start near its limit when the lock point lies on the search tap

With the search moved to tap 4 and the meter unchanged, cold_start at ss read 39.0 us against 40 us (model bench at ss, schematic block runs, on the uncommitted tree of that move). At ss band 6 locks at 0.960 V, within about 1 MHz of 4 GHz at the tap's 0.968 V, so each window in band 6 saw fewer than two net steps and ran to the 512-cycle limit, 8.2 us. Model runs of the same input stopped every microsecond show band 6 measured from about 5 to 12 us, as the binary search's third trial, and again from 16 to 24 us in the neighbour compare. The binary search needs only the sign, and an error below two steps in 128 cycles, about 8 MHz, is far inside a 40 MHz band step. Quick windows, used in the binary search's first three steps, now end at 128 cycles whatever they have seen. Fewer than two steps read as zero, which the search takes as not above the target, so the band pair that it ends on still holds that band, and the neighbour compare measures it with a full window. cold_start at ss reads 33.1 us, with tt and ff unchanged at 29.4 and 25.0 us (model bench at tt, ss and ff, schematic block runs, commit 63b04f9), and the logic testbench (make logic) passes its 163 cases (CI run on commit 4ffc0b5). The lock point on the search tap still costs one full window, in the neighbour compare, whose error feeds the gain fit.

The logic bench now puts band 6, a trial of the binary search's first three steps, 0 and 3 MHz either side of 4 GHz at the search tap with each typed-in parameter set. With the change these cases lock in 27.8 to 33.8 us; built from the logic without it they read 28.2 to 39.9 us (model runs of the same cases by hand, typed-in tt, ss and ff sets), so the 40 us budget alone would not have failed the old logic, and the cases hold the margin that the change bought. The CI run on commit b98a76f, with the search at tap 3, read cold_start 38.3 us at ff; that case was not traced.

## 84 The bandgap's noise on vreg after good

With good asserted, vreg carried 444 nV/rtHz at 1 MHz (.noise of bias and ldo at tt, 3.5 mA load, default solver, schematic). XMSS shorted the soft-start resistor at good, so the bandgap's noise reached the error amplifier unfiltered and was scaled by 1.846. The largest contributors were the bandgap's XMB2 (232 nV), R0 (174 nV) and amplifier pair (157 nV each), then XMSS, the feedback divider (33 and 32 nV) and the error pair (26 nV each). With the oscillator's pushing on vreg, about 281 MHz/V at tt, that is 125 Hz/rtHz of frequency noise against a budget of 10 Hz/rtHz. No row read a noise density, and the supply rows are DC steps.

The reference now reaches the amplifier after good only through 8 Mohm into 3.2 pF, a corner near 6 kHz. Before good the filter node charges through about 60 kohm, and through 11 kohm more once the 95 % comparator (gr) fires, so it has settled when good opens both paths and vref is not pulled. The amplifier has a PMOS input pair at 40 uA, a 16 pF feedforward capacitor across the divider and a tail whose gate line is filtered after good. Three attempts are recorded below (vreg noise at 1 and 4 MHz in nV/rtHz, regulator bench, schematic).

| Attempt | tt | ss | ff | Outcome |
|---|---|---|---|---|
| Filtered reference, feedforward capacitor, NMOS pair w 40 at 40 uA | 16.8 / 19.7 | 20.0 / 23.8 | 14.4 / 15.9 | vreg 2 to 300 mV short at good and still moving microseconds later, 1.53 V overshoot |
| PMOS pair, switched bottom capacitor, two-phase soft start, good delayed | 20.0 / 22.9 | 31.6 / 32.5 | 17.0 / 18.4 | the bias chain's noise reached ea through the tail at ss |
| The second with the tail's gate line filtered after good | 18.7 / 22.6 | 21.4 / 25.8 | 16.5 / 18.6 | kept |

At tt the largest contributors at 1 MHz are now the error pair (8.3 and 7.7 nV), its mirror (8.4 and 7.9 nV) and the divider (4.8 and 4.7 nV), and each bandgap device adds under 1 nV. The rows regulator_noise_1mhz and regulator_noise_4mhz hold vreg's noise at every corner and at the regulator's at points, and fm_noise_vreg holds its product with the oscillator's pushing.

## 85 Start-up faults of the quiet regulator

Four faults were met on the way to the filtered regulator (regulator bench and hand start decks, schematic, branch commits 83ac6cb to bf5e4e5).

- With ldo_en 512 ns after bias_en, as pll_ctrl raises it, the bandgap's start-up pull held pg at 0 V at slow_cold until the cascode line came down at about 0.75 us, so vref reached 1.43 V after ldo_en (1.44 V at ff). The pull now goes through a 5 uA sink on nb, and vref peaks at 0.764 V. vreg_peak_v at slow_cold would have shown it.
- A feedforward capacitor from vreg to fb, which filters the divider at 1 MHz, leaves a mode of about 1 us in the path from the reference to vreg, and the soft start excited it. Until good a switched 14 pF capacitor on fb now makes the capacitive ratio equal to the resistive one. The regulator's settling figures after good show it.
- An NMOS input pair stayed off until the reference passed about 0.6 V and then drove vreg to 1.53 V. The pair is PMOS. vreg_peak_v catches it.
- With a w 2 mirror the pair was in triode at ff and 105 C, and vreg read 1.49 to 1.50 V. The mirror is w 4. regulator_output_3ma0_extremes and regulator_output_4ma5_extremes caught it.

The start-up relies on the switched capacitor matching the divider's ratio: in hand runs a 1 % error in its size leaves about 1.7 mV at good. No mismatch samples were run on it.

## 86 Oscillator stopped at start-up behind the tail filter's bypass

The first tail filter (1 Mohm and 20 pF on the tail's gate line) was bypassed by an NMOS gated from an inverter on vreg. The vco bench at tt stopped in its start-up run: the tank never started, and vreg rose to 1.63 V with no load (schematic, branch commit a3cfeec). The switch conducted only for the last 40 ns before good, so tg reached 0.37 V of its 0.79 V and the tail stayed nearly off. XMB is now an LVT PMOS gated by good with its well on iref, so it conducts from the bias enable on. vco_startup reads 2039, 2726 and 1832 ns at tt, ss and ff (vco bench, schematic, branch commit d91985e), and the vco bench now fails a start-up run whose tank never starts.

## 87 Tail filter drifting in the transient benches

With the bypass mended, the settling run failed: after good the frequency fell by 8.6 MHz/us while tg drifted by 3.7 mV/us. The cause is the trapezoidal rule and not the circuit. It leaves the wide tail device's gate a net DC current while its drain swings at 8 GHz, about 1 uA at 10 ps steps, 250 nA at 5 ps and 30 nA at 0.2 ps with tg pinned (hand runs at tt, schematic). Through 1 Mohm that is a large offset with a time constant of about 20 us. XRF was cut to about 5 kohm, where the offset is about 0.4 mV and settles in about 130 ns, and the filter then does little at 1 MHz. vco_settle caught it. fm_noise_tail reads 111.9, 205.3 and 48.2 Hz/rtHz at tt, ss and ff with 5 kohm (vco bench, schematic, branch commit d91985e), against 0.94 Hz/rtHz with 1 Mohm (hand run at tt); a 30 kohm filter was estimated at about 29 Hz/rtHz from the noise deck and not run, since its offset would break vco_settle. These are the three recorded attempts of the tail line.

A fourth attempt met the row. A 20 pF MIM capacitor XCT on the tail node holds the tail still at twice the oscillation frequency, which cut the simulator's net gate current from 112 nA to about 6 nA at 5 ps steps (hand runs at tt with tg pinned, schematic), so XRF could rise to about 300 kohm (six high_po segments) with 40 pF on tg, a corner near 13 kHz. Any capacitor on the tail node raised the frequency at 105 C by about 25 MHz at ff, and vco_drift read 48 to 54 MHz there for every size from 1 to 100 pF (drift deck by hand, band 4). An 80 kohm high_po resistor XRV from vreg into the mirror's diode adds a current that rises with temperature, since the diode's voltage and the resistance both fall, and the mirror ratio went from 1:60 to 1:55 to keep the tail current at tt and 27 C. XMB grew from w 2 to w 16, because at w 2 it could not charge XCF before good at ff, and the frequency crept down by 30 MHz/us after good. fm_noise_tail reads 2.91, 3.10 and 2.48 Hz/rtHz at tt, ss and ff, vco_drift 14.8, 27.8 and 37.1 MHz, and vco_settle 15.2, 0.05 and 5.2 ns (vco bench, schematic, the netlist of branch commit f5c14a2, run at ss before that commit and at tt and ff on it). XRV adds about 12.5 uA/V of vreg to iref, which the filter takes out above 13 kHz. XRV is a second temperature shaping of the tail current beside the bias block's own tail reference (note 78), placed in the core because only the core was open to change in that attempt; folding it into the bias block's iref_vco is left open. The line-noise deck feeds the core's supply pin from a quiet source, so vreg's noise through XRV is not in fm_noise_tail; by hand, 22.3 nV/rtHz across 80 kohm is 0.28 pA/rtHz into the diode, below 1 % of the bias block's own iref noise, and it was not run.

## 88 Tank bias through section A's gates

Section A's gates are biased from vreg through XRAP and XRAN, so with the regulator before note 84 they carried vreg's full noise and fm_noise_tank_bias read 42.9, 58.2 and 33.9 Hz/rtHz at tt, ss and ff (vco bench, schematic, branch commit d91985e). Three attempts in the varactor's bias network were run at tt and reverted: XRAP and XRAN at about 350 kohm reached about 9.7 Hz/rtHz but moved the lock point from 0.991 to 1.026 V and failed vco_settle; at about 56 kohm the figure was about 36 Hz/rtHz and vco_settle rose from 95 to 327 ns; 2 pF on vhigh and vlow brought vhigh to 7.7 Hz/rtHz but left section A at 43 Hz/rtHz and failed vco_settle. A filter in the varactor's bias network cannot both cut 1 MHz and settle by good without a bypass, and the varactor has no good pin. The line's noise is vreg's, so the quiet regulator of note 84 is the fix at the cause.

In the same runs the push run's first window at ss was still moving 42 kHz between its halves and read the vreg pushing at -93.5 MHz/V instead of -78.6 MHz/V. Its own settling check stopped the bench, and the reference window now starts at 200 ns and the vreg window 100 ns after its step.

## 89 Supply bench on stand-in loads

The supply bench stood 93 fF capacitors in for the first div2_cml and outbuf. That left out the second div2_cml, and the supply dependence of all three tails, which hang from vdd through resistors. With the loads wired as in the top level (both div2_cml stages, outbuf into 200 fF a side, the top level's wire estimates, one vdd for every block), the tank at the search tap runs 18.9 MHz higher at tt, and the bench picks band 6 at tt (band 5 before) and band 5 at ff (band 4 before). supply_pushing reads 0.0245, 0.0238 and 0.0312 % at tt, ss and ff, against 0.0199, 0.0229 and 0.0229 % on the stand-ins (supply bench, schematic, branch commits 5b9f66a and ddafabd). At 25 steps a cycle the step and flat runs no longer cancel their dispersion with the loads in place (0.0242 against 0.0312 % at 50 steps at ff), so the runs are back at 50 steps, and at ff the reading still moves by up to 0.007 % with the step; that was not traced. A test ties the deck's loads to the top level's wiring. The vco decks and the spur bench keep the 93 fF stand-ins, which put the tank about 19 MHz low, and the model's band curves carry that offset.

## 90 Control current read during the regulator's recovery at slow_cold

vco_ctrl_current read 0.557 uA at the slow_cold crossing, ten times the other corners. In the check deck every block is on from the operating point. At slow_cold the kicked oscillation pulls vreg from 1.422 to 1.297 V at 42 ns, good falls from 28 to 105 ns, and vreg comes back within 2 mV only at 285 ns, against 143 and 169 ns at tt and ss. Section A's gates are biased from vreg, so the current into ctrl follows C dvreg/dt while vreg recovers: fitted over 100 to 400 ns, C is 0.59 pF at 0.86 V and 0.49 pF at 1.02 V, the oscillator's capacitance at vctrl. Over 200 whole cycles the mean current falls from 0.450 uA at 100 ns to 0.070, 0.014 and 0.0033 uA at 220, 320 and 420 ns and stays within 2 nA from 620 ns to 2 us (vco_check deck by hand at slow_cold, band 6 at 0.86 V, schematic). With no oscillation the operating point gives 9 to 11 pA. No junction leaks or is forward biased; the figure was a measurement fault. The check run now reads the current from 500 ns.

## 91 Regulator settling after good at 105 C

At 105 C vreg took 258 to 671 ns at tt and 435 to 896 ns at ff after good to come within 0.5 mV of its final value, against 250 ns (regulator bench at the at points, schematic, commit bf5e4e5). With the feedforward capacitor XCFB across the divider, XRA and XRB times XCFB set a closed-loop pole near 1 us, which held the soft start's leftover charge on XCFB, 0.7 to 1.7 mV of vreg at good at 105 C. The leftover changes sign with temperature, because the switched capacitor matched the resistive ratio only to about 0.2 %. XMSF's channel charge at good added about 0.4 mV, and at ff, 105 C and 1.71 V the pair's ea side neared triode and the DC loop gain was 32 dB. The divider now runs at 30 uA in three equal legs, which puts the pole near 0.35 us, XM3 is LVT (DC loop gain 41.5 to 60.4 dB), half-size dummies take back the charge of XMSF and XMBS, and XCB is re-centred. The settling rows read 0 ns at tt, ss, ff, every at point and slow_cold (regulator bench, schematic, branch commit 79d47cb), at a cost of about 4 nV/rtHz at 1 MHz (25.9 nV/rtHz at worst) and 20 uA. regulator_settle_3ma0_extremes and regulator_settle_4ma5_extremes caught it. In a hand run of bench/bias_start.spice at tt with the oscillator as the load, vreg is 5.0 mV low at good while the core's current ramps and comes within 0.5 mV 463 ns after good; vco_settle holds the oscillator's own settling.

## 92 Regulator operating points through the switches on good

Dynamic gmin stepping failed in 43 of 60 operating points of the regulator bench, and at ss, -40 C, 1.71 V and 4.5 mA with the 30 uA divider every method failed and ngspice's transient operating point stopped with ss 1.7 mV above vref. Under gmin stepping ss falls on its 8 Mohm, vreg and good fall, XMSF closes and ss comes back, so the solver had no consistent path. A latch set by good and reset by en now holds XMSF, XMBS and XMPB open after good, so a later fall of good no longer reconnects the fast soft-start path; en low still resets every switch. Two of 60 operating points now fall back, both to true gmin stepping (regulator bench, schematic, branch commit 79d47cb).

## 93 Static phase spread over mismatch

The spur bench's 30 mismatch samples at tt gave a signed static phase with a mean of -5.4 ps and a sigma of 31.0 ps, so mean and three sigma spanned -98.4 to +87.7 ps against +-80 ps, with the worst sample at 62.2 ps (spur bench at tt, 30 samples, schematic, commit c509996). The table gives each group's sigma with the whole mismatch applied to that group alone on the same seeds (a device is taken out with mult=1e12, so every device keeps its own draw); a group that cannot move the phase reads 0.8 ps, the floor of the method, and the groups' deviations add up to the whole with a correlation of 0.99.

| Group | As written | With mult | Final |
|---|---|---|---|
| detector | 17.75 ps | 17.75 ps | 5.00 ps |
| up source and its replica | 16.12 ps | 4.38 ps | 3.52 ps |
| replica sink units | 9.83 ps | 2.44 ps | 2.54 ps |
| down sink units | 9.36 ps | 1.65 ps | 1.83 ps |
| steering pairs | 3.74 ps | 3.74 ps | 3.68 ps |
| dummy follower | 2.94 ps | 2.15 ps | 2.41 ps |
| replica amplifier | 1.04 ps | 1.07 ps | not run |
| code switches | 0.83 ps | 0.82 ps | not run |
| measured total | 31.0 ps | 21.1 ps | 7.6 ps |

The kit draws one threshold offset an instance, with its sigma scaled by 1/sqrt(l w mult), and m= copies the device without setting mult, so each of the pump's m= arrays carried a single unit's offset, about sqrt(50) times too much for the base sink (40 instances at tt: 2.19 % for a unit, 3.12 % with m=50, 0.39 % with m=50 and mult=50). Every kit device with m= in the pump now carries the same mult, which brought the spread to 21.1 ps, and the kit's two flip-flops then set 86 % of the variance (down 13.2 ps, up 11.9 ps). The detector now has its own flip-flops of the kit cell's topology at four times its widths, and the output drivers and reset gate were resized to bring the nominal offset back from +41.6 ps. The 30 samples read a mean of -5.3 ps and a sigma of 7.55 ps, -28.0 to +17.3 ps, with the worst sample at 20.4 ps (spur bench at tt, 30 samples, schematic, branch commit f232c55). detector_pump_offset reads 0.36, 0.20 and 16.4 ps at tt, ss and ff (6.3 ps at ff before), the detector, pump and amplifier draw about 61 uA more, and the reference spur at ss rose from -78.4 to -68.1 dBc (pfdcp and spur benches, schematic). This was one sizing attempt after the correction of the netlist. static_phase_mismatch and static_phase_mismatch_worst hold the case; no row checks that a kit device's m and mult agree.

With the new draws one sample's bias block met a singular matrix at the first Newton step before gmin stepping converged, and the spur bench now accepts that warning when the log shows the operating point converged, and prints it. The first secant step of the zero-charge search now comes from the 6-bit DAC's 270 uA at code 29 in place of the 5-bit formula's 487.5 uA, which had left 26 of 30 samples needing a third pump run; all 30 now need two.

## 94 Bank plates kicked below ground at a band change

A change from band 8 to 4 drove the opening bit-3 plates to -0.63 V, and the frequency took 398 ns to come within 0.5 MHz of its final value (band change deck by hand at tt, schematic). The switch's gate fell in about 1 ns, the plates followed the tank's swing through the MIM capacitors, and the plate bias came back only through its w 1 driver, about 3 uA, while vplate sagged from 1.104 to 0.911 V behind 280 kohm. The plate driver XME is now an LVT device of w 2, the gate pull-downs are long devices (l 8, 4, 2 and 1 from bit 3 to bit 0) so a switch opens over tens of ns while its plates are held, and vplate comes from a 15 kohm divider (about 93 uA from vreg) with 20 pF on the node. Attempts, with band_settle and band_change_forward at tt and ff (vco bench, schematic): 46 uA and 10 pF with the LVT driver and the long pull-downs gave 171 and 67 ns and 0.167 V; 93 uA and 20 pF gave 166 and 67 ns; pull-downs of half that length gave 151 and 72 ns but 0.335 V of forward bias at ff, and were taken back. The final figures were 166, 169 and 142 ns at tt, ss and ff with 0.162, 0.144 and 0.188 V of forward bias (vco bench on branch commits before the merge, schematic). The tail left after the change is vreg's 4 to 6 mV overshoot as the bank's current steps. band_settle (at most 192 ns, half of pll_ctrl's 384 ns) and band_change_forward (at most 0.3 V) hold the case.

## 95 False operating point on the tail filter

The CI run on a clean clone of commit 7f491e9 failed the vco bench at tt and ss: in the start-up run the tank sat at its common mode with the tail off, and the settling run read nothing useful. The operating point had put tg, the tail's filtered gate, at -30.45 kV. XRF was an xhigh_po resistor of l 0.875, whose model scales its body resistance by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 = -0.1228, so the resistance passes through zero near 20 V across so short a resistor. Before good, tg has no DC path but XRF and the bypass XMB, which is off while iref is low, so Newton found the false solution at some corners and not at others (ff started). XRF is now a high_po resistor of the same value (w 0.35, l 5.4, about 6.2 kohm), whose model has no such term, and the start-up deck oscillates at tt from 0.8 us (hand run of the generated enable deck, schematic). vco_startup caught it; a start-up run that ends below 0.1 V of swing fails the bench after its other figures are printed.

## 96 Varactor Q hidden by one multi-finger device

The schematic's varactor held each half-section as one pfet_01v8 of up to 132 fingers, and its Q at 4 GHz read 7.8 at tt over the control range (varactor_ac bench, schematic), where the finger-size map had promised 51. The kit's model sets rbodymod = 1 with fixed body resistances that do not scale with nf, so one 132-finger instance carries a single finger's body network: section A alone at a 1.4 V gate read Q 6.3, 7.9 and 21.6 at a well of 0.35, 0.9 and 1.45 V, against 83 to 281 for 10 fingers and 821 to 2486 for one (hand runs at tt). The map had used 10 fingers, which hid the effect. Magic extracts one device a finger, so the extracted varactor carries the physical loss. A hand run of the stress deck at ff, band 0 and 1.45 V with the fingers split gave a swing of 1.367 V against 1.357 V and the same largest device voltage (1.919 V), so the oscillator rows on the schematic were not far off. varactor_q on the extracted cell holds the case.

## 97 The drawn tank pulled the band set down

With both tank parts drawn and extracted, band 0 reached only 3.973, 4.019 and 4.053 GHz at ff, tt and ss at ctrl 1.45 V against band_high's 4.10 GHz (band sweeps by hand through the vco bench's own functions, signoff's corner headers, extracted varactor and bank). The varactor's least capacitance rose from 61 to 144 fF differential, from the poly bus, necks, endcaps and contacts beside each 0.5 um finger (about 0.85 fF a finger), and the open bank rose from 75 to 125 fF at tt from its switch strips, junctions and plates. The base capacitor of the bank (5.6 by 5.6 um, about 63 fF across the tank), which had centred the band set, was taken out, which gave 4.042, 4.103 and 4.154 GHz. The varactor was then redrawn with row pairs about one shared gate bus and straps every four fingers, which took its least capacitance at tt to 109.4 fF and its ratio to 1.92, at the cost of Q (12.5 to 13.0 from 21 to 22, from the longer gate path), as doc/varactor_attempts.md records, and the bank's xn strips were moved to metal 2, which took the open bank to 117.6 fF at tt (doc/capbank_attempts.md). The vco bench then read band_high at 4.191, 4.247 and 4.124 GHz at tt, ss and ff (CI run on a clean clone of commit ae4d3fa, extracted layout, stopped after the vco bench's band figures, note 99). The wire estimates on the tank nodes (8 fF a side) are dropped, because the drawn blocks carry their own. band_high on the extracted blocks holds the case, and the varactor's ratio row shows the fixed capacitance on the cell alone.

## 98 Bank unit Q at the slow corner

On the extracted bank, the admittance that bit 0 adds when it closes had a Q of 17.2 at ss (22.9 on the schematic) against 25, because the switch's on-resistance is highest at slow devices, 1.71 V and 105 C. The switches are 1.5 times wider (w 24 to 192 um), which gives 57.0, 25.5 and a bound at tt, ss and ff, with the unit step at 37.1, 43.6 and 31.2 MHz (capbank configuration, extracted layout, doc/capbank_attempts.md). At ff the closed and open units lose about as much, so the difference carries almost no loss and the bench prints its bound of 1000. Bit 3's gate now opens in about 79 ns at tt instead of 56 ns. unit_q holds the case.

## 99 Per-finger extraction slowed the tank's decks tenfold

Magic extracts each finger as a device, 408 pfet_01v8 in the varactor and 90 nfet_01v8 in the bank's switches, and a CI run on the extracted cells (clean clone of commit ae4d3fa) was still in the vco bench's drift runs after 45 minutes, where the whole run had taken 59 minutes on the schematics; it was stopped. One band sweep at tt took 103 s on Magic's netlist and 10 s with the fingers of each device merged into one device with m and mult set to their count (hand runs through the vco bench's own functions). The merged netlist keeps every extracted capacitor and shares the junction areas out evenly. It gives the same capacitance as Magic's in the varactor_ac and capbank_ac benches at tt and ss, Q within 0.4 %, and band 0's frequencies within 2.3 MHz at tt. pll.toml now simulates the merged netlists (layout/fingers.py, `make layout`), and the cells' own configurations judge Magic's.

## 100 The line windows at ss on the drawn varactor

The CI run on commit cba0177 (the drawn tank back in the loop) ended with the spec check failed, because the vco bench at ss stopped in its line-noise runs: "vsd: frequency still moving by +11.8 kHz within its window after a -49.4 kHz step", so no fm_noise figure came from ss. A step of vsd couples into the varactor's gates through the drawn cell's capacitance, and the gates recover through their bias resistors. The frequency first fell about 75 kHz and came back to its final -35 kHz shift only about 80 ns after the step, where the bench waited 30 ns before its window (hand analysis of the push run at ss, extracted varactor and bank). The wait after the vsd step is now 90 ns, and the same run then reads every line settled, with fm_noise_vreg 1.91, fm_noise_tail 3.06 and fm_noise_tank_bias 3.25 Hz/rtHz at ss (vco_lines by hand at ss, band 4 at 0.769 V, extracted tank). The fm_noise rows at ss hold the case, since a window that has not settled fails the bench.
