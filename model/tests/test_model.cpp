// ============================================================================
// test_model.cpp        unit tests of the loop model
// ============================================================================

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

#include "analysis.hpp"
#include "filter.hpp"
#include "input.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "noise.hpp"

namespace {

int failures = 0;

void check(bool condition, const std::string &what) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) ++failures;
}

void near(double value, double expected, double tolerance, const std::string &what) {
    char text[256];
    std::snprintf(text, sizeof text, "%s: %.6g against %.6g", what.c_str(), value, expected);
    check(std::fabs(value - expected) <= tolerance, text);
}

template <typename Action> void refuses(Action action, const std::string &what) {
    try {
        action();
    } catch (const InputError &) {
        check(true, what);
        return;
    }
    check(false, what);
}

// ---------------------------------------------------------------- synthetic loop
// Straight band curves of 100 MHz/V through 4 GHz at 0.9 V in band 6,
// 40 MHz a band, a pump of 260 uA both ways.

LoopParameters synthetic(double c1 = 26e-12, double c2 = 0.9e-12) {
    LoopParameters p;
    p.r = 20e3;
    p.c1 = c1;
    p.c2 = c2;
    p.control_capacitance = {0, 0};
    p.pump.grid = {0.35, 1.45};
    p.pump.up.assign(PUMP_CODES, {260e-6, 260e-6});
    p.pump.down.assign(PUMP_CODES, {260e-6, 260e-6});
    p.reset_pulse = 300e-12;
    p.divider_delay = 1.85e-9;
    p.tap_voltage = {0.4, 0.543, 0.686, 0.829, 0.971, 1.114, 1.257, 1.4};
    p.tap_resistance.assign(8, 2e3);
    p.oscillator.grid = {0.35, 0.9, 1.45};
    for (int band = 0; band < 16; ++band) {
        double centre = 4e9 - (band - 6) * 40e6;
        p.oscillator.bands.push_back({centre - 55e6, centre, centre + 55e6});
    }
    p.oscillator.prepare();
    return p;
}

}  // namespace

