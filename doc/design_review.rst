.. ===========================================================================
.. design_review.rst        review findings and the runs that cover them
.. ===========================================================================

Design review
=============

1 Findings of the first review
------------------------------

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was shown with a failing case and
recomputed before the plan was changed. The table gives the fix and the test or
run that covers it, with its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - A filter of 31 kOhm, 8.4 pF and 0.35 pF at 200 uA and 100 MHz/V peaks
       by 1.4 dB, so the -3 dB bandwidth is 4.8 to 4.9 MHz once the sampling
       and divider delay are counted, and +3% of pump current times gain
       crosses 5 MHz.
     - high
     - The filter is sized on the closed-loop -3 dB bandwidth with 5.85 ns of
       loop delay: R 20 kOhm, C1 13 pF, 260 uA at 100 MHz/V.
     - Model unit test of the closed-form bandwidth and the model bench with
       the pump code one step either side of the trim, at every corner
       (met; the filter was resized again after L3).
   * - R2
     - A trim that scales the DAC code by K_nom / K_meas gives 150 uA where
       100 uA is needed at 200 MHz/V, so the bandwidth is 7 to 8 MHz.
     - high
     - The logic computes the target current first, then the code:
       code = round((260 uA x 100 / K - 125 uA) / 12.5 uA), clamped to 0..31.
     - Logic bench cases at 51, 100 and 208 MHz/V, each checking the code
       against the target current within half a step and the bandwidth
       within 3 to 5 MHz (met in the logic bench around the model; since
       M1 the target is 270 uA x 100 / K and the code is the nearest of the
       6-bit DAC's currents, and the same cases hold).
   * - R3
     - The varactor alone puts 0.34 to 0.46 pF on vctrl, so C2 is 0.45 to
       0.55 pF rather than 0.35 pF and the phase margin at ff falls to 54 to
       57 deg.
     - high
     - C2 is the total at vctrl. The oscillator's control-node capacitance is
       measured with the oscillator running and the MIM part of C2 is sized
       around it.
     - The vco bench prints the capacitance at vctrl at both ends of the
       control range with the oscillator running (1056 and 791 fF at tt,
       schematic). The model reads it per corner, and its phase margin after
       trim is met at every corner (see L3).
   * - R4
     - A 256-cycle count signs a tap 7.5 MHz high as 7.5 MHz low about half
       the time, so K reads 143 MHz/V and the bandwidth falls to 2.8 MHz.
     - high
     - The last divider stage is master-slave with a quadrature output fbq.
       The Gray steps of the sampled fb and fbq give every sign with no
       counter.
     - Logic bench cases at 60 and 100 MHz/V with the near tap on the far
       tap's side and the start phase swept (met).
   * - R5
     - A sign-only search leaves the search tap up to a step from 4 GHz, so
       the secant gain is 98 MHz/V where the loop locks at 142 MHz/V, or the
       lock point is out of the curve's reach.
     - high
     - The search runs at tap 4 (0.97 V) and compares the neighbouring
       band. Every band reaches 0.6 of a step either side of that tap, and
       K is the slope of a quadratic fit at the interpolated lock voltage.
     - The vco bench prints each band's reach from the search tap (at least
       47.6 MHz against 0.6 of a step), and the logic bench shifts the band
       curves across a full step (met).
   * - R6
     - clk comes from the inverted reference, so in lock fb is sampled within
       a few hundred ps of its own edge. The sampled bit also stays steady
       for 64 cycles at errors below 15.6 MHz.
     - high
     - Lock is taken on fbq, 2 ns from every clk edge in lock, with the win
       flag of the detector and a count of 128 cycles.
     - The div bench prints the time from each clk edge to the nearest fbq
       edge, held to at least 1.5 ns by the row fbq_clearance at every
       corner. The logic cases at 3.990 and 4.002 GHz and the 300 ps phase
       step in lock are met, since lock is dropped only when win persists
       for four clk cycles (the window is shorter than the step plus the
       reset pulse at every corner).
   * - R7
     - A complementary tank on 1.4 V sits at 0.55 to 0.8 V, too low for a CML
       pair and its tail, so the first divider's tail leaves saturation.
     - medium
     - div2_cml and outbuf take their inputs through MIM coupling capacitors
       biased at vcm from the bias block.
     - The div bench drives div2_cml through its coupling network at the
       tank's common mode and swing and prints the tail current and the
       lowest and highest dividing frequency, held by the rows
       divider_range_low and divider_range_high at every corner.

2 Cases of the second review
----------------------------

