// ----------------------------------------------------------------------------
// table.hpp   block-run tables read by the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace reif {

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Block {
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;

    int column(const std::string& name) const;       // throws TableError when absent
    std::vector<double> values(const std::string& name) const;
    // rows whose column equals value within 1e-9 relative
    Block where(const std::string& name, double value) const;
    std::vector<double> distinct(const std::string& name) const;  // sorted
};

class Table {
public:
    static Table read(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    bool has_param(const std::string& name) const { return params_.count(name) > 0; }
    bool has_block(const std::string& name) const { return blocks_.count(name) > 0; }
    double param(const std::string& name) const;     // throws TableError when absent
    const Block& block(const std::string& name) const;
    const std::string& origin() const { return origin_; }

private:
    std::string origin_;
    std::map<std::string, double> params_;
    std::map<std::string, Block> blocks_;
};

// Linear interpolation in a sorted abscissa, extrapolating from the end segments.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace reif
