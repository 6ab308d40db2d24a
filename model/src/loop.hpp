// ============================================================================
// loop.hpp        event-driven loop around pll_ctrl
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <queue>
#include <stdexcept>
#include <vector>

#include "control.hpp"
#include "detector.hpp"
#include "filter.hpp"
#include "input.hpp"
#include "oscillator.hpp"
#include "pump.hpp"

// ---------------------------------------------------------------- parameters

struct LoopParameters {
    double supply = 1.8;
    double reference = 125e6;
    int ratio = 32;
    double r = 20e3, c1 = 13e-12, c2 = 0.1e-12;
    std::vector<double> control_voltage{0.35, 1.45}, control_capacitance{0.8e-12, 0.8e-12};
    double control_current = 0;
    Pump pump;
    double reset_pulse = 300e-12, skew = 0, window_delay = 0.5e-9;
    double divider_delay = 1.85e-9, clock_delay = 0.2e-9, regulator_start = 2e-6;
    std::vector<double> tap_voltage, tap_resistance;
    Oscillator oscillator;

    static LoopParameters from(const Input &input) {
        LoopParameters p;
        p.supply = input.value("supply_voltage", "V", 1.5, 2.1);
        p.reference = input.value("reference_frequency", "Hz", 10e6, 1e9);
        p.ratio = int(input.value("divide_ratio", "1", 4, 1024));
        if (p.ratio % 4) throw InputError("divide_ratio: must be a multiple of 4 for the quadrature output");
        p.r = input.value("filter_r", "ohm", 1e3, 1e6);
        p.c1 = input.value("filter_c1", "F", 1e-12, 1e-9);
        p.c2 = input.value("filter_c2", "F", 1e-15, 1e-10);
        p.control_voltage = input.values("control_voltage", "V", 0, 2, 2);
        p.control_capacitance = input.values("control_capacitance", "F", 1e-15, 1e-10, 2);
        if (!(p.control_voltage[0] < p.control_voltage[1]))
            throw InputError("control_voltage: must rise");
        p.control_current = input.value("control_current", "A", -1e-4, 1e-4);

        p.pump.supply = p.supply;
        p.pump.grid = input.values("pump_voltage", "V", 0, 2);
        if (p.pump.grid.size() < 2) throw InputError("pump_voltage: needs two points or more");
        check_rising("pump_voltage", p.pump.grid);
        // codes the bench did not measure stay empty
        int measured = 0;
        for (int code = 0; code < PUMP_CODES; ++code) {
            char up[32], down[32];
            std::snprintf(up, sizeof up, "pump_up_%02d", code);
            std::snprintf(down, sizeof down, "pump_down_%02d", code);
            p.pump.up.emplace_back();
            p.pump.down.emplace_back();
            if (!input.has(up) && !input.has(down)) continue;
            p.pump.up.back() = input.values(up, "A", 1e-6, 5e-3, p.pump.grid.size());
            p.pump.down.back() = input.values(down, "A", 1e-6, 5e-3, p.pump.grid.size());
            ++measured;
        }
        if (!measured) throw InputError("pump_up_NN: no pump code given");

        p.reset_pulse = input.value("pfd_reset", "s", 10e-12, 2e-9);
        p.skew = input.value("pfd_skew", "s", -500e-12, 500e-12);
        p.window_delay = input.value("window_delay", "s", 50e-12, 3e-9);
        p.divider_delay = input.value("divider_delay", "s", 0, 10e-9);
        p.clock_delay = input.value("clock_delay", "s", 0, 4e-9);
        p.regulator_start = input.value("regulator_start", "s", 1e-9, 30e-6);
        p.tap_voltage = input.values("tap_voltage", "V", 0, 2, 8);
        check_rising("tap_voltage", p.tap_voltage);
        p.tap_resistance = input.values("tap_resistance", "ohm", 1, 1e6, 8);

        p.oscillator.grid = input.values("band_voltage", "V", 0, 2);
        if (p.oscillator.grid.size() < 3) throw InputError("band_voltage: needs three points or more");
        check_rising("band_voltage", p.oscillator.grid);
        for (int band = 0; band < 16; ++band) {
            char name[32];
            std::snprintf(name, sizeof name, "band_%02d", band);
            auto curve = input.values(name, "Hz", 1e9, 10e9, p.oscillator.grid.size());
            check_rising(name, curve);
            p.oscillator.bands.push_back(curve);
        }
        read_drift(input, p.oscillator);
        p.oscillator.prepare();
        return p;
    }