A second reading of the plan and the specification raised the cases below. Each
was checked against the plan by the shortest simulation or reading that shows
it. All five held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - S1
     - A band chosen at -40 C keeps only about 4 MHz of reach beyond half a
       band step. Warming to 105 C with the band frozen moves the tank by
       more than that (0.2% of capacitance, or vreg within its 5%), so
       vctrl reaches the end of its range and lock is lost.
     - high
     - The reach must cover half the largest band step plus the simulated
       drift from -40 to 105 C, vreg drift included.
     - The vco bench's drift row at every corner (met, see L7). The model
       case that keeps the band chosen at one extreme and checks lock and
       bandwidth at the other is not built (pending, temperature_drift).
   * - S2
     - In a master-slave divider the master output leads the slave by half an
       input cycle, so a master output brought out as fbq leads fb and the
       frequency meter reads the wrong sign.
     - high
     - fbq is the complement of the master output, which lags fb by a quarter
       period.
     - The div bench prints fbq_lag_ns on the transistor divider, held to
       1.5 to 2.5 ns by the row fbq_lag at every corner. The meter reads
       offsets of both signs in the logic bench, and a planted fault that
       swaps its step directions is caught by logic_bench.
   * - S3
     - pfd_en drove nothing, so during the band search the pump delivers
       130 uA or more into the forced tap and moves it by about 0.1 V.
     - high
     - pfd has an enable input that holds up and dn inactive.
     - The pfdcp bench forces vctrl with the detector disabled and the
       feedback at 120 MHz, and the row forced_tap_error holds the error to
       10 mV at every corner.
   * - S4
     - After a stopped feedback clock, up rises once and win is set for one
       cycle only, which the 62.5 MHz clk can miss, and the steady fbq then
       declares lock again with no output clock.
     - high
     - win is a level that stays high while up or dn stays high, and the
       logic catches short win pulses with a toggle flop clocked by win.
     - The pfdcp bench holds fb low, and the rows win_stopped_feedback and
       win_in_lock hold the flag at every corner. The logic testbench has a
       stopped-feedback case.
   * - S5
     - The taps divide vreg, which may be 5% off, while the logic assumes
       nominal taps, so the pump trim is off by 5.3% and the product of
       pump current and gain can reach 1.20 times nominal.
     - medium
     - The pump's unit current is derived from vref, the voltage the
       regulator scales to 1.4 V, so a reference error cancels. The
       regulator's own gain error stays in the trim budget.
     - The model forces the tap voltages and their resistance simulated at
       each corner by the model bench (met).

3 Findings on the first loop
----------------------------

