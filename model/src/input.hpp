// ============================================================================
// input.hpp        model input file: one quantity a line
// ============================================================================

#pragma once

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
