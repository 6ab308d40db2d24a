// ============================================================================
// analysis.hpp        closed-form loop gain, phase margin and bandwidth
// ============================================================================

#pragma once

#include <cmath>
#include <complex>
#include <functional>

// Open loop of the charge-pump loop with a delay tau:
//
//   L(s) = Icp K Z(s) e^(-s tau) / (N s),  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),
//   Cs = C1 C2 / (C1 + C2), K in Hz/V.
struct LoopGain {
    double icp, kvco, r, c1, c2, n, delay;

    std::complex<double> open(double f) const {
        std::complex<double> s(0, 2 * M_PI * f);
        double cs = c1 * c2 / (c1 + c2);
        std::complex<double> z = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * cs));
        return icp * kvco * z * std::exp(-s * delay) / (n * s);
    }

    // phase of L in degrees, unwrapped: two integrators, the zero, the pole, the delay
    double phase_deg(double f) const {
        double w = 2 * M_PI * f, cs = c1 * c2 / (c1 + c2);
        return -180 + (std::atan(w * r * c1) - std::atan(w * r * cs) - w * delay) * 180 / M_PI;
    }

    double crossover() const {
        double low = 1e3, high = 1e9;
        for (int k = 0; k < 200; ++k) {
            double middle = std::sqrt(low * high);
            (std::abs(open(middle)) > 1 ? low : high) = middle;
        }
        return std::sqrt(low * high);
    }

    double phase_margin() const { return 180 + phase_deg(crossover()); }

    std::complex<double> closed(double f) const {
        std::complex<double> l = open(f);
        return l / (1.0 + l);
    }
};

// First frequency above which |H| falls through 1/sqrt(2), on a log scan
// refined by bisection; NaN when it never does between low and high.
inline double bandwidth_3db(const std::function<double(double)> &magnitude, double low = 1e4, double high = 1e8) {
    const double level = 1 / std::sqrt(2.0);
    const int points = 400;
    double previous = low;
    for (int k = 1; k <= points; ++k) {
        double f = low * std::pow(high / low, double(k) / points);
        if (magnitude(previous) >= level && magnitude(f) < level) {
            double a = previous, b = f;
            for (int j = 0; j < 60; ++j) {
                double middle = std::sqrt(a * b);
                (magnitude(middle) >= level ? a : b) = middle;
            }
            return std::sqrt(a * b);
        }
        previous = f;
    }
    return NAN;
}