int main() {
    // ---------------------------------------------------------------- closed form

    LoopGain nominal{260e-6, 100e6, 20e3, 26e-12, 0.9e-12, 32, 5.85e-9};
    near(nominal.crossover(), 2.43466e6, 2e3, "crossover of the nominal loop, Hz");
    near(nominal.phase_margin(), 62.804, 0.02, "phase margin of the nominal loop, deg");
    double closed = bandwidth_3db([&](double f) { return std::abs(nominal.closed(f)); });
    near(closed, 4.0405e6, 4e3, "closed-loop -3 dB bandwidth of the nominal loop, Hz");

    LoopGain doubled = nominal;
    doubled.icp *= 2;
    check(doubled.crossover() > 1.5 * nominal.crossover(), "twice the pump current raises the crossover");
    LoopGain late = nominal;
    late.delay = 2 * nominal.delay;
    check(late.phase_margin() < nominal.phase_margin() - 4, "a longer delay costs phase margin");

    // ---------------------------------------------------------------- filter

    // a constant current into an uncharged filter: total charge I t on C1 + C2
    Filter filter;
    filter.r = 20e3;
    filter.c1 = 26e-12;
    filter.c2 = 0.9e-12;
    filter.vctrl = filter.vc1 = 0.5;
    Filter::Drive drive;
    drive.current = 100e-6;
    filter.advance(10e-9, drive);
    double charge = filter.c1 * (filter.vc1 - 0.5) + filter.c2 * (filter.vctrl - 0.5);
    near(charge, 100e-6 * 10e-9, 1e-18, "charge on the filter after 10 ns of 100 uA, C");
    near(filter.vctrl - filter.vc1, 100e-6 * 20e3 * 26 / 26.9 * (1 - std::exp(-10e-9 / (20e3 * 0.9e-12 * 26 / 26.9))),
         1e-9, "step across R after 10 ns, V");
    Filter split = filter;
    Filter::Drive idle;
    split.advance(5e-9, idle);
    split.advance(5e-9, idle);
    filter.advance(10e-9, idle);
    near(split.vctrl, filter.vctrl, 1e-12, "two half steps equal one whole step, V");

    // forced to a tap through 2 kOhm: settles at the tap
    Filter forced;
    forced.vctrl = forced.vc1 = 0.4;
    Filter::Drive tap;
    tap.forced = true;
    tap.tap_v = 0.829;
    tap.tap_r = 2e3;
    forced.advance(20e-6, tap);
    near(forced.vctrl, 0.829, 1e-6, "forced vctrl after 20 us, V");

    // ---------------------------------------------------------------- oscillator and pump

    LoopParameters p = synthetic();
    near(p.oscillator.frequency(6, 0.9), 4e9, 1, "band 6 at 0.9 V, Hz");
    near(p.oscillator.gain(6, 0.9), 100e6, 1e3, "band 6 gain, Hz/V");
    near(p.oscillator.voltage_at(6, 4.02e9), 1.1, 1e-6, "band 6 reaches 4.02 GHz at, V");
    check(std::isnan(p.oscillator.voltage_at(6, 4.2e9)), "band 6 does not reach 4.2 GHz");
    Pump pump;
    pump.grid = {0.4, 1.4};
    pump.up = {{100e-6, 300e-6}};
    pump.down = {{200e-6, 50e-6}};
    near(pump.current(0, true, false, 0.9), 200e-6, 1e-12, "up current at 0.9 V, A");
    near(pump.current(0, false, true, 0.9), -125e-6, 1e-12, "down current at 0.9 V, A");
    near(pump.current(0, true, true, 0.9), 75e-6, 1e-12, "up and down at once, A");
    pump.up.push_back({});
    pump.down.push_back({});
    near(pump.current(1, false, false, 0.9), 0, 0, "an idle pump reads no table, A");
    bool missing = false;
    try {
        pump.current(1, true, false, 0.9);
    } catch (const std::runtime_error &) {
        missing = true;
    }
    check(missing, "a code without a table cannot run");

    // ---------------------------------------------------------------- model against the closed form

    Scenario scenario;
    scenario.oscillator_on = true;
    scenario.start_vctrl = 0.9;
    scenario.start_phase = 32 - 4e9 * (4e-9 - 1.85e-9);
    FixedControl control;
    Loop loop(p, scenario, control);
    loop.run_until(4e-6);
    // The pump's pulses act as an impulse sampler, with no half-period hold,
    // so the event model matches the closed form with the divider delay alone.
    LoopGain gain = loop_gain(loop);
    gain.delay = p.divider_delay;
    double expected = bandwidth_3db([&](double f) { return std::abs(gain.closed(f)); });
    StepResponse response = step_response(loop, 10e-12, 1000);
    double measured = response.bandwidth();
    near(measured / expected, 1.0, 0.05, "model bandwidth over the closed form");
    near(response.settled.back(), 1.0, 0.02, "step response settles to the step");

    // an initial phase error decays
    Scenario lead = scenario;
    lead.start_phase += 4e9 * 0.6e-9;
    Loop stepped(p, lead, control);
    stepped.run_until(3e-6);
    auto errors = phase_errors(stepped.ref_rises, stepped.fb_rises);
    near(errors.front(), -0.6e-9, 5e-12, "first phase error, fb early, s");
    check(std::fabs(errors.back()) < 10e-12, "phase error settles within 10 ps");

    // win rises only when a pulse outlasts the window delay
    for (double step : {100e-12, 300e-12}) {
        Loop windowed(p, scenario, control);
        windowed.detector.window_delay = 500e-12;
        windowed.run_until(3e-6);
        int before = windowed.window_pulses;
        windowed.scenario.step_time = 3.1e-6;
        windowed.scenario.step = -step;
        windowed.run_until(4e-6);
        char text[128];
        std::snprintf(text, sizeof text, "win pulses after a %.0f ps step with 300 ps of reset, 500 ps window",
                      step * 1e12);
        check(before == 0 && (windowed.window_pulses > 0) == (step > 250e-12), text);
    }

    // ---------------------------------------------------------------- temperature

    // 4.00 GHz at 105 C, 4.03 GHz at 32.5 C and 4.05 GHz at -40 C at every point
    std::vector<double> temperatures{-40, 32.5, 105};
    std::vector<std::vector<double>> sets{{4.05e9, 4.15e9}, {4.03e9, 4.13e9}, {4.00e9, 4.10e9}};
    near(curve_at_temperature(temperatures, sets, 68.75)[0], 4.015e9, 1, "curve halfway from 32.5 to 105 C, Hz");
    near(curve_at_temperature(temperatures, sets, -3.75)[1], 4.14e9, 1, "curve halfway from -40 to 32.5 C, Hz");
    near(curve_at_temperature(temperatures, sets, 105)[0], 4.00e9, 1, "curve at the last temperature, Hz");
    bool outside = false;
    try {
        curve_at_temperature(temperatures, sets, 120);
    } catch (const std::runtime_error &) {
        outside = true;
    }
    check(outside, "no curve beyond the measured temperatures");

    LoopParameters warm = synthetic();
    warm.oscillator.celsius = 105;
    warm.oscillator.drift_celsius = {-40};
    warm.oscillator.drift = {{{6, {4.3e9 - 55e6, 4.3e9, 4.3e9 + 55e6}}}};
    warm.oscillator.prepare();
    warm.oscillator.set_temperature(32.5);
    near(warm.oscillator.frequency(6, 0.9), 4.15e9, 1, "band 6 at 0.9 V halfway down the ramp, Hz");
    bool unusable = false;
    try {
        warm.oscillator.frequency(5, 0.9);
    } catch (const std::runtime_error &) {
        unusable = true;
    }
    check(unusable, "a band without drift curves cannot run off the corner's temperature");
    warm.oscillator.set_temperature(105);
    near(warm.oscillator.frequency(5, 0.9), 4.04e9, 1, "every band usable back at the corner's temperature, Hz");

    // Corner at 27 C. Band 5 is also given at -40 C, band 6 at -40, 66 and
    // 105 C, and band 7 at 105 C alone, each 10 MHz a measured step from 27 C.
    LoopParameters ramps = synthetic();
    Oscillator &osc = ramps.oscillator;
    osc.celsius = 27;
    osc.drift_celsius = {66, -40, 105};
    auto moved = [&](int band, double step) {
        std::vector<double> curve = osc.bands[band];
        for (double &f : curve) f += step;
        return curve;
    };
    osc.drift = {{{6, moved(6, -10e6)}}, {{5, moved(5, 10e6)}, {6, moved(6, 10e6)}}, {{6, moved(6, -20e6)}, {7, moved(7, -20e6)}}};
    osc.prepare();
    osc.set_temperature(46.5);
    near(osc.frequency(6, 0.9), 4e9 - 5e6, 1, "band 6 halfway from 27 to 66 C, Hz");
    check(osc.usable(6) && !osc.usable(5) && !osc.usable(7), "between 27 and 66 C only band 6 runs");
    osc.set_temperature(85.5);
    near(osc.frequency(6, 0.9), 4e9 - 15e6, 1, "band 6 halfway from 66 to 105 C, Hz");
    check(!osc.usable(7), "band 7 is not interpolated across 66 C, which it lacks");
    osc.set_temperature(105);
    check(osc.usable(6) && osc.usable(7) && !osc.usable(5), "at 105 C bands 6 and 7 run");
    near(osc.frequency(7, 0.9), 3.96e9 - 20e6, 1, "band 7 at 105 C, Hz");
    osc.set_temperature(-6.5);
    near(osc.frequency(5, 0.9), 4.04e9 + 5e6, 1, "band 5 halfway from -40 to 27 C, Hz");
    check(osc.usable(5) && osc.usable(6) && !osc.usable(7), "between -40 and 27 C bands 5 and 6 run");
    osc.set_temperature(-40);
    near(osc.frequency(6, 0.9), 4e9 + 10e6, 1, "band 6 at -40 C, Hz");
    osc.set_temperature(110);
    check(!osc.usable(6) && !osc.usable(0), "no band runs beyond the measured span");
    bool beyond = false;
    try {
        osc.frequency(6, 0.9);
    } catch (const std::runtime_error &) {
        beyond = true;
    }
    check(beyond, "band 6 refused at 110 C");
    osc.set_temperature(27);
    check(osc.usable(0) && osc.usable(15), "every band runs at the corner's temperature");

    // ---------------------------------------------------------------- input file

    const std::string good = "filter_r 20e3 ohm\nfilter_c1 26e-12 F  # comment\nband_voltage 0.35 0.9 1.45 V\n";
    Input input = Input::parse(good);
    near(input.value("filter_r", "ohm", 1e3, 1e6), 20e3, 0, "filter_r read");
    near(input.values("band_voltage", "V", 0, 2, 3)[2], 1.45, 0, "vector read");
    refuses([&] { input.value("filter_c2", "F", 0, 1); }, "missing quantity refused");
    refuses([&] { input.value("filter_r", "F", 0, 1e6); }, "wrong unit refused");
    refuses([&] { input.value("filter_r", "ohm", 1e3, 1e4); }, "out-of-range value refused");
    refuses([&] { input.values("band_voltage", "V", 0, 2, 12); }, "wrong count refused");
    refuses([] { Input::parse("filter_r 20k3 ohm\n"); }, "garbled number refused");
    refuses([] { Input::parse("filter_r ohm\n"); }, "line without a value refused");
    refuses([] { Input::parse("filter_r 1 ohm\nfilter_r 2 ohm\n"); }, "repeated quantity refused");
    refuses([] { Input::parse("filter_r nan ohm\n"); }, "non-finite value refused");
    refuses([] { Input::read("/nonexistent/model_input.txt"); }, "missing file refused");

    // ---------------------------------------------------------------- noise shaping

    // No pump current opens the loop, so the oscillator's own noise passes whole.
    LoopGain open_loop = nominal;
    open_loop.icp = 0;
    NoiseShaping unshaped{open_loop};
    NoiseShaping shaped{nominal};
    near(unshaped.oscillator(1e6), 1, 0, "oscillator transfer with no loop");
    check(shaped.oscillator(10e3) < 1e-4, "oscillator noise suppressed at 10 kHz in the loop");
    near(shaped.oscillator(1e9), 1, 1e-3, "oscillator noise passes at 1 GHz in the loop");
    near(shaped.reference(10e3) / 1024, 1, 1e-3, "reference noise far inside the bandwidth gains N^2");
    check(shaped.reference(1e9) < 1e-2, "reference noise suppressed at 1 GHz");
    near(shaped.pump(10e3) / 5.98016e11, 1, 1e-3, "pump noise at 10 kHz against (2 pi N / Icp)^2");
    for (double f : {1e6, 4e6, 20e6}) {
        double expected = std::pow(2 * M_PI * 32 / 260e-6, 2) * std::norm(nominal.closed(f));
        char text[96];
        std::snprintf(text, sizeof text, "pump transfer through Z against (2 pi N / Icp) L / (1 + L) at %.0f MHz", f * 1e-6);
        near(shaped.pump(f) / expected, 1, 1e-9, text);
    }
    near(std::abs(shaped.resistor_to_control(1)), 0.966543, 1e-6, "filter resistor to vctrl at DC, C1 / (C1 + C2)");
    near(std::abs(shaped.resistor_to_control(10e9)) / 8.84194e-4, 1, 1e-4,
         "filter resistor to vctrl at 10 GHz, 1 / (w R C2)");
    double resistor_low = shaped.resistor(10e3), resistor_high = shaped.resistor(62.5e6);
    check(resistor_low < shaped.resistor(2e6) && resistor_high < shaped.resistor(2e6),
          "filter resistor's output noise peaks inside the band");

    // ---------------------------------------------------------------- integration

    std::vector<double> wide{1e3, 1e6, 1e8};
    std::vector<double> flat(3, 2e-11);
    auto unity = [](double) { return 1.0; };
    near(integrate_noise(wide, flat, unity) / 1.2498e-3, 1, 1e-9, "flat density over 10 kHz to 62.5 MHz, rad^2");
    std::vector<double> decades{1e3, 1e4, 1e5, 1e6, 1e7, 1e8}, falling;
    for (double f : decades) falling.push_back(2e-11 * 1e12 / (f * f));
    near(integrate_noise(decades, falling, unity) / 1.99968e-3, 1, 1e-9, "1/f^2 density over the band, rad^2");
    near(noise_density_at(decades, falling, 3e6) * 9 / 2e-11, 1, 1e-9, "1/f^2 density between grid points");
    near(power_law_area(1e4, 1e-10, 1e5, 1e-11), 1e-10 * 1e4 * std::log(10.0), 1e-20, "1/f density's area, rad^2");
    near(power_law_area(1e4, 0, 2e4, 1e-10), 0.5e-6, 1e-20, "a zero end takes the trapezoid");

    // a coarse grid against a brute-force sum over a million points, in the loop
    std::vector<double> fine_grid, fine_density;
    for (int k = 0; k <= 80; ++k) {
        fine_grid.push_back(1e4 * std::pow(6250.0, k / 80.0));
        fine_density.push_back(2e-11 * std::pow(1e6 / fine_grid.back(), 2));
    }
    auto oscillator_transfer = [&](double f) { return shaped.oscillator(f); };
    double brute = 0;
    const int steps = 1000000;
    for (int k = 0; k < steps; ++k) {
        double f1 = 1e4 * std::pow(6250.0, double(k) / steps), f2 = 1e4 * std::pow(6250.0, double(k + 1) / steps);
        brute += (2e-11 * 1e12 / (f1 * f1) * shaped.oscillator(f1) + 2e-11 * 1e12 / (f2 * f2) * shaped.oscillator(f2)) /
                 2 * (f2 - f1);
    }
    near(integrate_noise(decades, falling, oscillator_transfer) / brute, 1, 1e-4,
         "shaped 1/f^2 density on a grid of decades against a fine sum");
    near(integrate_noise(fine_grid, fine_density, oscillator_transfer) / brute, 1, 1e-4,
         "shaped 1/f^2 density on a fine grid against a fine sum");

    // ---------------------------------------------------------------- jitter budget

    std::vector<NoiseSource> pair{{"oscillator_a", NoiseKind::oscillator, flat},
                                  {"oscillator_b", NoiseKind::oscillator, {6e-11, 6e-11, 6e-11}}};
    for (int order = 0; order < 2; ++order) {
        JitterBudget budget = jitter_budget(unshaped, 4e9, wide, pair);
        const auto &small = budget.entries[order == 0 ? 0 : 1], &large = budget.entries[order == 0 ? 1 : 0];
        near(budget.share(small), 25, 1e-9, "share of the smaller of two sources, % (order " + std::to_string(order) + ")");
        near(budget.share(large), 75, 1e-9, "share of the larger of two sources, % (order " + std::to_string(order) + ")");
        near(budget.jitter() / (1.40663e-12 * 2), 1, 1e-5, "jitter of 2e-11 and 6e-11 rad2/Hz flat, open loop");
        std::swap(pair[0], pair[1]);
    }
    JitterBudget single = jitter_budget(unshaped, 4e9, wide, {{"oscillator_a", NoiseKind::oscillator, flat}});
    near(single.jitter() / 1.40663e-12, 1, 1e-5, "jitter of 2e-11 rad2/Hz flat over the band at 4 GHz, s");
    check(!single.has_reference, "no reference source, no reference figure");
    near(dbc_per_hz(on_chip_density(unshaped, wide, {{"oscillator_a", NoiseKind::oscillator, flat}}, 1e6)), -110,
         1e-9, "L(1 MHz) of 2e-11 rad2/Hz, dBc/Hz");

    // A reference source is reported beside the on-chip total, never in it.
    std::vector<NoiseSource> with_reference{{"oscillator_a", NoiseKind::oscillator, flat},
                                            {"reference_a", NoiseKind::reference, flat}};
    JitterBudget referenced = jitter_budget(shaped, 4e9, wide, with_reference);
    JitterBudget alone = jitter_budget(shaped, 4e9, wide, {with_reference[0]});
    near(referenced.jitter(), alone.jitter(), 0, "the reference leaves the on-chip jitter alone, s");
    near(referenced.share(referenced.entries[0]), 100, 1e-9, "the reference takes no share, %");
    near(std::pow(referenced.jitter_with_reference(), 2),
         std::pow(referenced.jitter(), 2) + std::pow(referenced.reference_jitter(), 2), 1e-36,
         "jitter with the reference adds as root sum of squares, s^2");

    // ---------------------------------------------------------------- noise lines

    const std::string grid_line = "noise_frequency 1e3 1e6 1e8 Hz\n";
    Input noisy = Input::parse(grid_line + "noise_oscillator_core 2e-11 2e-11 2e-11 rad2/Hz\n"
                                           "noise_pump_cp 1e-24 1e-24 0 A2/Hz\n"
                                           "noise_reference_crystal 1e-16 1e-16 1e-16 rad2/Hz\n");
    NoiseLines lines = NoiseLines::read(noisy);
    check(lines.count("oscillator") == 1 && lines.count("pump") == 1 && lines.count("reference") == 1,
          "one source of each kind read");
    lines.require_jitter_sources();
    auto sources = noise_sources(lines, 20e3, 27);
    check(sources.size() == 4 && sources[0].name == "oscillator_core" && sources[1].name == "pump_cp" &&
              sources[2].name == "filter_resistor" && sources[3].name == "reference_crystal",
          "sources in order, the filter resistor after the pump");
    near(sources[2].density[1] / 3.31521e-16, 1, 1e-5, "4kTR of 20 kOhm at 27 C, V2/Hz");

    std::ostringstream table;
    write_noise_table(table, jitter_budget(unshaped, 4e9, lines.frequency, {sources[0], sources[3]}));
    std::istringstream rows(table.str());
    std::string header, row;
    std::getline(rows, header);
    check(header == "frequency_hz oscillator_core total reference_crystal", "table header: " + header);
    int count = 0;
    std::string middle;
    while (std::getline(rows, row)) middle = ++count == 2 ? row : middle;
    check(count == 3, "one table row a grid frequency");
    check(middle.rfind("1.000000e+06 -110.000 -110.000 ", 0) == 0, "table row at 1 MHz: " + middle);
    check(NoiseLines::read(Input::parse("filter_r 20e3 ohm\n")).frequency.empty(), "an input without noise lines reads");

    auto noise_refused = [&](const std::string &text, const std::string &what) {
        refuses([&] { NoiseLines::read(Input::parse(text)).require_jitter_sources(); }, what);
    };
    const std::string both = "noise_oscillator_core 2e-11 2e-11 2e-11 rad2/Hz\nnoise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n";
    noise_refused(grid_line + "noise_oscillator_core -110 -110 -110 dBc/Hz\nnoise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n",
                  "noise line in dBc/Hz refused");
    noise_refused(grid_line + "noise_oscillator_core 2e-11 2e-11 rad2/Hz\nnoise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n",
                  "noise line with a wrong count refused");
    noise_refused(grid_line + "noise_oscillator_core 2e-11 -2e-11 2e-11 rad2/Hz\nnoise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n",
                  "negative noise density refused");
    noise_refused(grid_line + "noise_oscillator_core 2e-11 2e-11x 2e-11 rad2/Hz\nnoise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n",
                  "garbled noise density refused");
    noise_refused(grid_line + "noise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n", "jitter input with no oscillator source refused");
    noise_refused(grid_line + "noise_oscillator_core 2e-11 2e-11 2e-11 rad2/Hz\n", "jitter input with no pump source refused");
    noise_refused(both, "noise lines without noise_frequency refused");
    noise_refused("filter_r 20e3 ohm\n", "jitter input with no noise lines refused");
    noise_refused("noise_frequency 1e3 1e6 5e7 Hz\n" + both, "grid short of 62.5 MHz refused");
    noise_refused("noise_frequency 2e4 1e6 1e8 Hz\n" + both, "grid starting above 10 kHz refused");
    noise_refused("noise_frequency 1e3 1e8 1e6 Hz\n" + both, "falling grid refused");
    noise_refused("noise_frequency 1e3 1e6 1e8 kHz\n" + both, "grid in kHz refused");
    noise_refused(grid_line + both + "noise_vco_core 2e-11 2e-11 2e-11 rad2/Hz\n", "unknown noise kind refused");
    noise_refused(grid_line + both + "noise_oscillator_ 2e-11 2e-11 2e-11 rad2/Hz\n", "source without a name refused");
    noise_refused(grid_line + both + "noise_filter_resistor 1e-16 1e-16 1e-16 V2/Hz\n",
                  "a line for the filter resistor, which the model computes, refused");
    noise_refused(grid_line + both + "noise_pump_cp 1e-24 1e-24 1e-24 A2/Hz\n", "repeated noise source refused");

    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