    double control_c(double v) const {
        double t = std::clamp((v - control_voltage[0]) / (control_voltage[1] - control_voltage[0]), 0.0, 1.0);
        return control_capacitance[0] + t * (control_capacitance[1] - control_capacitance[0]);
    }

private:
    // Optional: curves of some bands at other temperatures, a list of bands for each.
    static void read_drift(const Input &input, Oscillator &osc) {
        if (input.has("temperature")) osc.celsius = input.value("temperature", "C", -60, 150);
        if (input.has("drift_band"))
            throw InputError("drift_band: replaced by drift_band_tK, the bands at each drift temperature");
        if (!input.has("drift_temperature")) {
            if (input.has("drift_band_t1")) throw InputError("drift_band_t1: given without drift_temperature");
            return;
        }
        if (!input.has("temperature")) throw InputError("temperature: missing, drift curves need it");
        osc.drift_celsius = input.values("drift_temperature", "C", -60, 150);
        std::vector<double> all = osc.drift_celsius;
        all.push_back(osc.celsius);
        std::sort(all.begin(), all.end());
        for (size_t k = 1; k < all.size(); ++k)
            if (!(all[k] - all[k - 1] >= 1)) throw InputError("drift_temperature: temperatures must differ by 1 C or more");

        for (size_t t = 0; t < osc.drift_celsius.size(); ++t) {
            osc.drift.emplace_back();
            std::string list = "drift_band_t" + std::to_string(t + 1);
            for (double band : input.values(list, "1", 0, 15)) {
                if (band != std::floor(band)) throw InputError(list + ": band numbers must be whole");
                if (osc.drift.back().count(int(band))) throw InputError(list + ": a band given twice");
                char name[32];
                std::snprintf(name, sizeof name, "band_%02d_t%zu", int(band), t + 1);
                auto curve = input.values(name, "Hz", 1e9, 10e9, osc.grid.size());
                check_rising(name, curve);
                osc.drift.back()[int(band)] = curve;
            }
        }
        std::string extra = "drift_band_t" + std::to_string(osc.drift_celsius.size() + 1);
        if (input.has(extra)) throw InputError(extra + ": more band lists than drift temperatures");
    }

    static void check_rising(const std::string &name, const std::vector<double> &values) {
        for (size_t k = 1; k < values.size(); ++k)
            if (!(values[k] > values[k - 1])) throw InputError(name + ": values must rise");
    }
};

// ---------------------------------------------------------------- scenario

struct Scenario {
    double stop = 60e-6;            // run length, s
    double reset_release = 50e-9;   // rst_n rises, s
    double reset_again = -1;        // a second reset pulse of 100 ns, s
    double fb_stop = -1;            // divider output freezes, s
    double step_time = -1;          // reference phase step, s
    double step = 0;                // s, positive delays the reference
    double write_time = -1;         // register write, s
    int write_addr = 0, write_data = 0;
    double start_phase = 0;         // oscillator cycles at time zero
    bool oscillator_on = false;     // oscillator running from time zero (preset runs)
    int code_offset = 0;            // pump code used against the logic's code
    double start_vctrl = NAN;       // preset vctrl, V
    bool detector_held = false;     // detector stays disabled whatever pfd_en says
};

// ---------------------------------------------------------------- loop

class Loop {
public:
    struct Edge {
        double time;
        int kind;
        long index;
        bool value;
        long tag;
        bool operator>(const Edge &other) const {
            return time != other.time ? time > other.time : index > other.index;
        }
    };

    enum Kind { REF_RISE, REF_FALL, CLOCK, FB, FBQ, PFD_REF, PFD_FB, PFD_RESET, WINDOW, GOOD, RESET, WRITE, WRITE_END };

    LoopParameters p;
    Scenario scenario;
    Control &control;
    Filter filter;
    Detector detector;
    Oscillator &oscillator;
    ControlInputs in;
    ControlOutputs out;

    double time = 0;
    bool good = false;
    std::vector<double> ref_rises, ideal_rises, fb_rises;
    double lock_time = -1;                  // first rise of locked
    double lock_lost_time = -1;             // first fall of locked after lock
    int lock_losses = 0;
    int window_pulses = 0;                  // rises of win
    std::function<void(Loop &)> on_reference;   // called at each reference edge

