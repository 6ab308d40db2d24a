// ============================================================================
// pump.hpp        charge pump current per code against vctrl
// ============================================================================

#pragma once

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

// 6-bit DAC code; the reset code is pll_ctrl's ICP_NOMINAL
constexpr int PUMP_CODES = 64;
constexpr int PUMP_RESET_CODE = 29;

// Up and down currents of each code on a vctrl grid, from the held-switch DC
// run. Beyond the grid the current falls linearly to zero at the rails,
// where the sources leave saturation. A code without a table cannot run.
class Pump {
public:
    std::vector<double> grid;
    std::vector<std::vector<double>> up, down;   // [code][point], A
    double supply = 1.8;

    double up_current(int code, double v) const { return look(up, code, v); }
    double down_current(int code, double v) const { return look(down, code, v); }

    // I into vctrl: +Iup while up, -Idn while dn
    double current(int code, bool up_on, bool down_on, double v) const {
        return (up_on ? up_current(code, v) : 0) - (down_on ? down_current(code, v) : 0);
    }

    double mean(int code, double v) const { return (up_current(code, v) + down_current(code, v)) / 2; }

private:
    double look(const std::vector<std::vector<double>> &table, int code, double v) const {
        const std::vector<double> &row = table[std::clamp(code, 0, int(table.size()) - 1)];
        if (row.empty()) throw std::runtime_error("pump code " + std::to_string(code) + " has no table");
        if (v <= grid.front()) return row.front() * std::clamp(v / grid.front(), 0.0, 1.0);
        if (v >= grid.back())
            return row.back() * std::clamp((supply - v) / (supply - grid.back()), 0.0, 1.0);
        size_t k = std::upper_bound(grid.begin(), grid.end(), v) - grid.begin() - 1;
        double t = (v - grid[k]) / (grid[k + 1] - grid[k]);
        return row[k] + t * (row[k + 1] - row[k]);
    }
};
