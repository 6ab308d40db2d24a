// ============================================================================
// main.cpp        loop model runs: cold start, step, drift, jitter
// ============================================================================

#include <cstdio>
#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <string>

#include "input.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "verilated_control.hpp"

namespace {

const char *USAGE =
    "usage: pllmodel coldstart INPUT [--shift-hz F] [--gain-hz-per-v K] [--hold-hz F] [--stop-us T]\n"
    "                 [--fb-stop-us T] [--step-ps P --step-us T] [--reset-us T]\n"
    "                 [--write-us T --write-addr A --write-data D] [--start-phase C] [--code-offset K]\n"
    "                 [--no-bandwidth 1]\n"
    "       pllmodel step INPUT --band B --code C --vctrl V [--lead-ps P] [--cycles N]\n"
    "       pllmodel drift INPUT [--from-c T] [--to-c T] [--settle-cycles N] [--ramp-cycles N] [--hold-cycles N]\n"
    "       pllmodel trim INPUT [--celsius T]\n"
    "       pllmodel jitter INPUT [--table PATH]\n";

struct Options {
    std::string mode, input, table;
    std::map<std::string, double> values;

    double get(const std::string &name, double fallback) const {
        auto found = values.find(name);
        return found == values.end() ? fallback : found->second;
    }
    bool has(const std::string &name) const { return values.count(name); }
};

Options parse(int argc, char **argv) {
    if (argc < 3) throw InputError(USAGE);
    Options options{argv[1], argv[2], "", {}};
    if (options.mode != "coldstart" && options.mode != "step" && options.mode != "drift" && options.mode != "trim" &&
        options.mode != "jitter")
        throw InputError(USAGE);
    for (int k = 3; k < argc; k += 2) {
        std::string name = argv[k];
        if (name.rfind("--", 0) != 0 || k + 1 >= argc) throw InputError(std::string("bad option ") + name);
        if ((name == "--table") != (options.mode == "jitter"))
            throw InputError(std::string("bad option ") + name + " for " + options.mode);
        if (name == "--table") {
            options.table = argv[k + 1];
            continue;
        }
        char *end = nullptr;
        double value = std::strtod(argv[k + 1], &end);
        if (*end || end == argv[k + 1]) throw InputError(name + ": '" + argv[k + 1] + "' is not a number");
        options.values[name.substr(2)] = value;
    }
    return options;
}

void emit(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }

// ---------------------------------------------------------------- temperature

void check_temperature(const Oscillator &curves, double celsius, const std::string &what) {
    auto order = curves.measured();
    if (!(celsius >= order.front().first && celsius <= order.back().first))
        throw InputError(what + " " + celsius_text(celsius) + " outside the measured " + celsius_text(order.front().first) +
                         " to " + celsius_text(order.back().first));
}

// ---------------------------------------------------------------- band curve changes

void reshape(LoopParameters &p, const Options &options) {
    Oscillator &osc = p.oscillator;
    if (options.has("gain-hz-per-v")) {
        // every band a straight line of the given gain through its own point at tap 3
        double gain = options.get("gain-hz-per-v", 0), pivot = p.tap_voltage[3];
        for (auto &curve : osc.bands) {
            double centre = osc.frequency(&curve - &osc.bands[0], pivot);
            for (size_t k = 0; k < curve.size(); ++k) curve[k] = centre + gain * (osc.grid[k] - pivot);
        }
    }
    double shift = options.get("shift-hz", 0);
    for (auto &curve : osc.bands)
        for (double &f : curve) f += shift;
    for (auto &set : osc.drift)
        for (auto &entry : set)
            for (double &f : entry.second) f += shift;
    osc.held = options.get("hold-hz", 0);
    osc.prepare();
}

// ---------------------------------------------------------------- cold start

int cold_start(LoopParameters p, const Options &options) {
    reshape(p, options);
    Scenario scenario;
    scenario.stop = options.get("stop-us", 60) * 1e-6;
    scenario.fb_stop = options.get("fb-stop-us", -1e6) * 1e-6;
    scenario.reset_again = options.get("reset-us", -1e6) * 1e-6;
    scenario.write_time = options.get("write-us", -1e6) * 1e-6;
    scenario.write_addr = int(options.get("write-addr", 0));
    scenario.write_data = int(options.get("write-data", 0));
    scenario.start_phase = options.get("start-phase", 0);
    scenario.code_offset = int(options.get("code-offset", 0));
    if (options.has("step-us")) {
        scenario.step_time = options.get("step-us", 0) * 1e-6;
        scenario.step = options.get("step-ps", 0) * 1e-12;
    }

    VerilatedControl control;
    Loop loop(p, scenario, control);
    const char *suffix = control.sequencer() ? "" : "_preset";
    std::printf("# pll_ctrl %s\n", control.sequencer() ? "with its calibration sequencer (AUTO_CAL 1)"
                                                       : "without a sequencer: loop closed at preset codes");

    // run to lock, then on to the stop time for the scenario's events
    while (loop.time < scenario.stop && loop.lock_time < 0) loop.run_until(loop.time + 1e-6);
    bool locked_once = loop.lock_time >= 0;
    loop.run_until(options.has("stop-us") ? scenario.stop : std::min(scenario.stop, loop.time + 3e-6));

    char name[64];
    emit("sequencer", control.sequencer());
    emit("locked", loop.out.locked);
    emit("locked_once", locked_once);
    emit("lock_losses", loop.lock_losses);
    emit("cal_fail", loop.out.cal_fail);
    std::snprintf(name, sizeof name, "lock%s_us", suffix);
    if (locked_once) emit(name, loop.lock_time * 1e6);
    emit("band", loop.out.band);
    emit("code", loop.out.icp_code);
    emit("vctrl_v", loop.filter.vctrl);
    uint8_t status = loop.read_register(5);
    emit("status", status);
    if (control.sequencer()) {
        emit("kvco_measured_mhz_per_v", loop.read_register(8));
        emit("state", loop.read_register(9));
    }
    emit("kvco_true_mhz_per_v", loop.oscillator.gain(loop.out.band, loop.filter.vctrl) * 1e-6);
    emit("pump_ua", loop.pump_current(loop.pump_code()) * 1e6);

    auto errors = phase_errors(loop.ref_rises, loop.fb_rises, loop.ref_rises.size() - 20);
    double mean = 0;
    for (double e : errors) mean += e / errors.size();
    emit("static_phase_ps", mean * 1e12);

    if (locked_once && loop.out.locked && !options.has("no-bandwidth")) {
        LoopGain gain = loop_gain(loop);
        std::snprintf(name, sizeof name, "pm%s_deg", suffix);
        emit(name, gain.phase_margin());
        emit("bw_closed_form_mhz",
             bandwidth_3db([&](double f) { return std::abs(gain.closed(f)); }) * 1e-6);
        StepResponse response = step_response(loop, 10e-12, 1000);
        std::snprintf(name, sizeof name, "bw%s_mhz", suffix);
        emit(name, response.bandwidth() * 1e-6);
        emit("step_lock_losses", loop.lock_losses);
    }
    return 0;
}

// ---------------------------------------------------------------- calibration alone
// The detector stays disabled until the sequencer releases vctrl, so the
// pump carries no current before then and its tables are not read. It is
// held off after the release too, since the run stops there.

int trim(LoopParameters p, const Options &options) {
    Scenario scenario;
    scenario.detector_held = true;
    VerilatedControl control;
    if (!control.sequencer()) throw InputError("trim: pll_ctrl has no calibration sequencer");
    // Off the measured temperatures every band is refused when first selected.
    double celsius = options.get("celsius", p.oscillator.celsius);
    if (!(celsius >= -60 && celsius <= 150)) throw InputError("trim: --celsius outside -60 to 150 C");
    Loop loop(p, scenario, control);
    loop.oscillator.set_temperature(celsius);
    while (loop.time < scenario.stop && !loop.out.pfd_en && !loop.out.cal_fail) loop.run_until(loop.time + 50e-9);
    if (!loop.out.pfd_en && !loop.out.cal_fail) throw std::runtime_error("trim: calibration did not end");
    emit("trim_us", loop.time * 1e6);
    emit("trim_c", celsius);
    emit("cal_fail", loop.out.cal_fail);
    emit("band", loop.out.band);
    emit("code", loop.out.icp_code);
    return 0;
}

// ---------------------------------------------------------------- temperature drift after lock
// Cold start and lock at the start temperature, then a linear ramp to the end
// temperature, a hold there, and the loop's figures at the end. The band
// curves follow the ramp at every reference edge.

int temperature_drift(LoopParameters p, const Options &options) {
    Oscillator &curves = p.oscillator;
    if (curves.drift_celsius.empty()) throw InputError("drift: the input has no drift_temperature");
    double from = options.get("from-c", curves.celsius);
    double farthest = *std::max_element(curves.drift_celsius.begin(), curves.drift_celsius.end(),
                                        [&](double a, double b) { return std::fabs(a - from) < std::fabs(b - from); });
    double to = options.get("to-c", farthest);
    check_temperature(curves, from, "drift: --from-c");
    check_temperature(curves, to, "drift: --to-c");
    if (!(std::fabs(to - from) >= 1)) throw InputError("drift: --from-c and --to-c must differ by 1 C or more");
    for (const char *name : {"settle-cycles", "ramp-cycles", "hold-cycles"})
        if (options.has(name) && !(options.get(name, 0) >= 1)) throw InputError(std::string("drift: --") + name + " below 1");
    long settle = long(options.get("settle-cycles", 250));
    long ramp = long(options.get("ramp-cycles", 12500));
    long hold = long(options.get("hold-cycles", 250));

    Scenario scenario;
    VerilatedControl control;
    Loop loop(p, scenario, control);
    if (!control.sequencer()) throw InputError("drift: pll_ctrl has no calibration sequencer");
    loop.oscillator.set_temperature(from);
    while (loop.time < scenario.stop && loop.lock_time < 0) loop.run_until(loop.time + 1e-6);
    emit("drift_from_c", from);
    emit("drift_to_c", to);
    if (loop.lock_time < 0) {
        emit("drift_locked", 0);
        std::printf("# drift: no lock at %g C before the ramp\n", from);
        return 0;
    }
    loop.run_until(loop.time + settle * loop.period());
    emit("drift_cal_kvco_mhz_per_v", loop.read_register(8));

    // ramp, then hold
    double start = loop.time, length = ramp * loop.period();
    double margin = INFINITY, low = loop.filter.vctrl, high = loop.filter.vctrl;
    const std::vector<double> &grid = loop.oscillator.grid;
    bool held = loop.out.locked;
    int losses = loop.lock_losses;
    size_t first = loop.ref_rises.size();
    double start_v = loop.filter.vctrl;
    double start_gain = loop.oscillator.gain(loop.out.band, start_v);
    LoopGain start_loop = loop_gain(loop);
    loop.on_reference = [&](Loop &running) {
        double share = std::clamp((running.time - start) / length, 0.0, 1.0);
        running.oscillator.set_temperature(from + share * (to - from));
        double v = running.filter.vctrl;
        margin = std::min({margin, v - grid.front(), grid.back() - v});
        low = std::min(low, v);
        high = std::max(high, v);
    };
    loop.run_until(start + length + hold * loop.period());
    held = held && loop.out.locked && loop.lock_losses == losses;
    auto errors = phase_errors(loop.ref_rises, loop.fb_rises, first);
    double worst = 0;
    for (double e : errors) worst = std::max(worst, std::fabs(e));

    std::printf("# drift: locked at %g C, ramped to %g C over %ld reference cycles, held %ld; band curves "
                "interpolated in temperature, other blocks at the corner's temperature (%g C)\n",
                from, to, ramp, hold, curves.celsius);
    emit("drift_locked", held);
    emit("drift_lock_losses", loop.lock_losses - losses);
    emit("drift_end_c", loop.oscillator.temperature());
    emit("drift_band", loop.out.band);
    emit("drift_code", loop.out.icp_code);
    emit("drift_start_v", start_v);
    emit("drift_start_kvco_mhz_per_v", start_gain * 1e-6);
    emit("drift_start_bw_closed_form_mhz", bandwidth_3db([&](double f) { return std::abs(start_loop.closed(f)); }) * 1e-6);
    emit("drift_vctrl_v", loop.filter.vctrl);
    emit("drift_vctrl_low_v", low);
    emit("drift_vctrl_high_v", high);
    emit("drift_margin_v", margin);
    emit("drift_phase_max_ps", worst * 1e12);
    emit("drift_kvco_mhz_per_v", loop.oscillator.gain(loop.out.band, loop.filter.vctrl) * 1e-6);
    if (held) {
        LoopGain end_loop = loop_gain(loop);
        emit("drift_bw_closed_form_mhz", bandwidth_3db([&](double f) { return std::abs(end_loop.closed(f)); }) * 1e-6);
        emit("drift_pm_deg", end_loop.phase_margin());
        StepResponse response = step_response(loop, 10e-12, 1000);
        emit("drift_bw_mhz", response.bandwidth() * 1e-6);
    }
    return 0;
}

// ---------------------------------------------------------------- jitter at the trimmed point
// The cold start runs as in coldstart, and every noise source is shaped by
// the closed-form loop that gives the phase margin there.

int jitter(LoopParameters p, const Input &input, const NoiseLines &lines, const Options &options) {
    lines.require_jitter_sources();
    if (!input.has("temperature")) throw InputError("temperature: missing, the filter resistor's noise needs it");
    std::ofstream table;
    if (!options.table.empty()) {
        table.open(options.table);
        if (!table) throw InputError("jitter: cannot write " + options.table);
    }

    Scenario scenario;
    VerilatedControl control;
    Loop loop(p, scenario, control);
    if (!control.sequencer()) throw InputError("jitter: pll_ctrl has no calibration sequencer");
    while (loop.time < scenario.stop && loop.lock_time < 0) loop.run_until(loop.time + 1e-6);
    if (loop.lock_time < 0) throw std::runtime_error("jitter: no lock within the cold start");
    loop.run_until(std::min(scenario.stop, loop.time + 3e-6));
    if (!loop.out.locked || loop.out.tap_force) throw std::runtime_error("jitter: lock lost after the cold start");

    NoiseShaping shaping{loop_gain(loop)};
    double output_frequency = p.ratio * p.reference;
    auto sources = noise_sources(lines, p.r, p.oscillator.celsius);
    JitterBudget budget = jitter_budget(shaping, output_frequency, lines.frequency, sources);

    std::printf("# jitter: estimate from the input's noise spectra, shaped by the closed-form loop at the trimmed "
                "point over 10 kHz to 62.5 MHz, with the reference outside jitter_ps\n");
    emit("jitter_band", loop.out.band);
    emit("jitter_code", loop.out.icp_code);
    emit("jitter_vctrl_v", loop.filter.vctrl);
    emit("jitter_kvco_mhz_per_v", shaping.loop.kvco * 1e-6);
    emit("jitter_pump_ua", shaping.loop.icp * 1e6);
    emit("jitter_ps", budget.jitter() * 1e12);
    for (const auto &entry : budget.entries)
        if (entry.source.on_chip()) emit(("jitter_share_" + entry.source.name + "_pct").c_str(), budget.share(entry));
    if (budget.has_reference) {
        emit("jitter_reference_ps", budget.reference_jitter() * 1e12);
        emit("jitter_with_reference_ps", budget.jitter_with_reference() * 1e12);
    } else {
        std::printf("# jitter: no noise_reference_ line, so no figure with the reference\n");
    }
    emit("jitter_pn_1mhz_dbc", dbc_per_hz(on_chip_density(shaping, lines.frequency, sources, 1e6)));

    if (!options.table.empty()) {
        write_noise_table(table, budget);
        table.close();
        if (!table) throw std::runtime_error("jitter: cannot write " + options.table);
    }
    return 0;
}

// ---------------------------------------------------------------- phase step from preset

int phase_step(LoopParameters p, const Options &options) {
    for (const char *required : {"band", "code", "vctrl"})
        if (!options.has(required)) throw InputError(std::string("step: --") + required + " is required");
    FixedControl control;
    control.held.band = int(options.get("band", 0));
    control.held.icp_code = int(options.get("code", 0));
    control.held.locked = false;
    if (control.held.band < 0 || control.held.band > 15 || control.held.icp_code < 0 ||
        control.held.icp_code >= PUMP_CODES)
        throw InputError("step: band 0 to 15 and code 0 to 63");

    // fb rises lead ahead of the first reference rise at 4 ns
    Scenario scenario;
    scenario.oscillator_on = true;
    scenario.start_vctrl = options.get("vctrl", 0.9);
    double lead = options.get("lead-ps", 600) * 1e-12;
    double f0 = p.oscillator.frequency(control.held.band, scenario.start_vctrl);
    double crossing = 4e-9 - lead - p.divider_delay;
    scenario.start_phase = p.ratio - f0 * crossing;
    while (scenario.start_phase < 0) scenario.start_phase += p.ratio;
    int cycles = int(options.get("cycles", 125));

    Loop loop(p, scenario, control);
    loop.run_until((cycles + 1) * loop.period());
    auto errors = phase_errors(loop.ref_rises, loop.fb_rises);
    std::printf("# edge  time_ns  error_ps (fb minus ref)\n");
    for (size_t k = 0; k < errors.size() && int(k) < cycles; ++k)
        std::printf("edge %zu %.6f %.4f\n", k, loop.ref_rises[k] * 1e9, errors[k] * 1e12);
    emit("final_error_ps", errors[std::min(errors.size(), size_t(cycles)) - 1] * 1e12);
    emit("vctrl_final_v", loop.filter.vctrl);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        Options options = parse(argc, argv);
        Input input = Input::read(options.input);
        LoopParameters parameters = LoopParameters::from(input);
        NoiseLines noise = NoiseLines::read(input);
        if (options.mode == "coldstart") return cold_start(parameters, options);
        if (options.mode == "jitter") return jitter(parameters, input, noise, options);
        if (options.mode == "drift") return temperature_drift(parameters, options);
        if (options.mode == "trim") return trim(parameters, options);
        return phase_step(parameters, options);
    } catch (const InputError &error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 1;
    }
}
