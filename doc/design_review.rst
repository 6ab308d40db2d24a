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
       the pump code one step either side of the trim. Open: the model is not
       built yet (pending).
   * - R2
     - A trim that scales the DAC code by K_nom / K_meas gives 150 uA where
       100 uA is needed at 200 MHz/V, so the bandwidth is 7 to 8 MHz.
     - high
     - The logic computes the target current first, then the code:
       code = round((260 uA x 100 / K - 125 uA) / 12.5 uA), clamped to 0..31.
     - Logic bench cases at 51, 100 and 208 MHz/V. Open: the trim is part of
       the calibration sequencer, not built yet (pending).
   * - R3
     - The varactor alone puts 0.34 to 0.46 pF on vctrl, so C2 is 0.45 to
       0.55 pF rather than 0.35 pF and the phase margin at ff falls to 54 to
       57 deg.
     - high
     - C2 is the total at vctrl. The oscillator's control-node capacitance is
       measured with the oscillator running and the MIM part of C2 is sized
       around it.
     - The vco bench prints the tuning gain and the capacitance at vctrl at
       both ends of the control range with the oscillator running. Its run
       at tt (schematic, with 60 fF load estimates a side) measured 1030 and
       604 fF, over the plan's total of 0.35 to 0.55 pF
       before the filter adds its own 0.10 pF, so the phase margin at ff must
       be shown by the model with these figures. Open (pending).
   * - R4
     - A 256-cycle count signs a tap 7.5 MHz high as 7.5 MHz low about half
       the time, so K reads 143 MHz/V and the bandwidth falls to 2.8 MHz.
     - high
     - The last divider stage is master-slave with a quadrature output fbq.
       The Gray steps of the sampled fb and fbq give every sign with no
       counter.
     - Logic bench cases at 60 and 100 MHz/V with the start phase swept.
       Open: the frequency meter is not built yet (pending).
   * - R5
     - A sign-only search leaves the search tap up to a step from 4 GHz, so
       the secant gain is 98 MHz/V where the loop locks at 142 MHz/V, or the
       lock point is out of the curve's reach.
     - high
     - The search runs at the middle tap and compares the neighbouring band.
       Every band reaches 0.6 of a step either side of that tap, and K is
       the slope of a quadratic fit at the interpolated lock voltage.
     - The vco bench prints each band's reach from the search tap; the model
       cold-start sweep is pending.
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
       step wait for the model (pending).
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
     - A bench that keeps the band chosen at one temperature extreme and
       checks lock and bandwidth at the other. Not built yet (pending).
   * - S2
     - In a master-slave divider the master output leads the slave by half an
       input cycle, so a master output brought out as fbq leads fb and the
       frequency meter reads the wrong sign.
     - high
     - fbq is the complement of the master output, which lags fb by a quarter
       period.
     - The div bench prints fbq_lag_ns on the transistor divider, held to
       1.5 to 2.5 ns by the row fbq_lag at every corner. The sign of the
       sampled pair with the oscillator above and below 4 GHz needs the
       meter, not built yet (pending).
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
     - The model must force the tap voltages simulated at each corner. Not
       built yet (pending).
