// ----------------------------------------------------------------------------
// preset.cpp   band search and loop preset from block runs
// ----------------------------------------------------------------------------
#include "preset.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

namespace reif {

MissingPoint::MissingPoint(int coarse, int band)
    : std::runtime_error("no run at coarse " + std::to_string(coarse) + " band " + std::to_string(band)),
      coarse(coarse),
      band(band) {}

namespace {

const BandPoint& find_point(const std::vector<BandPoint>& points, int coarse, int band, double vctrl) {
    for (const auto& point : points)
        if (point.coarse == coarse && point.band == band && std::fabs(point.vctrl - vctrl) < 1e-4) return point;
    throw MissingPoint(coarse, band);
}

}  // namespace

std::vector<BandPoint> read_band_points(std::istream& input) {
    std::vector<BandPoint> points;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream row(line);
        BandPoint point{};
        std::string rest;
        if (!(row >> point.coarse >> point.band >> point.vctrl >> point.hertz) || (row >> rest) ||
            !(point.hertz > 0) || point.band < 0 || point.band > 31 || point.coarse < 0 || point.coarse > 3)
            throw std::runtime_error("band table line " + std::to_string(number) + " unreadable: " + line);
        points.push_back(point);
    }
    if (points.empty()) throw std::runtime_error("band table is empty");
    return points;
}

BandChoice search_band(const std::vector<BandPoint>& points, double target, int mid_band) {
    const double vmid = points.front().vctrl;

    // coarse code nearest the target
    int coarse = -1;
    double nearest = INFINITY;
    for (int code : {0, 1, 3}) {
        const double miss = std::fabs(find_point(points, code, mid_band, vmid).hertz - target);
        if (miss < nearest) {
            nearest = miss;
            coarse = code;
        }
    }

    // upper three bank bits
    int upper = 0;
    for (int bit : {4, 2, 1}) {
        const int trial = upper | bit;
        if (find_point(points, coarse, 4 * trial + 2, vmid).hertz > target) upper = trial;
    }
    return {coarse, 4 * upper + 2};
}

Preset choose_preset(const std::vector<BandPoint>& points, int coarse, double target, double vlo, double vhi,
                     int ratio, double unit_ir, double crossover) {
    const double centre = 0.5 * (vlo + vhi);
    std::map<int, std::pair<double, double>> ends;
    for (const auto& point : points) {
        if (point.coarse != coarse) continue;
        if (std::fabs(point.vctrl - vlo) < 1e-4) ends[point.band].first = point.hertz;
        if (std::fabs(point.vctrl - vhi) < 1e-4) ends[point.band].second = point.hertz;
    }

    Preset best{-1, 0, 0, 0, false};
    double best_distance = INFINITY;
    for (const auto& [band, pair] : ends) {
        const auto [low, high] = pair;
        if (!(low > 0 && high > 0)) continue;
        const double kvco = (high - low) / (vhi - vlo);
        if (!(kvco > 0)) throw std::runtime_error("band " + std::to_string(band) + " does not tune upwards");
        const double vctrl = vlo + (target - low) / kvco;
        if (std::fabs(vctrl - centre) < best_distance) {
            best_distance = std::fabs(vctrl - centre);
            best = {band, vctrl, kvco, 0, vctrl >= vlo && vctrl <= vhi};
        }
    }
    if (best.band < 0) throw std::runtime_error("no band was measured at both window ends");

    // crossover = Icp R Kvco / (2 pi N)
    const double units = 2 * M_PI * ratio * crossover / (best.kvco * unit_ir);
    best.icp_sel = std::clamp(static_cast<int>(std::lround(units)) - 1, 0, 15);
    return best;
}

}  // namespace reif