    Loop(const LoopParameters &parameters, const Scenario &run, Control &logic)
        : p(parameters), scenario(run), control(logic), oscillator(p.oscillator) {
        filter.r = p.r;
        filter.c1 = p.c1;
        double v0 = std::isnan(run.start_vctrl) ? p.tap_voltage[3] : run.start_vctrl;
        filter.vctrl = filter.vc1 = v0;
        filter.c2 = p.c2 + p.control_c(v0);
        detector.reset_pulse = p.reset_pulse;
        detector.skew = p.skew;
        detector.window_delay = p.window_delay;
        oscillator.phase = run.start_phase;
        oscillator.running = run.oscillator_on;
        good = run.oscillator_on;
        in.reg_good = good;
        next_threshold_ = std::floor(oscillator.phase / quarter()) + 1;
        set_divider_levels();

        out = control.update(in);
        push(reference_time(0), REF_RISE);
        push(reference_time(0) - period() / 2 + period(), REF_FALL);
        push(run.reset_release, RESET, true);
        if (run.reset_again >= 0) {
            push(run.reset_again, RESET, false);
            push(run.reset_again + 100e-9, RESET, true);
        }
        if (run.write_time >= 0) push(run.write_time, WRITE);
        apply_outputs();
    }

    double period() const { return 1 / p.reference; }
    double quarter() const { return p.ratio / 4.0; }

    // ---------------------------------------------------------------- run

    void run_until(double stop) {
        while (time < stop) {
            double limit = (detector.up || detector.down || out.tap_force) ? 50e-12 : 0.5e-9;
            double next = std::min({stop, time + limit, events_.empty() ? stop : events_.top().time});
            if (next > time) advance(next - time);
            time = next;
            while (!events_.empty() && events_.top().time <= time) {
                Edge edge = events_.top();
                events_.pop();
                handle(edge);
            }
        }
    }

    // ---------------------------------------------------------------- registers

    uint8_t read_register(int addr) {
        ControlInputs probe = in;
        probe.addr = uint8_t(addr);
        probe.we = false;
        uint8_t value = control.update(probe).rdata;
        control.update(in);
        return value;
    }

    double pump_current(int code) const { return p.pump.mean(code, filter.vctrl); }

    int pump_code() const { return std::clamp(out.icp_code + scenario.code_offset, 0, PUMP_CODES - 1); }

private:
    std::priority_queue<Edge, std::vector<Edge>, std::greater<Edge>> events_;
    long sequence_ = 0;
    long reference_index_ = 0;
    double next_threshold_ = 1;              // next divider edge, in quarters of the ratio
    bool clock_level_ = false;
    long reset_pending_ = -1;                // event index of the pending detector reset
    long enable_epoch_ = 0;                  // counts enable changes, so a stale GOOD is ignored
    bool enables_ = false;

    long push(double when, int kind, bool value = false, long tag = 0) {
        events_.push({when, kind, sequence_, value, tag});
        return sequence_++;
    }

    // Reference rises sit mid-period, the first at 4 ns; a step moves every later edge.
    double reference_time(long k) const {
        double ideal = k * period() + period() / 2;
        return ideal + (scenario.step_time >= 0 && ideal >= scenario.step_time ? scenario.step : 0);
    }

    Filter::Drive drive() const {
        Filter::Drive d;
        d.current = p.pump.current(pump_code(), detector.up, detector.down, filter.vctrl) + p.control_current;
        d.forced = out.tap_force;
        d.tap_v = p.tap_voltage[std::clamp(out.tap, 0, 7)];
        d.tap_r = p.tap_resistance[std::clamp(out.tap, 0, 7)];
        return d;
    }

    // ---------------------------------------------------------------- oscillator and filter
    // phase(t + s) = phase(t) + integral of f(vctrl(u)) du over 0..s, by
    // Simpson's rule on the exact filter trajectory.

    double phase_gain(double s, const Filter::Drive &d) const {
        if (!oscillator.running || s <= 0) return 0;
        double v_mid, v_end, dummy;
        filter.peek(s / 2, d, v_mid, dummy);
        filter.peek(s, d, v_end, dummy);
        return s / 6 * (oscillator.frequency(out.band, filter.vctrl) + 4 * oscillator.frequency(out.band, v_mid) +
                        oscillator.frequency(out.band, v_end));
    }

    void advance(double h) {
        Filter::Drive d = drive();
        double gained = phase_gain(h, d);
        double end = oscillator.phase + gained;

        // divider edges at every quarter of the ratio, late by the divider delay
        while (end >= next_threshold_ * quarter()) {
            double target = next_threshold_ * quarter() - oscillator.phase;
            double low = 0, high = h;
            for (int k = 0; k < 50; ++k) {
                double middle = (low + high) / 2;
                (phase_gain(middle, d) < target ? low : high) = middle;
            }
            double crossing = time + (low + high) / 2;
            long quarter_index = long(next_threshold_) & 3;
            if (scenario.fb_stop < 0 || crossing < scenario.fb_stop) {
                int kind = (quarter_index == 0 || quarter_index == 2) ? FB : FBQ;
                bool value = quarter_index == 0 || quarter_index == 1;
                push(crossing + p.divider_delay, kind, value);
            }
            next_threshold_ += 1;
        }

        filter.advance(h, d);
        oscillator.phase = end;

        // The pump's switch junctions hold vctrl inside the rails.
        filter.vctrl = std::clamp(filter.vctrl, 0.0, p.supply);
        filter.vc1 = std::clamp(filter.vc1, 0.0, p.supply);
        filter.c2 = p.c2 + p.control_c(filter.vctrl);
    }

