// ----------------------------------------------------------------------------
// preset.hpp   band search and loop preset from block runs
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <stdexcept>
#include <vector>

namespace reif {

struct BandPoint {
    int coarse;
    int band;
    double vctrl;
    double hertz;
};

struct BandChoice {
    int coarse;
    int band;
};

// Thrown by the search when the table lacks a run that it needs, so the caller
// can simulate that point and ask again.
struct MissingPoint : std::runtime_error {
    int coarse, band;
    MissingPoint(int coarse, int band);
};

struct Preset {
    int band;
    double vctrl;       // filter node that gives the target, V
    double kvco;        // Hz/V at that band
    int icp_sel;        // Icp = (1 + icp_sel) Iunit
    bool in_window;
};

// Rows "coarse band vctrl hertz"; anything else fails.
std::vector<BandPoint> read_band_points(std::istream& input);

// The logic's calibration on a table at vmid: the coarse code nearest the target
// at mid_band, then the upper three bank bits by successive approximation with
// the lower two at mid-code. A higher code is slower, so a trial that is still
// too fast keeps its bit.
BandChoice search_band(const std::vector<BandPoint>& points, double target, int mid_band);

// Of the bands measured at vlo and vhi for one coarse code, the one whose target
// lies nearest the window centre, as tracking would leave it; then the pump
// setting for the wanted crossover, Icp R = (1 + sel) unit_ir.
Preset choose_preset(const std::vector<BandPoint>& points, int coarse, double target, double vlo, double vhi,
                     int ratio, double unit_ir, double crossover);

}  // namespace reif
