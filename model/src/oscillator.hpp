// ============================================================================
// oscillator.hpp        LC oscillator phase from the band curves
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

// ---------------------------------------------------------------- temperature

inline std::string celsius_text(double celsius) {
    char text[32];
    std::snprintf(text, sizeof text, "%g C", celsius);
    return text;
}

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
// bands hold every band at the corner's temperature, and drift holds some
// bands at other temperatures. Between two neighbouring measured
// temperatures a band runs only when it has curves at both, so a band is
// never interpolated across a measured temperature that it lacks.
class Oscillator {
public:
    std::vector<double> grid;                  // V
    std::vector<std::vector<double>> bands;    // [band][point], Hz
    double held = 0;                           // a fixed frequency when > 0
    double phase = 0;                          // cycles
    bool running = false;

    double celsius = 27;                                     // temperature of bands
    std::vector<double> drift_celsius;                       // other temperatures
    std::vector<std::map<int, std::vector<double>>> drift;   // [temperature] band -> curve, Hz

    void prepare() {
        active_ = bands;
        slopes_.assign(bands.size(), {});
        for (size_t b = 0; b < bands.size(); ++b) slopes_[b] = monotone_slopes(bands[b]);
        usable_.assign(bands.size(), true);
        now_ = celsius;
    }

    // Measured temperatures, rising, with the index into drift (-1 for the corner's)
    std::vector<std::pair<double, int>> measured() const {
        std::vector<std::pair<double, int>> order{{celsius, -1}};
        for (size_t k = 0; k < drift_celsius.size(); ++k) order.push_back({drift_celsius[k], int(k)});
        std::sort(order.begin(), order.end());
        return order;
    }

    // Band curves at a temperature; outside the measured span no band runs
    void set_temperature(double at) {
        const double slack = 1e-9;
        if (at == now_) return;
        if (std::fabs(at - celsius) <= slack) {
            prepare();
            return;
        }
        auto order = measured();
        usable_.assign(bands.size(), false);
        now_ = at;
        if (!(at >= order.front().first - slack && at <= order.back().first + slack)) return;
        size_t k = 1;
        while (k + 1 < order.size() && order[k].first < at - slack) ++k;
        bool exact_low = std::fabs(at - order[k - 1].first) <= slack;
        bool exact_high = std::fabs(at - order[k].first) <= slack;

        for (size_t b = 0; b < bands.size(); ++b) {
            const std::vector<double> *low = curve(order[k - 1].second, b);
            const std::vector<double> *high = curve(order[k].second, b);
            if (exact_low && low) active_[b] = *low;
            else if (exact_high && high) active_[b] = *high;
            else if (!exact_low && !exact_high && low && high)
                active_[b] = curve_at_temperature({order[k - 1].first, order[k].first}, {*low, *high}, at);
            else continue;
            slopes_[b] = monotone_slopes(active_[b]);
            usable_[b] = true;
        }
    }

    bool usable(int band) const { return band >= 0 && size_t(band) < usable_.size() && usable_[band]; }

    double temperature() const { return now_; }

    double frequency(int band, double v) const {
        if (held > 0) return held;
        int b = std::clamp(band, 0, int(bands.size()) - 1);
        if (!usable_[b])
            throw std::runtime_error("band " + std::to_string(b) + " has no curve at " + celsius_text(now_));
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

    const std::vector<double> *curve(int index, size_t band) const {
        if (index < 0) return &bands[band];
        auto found = drift[index].find(int(band));
        return found == drift[index].end() ? nullptr : &found->second;
    }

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
