// ============================================================================
// test_model.cpp        unit tests of the loop model
// ============================================================================

#include <cmath>
#include <cstdio>
#include <string>

#include "analysis.hpp"
#include "filter.hpp"
#include "input.hpp"
#include "loop.hpp"
#include "measure.hpp"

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

    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
