// ============================================================================
// input.hpp        model input file: one quantity a line
// ============================================================================

#pragma once

#include <cfloat>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A line holds a name, one or more numbers and a unit. '#' starts a comment.
class Input {
public:
    static Input read(const std::string &path) {
        std::ifstream file(path);
        if (!file) throw InputError(path + ": cannot open");
        std::stringstream text;
        text << file.rdbuf();
        return parse(text.str(), path);
    }

    static Input parse(const std::string &text, const std::string &origin = "input") {
        Input input;
        std::istringstream lines(text);
        std::string line;
        int number = 0;
        while (std::getline(lines, line)) {
            ++number;
            auto hash = line.find('#');
            if (hash != std::string::npos) line.erase(hash);
            std::istringstream fields(line);
            std::vector<std::string> words;
            for (std::string word; fields >> word;) words.push_back(word);
            if (words.empty()) continue;

            std::string where = origin + ":" + std::to_string(number) + ": ";
            if (words.size() < 3) throw InputError(where + "expected a name, a value and a unit");
            Quantity quantity;
            quantity.unit = words.back();
            for (size_t k = 1; k + 1 < words.size(); ++k) {
                size_t used = 0;
                double value;
                try {
                    value = std::stod(words[k], &used);
                } catch (const std::exception &) {
                    used = 0;
                }
                if (used != words[k].size() || !std::isfinite(value))
                    throw InputError(where + "'" + words[k] + "' is not a number");
                quantity.values.push_back(value);
            }
            if (input.quantities_.count(words[0])) throw InputError(where + words[0] + " given twice");
            input.quantities_[words[0]] = quantity;
        }
        return input;
    }

    // Every value of name, checked for its unit, count and range.
    std::vector<double> values(const std::string &name, const std::string &unit, double low, double high,
                               size_t count = 0) const {
        auto found = quantities_.find(name);
        if (found == quantities_.end()) throw InputError(name + ": missing");
        const Quantity &quantity = found->second;
        if (quantity.unit != unit)
            throw InputError(name + ": unit " + quantity.unit + ", expected " + unit);
        if (count && quantity.values.size() != count)
            throw InputError(name + ": " + std::to_string(quantity.values.size()) + " values, expected " +
                             std::to_string(count));
        for (double value : quantity.values)
            if (!(value >= low && value <= high)) {
                std::ostringstream message;
                message << name << ": " << value << " " << unit << " outside " << low << " to " << high;
                throw InputError(message.str());
            }
        return quantity.values;
    }

    bool has(const std::string &name) const { return quantities_.count(name) > 0; }

    std::vector<std::string> names() const {
        std::vector<std::string> all;
        for (const auto &entry : quantities_) all.push_back(entry.first);
        return all;
    }

    double value(const std::string &name, const std::string &unit, double low, double high) const {
        return values(name, unit, low, high, 1)[0];
    }

private:
    struct Quantity {
        std::vector<double> values;
        std::string unit;
    };
    std::map<std::string, Quantity> quantities_;
};

// ---------------------------------------------------------------- noise lines

constexpr double NOISE_LOW_HZ  = 10e3;     // jitter integration band
constexpr double NOISE_HIGH_HZ = 62.5e6;

// noise_KIND_NAME on the noise_frequency grid, one line a source
struct NoiseLine {
    std::string kind, name;
    std::vector<double> density;
};

struct NoiseLines {
    std::vector<double> frequency;
    std::vector<NoiseLine> lines;

    // Checked in every mode, so that a bad line never waits for a jitter run.
    static NoiseLines read(const Input &input) {
        static const std::map<std::string, std::string> units{
            {"oscillator", "rad2/Hz"}, {"pump", "A2/Hz"}, {"reference", "rad2/Hz"}};
        NoiseLines noise;
        std::vector<std::string> named;
        for (const std::string &name : input.names())
            if (name.rfind("noise_", 0) == 0 && name != "noise_frequency") named.push_back(name);
        if (!input.has("noise_frequency")) {
            if (!named.empty()) throw InputError(named.front() + ": given without noise_frequency");
            return noise;
        }

        noise.frequency = input.values("noise_frequency", "Hz", 1, 1e12);
        const std::vector<double> &grid = noise.frequency;
        if (grid.size() < 2) throw InputError("noise_frequency: needs two points or more");
        for (size_t k = 1; k < grid.size(); ++k)
            if (!(grid[k] > grid[k - 1])) throw InputError("noise_frequency: values must rise");
        if (!(grid.front() <= NOISE_LOW_HZ && grid.back() >= NOISE_HIGH_HZ))
            throw InputError("noise_frequency: must cover 10 kHz to 62.5 MHz");

        for (const std::string &name : named) {
            std::string rest = name.substr(6);
            size_t split = rest.find('_');
            std::string kind = rest.substr(0, split);
            std::string source = split == std::string::npos ? "" : rest.substr(split + 1);
            auto unit = units.find(kind);
            if (unit == units.end())
                throw InputError(name + ": unknown noise source, expected noise_oscillator_, noise_pump_ or noise_reference_");
            if (source.empty() || source.find_first_not_of("abcdefghijklmnopqrstuvwxyz"
                                                           "ABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_") != std::string::npos)
                throw InputError(name + ": the source name must be letters, digits and '_'");
            std::vector<double> density = input.values(name, unit->second, -DBL_MAX, DBL_MAX, grid.size());
            for (double value : density)
                if (value < 0) {
                    std::ostringstream message;
                    message << name << ": " << value << " " << unit->second << " is negative";
                    throw InputError(message.str());
                }
            noise.lines.push_back({kind, source, density});
        }
        return noise;
    }

    size_t count(const std::string &kind) const {
        size_t found = 0;
        for (const NoiseLine &line : lines) found += line.kind == kind;
        return found;
    }

    // what the jitter mode needs beyond the checks above
    void require_jitter_sources() const {
        if (frequency.empty()) throw InputError("noise_frequency: missing, the jitter mode needs it");
        if (!count("oscillator")) throw InputError("noise_oscillator_NAME: missing, the jitter mode needs one or more");
        if (!count("pump")) throw InputError("noise_pump_NAME: missing, the jitter mode needs one or more");
    }
};
