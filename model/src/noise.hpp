// ============================================================================
// noise.hpp        noise sources shaped by the loop, integrated jitter
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <iomanip>
#include <ostream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "input.hpp"

constexpr double BOLTZMANN = 1.380649e-23;   // J/K

enum class NoiseKind { oscillator, pump, resistor, reference };

// density on the noise grid: rad2/Hz, A2/Hz or V2/Hz by kind
struct NoiseSource {
    std::string name;
    NoiseKind kind;
    std::vector<double> density;

    bool on_chip() const { return kind != NoiseKind::reference; }
};

// Input lines in order (oscillator, pump, reference), with the filter
// resistor's 4kTR in series with R placed after the pump lines.
inline std::vector<NoiseSource> noise_sources(const NoiseLines &lines, double r, double celsius) {
    std::vector<NoiseSource> sources;
    for (const char *kind : {"oscillator", "pump"})
        for (const NoiseLine &line : lines.lines)
            if (line.kind == kind)
                sources.push_back({line.kind + "_" + line.name,
                                   line.kind == "oscillator" ? NoiseKind::oscillator : NoiseKind::pump, line.density});
    double thermal = 4 * BOLTZMANN * (celsius + 273.15) * r;
    sources.push_back({"filter_resistor", NoiseKind::resistor, std::vector<double>(lines.frequency.size(), thermal)});
    for (const NoiseLine &line : lines.lines)
        if (line.kind == "reference") sources.push_back({"reference_" + line.name, NoiseKind::reference, line.density});
    return sources;
}

// ---------------------------------------------------------------- transfers to the output phase
// Each returns |T(f)|^2 from the source's density to S_phi at the output.

struct NoiseShaping {
    LoopGain loop;

    std::complex<double> s(double f) const { return {0, 2 * M_PI * f}; }

    // vctrl per unit of current into the control node
    std::complex<double> impedance(double f) const {
        double cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
        return (1.0 + s(f) * loop.r * loop.c1) / (s(f) * (loop.c1 + loop.c2) * (1.0 + s(f) * loop.r * cs));
    }

    // vctrl per unit of voltage in series with R, pump open
    std::complex<double> resistor_to_control(double f) const {
        std::complex<double> x1 = 1.0 / (s(f) * loop.c1), x2 = 1.0 / (s(f) * loop.c2);
        return x2 / (loop.r + x1 + x2);
    }

    // output phase per unit of vctrl, open loop
    std::complex<double> oscillator_phase(double f) const { return 2 * M_PI * loop.kvco / s(f); }

    double oscillator(double f) const { return std::norm(1.0 / (1.0 + loop.open(f))); }

    double reference(double f) const { return loop.n * loop.n * std::norm(loop.closed(f)); }

    // Taken through Z rather than as (2 pi N / Icp) L / (1 + L), which has the
    // same magnitude, so that a loop with no pump current stays finite.
    double pump(double f) const { return std::norm(impedance(f) * oscillator_phase(f)) * oscillator(f); }

    double resistor(double f) const { return std::norm(resistor_to_control(f) * oscillator_phase(f)) * oscillator(f); }

    double transfer(NoiseKind kind, double f) const {
        switch (kind) {
        case NoiseKind::oscillator: return oscillator(f);
        case NoiseKind::pump: return pump(f);
        case NoiseKind::resistor: return resistor(f);
        case NoiseKind::reference: return reference(f);
        }
        return NAN;
    }
};

// ---------------------------------------------------------------- integration

// A power law between two positive grid points, a straight line otherwise.
inline double noise_density_at(const std::vector<double> &grid, const std::vector<double> &density, double f) {
    if (f <= grid.front()) return density.front();
    if (f >= grid.back()) return density.back();
    size_t k = std::upper_bound(grid.begin(), grid.end(), f) - grid.begin() - 1;
    double a = density[k], b = density[k + 1];
    if (a > 0 && b > 0) return a * std::pow(b / a, std::log(f / grid[k]) / std::log(grid[k + 1] / grid[k]));
    return a + (b - a) * (f - grid[k]) / (grid[k + 1] - grid[k]);
}

// Area under a power law through (f1, y1) and (f2, y2), exact for flat,
// 1/f and 1/f^2 spectra alike. A zero end takes the trapezoid.
inline double power_law_area(double f1, double y1, double f2, double y2) {
    if (!(y1 > 0 && y2 > 0)) return (y1 + y2) / 2 * (f2 - f1);
    double ratio = std::log(f2 / f1);
    double exponent = std::log(y2 / y1) / ratio + 1;
    if (std::fabs(exponent * ratio) < 1e-9) return y1 * f1 * ratio;
    return y1 * f1 * std::expm1(exponent * ratio) / exponent;
}

