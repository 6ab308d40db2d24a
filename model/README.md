# Loop model

## 1 Design

pllmodel is an event-driven simulator of the charge-pump loop around the Verilated pll_ctrl. Events are the reference and feedback edges, the detector's up, dn, reset and win transitions, the clk edges of the logic, the regulator's good flag, and register writes. Between events the pump current and any forced tap are constant, so the filter's two node voltages are advanced with the exact solution of their linear equations. The oscillator phase is the integral of the band curve at vctrl, taken by Simpson's rule on that exact trajectory. A divider edge is scheduled every quarter of the ratio of oscillator cycles, late by the measured divider delay, so fb and fbq reach the logic and the detector with the quadrature of the master-slave stage.

Each block has its own header in src/, and the update beside each equation follows the loop's circuit.

| Header | Block | Update |
|---|---|---|
| filter.hpp | R, C1, C2 and the control node | x(h) = e^(Ah) x0 + (integral of e^(As) over 0..h) b |
| pump.hpp | up and down current per code against vctrl | I = Iup(code, v) while up, minus Idn(code, v) while dn |
| detector.hpp | tri-state detector and window flag | both high: reset after the measured pulse |
| oscillator.hpp | 16 band curves, monotone cubic in vctrl, linear in temperature | phase = integral of f(band, vctrl, T) dt |
| loop.hpp | divider, regulator, taps, clk and the event queue | fb, fbq at every quarter of N cycles plus the divider delay |
| analysis.hpp | closed-form loop gain | L(s) = Icp K Z(s) e^(-s tau) / (N s) |
| measure.hpp | phase errors and the step response | H(f) from the response to a reference phase step |
| noise.hpp | noise sources shaped by the loop | S_phi at the output = S(f) \|T(f)\|^2, integrated over 10 kHz to 62.5 MHz |

## 2 Input file

The model reads one plain text file, written by bench/model.py in its run folder. Every line holds a name, one or more values and a unit, and '#' starts a comment. A missing quantity, a wrong unit or count, a value out of range, a garbled number or a repeated name stops the model with a message and exit code 2.

The quantities are listed below with the block run of bench model that gives them.

| Name | Unit | Source |
|---|---|---|
| supply_voltage, reference_frequency, divide_ratio | V, Hz, 1 | corner and frequency plan |
| temperature | C | corner, the temperature of the band curves and the filter resistor (optional, needed with drift curves and by the jitter mode) |
| filter_r, filter_c1, filter_c2 | ohm, F | AC run of lpf, fitted |
| control_voltage, control_capacitance | V, F | oscillator's control node at both ends of the range |
| control_current | A | mean DC current that the running oscillator drives into vctrl |
| pump_voltage, pump_up_NN, pump_down_NN | V, A | DC run of cp with its switches held, one run a code |
| pfd_reset, pfd_skew, window_delay | s | detector, pump and filter with ref and fb aligned, and with fb far behind |
| divider_delay, clock_delay | s | divider chain driven at 4 GHz, and the clk divider |
| regulator_start | s | bias and ldo from ldo_en to good |
| tap_voltage, tap_resistance | V, ohm | Thevenin equivalent of every forced tap at vctrl |
| band_voltage, band_NN | V, Hz | vco bench's band sweep, shifted to the regulated plateau |

pfd_skew is the part of the detector's measured offset that the pump tables do not already give through the up and down mismatch.

Noise lines are optional. They give the spectra of the noise sources on one offset grid and are read as below.

| Name | Unit | Meaning |
|---|---|---|
| noise_frequency | Hz | offset grid, rising, from 10 kHz or below to 62.5 MHz or above |
| noise_oscillator_NAME | rad2/Hz | oscillator's open-loop phase noise from one source, single-sided S_phi at the output |
| noise_pump_NAME | A2/Hz | current noise into the filter from the detector and pump, averaged over the reference cycle |
| noise_reference_NAME | rad2/Hz | phase noise at the reference input |

Every noise line holds one value for each grid frequency, and every value must be 0 or more. NAME is made of letters, digits and '_'. A noise line of another kind, or without noise_frequency, stops every mode with exit code 2. The filter resistor's thermal noise is computed by the model from filter_r and temperature, so it has no line.

The pump tables need not cover every code. The bench measures the reset code 29, then the code that the calibration chooses and its two neighbours, because the detector is disabled until the trim ends and no table is read before then. A code without a table stops the run with exit code 1 when the pump is first switched on at it.

Drift curves are optional. They give bands at other temperatures, for the drift and trim modes, and are read as below.

