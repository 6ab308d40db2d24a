// ============================================================================
// oscillator.hpp        LC oscillator phase from the band curves
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

// f(band, v) is a monotone cubic (Fritsch-Carlson) through the vco bench's
// points, so the tuning gain K = df/dv is continuous. Outside the grid the
// end slope carries on. The phase, in oscillator cycles, is the integral of f.
class Oscillator {
public:
    std::vector<double> grid;                  // V
    std::vector<std::vector<double>> bands;    // [band][point], Hz
    double held = 0;                           // a fixed frequency when > 0
    double phase = 0;                          // cycles
    bool running = false;

    void prepare() {
        slopes_.assign(bands.size(), {});
        for (size_t b = 0; b < bands.size(); ++b) slopes_[b] = monotone_slopes(bands[b]);
    }

    double frequency(int band, double v) const {
        if (held > 0) return held;
        const std::vector<double> &f = bands[std::clamp(band, 0, int(bands.size()) - 1)];
        const std::vector<double> &m = slopes_[std::clamp(band, 0, int(bands.size()) - 1)];
        if (v <= grid.front()) return f.front() + m.front() * (v - grid.front());
        if (v >= grid.back()) return f.back() + m.back() * (v - grid.back());
        size_t k = std::upper_bound(grid.begin(), grid.end(), v) - grid.begin() - 1;
        double h = grid[k + 1] - grid[k], t = (v - grid[k]) / h;
        double t2 = t * t, t3 = t2 * t;
        return (2 * t3 - 3 * t2 + 1) * f[k] + (t3 - 2 * t2 + t) * h * m[k] + (-2 * t3 + 3 * t2) * f[k + 1] +
               (t3 - t2) * h * m[k + 1];
    }

    // K in Hz/V
    double gain(int band, double v) const {
        double dv = 1e-4;
        return (frequency(band, v + dv) - frequency(band, v - dv)) / (2 * dv);
    }

    // vctrl at which the band runs at f, by bisection over the grid; NaN when out of reach
    double voltage_at(int band, double f) const {
        double low = grid.front(), high = grid.back();
        if ((frequency(band, low) - f) * (frequency(band, high) - f) > 0) return NAN;
        for (int k = 0; k < 60; ++k) {
            double middle = (low + high) / 2;
            ((frequency(band, middle) < f) ? low : high) = middle;
        }
        return (low + high) / 2;
    }

private:
    std::vector<std::vector<double>> slopes_;

    std::vector<double> monotone_slopes(const std::vector<double> &f) const {
        size_t n = f.size();
        std::vector<double> delta(n - 1), m(n);
        for (size_t k = 0; k + 1 < n; ++k) delta[k] = (f[k + 1] - f[k]) / (grid[k + 1] - grid[k]);
        m[0] = delta[0];
        m[n - 1] = delta[n - 2];
        for (size_t k = 1; k + 1 < n; ++k)
            m[k] = delta[k - 1] * delta[k] <= 0 ? 0 : (delta[k - 1] + delta[k]) / 2;
        for (size_t k = 0; k + 1 < n; ++k) {
            if (delta[k] == 0) {
                m[k] = m[k + 1] = 0;
                continue;
            }
            double a = m[k] / delta[k], b = m[k + 1] / delta[k], s = a * a + b * b;
            if (s > 9) {
                double t = 3 / std::sqrt(s);
                m[k] = t * a * delta[k];
                m[k + 1] = t * b * delta[k];
            }
        }
        return m;
    }
};