The first transistor loop was read as a designer would read it, and the work
orders that followed were read again by a reviewer who had no part in them.
Each finding below was shown by a run named with it. The state column names
the run of this tree that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - L1
     - The transistor check with device bypass holds vctrl 0.29 V below C1
       between pump pulses, so 14 uA leaves vctrl and C1 loses 8 mV a cycle
       whatever the phase error.
     - critical
     - No deck that holds the tank sets bypass. The loop decks keep KLU.
     - The transistor check's rows check_divide_min, check_divide_max and
       check_wrong_sign at every corner (met at tt, ss and ff (loop bench, schematic): 32 output cycles in every feedback period and no wrong sign over 9, 10 and 7 judged cycles, the charge read at the pump's output), and a vco bench row of
       the mean DC current into the varactor's ctrl (met: 0.086, 0.031 and 0.063 uA at tt, ss and ff, vco bench, schematic).
   * - L2
     - At ff with device bypass the tank's 10 mV kick dies within 10 ns and
       the free-running dividers give 0 to 19 cycles a feedback period.
     - critical
     - As L1. The oscillator must also start from the enables with no more
       than a 1 mV kick.
     - check_divide_min and check_divide_max at ff, and a vco bench row of
       the start-up time from the enables (met: 2552, 2764 and 2197 ns with kicks of 0.62, 0.57 and 0.66 mV at tt, ss and ff, vco bench, schematic).
   * - L3
     - With the measured control-node capacitance of 0.56 to 1.02 pF on
       vctrl, R 20 kOhm and C1 13 pF give 56.1 deg at tt and 54.4 deg at ff
       before process spread.
     - high
     - The filter is resized around the measured capacitance.
     - The model bench's phase_margin and bandwidth rows after trim at every
       corner, and a model unit test of the closed form (met in the model: R 19.5 kOhm, C1 36 pF and 0.1 pF of MIM give 63.0, 61.4 and 66.9 deg and 3.86, 3.77 and 3.50 MHz after trim at tt, ss and ff (model bench on schematic block runs); the closed-form unit test of the model holds).
   * - L4
     - The loop bench kept the first band from 6 that holds 4 GHz, so it
       locked at 1.23 V at ss and 0.53 V at ff, at the edge of the band.
     - high
     - The loop bench starts in the band that the calibration keeps: the
       band nearest 4 GHz at the search tap, after the neighbour compare.
       The band curves are first scaled to the whole transistor loop, which
       a probe run measured 1.07% above the vco bench at tt.
     - The loop bench prints band, vlock_v and start_freq_error_pct at every
       corner (met: bands 4, 5 and 4 at tt, ss and ff with the lock voltage at 0.79, 0.80 and 0.93 V, the whole loop's probe 0.09, 0.11 and 0.15 % below the vco bench, mostly the trapezoidal rule's dispersion at the probe's 10 ps step (doc/failures.md, note 56) (loop bench, schematic, commit 0a8506f and the CI run on 17ac21a). start_freq_error_pct is now read over the transistor check's first feedback period, before its reference runs free, and gives 0.23, 0.09 and 0.41 %, since the varactor's gate bias is still settling there (fitted_oscillator_settling)).
   * - L5
     - The settling run printed settled = 0 at every corner at 1 us, with
       10.8 ps of drift at ff in a band whose gain is 62 MHz/V.
     - medium
     - The settling run starts in the calibration's band and its fitted
       oscillator carries the control-node capacitance and DC current
       measured at the corner.
     - lock_held at every corner, with settled printed (met at tt, ss and ff: settled = 1 after 1.5 us (the stop now follows from the start error, see M4), with the step held near 20 ps around the reference edges and up to 200 ps between them (doc/failures.md, note 49). The fitted oscillator still misses the varactor's slow settling (pending, fitted_oscillator_settling)).
   * - L6
     - Every bench deck was built from Python strings and could not be run
       by hand.
     - low
     - Each deck is a plain ngspice file in bench/ with .param defaults, and
       the scripts only set parameters, sweep and measure.
     - `make hand-DECK` runs a deck by hand at tt (met: every deck of vco, div, pfdcp, regulator, supply, spur, model and loop is a plain file, and the decks were run by hand at tt).
   * - L7
     - At a fixed control voltage the oscillator drifts 306 to 321 MHz over
       -40 to 105 C, while a band reaches only 65 to 70 MHz from the search
       tap, so a loop calibrated at -40 C loses lock after about 30 C.
     - critical
     - The drift must stay inside the reach left after half a band step
       (about 45 MHz), or the logic must re-centre the band while running.
     - A vco bench row of the drift at every process corner, and a model
       case that calibrates at one extreme and ramps to the other
       (met. The drift is 30.1, 30.9 and 39.4 MHz at tt, ss and ff on the
       vco bench (schematic), held by a tail reference that falls with
       temperature and, since the bias rework, hardly follows the supply.
       In the model bench the loop calibrates at the corner's temperature
       and ramps to the other extreme over 12500 reference cycles (27 to
       105 C at tt), with the chosen band's curves from block runs at the
       middle and far end. It keeps lock at every corner, vctrl stays 0.22
       to 0.37 V inside the band's range, and the bandwidth at the far end
       is 3.13, 3.76 and 3.23 MHz with 64.9, 62.7 and 66.0 deg (rows
       drift_lock, drift_vctrl_margin, drift_bandwidth and
       drift_phase_margin; model bench on commit 2e9e646). pll_ctrl does
       not re-centre the band while running, so the ff margin of 0.23 MHz
       is the one to watch. The ramps now run four ways at every corner,
       see M1).
   * - L8
     - At ss the pump's up and down currents differ by 6.9% at code 11,
       13.6% at code 20 and 23% at code 31 near 1.3 V.
     - high
     - The pump meets 5% at its lowest, nominal and highest codes over 0.45
       to 1.35 V at every corner.
     - The row pump_mismatch at three codes (met: 0.16, 0.63 and 0.19 % at tt, ss and ff over codes 0, 11 and 31 and 0.45 to 1.35 V (pfdcp bench, schematic), with a replica loop on the up source. With the 6-bit DAC of M1 the row reads codes 0, 29 and 63: 0.14, 0.49 and 0.22 % (CI run on commit cba6aab)).
   * - L9
     - No row read the transistor check, so a deck option could break the
       transistor loop with every row green.
     - high
     - Rows on the loop bench at every corner.
     - check_divide_min (at least 32), check_divide_max (at most 32) and
       check_wrong_sign (at most 0) (met at tt, ss and ff. A planted fault that draws the pump's replica bit-4 source with eight units is caught by pump_mismatch).
   * - L10
     - The varactor's schematic holds ideal gate and well resistors and
       well capacitors, which LVS refuses.
     - high
     - The drawn cell holds kit devices only; the level above adds the
       resistors and capacitors from the drawn geometry.
     - The varactor's rows on the extracted cell. Open: the layout is not
       built (pending).
   * - L11
     - static_phase is defined before trim, and the reset test and jitter
       rows read figures of named benches.
     - medium
     - The settling run keeps the reset code (11) and starts in the
       calibration's band; the reset test prints from the logic bench and
       the jitter from the model bench.
     - The rows themselves (static_phase keeps the reset code (11, and 29 since the 6-bit DAC of M1) in the calibration's band (33.1, 32.8 and 20.7 ps at tt, ss and ff, loop bench, schematic, commit 0a8506f); logic.reset_unknowns is printed by the logic bench (0); model.jitter_ps is printed by the model bench at tt, 0.427 ps (model on the oscillator's and the pump's SPICE noise runs, extracted varactor and bank, commit 0f17c65)).
   * - L12
     - Every bench silenced BSIM4's model check, which hid the bias block's
       start-up pull-up in a bin whose Pclm is negative at ss.
     - medium
     - ng_nomodcheck is gone. The pull-up is two l 8 devices in series, and
       the detector's window delay uses clkdlybuf4s50 where the kit's
       dlygate4sd3 fails the check at ss.
     - Every bench at tt, ss and ff without the option (met: the loop, vco, pfdcp, div, model, supply and spur benches ran at tt and ss and the vco bench at ff without the option; BSIM4 still warns (not fatal) of negative Eta0 and Pdibl2 in short NMOS bins at ff, the kit's standard cells among them).

4 Findings after the calibration, the model and the corners
-----------------------------------------------------------

The design with its calibration, model and corner rows was read again against
the specification and the plan, and each case below was worked through with
short runs of the project's own decks and model. The state column names the
run of this tree that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - M1
     - Calibrated at 27 C at ff and warmed to 105 C with band and code
       frozen, vctrl fell from 0.758 to 0.483 V, where the gain is 137
       against 155 MHz/V, and the bandwidth fell to 2.87 MHz. The drift rows
       ramped only from the corner's own temperature, the trim sat on codes 3
       and 4 of a DAC whose step there is 7.8 % of the current, and the
       trimmed bandwidth sat low in its window (3.47 to 3.77 MHz).
     - high
     - A 6-bit pump DAC whose upper half doubles the step (125 to 595 uA, at
       most 3.9 % a step over the trim's 130 to 529 uA), a target of 270 uA
       at 100 MHz/V that centres the trimmed bandwidth at tt on 3.87 MHz, and
       four ramps at every corner (27 C to -40 C and to 105 C, and between
       the extremes), each calibrated at its start with band curves swept at
       -40, -6, 27, 66 and 105 C. A re-trim while running was not needed.
     - The bandwidth, phase_margin and drift rows, each drift row the worst
       over the four ramps (met at tt, ss and ff: bandwidth after trim 3.74, 4.00 and 3.67 MHz with 65.8, 64.7 and 65.5 deg, and at the end of the worst ramp 4.73 MHz (tt, 105 to -40 C), 3.39 MHz (ss, -40 to 105 C) and 3.37 MHz (ff, -40 to 105 C), lock kept in every ramp and vctrl at least 0.21 V inside the band's range (model bench on schematic block runs, CI run on commit 4ffc0b5, with the band search at tap 4, see X6). The tt ramp keeps 0.27 MHz of margin to 5 MHz, and pll_ctrl neither re-trims nor changes the band while running).
   * - M2
     - At ff and -40 C the open bank switches, whose plates were biased at
       vdd, saw 2.51 to 2.53 V from gate to drain, and the gates of the
       varactor's section A reached 2.01 to 2.08 V against source and drain
       at vss, over the 1.95 V for which the kit models its 1.8 V devices.
     - high
     - The open plates are biased at 1.10 V divided from vreg, and section
       A's source and drain sit at 0.25 V divided from vreg, below the low
       end of ctrl.
     - vco_device_stress (|Vgs|, |Vgd|, |Vds| and |Vgb|, at most 1.95 V) and
       vco_junction_forward (at most 0.3 V) over every MOSFET of vco, varactor and capbank and the input
       devices of the first div2_cml and of outbuf, bands 0, 7 and 15 at
       ctrl 0.35 and 1.45 V (met: 1.832, 1.745 and 1.918 V, and 0.044, 0.041 and 0.045 V of forward bias, at tt, ss and ff (vco bench, schematic, CI run on commit cba6aab). The worst pair is a closed switch's gate at vdd against its drain, 33 mV under the rating at ff).
   * - M3
     - After good the oscillator kept falling by 29 MHz over about a
       microsecond at tt, while the calibration reads the frequency within
       768 ns of each tap change, and the whole transistor loop locked 0.18 V
       away from the fitted oscillator's lock point.
     - medium
     - The cause was the regulator's error amplifier, whose zero near 1 MHz
       left a closed-loop pole near 160 ns (doc/failures.md, note 66). The
       zero is now near 4 MHz, and the settling run's fitted oscillator is
       scaled to the frequency read 1.2 us after start-up (note 65).
     - vco_settle, the longer of the times after good and after a 50 mV
       ctrl step until the frequency stays within 0.5 MHz of its final
       value, at most 400 ns (met: 131, 226 and 120 ns at tt, ss and ff, each the settling after good (vco bench, schematic, CI run on commit cba6aab); fitted_oscillator_settling has left the pending list, and model_agreement reads 14.7, 17.2 and 8.9 %).
   * - M4
     - The settling run stopped at 1.5 us whatever its start. Started with fb
       1.2 ns behind the reference at tt it ended unsettled and still
       reported 47.7 ps of static phase.
     - medium
     - The stop follows from the start error and the corner's R times C1, an
       unsettled run is run once more up to 4 us, and a second unsettled run
       fails the bench with no settling figure printed.
     - The row settled at every corner (met: settled = 1 at tt, ss and ff in one run each, stopped at 1.52, 1.47 and 1.46 us (loop bench, schematic, CI run on commit cba6aab). Started with fb 1.2 ns behind the reference at tt it stopped at 2.01 us and settled in one run (loop bench, schematic, commit 096b874)).

5 Findings at the crossings
---------------------------

The blocks' short benches were run at the four crossings of the
specification's ranges that the three corners do not hold (slow and cold,
fast and hot at low supply, and each process with the opposite resistor and
capacitor corner), with ``make crossings`` outside CI. doc/crossings.md holds
the runs. Each case below was found there, and the state column names the row
or test that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - X1
     - The regulator's reference was the Vgs of the beta multiplier's diode,
       whose current goes as 1/R squared. At ss with low resistors (1.71 V,
       105 C) vref read 0.832 V and vreg 1.543 V against 1.33 to 1.47 V, and
       the pass device was left 0.17 V, so the supply step peaked at 26.7 mV.
       At ff with high resistors vreg sat 13 mV inside its low limit.
     - high
     - The plan's Vgs-based reference is replaced by a current-mode bandgap on
       the kit's vertical PNP, whose output depends on resistor ratios only.
       vref stays near 0.757 V, so the regulator's divider is unchanged, and
       the regulator's tails take the old diode's line from a new bias port,
       vbn. The V/R current, and with it iref_cp, iref_vco and vcm, follows
       the bandgap, and the oscillator's tail shaping is refitted to it.
     - reference_voltage and the regulator rows at 1.71 and 1.89 V and -40
       and 105 C at every corner (met: vref 0.749 to 0.764 V and vreg 1.393 to 1.424 V over tt, ss and ff and their four points each, CI run on commit b98a76f; vreg 1.380 to 1.430 V and vref 0.740 to 0.768 V over the four crossings and their points, make crossings on commit 273780c; regulator bench, schematic). The crossings with the opposite
       resistor corner cannot be held by a row and stand on the pending list
       as crossing_passives with their figures.
   * - X2
     - At ss, 1.71 V and -40 C the regulator's driver ran in triode at 4.5 mA,
       and the supply step peaked at 17.5 mV against 10 mV.
     - medium
     - The driver's degeneration is halved again and the amplifier's zero
       moved to about 3 MHz.
     - regulator_step_4ma5_extremes (met: at most 6.8, 7.2 and 6.4 mV at tt, ss and ff over the eight points, CI run on commit b98a76f, and 7.5 mV over the crossings, make crossings on commit 273780c; regulator bench, schematic).
   * - X3
     - At ss with low resistors at 105 C the second div2_cml did not start,
       so the chain did not divide at 4 GHz.
     - high
     - Loads of 710 ohm and data and latch pairs 16 um wide. The div bench
       prints the second stage's clock margin.
     - cml_clock_margin, at least 1.5 at every corner, and
       cml_clock_margin_hot_low at 1.71 V and 105 C (met: 3.67, 3.36 and 3.67 at tt, ss and ff and 2.83, 3.36 and 2.18 at 1.71 V and 105 C, CI run on commit b98a76f; 2.18 at slow_fast_rc, make crossings on commit 273780c; div bench, schematic).
   * - X4
     - With the bandgap in, closing the soft-start switch at good drew the
       soft-start capacitor's charge from vref, which dipped by 42 mV and
       held the oscillator off its frequency for about 300 ns after good.
     - medium
     - A soft-start capacitor a quarter the size behind a resistor four
       times longer, and a softer bypass switch.
     - vco_settle (met: 100, 145 and 332 ns at tt, ss and ff, CI run on commit b98a76f, vco bench, schematic. At ff the tail reference still creeps by about 1.3 MHz for 0.6 us after good as vref recovers, so the ctrl step now comes 0.9 us after good).
   * - X5
     - At ss and -40 C good rose at 2.465 us, so the vco bench's settling
       run ended 35 ns after its ctrl step, and operating points of two decks
       converged only by ngspice's transient operating point, which the runs
       refused.
     - low
     - The settling run is run again with a later stop when its ctrl step
       comes too near the end, and a failed stepping method is excused when
       a later one converges, with the count printed.
     - Unit tests of the settling script and of the run wrapper, and the
       crossing runs (the tests pass in the CI run on commit b98a76f).
   * - X6
     - The tail reference, refitted to the bandgap's V/R current to hold the
       spread of the frequency over temperature under 45 MHz, left the
       frequency at -40 C above that at 27 C. A loop calibrated at 27 C and
       cooled to -40 C at tt moved vctrl from 0.71 to 0.57 V, where the gain
       is 115 against 154 MHz/V.
     - high
     - The frequency at a fixed control voltage is lowest between 27 and
       66 C, so the drift after a calibration near room temperature moves
       vctrl down at either extreme. pll_ctrl now searches the band at tap 4
       (0.97 V) in place of tap 3 (0.83 V), so the lock point starts in the
       upper half of the flat part of the gain (doc/failures.md, note 82).
       The binary search's quick windows end at 128 cycles, which keeps the
       cold start clear of its limit when the lock point lies on that tap
       (note 83).
     - drift_bandwidth (met: every ramp ends within 3.37 to 4.73 MHz, worst
       4.73 MHz at tt, 3.39 MHz at ss and 3.37 MHz at ff, model bench at tt,
       ss and ff on schematic block runs, commit 63b04f9, and the same in
       the CI run on commit 4ffc0b5; 3.25 to 4.38 MHz at the four crossings,
       make crossings on commit 63b04f9), and the logic bench's cases with a
       band on the search tap (met, CI run on commit 4ffc0b5).

6 Findings after the crossings
------------------------------

The design after the crossings was reviewed again on the lines that feed the
oscillator, the detector and pump's spread over mismatch, the start-up as
pll_ctrl makes it and the band change. Each case below was shown with a
failing case, and the state column names the row that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - N1
     - With good asserted, vreg carried 435 nV/rtHz at 1 MHz, because XMSS
       shorted the soft-start resistor at good and the bandgap's noise reached
       the regulator unfiltered. The oscillator moves about 281 MHz/V with
       vreg at its core and 2.3 MHz/uA with iref_vco, so vreg gave about
       125 Hz/rtHz and the tail about 130 Hz/rtHz of frequency noise at
       1 MHz, against 10 Hz/rtHz for each line. No row read a noise density.
     - critical
     - The reference reaches the regulator after good only through 8 Mohm
       into 3.2 pF, and the regulator has a PMOS pair, a feedforward
       capacitor and a 30 uA divider (doc/failures.md, notes 84, 85, 91 and
       92). The tail's gate line has a 300 kohm and 40 pF filter bypassed
       until good, with 20 pF on the tail node, which holds the tail still
       against the simulator's charge error, and a resistor from vreg into
       the mirror's diode, which holds vco_drift at ff (notes 87 and 95).
       Section A's gates follow vreg, so the quiet regulator is also the
       tank bias's fix (note 88).
     - fm_noise_vreg, fm_noise_tail and fm_noise_tank_bias (vco bench) and
       regulator_noise_1mhz, regulator_noise_4mhz and their _extremes rows
       (regulator bench); state in the table below.
   * - N2
     - Ten mismatch samples of the spur bench at tt gave a signed static
       phase with a mean of -14 ps and a spread of 37 ps, so mean and three
       sigma spanned -124 to +96 ps. The row held only because each of ten
       samples did.
     - high
     - The pump's kit devices carry mult beside m, so the kit draws an
       array's mismatch for its whole area, and the detector's flip-flops
       are the project's own at four times the kit cell's widths (note 93).
     - static_phase_mismatch (mean and three sigma of 30 samples) and
       static_phase_mismatch_worst; state in the table below.
   * - N3
     - pll_ctrl raises ldo_en 512 ns after bias_en, while the vco, regulator
       and model decks waited 0.9 us. At slow_cold the bias came up after
       ldo_en and vref overshot before good.
     - medium
     - Every deck that starts bias and regulator takes the 512 ns gap, and
       the bandgap's start-up pull goes through a 5 uA sink (note 85).
     - regulator_start_peak and regulator_start_peak_extremes (at most
       1.47 V), vco_startup and vco_settle on the logic's gap.
   * - N4
     - A change from band 8 to 4 drove the opening bit-3 plates to -0.66 V
       for about 100 ns, and the frequency was still 0.85 MHz off when the
       band settle ended.
     - low
     - The plates are lifted before the switch's gate falls, and the plate
       bias comes from 20 pF behind 15 kohm (note 94).
     - band_settle (at most 192 ns, half the band settle) and
       band_change_forward (at most 0.3 V).
   * - N5
     - The supply bench loaded the tank with 93 fF stand-ins,
       vco_ctrl_current read 0.557 uA at slow_cold unexplained, two README
       paragraphs contradicted its table, and the spur bench seeded its
       search with the 5-bit DAC's current.
     - low
     - The supply bench carries both div2_cml stages, outbuf into 200 fF and
       the wire estimates (note 89). The control current was the varactor's
       displacement current while vreg recovered, and the check now reads
       it from 500 ns with vreg steady (note 90). The README and the seed
       were corrected.
     - supply_pushing and supply_vreg_shift on the real loads,
       vco_ctrl_current with its vreg guard, and the spur bench's tests.

The rows that hold N1 to N5 read as below in the CI run on a clean clone of
commit 3072d4d (schematic, vco, regulator, spur and supply benches).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - State
   * - fm_noise_vreg
     - 10 Hz/rtHz
     - 5.04
     - 1.68
     - 8.89
     - met
   * - fm_noise_tail
     - 10 Hz/rtHz
     - 2.91
     - 3.10
     - 2.48
     - met
   * - fm_noise_tank_bias
     - 10 Hz/rtHz
     - 2.45
     - 3.03
     - 1.95
     - met
   * - regulator_noise_1mhz and _4mhz with _extremes
     - 35 nV/rtHz
     - 24.6
     - 24.0
     - 25.9
     - met
   * - static_phase_mismatch, mean less and plus three sigma of 30 samples
     - -80 to 80 ps
     - -34.6 to 22.1
     -
     -
     - met
   * - static_phase_mismatch_worst
     - 80 ps
     - 27.2
     -
     -
     - met
   * - regulator_start_peak with _extremes
     - 1.47 V
     - 1.413
     - 1.420
     - 1.410
     - met
   * - vco_startup
     - 4000 ns
     - 1239
     - 1624
     - 976
     - met
   * - vco_settle
     - 400 ns
     - 15.2
     - 0.05
     - 5.2
     - met
   * - band_settle
     - 192 ns
     - 110.8
     - 107.1
     - 106.4
     - met
   * - band_change_forward
     - 0.3 V
     - 0.163
     - 0.139
     - 0.196
     - met
   * - supply_pushing
     - 0.05 %
     - 0.0130
     - 0.0168
     - 0.0122
     - met
   * - vco_ctrl_current
     - 1 uA
     - 0.257
     - 0.141
     - 0.170
     - met

cold_start reads 25.9, 27.1 and 26.6 us in the same run (model bench). The
regulator rows were also run at the four crossings on commit b80463a and met
(doc/crossings.md, section 6). The vco, supply, model and pfdcp benches have
not been run at the crossings on these circuits, which stands on the pending
list.

One point of the N1 fix is open. The tail current's temperature shaping now
sits in two places: the bias block's tail reference and XRV, 80 kohm from
vreg into the core's tail mirror, which holds vco_drift at ff (note 87).
Folding XRV into the bias block's iref_vco would keep the shaping in one
block and take vreg out of the tail's DC current.

7 Findings on the drawn tank
----------------------------

The varactor and the switched bank were drawn, checked and extracted, and
every bench that lists them now simulates the extracted netlists. The cases
below were found on the way, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - D1
     - The schematic's varactor holds each half-section as one pfet_01v8 of
       up to 132 fingers. The kit's rbodymod body resistances do not scale
       with nf, so its Q at 4 GHz read 7.8 at tt where the finger map gave
       51, and the map's ten fingers hid it.
     - medium
     - Magic extracts one device a finger, so the extracted cell carries
       the physical loss. The split fingers moved the oscillator's swing by
       0.7 % at ff (note 96).
     - varactor_q on the extracted cell; pending at 12.5 to 13.0.
   * - D2
     - With both parts drawn, band 0 reached only 3.973 GHz at ff and
       4.019 GHz at tt at ctrl 1.45 V. The fingers' gate bus, necks and
       contacts added about 83 fF to the varactor's least capacitance, and
       the bank's switch strips, junctions and plates about 57 fF to the
       open bank.
     - critical
     - The bank's base capacitor is gone, the varactor's rows share one
       gate bus a pair with straps every four fingers, and the bank's xn
       strips run on metal 2 (note 97, doc/varactor_attempts.md,
       doc/capbank_attempts.md).
     - band_high on the extracted blocks; varactor_ratio pending at 1.87
       to 1.97.
   * - D3
     - The admittance that bit 0 adds when it closes had a Q of 17.2 at ss
       on the extracted bank, against 25.
     - high
     - The switches are 1.5 times wider (note 98).
     - unit_q, met at 28.0 at ss.
   * - D4
     - The old varactor_rc took the n-well as tapped at both ends of each
       gate (W/12L at 1700 ohm/sq), which the tap spacing of p+ fingers
       cannot give.
     - medium
     - varactor_rc now takes each finger's well path to its one-sided tap
       strip (482 ohm a finger) and the gate path through the shared bus
       and its contacts, from the drawn geometry.
     - varactor_q, which the new values lower.

The tank's benches simulate Magic's extraction with each device's fingers
merged into one device with m and mult, because one device a finger made
them about ten times slower (note 99).

Two points are open. The extraction keeps capacitance only, so the contact
pieces on the bank's metal-2 xn strips add an estimated 1.7 ohm to bit 0's
32 ohm switch that no run carries; by hand it lowers unit_q at ss from 28.0
to about 27. The varactor's Q is set by the gate path at low ctrl and by the
16 kohm gate bias resistors at high ctrl; larger fingers or longer bias
resistors are the next attempt.

8 Findings of the jitter estimate
---------------------------------

The model bench at tt now estimates the integrated jitter from the
oscillator's impulse sensitivity, the noise of its devices at sixteen frozen
phases of the cycle, the lines into the oscillator, the pump's noise
averaged over its on-time and the filter resistor, shaped by the trimmed
loop. It reads 0.427 ps from 10 kHz to 62.5 MHz against 1.5 ps (model bench
at tt on commit 0f17c65, extracted varactor and bank, other blocks
schematic). The findings of that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - J1
     - The oscillator's own devices give -105.1 dBc/Hz at 1 MHz open loop,
       at the plan's -105 dBc/Hz, and the tail device's flicker noise alone
       gives -105.3 dBc/Hz (123 pA/rtHz at 1 MHz against 35 pA/rtHz of
       thermal noise), through a tail ISF mean of 0.50.
     - low
     - None yet. A tail device of l 1 um with w scaled to keep its Vdsat
       would lower its flicker power by about 10 dB by the area law, and
       changes the drift compensation of the tail mirror, which every
       corner would have to show again.
     - jitter, met with the tail device at 26.7 % of the on-chip variance.
   * - J2
     - No source dominates the jitter: the pump 29.2 %, the tail device
       26.7 %, vreg through the pushing 22.5 %, the tail's gate line 11.1 %,
       the varactor's bias 4.2 % and the filter resistor 4.3 %.
     - none
     - None.
     - jitter, met.

The detector's own timing noise is not in the estimate, because .noise at a
static operating point cannot see the noise of its switching edges
(jitter_detector on the pending list). The reference is an assumption, a
crystal oscillator at -140 dBc/Hz at 10 kHz falling to a -155 dBc/Hz floor,
and gives 0.077 ps beside the on-chip figure.
