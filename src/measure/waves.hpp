// ----------------------------------------------------------------------------
// waves.hpp   ngspice wrdata tables read by name
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

namespace reif {

struct Waves {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// Reads a table written with wr_singlescale and wr_vecnames set. Every name in
// `wanted` must be in the header, and every row must hold one number a column.
Waves read_waves(std::istream& input, const std::vector<std::string>& wanted);
Waves read_waves_file(const std::string& path, const std::vector<std::string>& wanted);

}  // namespace reif
