// ============================================================================
// oscillator.hpp        LC oscillator phase from the band curves
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

// ---------------------------------------------------------------- temperature

// Curve at celsius, linear in temperature between the two measured
// temperatures around it. Temperatures must rise; outside their span fails.
inline std::vector<double> curve_at_temperature(const std::vector<double> &temperatures,
                                                const std::vector<std::vector<double>> &curves, double celsius) {
    if (temperatures.empty() || temperatures.size() != curves.size())
        throw std::runtime_error("temperature interpolation needs one curve per temperature");
    for (size_t k = 1; k < temperatures.size(); ++k)
        if (!(temperatures[k] > temperatures[k - 1]))
            throw std::runtime_error("temperature interpolation needs rising temperatures");
    const double slack = 1e-6;
    if (!(celsius >= temperatures.front() - slack && celsius <= temperatures.back() + slack))
        throw std::runtime_error("no band curve at " + std::to_string(celsius) + " C");
    if (temperatures.size() == 1) return curves[0];
    size_t k = std::upper_bound(temperatures.begin(), temperatures.end(), celsius) - temperatures.begin();
    k = std::clamp<size_t>(k, 1, temperatures.size() - 1);
    double t = std::clamp((celsius - temperatures[k - 1]) / (temperatures[k] - temperatures[k - 1]), 0.0, 1.0);
    std::vector<double> curve(curves[k].size());
    for (size_t point = 0; point < curve.size(); ++point)
        curve[point] = curves[k - 1][point] + t * (curves[k][point] - curves[k - 1][point]);
    return curve;
}

// f(band, v) is a monotone cubic (Fritsch-Carlson) through the vco bench's
// points, so the tuning gain K = df/dv is continuous. Outside the grid the
// end slope carries on. The phase, in oscillator cycles, is the integral of f.
//
// bands hold every band at the corner's temperature. The drift bands also
// have curves at the drift temperatures, and away from the corner's
// temperature only they can run.
class Oscillator {
public:
    std::vector<double> grid;                  // V
    std::vector<std::vector<double>> bands;    // [band][point], Hz
    double held = 0;                           // a fixed frequency when > 0
    double phase = 0;                          // cycles
    bool running = false;

    double celsius = 27;                                   // temperature of bands
    std::vector<double> drift_celsius;                     // other temperatures
    std::vector<int> drift_bands;
    std::vector<std::vector<std::vector<double>>> drift;   // [temperature][drift band][point], Hz

    void prepare() {
        active_ = bands;
        slopes_.assign(bands.size(), {});
        for (size_t b = 0; b < bands.size(); ++b) slopes_[b] = monotone_slopes(bands[b]);
        usable_.assign(bands.size(), true);
        now_ = celsius;
    }

    // Band curves at a temperature on the drift ramp; bands without drift curves become unusable.
    void set_temperature(double at) {
        if (at == now_) return;
        if (at == celsius) {
            prepare();
            return;
        }
        std::vector<std::pair<double, size_t>> order{{celsius, 0}};
        for (size_t k = 0; k < drift_celsius.size(); ++k) order.push_back({drift_celsius[k], k + 1});
        std::sort(order.begin(), order.end());
        std::vector<double> temperatures;
        for (auto &entry : order) temperatures.push_back(entry.first);

        usable_.assign(bands.size(), false);
        for (size_t index = 0; index < drift_bands.size(); ++index) {
            int b = drift_bands[index];
            std::vector<std::vector<double>> curves;
            for (auto &entry : order) curves.push_back(entry.second ? drift[entry.second - 1][index] : bands[b]);
            active_[b] = curve_at_temperature(temperatures, curves, at);
            slopes_[b] = monotone_slopes(active_[b]);
            usable_[b] = true;
        }
        now_ = at;
    }

    double temperature() const { return now_; }

    double frequency(int band, double v) const {
        if (held > 0) return held;
        int b = std::clamp(band, 0, int(bands.size()) - 1);
        if (!usable_[b])
            throw std::runtime_error("band " + std::to_string(b) + " has no curve at " + std::to_string(now_) + " C");
        const std::vector<double> &f = active_[b];
        const std::vector<double> &m = slopes_[b];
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
    std::vector<std::vector<double>> active_, slopes_;
    std::vector<bool> usable_;
    double now_ = 27;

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
