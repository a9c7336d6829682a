// ----------------------------------------------------------------------------
// waves.cpp   ngspice wrdata tables read by name
// ----------------------------------------------------------------------------
#include "waves.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace reif {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

double parse_number(const std::string& word, int line) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw std::runtime_error("line " + std::to_string(line) + ": '" + word + "' is not a number");
    return value;
}

}  // namespace

const std::vector<double>& Waves::column(const std::string& name) const {
    auto found = columns.find(lower(name));
    if (found == columns.end()) throw std::runtime_error("no column " + name);
    return found->second;
}

Waves read_waves(std::istream& input, const std::vector<std::string>& wanted) {
    std::string line;
    if (!std::getline(input, line)) throw std::runtime_error("empty waveform table");

    // header
    std::vector<std::string> names;
    std::istringstream header(line);
    for (std::string word; header >> word;) names.push_back(lower(word));
    if (names.size() < 2 || names[0] != "time") throw std::runtime_error("header must start with time: " + line);

    std::vector<int> index;
    for (const auto& name : wanted) {
        auto at = std::find(names.begin(), names.end(), lower(name));
        if (at == names.end()) throw std::runtime_error("column " + name + " missing from the table");
        index.push_back(static_cast<int>(at - names.begin()));
    }

    // rows
    Waves waves;
    std::vector<std::vector<double>> values(wanted.size());
    int number = 1;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream row(line);
        std::vector<std::string> words;
        for (std::string word; row >> word;) words.push_back(word);
        if (words.empty()) continue;
        if (words.size() != names.size())
            throw std::runtime_error("line " + std::to_string(number) + " has " + std::to_string(words.size()) +
                                     " fields, the header " + std::to_string(names.size()));
        double time = parse_number(words[0], number);
        if (!waves.time.empty() && time < waves.time.back())
            throw std::runtime_error("line " + std::to_string(number) + ": time runs backwards");
        waves.time.push_back(time);
        for (size_t k = 0; k < wanted.size(); ++k) values[k].push_back(parse_number(words[index[k]], number));
    }
    if (waves.time.size() < 2) throw std::runtime_error("waveform table has fewer than two rows");
    for (size_t k = 0; k < wanted.size(); ++k) waves.columns[lower(wanted[k])] = std::move(values[k]);
    return waves;
}

Waves read_waves_file(const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open " + path);
    return read_waves(input, wanted);
}

}  // namespace reif