    // fb is high for the first half of each ratio of cycles, fbq a quarter later
    void set_divider_levels() {
        double within = std::fmod(oscillator.phase, double(p.ratio)) / quarter();
        in.fb = within < 2;
        in.fbq = within >= 1 && within < 3;
    }

    // ---------------------------------------------------------------- events

    void handle(const Edge &edge) {
        switch (edge.kind) {
        case REF_RISE:
            ref_rises.push_back(time);
            ideal_rises.push_back(reference_index_ * period() + period() / 2);
            if (on_reference) on_reference(*this);
            ++reference_index_;
            push(reference_time(reference_index_), REF_RISE);
            if (detector.ref_delay() > 0) push(time + detector.ref_delay(), PFD_REF);
            else detector_edge(true);
            break;
        case REF_FALL:
            push(reference_time(reference_index_) + period() / 2, REF_FALL);
            push(time + p.clock_delay, CLOCK);
            break;
        case CLOCK:
            clock_level_ = !clock_level_;
            in.clk = clock_level_;
            logic();
            break;
        case FB:
            in.fb = edge.value;
            if (edge.value) {
                fb_rises.push_back(time);
                if (detector.fb_delay() > 0) push(time + detector.fb_delay(), PFD_FB);
                else detector_edge(false);
            }
            logic();
            break;
        case FBQ:
            in.fbq = edge.value;
            logic();
            break;
        case PFD_REF:
            detector_edge(true);
            break;
        case PFD_FB:
            detector_edge(false);
            break;
        case PFD_RESET:
            if (edge.index == reset_pending_) {
                detector.reset();
                reset_pending_ = -1;
                set_window();
            }
            break;
        case WINDOW:
            // tag is the pulse pair, value says which of up and dn was checked
            if (edge.tag == detector.pulse && (edge.value ? detector.up : detector.down)) {
                detector.win = true;
                set_window();
            }
            break;
        case GOOD:
            if (edge.tag == enable_epoch_ && enables_) {
                good = true;
                oscillator.running = true;
                in.reg_good = true;
                logic();
            }
            break;
        case RESET:
            in.rst_n = edge.value;
            logic();
            break;
        case WRITE:
            in.addr = uint8_t(scenario.write_addr);
            in.wdata = uint8_t(scenario.write_data);
            in.we = true;
            logic();
            push(time + 2 * period(), WRITE_END);
            break;
        case WRITE_END:
            in.we = false;
            in.addr = 0;
            in.wdata = 0;
            logic();
            break;
        }
    }

    void detector_edge(bool reference) {
        bool was = reference ? detector.up : detector.down;
        bool both = reference ? detector.ref_edge(time) : detector.fb_edge(time);
        bool now = reference ? detector.up : detector.down;
        if (both) reset_pending_ = push(time + detector.reset_pulse, PFD_RESET);
        else if (now && !was) push(time + detector.window_delay, WINDOW, reference, detector.pulse);
    }

    void set_window() {
        if (in.win != detector.win) {
            in.win = detector.win;
            window_pulses += in.win;
            logic();
        }
    }

    // ---------------------------------------------------------------- logic

    void logic() {
        bool was_locked = out.locked;
        out = control.update(in);
        apply_outputs();
        if (out.locked && !was_locked && lock_time < 0) lock_time = time;
        if (!out.locked && was_locked) {
            ++lock_losses;
            if (lock_lost_time < 0) lock_lost_time = time;
        }
    }

    void apply_outputs() {
        if (!out.pfd_en && detector.enabled) {
            detector.disable();
            reset_pending_ = -1;
            set_window();
        } else if (out.pfd_en && !scenario.detector_held) {
            detector.enabled = true;
        }

        // the regulator reports good a start time after both enables are high
        bool enables = out.ldo_en && out.bias_en;
        if (enables != enables_) {
            enables_ = enables;
            ++enable_epoch_;
            if (enables) {
                push(time + p.regulator_start, GOOD, false, enable_epoch_);
            } else if (!scenario.oscillator_on) {
                good = false;
                oscillator.running = false;
                if (in.reg_good) {
                    in.reg_good = false;
                    out = control.update(in);
                }
            }
        }
    }
};
