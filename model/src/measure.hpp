// ============================================================================
// measure.hpp        phase errors and closed-loop response of a run
// ============================================================================

#pragma once

#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"

// fb minus ref for the fb rise nearest each reference rise, from index first on
inline std::vector<double> phase_errors(const std::vector<double> &ref, const std::vector<double> &fb,
                                        size_t first = 0) {
    std::vector<double> errors;
    for (size_t k = first; k < ref.size(); ++k) {
        auto next = std::lower_bound(fb.begin(), fb.end(), ref[k]);
        double best = INFINITY;
        if (next != fb.end()) best = *next - ref[k];
        if (next != fb.begin() && ref[k] - *(next - 1) < std::fabs(best)) best = *(next - 1) - ref[k];
        errors.push_back(best);
    }
    return errors;
}

// Closed-loop response from a reference phase step of size step (s), taken
// cycles reference edges after the step. y(n) is the fb rise against the
// unshifted reference, s(n) = (y(n) - y before) / step, h(n) = s(n) - s(n-1),
// and H(f) is the sum of h(n) e^(-j 2 pi f n T).
struct StepResponse {
    std::vector<double> settled;      // s(n)
    double period = 8e-9;

    std::complex<double> response(double f) const {
        std::complex<double> sum = 0;
        double previous = 0;
        for (size_t n = 0; n < settled.size(); ++n) {
            double h = settled[n] - previous;
            previous = settled[n];
            sum += h * std::exp(std::complex<double>(0, -2 * M_PI * f * n * period));
        }
        // the rest of the step beyond the record, as one last sample
        sum += (1 - previous) * std::exp(std::complex<double>(0, -2 * M_PI * f * settled.size() * period));
        return sum;
    }

    double bandwidth() const {
        return bandwidth_3db([this](double f) { return std::abs(response(f)); }, 1e4, 0.45 / period);
    }
};

inline StepResponse step_response(Loop &loop, double step, int cycles) {
    const int before = 16;
    double start = loop.time + 0.2e-6;
    loop.scenario.step_time = start;
    loop.scenario.step = step;
    loop.run_until(start + (cycles + 2) * loop.period());

    size_t first = 0;
    while (first < loop.ideal_rises.size() && loop.ideal_rises[first] < start) ++first;
    if (first < size_t(before) || first + cycles > loop.ref_rises.size())
        throw std::runtime_error("step response: too few reference edges");
    auto errors = phase_errors(loop.ref_rises, loop.fb_rises, first - before);
    std::vector<double> output;
    for (size_t k = 0; k < errors.size(); ++k) {
        size_t n = first - before + k;
        output.push_back(errors[k] + loop.ref_rises[n] - loop.ideal_rises[n]);
    }
    double baseline = 0;
    for (int k = 0; k < before; ++k) baseline += output[k] / before;

    StepResponse result;
    result.period = loop.period();
    for (int n = 0; n < cycles; ++n) result.settled.push_back((output[before + n] - baseline) / step);
    return result;
}

inline LoopGain loop_gain(const Loop &loop) {
    const LoopParameters &p = loop.p;
    double v = loop.filter.vctrl;
    return LoopGain{loop.pump_current(loop.pump_code()), loop.oscillator.gain(loop.out.band, v), p.r, p.c1,
                    p.c2 + p.control_c(v), double(p.ratio), loop.period() / 2 + p.divider_delay};
}
