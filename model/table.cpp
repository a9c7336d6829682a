// ----------------------------------------------------------------------------
// table.cpp   block-run tables read by the loop model
// ----------------------------------------------------------------------------
#include "table.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace reif {

namespace {

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

bool number_of(const std::string& word, double& value) {
    errno = 0;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end && *end == '\0' && end != word.c_str() && errno == 0 && std::isfinite(value);
}

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max({1.0, std::fabs(a), std::fabs(b)}); }

}  // namespace

int Block::column(const std::string& name) const {
    auto found = std::find(columns.begin(), columns.end(), name);
    if (found == columns.end()) throw TableError("no column " + name);
    return int(found - columns.begin());
}

std::vector<double> Block::values(const std::string& name) const {
    int k = column(name);
    std::vector<double> out;
    for (const auto& row : rows) out.push_back(row[k]);
    return out;
}

Block Block::where(const std::string& name, double value) const {
    int k = column(name);
    Block out{columns, {}};
    for (const auto& row : rows)
        if (same(row[k], value)) out.rows.push_back(row);
    return out;
}

std::vector<double> Block::distinct(const std::string& name) const {
    std::vector<double> out;
    for (double v : values(name))
        if (std::none_of(out.begin(), out.end(), [&](double u) { return same(u, v); })) out.push_back(v);
    std::sort(out.begin(), out.end());
    return out;
}

Table Table::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw TableError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Table Table::parse(const std::string& text, const std::string& origin) {
    Table table;
    table.origin_ = origin;
    std::istringstream lines(text);
    Block* open = nullptr;
    int number = 0;
    auto fail = [&](const std::string& why) {
        throw TableError(origin + ":" + std::to_string(number) + ": " + why);
    };
    for (std::string line; std::getline(lines, line);) {
        ++number;
        auto words = words_of(line);
        if (words.empty()) continue;
        if (words[0] == "param") {
            double value;
            if (words.size() != 3 || !number_of(words[2], value)) fail("param needs a name and one number");
            if (table.params_.count(words[1]) || table.blocks_.count(words[1])) fail("second " + words[1]);
            table.params_[words[1]] = value;
            open = nullptr;
        } else if (words[0] == "table") {
            if (words.size() < 3) fail("table needs a name and at least one column");
            if (table.blocks_.count(words[1]) || table.params_.count(words[1])) fail("second " + words[1]);
            open = &table.blocks_[words[1]];
            open->columns.assign(words.begin() + 2, words.end());
        } else {
            if (!open) fail("row outside a table");
            if (words.size() != open->columns.size())
                fail("row has " + std::to_string(words.size()) + " values, table has " +
                     std::to_string(open->columns.size()) + " columns");
            std::vector<double> row;
            for (const auto& word : words) {
                double value;
                if (!number_of(word, value)) fail("not a number: " + word);
                row.push_back(value);
            }
            open->rows.push_back(row);
        }
    }
    for (const auto& [name, block] : table.blocks_)
        if (block.rows.empty()) throw TableError(origin + ": table " + name + " has no rows");
    return table;
}

double Table::param(const std::string& name) const {
    auto found = params_.find(name);
    if (found == params_.end()) throw TableError(origin_ + ": no param " + name);
    return found->second;
}

const Block& Table::block(const std::string& name) const {
    auto found = blocks_.find(name);
    if (found == blocks_.end()) throw TableError(origin_ + ": no table " + name);
    return found->second;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.empty() || x.size() != y.size()) throw TableError("interpolate: empty or unequal abscissa");
    if (x.size() == 1) return y[0];
    size_t k = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    k = std::clamp<size_t>(k, 1, x.size() - 1);
    double share = (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + share * (y[k] - y[k - 1]);
}

}  // namespace reif