| Name | Unit | Meaning |
|---|---|---|
| drift_temperature | C | temperatures of the drift curves, each at least 1 C from the others and from temperature |
| drift_band_tK | 1 | bands that have curves at the K-th drift temperature |
| band_NN_tK | Hz | band NN at the K-th drift temperature, on the band_voltage grid |

Between two neighbouring measured temperatures (temperature and the drift temperatures, in order) every point of a curve is interpolated linearly in temperature. A band runs there only when it has curves at both, and at a measured temperature only when it has a curve there. Outside the measured span no band runs. The run stops with exit code 1 and the message `band NN has no curve at T C` when the logic selects a band that cannot run.

## 3 Runs

The model is built with `make -C model RTL_DIR=path` (pll_ctrl.sv is taken from that folder, rtl/ by default) into build/pllmodel, with AUTO_CAL = 1 when pll_ctrl has that parameter, and build/pllmodel_preset with AUTO_CAL = 0. `make -C model test` builds and runs the unit tests, which need no Verilator.

The modes are listed below.

| Command | Use |
|---|---|
| pllmodel coldstart INPUT [options] | from supply up and reset through the logic's calibration to lock, then the phase margin and the -3 dB bandwidth from a 10 ps reference phase step |
| pllmodel step INPUT --band B --code C --vctrl V [--lead-ps P] [--cycles N] | preset band, code and vctrl with the logic left out, C1 charged to vctrl, fb ahead of the first reference edge (at 4 ns) by P (600 ps by default), and fb minus ref printed at each reference edge as `edge n time_ns error_ps` |
| pllmodel trim INPUT [--celsius T] | cold start at T (the corner's temperature by default) until the sequencer releases vctrl, then the band and pump code that it chose |
| pllmodel jitter INPUT [--table PATH] | cold start as above to lock, then the integrated jitter at the trimmed point from the noise lines, and with --table their spectra at the output |
| pllmodel drift INPUT [--from-c T] [--to-c T] [--settle-cycles N] [--ramp-cycles N] [--hold-cycles N] | cold start and lock at the start temperature (the corner's by default), N settling cycles (250), a linear ramp to the end temperature (the drift temperature farthest away by default) over N reference cycles (12500), a hold of N cycles (250), then the figures below |

Cold start takes these options for the logic bench's cases: --shift-hz, --gain-hz-per-v (every band a straight line through its point at tap 3), --hold-hz, --fb-stop-us, --step-ps with --step-us, --reset-us, --write-us with --write-addr and --write-data, --start-phase (oscillator cycles at time zero), --code-offset (the pump runs that many codes from the logic's code), --stop-us and --no-bandwidth.

Without a sequencer in pll_ctrl the cold start runs the loop closed at the preset codes, and its figures are printed as lock_preset_us, pm_preset_deg and bw_preset_mhz, so that they are never read as figures after trim.

## 4 Figures

The phase margin is taken from the closed form with the trimmed pump current at the lock voltage, the true gain of the band there, C2 with the control node, and a delay of half a reference period plus the divider delay. The bandwidth is the model's own: H(f) is the transform of the differenced response of fb to a 10 ps step of the reference phase over 1000 reference cycles.

The drift mode prints drift_locked (1 when locked at the start of the ramp and never lost through the hold), drift_from_c and drift_to_c, the gain that the logic measured (drift_cal_kvco_mhz_per_v), the band, code, vctrl, true gain and closed-form bandwidth at the start of the ramp, drift_vctrl_v at the end, drift_margin_v (the smallest distance of vctrl from either end of band_voltage over the ramp and hold), the largest phase error over the ramp, and at the end temperature the true gain, the closed-form bandwidth, the phase margin and the bandwidth (drift_pm_deg, drift_bw_mhz) by the same methods as above. The pump, filter, detector and dividers keep their values at the corner's temperature. The start and end temperatures must lie inside the measured span and differ by 1 C or more.

Note that the pump's pulses act as an impulse sampler. The unit test shows the model's bandwidth within 0.1% of the closed form with the divider delay alone, and 7 to 8% under the closed form that adds half a reference period, which the phase margin keeps as a conservative figure.

## 5 Jitter

The jitter mode runs the cold start of coldstart and takes the loop at the trimmed point as the phase margin does (section 4). Every noise source is shaped to the output phase by the closed-form loop L(s), and its spectrum is integrated from 10 kHz to 62.5 MHz. A run needs noise_frequency, at least one oscillator line and one pump line, and temperature, and stops with exit code 2 without them. A cold start that does not lock, or loses lock before the figures are taken, stops it with exit code 1. The figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient, so the spectra in the input come from .noise runs and the oscillator's sensitivities.

The transfers from each source's density to S_phi at the output are listed below. K is the band's true gain at the lock voltage in Hz/V, and Z(s) is the filter's impedance at vctrl with C2 and the control node.

| Source | Density | \|T(f)\|^2 |
|---|---|---|
| oscillator_NAME | S_phi, rad2/Hz | \|1 / (1 + L)\|^2 |
| pump_NAME | S_i, A2/Hz | \|Z(s) 2 pi K / s\|^2 \|1 / (1 + L)\|^2, the same as \|(2 pi N / Icp) L / (1 + L)\|^2 |
| filter_resistor | 4kTR, V2/Hz | \|H_R(s) 2 pi K / s\|^2 \|1 / (1 + L)\|^2, H_R = (1/sC2) / (R + 1/sC1 + 1/sC2) |
| reference_NAME | S_phi, rad2/Hz | N^2 \|L / (1 + L)\|^2 |

The pump's noise enters vctrl where the pump's own current does in filter.hpp, so it sees the same Z(s) as the loop gain. Its transfer is computed through Z(s) rather than through L / (1 + L). The two agree in magnitude because the delay term has unit magnitude, and the form through Z(s) stays finite for a loop with no pump current. The filter resistor's voltage is placed in series with R. With the pump open, filter.hpp's equations give vctrl = -v / (1 + C2/C1 + sRC2), which is H_R with the opposite sign, and only the magnitude enters. H_R is C1 / (C1 + C2) at low offsets and falls as 1 / (w R C2) above the filter's pole. Only the resistor's thermal noise is counted, not the flicker noise of res_high_po.

The loop is taken in continuous time with the delay of the phase margin, and the detector's sampling is not modelled otherwise. The pump's noise is treated as a stationary current at its cycle average, and noise folded down from multiples of 125 MHz is not counted. The upper limit of 62.5 MHz is half the reference frequency.

Between two grid points a density is interpolated as a power law, or on a straight line where one of the two is zero. Each grid interval is cut into log-spaced pieces, 200 a decade, and every piece is integrated as a power law through the shaped density at its ends. The rule is exact for flat, 1/f and 1/f^2 spectra, and it resolves the loop's peaking on a coarse grid. The unit test holds a shaped 1/f^2 spectrum on a grid of decades within 1e-4 of a sum over a million points.

The figures are listed below. The on-chip total holds the oscillator and pump lines and the filter resistor. The reference is reported beside it and never enters it.

| Figure | Meaning |
|---|---|
| jitter_band, jitter_code, jitter_vctrl_v | trimmed point at which the loop was taken |
| jitter_kvco_mhz_per_v, jitter_pump_ua | true gain and trimmed pump current there |
| jitter_ps | rms jitter of the on-chip sources, sqrt(integral of S_phi) / (2 pi N f_ref) |
| jitter_share_NAME_pct | share of the on-chip variance of each on-chip source (oscillator_NAME, pump_NAME, filter_resistor), adding to 100 |
| jitter_reference_ps, jitter_with_reference_ps | reference alone, and root sum of squares with the on-chip jitter (only with reference lines) |
| jitter_pn_1mhz_dbc | closed-loop L(1 MHz) = 10 log10(S_phi / 2) of the on-chip sources |

With --table the mode writes a plain text table. Its header line names frequency_hz, the on-chip sources, total (the on-chip sources) and the reference sources, and each grid frequency has one row with L(f) in dBc/Hz of each of them. A source with no noise at a frequency reads -inf. The file is opened before the run, and a path that cannot be written stops it with exit code 2.

model/plot_noise.py draws that table as a PNG of 800 by 500 pixels, every source and the on-chip total from 10 kHz to 62.5 MHz, with the references dashed.

    python3 model/plot_noise.py TABLE PNG --title "where the figures came from"

The title must name the run that gave the table and whether its spectra came from the schematic or an extracted layout. A missing table, a header without frequency_hz and total, a row of the wrong length, a field that is not a number, a frequency that does not rise or rows that do not cover the band stop the script with exit code 1.

## 6 Logic bench

bench/logic.py builds the model from the same pll_ctrl and runs its cases on the parameter sets in params/, which are copies of the input files that bench model wrote from its block runs at tt, ss and ff (schematic) and name the commit of the circuits they came from. They must be renewed when a block that the model reads changes, from a run of bench model with --all-codes, since the logic bench's cases trim to codes across the whole range. A case that fails is printed as a miss and counted in failures.