constexpr int NOISE_POINTS_PER_DECADE = 200;

// Integral of density times transfer from low to high. Each grid interval is
// cut into log-spaced pieces so that the loop's peaking is resolved however
// coarse the grid, and each piece is integrated as a power law.
template <typename Transfer>
double integrate_noise(const std::vector<double> &grid, const std::vector<double> &density, Transfer transfer,
                       double low = NOISE_LOW_HZ, double high = NOISE_HIGH_HZ) {
    double total = 0;
    for (size_t k = 0; k + 1 < grid.size(); ++k) {
        double a = std::max(grid[k], low), b = std::min(grid[k + 1], high);
        if (!(b > a)) continue;
        int pieces = std::max(1, int(std::ceil(NOISE_POINTS_PER_DECADE * std::log10(b / a))));
        double f1 = a, y1 = noise_density_at(grid, density, a) * transfer(a);
        for (int piece = 1; piece <= pieces; ++piece) {
            double f2 = piece == pieces ? b : a * std::pow(b / a, double(piece) / pieces);
            double y2 = noise_density_at(grid, density, f2) * transfer(f2);
            total += power_law_area(f1, y1, f2, y2);
            f1 = f2;
            y1 = y2;
        }
    }
    return total;
}

// ---------------------------------------------------------------- jitter

struct JitterBudget {
    struct Entry {
        NoiseSource source;
        double variance;              // rad^2 at the output, over the band
        std::vector<double> shaped;   // S_phi at the output on the grid, rad2/Hz
    };

    std::vector<double> grid;
    double output_frequency = 0;
    std::vector<Entry> entries;
    double on_chip = 0, reference = 0;   // rad^2
    bool has_reference = false;

    double seconds(double variance) const { return std::sqrt(variance) / (2 * M_PI * output_frequency); }
    double jitter() const { return seconds(on_chip); }
    double reference_jitter() const { return seconds(reference); }
    double jitter_with_reference() const { return seconds(on_chip + reference); }
    double share(const Entry &entry) const { return 100 * entry.variance / on_chip; }
};

inline JitterBudget jitter_budget(const NoiseShaping &shaping, double output_frequency,
                                  const std::vector<double> &grid, const std::vector<NoiseSource> &sources) {
    JitterBudget budget;
    budget.grid = grid;
    budget.output_frequency = output_frequency;
    for (const NoiseSource &source : sources) {
        auto transfer = [&](double f) { return shaping.transfer(source.kind, f); };
        JitterBudget::Entry entry{source, integrate_noise(grid, source.density, transfer), {}};
        for (size_t k = 0; k < grid.size(); ++k) entry.shaped.push_back(source.density[k] * transfer(grid[k]));
        (source.on_chip() ? budget.on_chip : budget.reference) += entry.variance;
        budget.has_reference = budget.has_reference || !source.on_chip();
        budget.entries.push_back(entry);
    }
    return budget;
}

// closed-loop S_phi of the on-chip sources at f, rad2/Hz
inline double on_chip_density(const NoiseShaping &shaping, const std::vector<double> &grid,
                              const std::vector<NoiseSource> &sources, double f) {
    double total = 0;
    for (const NoiseSource &source : sources)
        if (source.on_chip()) total += noise_density_at(grid, source.density, f) * shaping.transfer(source.kind, f);
    return total;
}

inline double dbc_per_hz(double s_phi) { return 10 * std::log10(s_phi / 2); }

// ---------------------------------------------------------------- table

// One row a grid frequency: L(f) of every source, the on-chip total ahead of
// the references, which it leaves out.
inline void write_noise_table(std::ostream &out, const JitterBudget &budget) {
    out << "frequency_hz";
    for (const auto &entry : budget.entries)
        if (entry.source.on_chip()) out << " " << entry.source.name;
    out << " total";
    for (const auto &entry : budget.entries)
        if (!entry.source.on_chip()) out << " " << entry.source.name;
    out << "\n";

    for (size_t k = 0; k < budget.grid.size(); ++k) {
        double total = 0;
        out << std::scientific << std::setprecision(6) << budget.grid[k] << std::fixed << std::setprecision(3);
        for (const auto &entry : budget.entries)
            if (entry.source.on_chip()) {
                out << " " << dbc_per_hz(entry.shaped[k]);
                total += entry.shaped[k];
            }
        out << " " << dbc_per_hz(total);
        for (const auto &entry : budget.entries)
            if (!entry.source.on_chip()) out << " " << dbc_per_hz(entry.shaped[k]);
        out << "\n";
    }
}
