// ----------------------------------------------------------------------------
// loop_figures.hpp   lock, spur and power of a loop transient
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "waves.hpp"

namespace reif {

struct LoopFigures {
    bool counted = false;          // output edges in the window equal cycles * N
    std::string why;               // reason when not counted
    int output_edges = 0;
    int expected_edges = 0;
    double window_start = 0;       // s
    double window_end = 0;         // s
    double lock_error_ps = 0;      // largest |t_fb - t_ref|
    double mean_error_ps = 0;      // mean t_fb - t_ref over the window
    double previous_mean_ps = 0;   // the same over the window before it
    double spur_dbc = 0;
    double power_mw = 0;
    double output_mhz = 0;
};

// Periodic part of the edge time error at the rate of one cycle per `edges_per_cycle`
// edges, as the phase-modulation sideband in dBc. Edge times are fitted by a line
// first, so a frequency offset is not taken for a spur.
double spur_dbc(const std::vector<double>& edges, int edges_per_cycle);

// Mean of v * i over [from, to] by the trapezoid rule; i is the current out of
// the supply, in A.
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts, double from,
                  double to);

// Reference, feedback and output-phase columns are named ref, fb and out; the
// supply current column is isupply (positive out of the supply). The window is
// the last `cycles` reference cycles, and the run must hold two such windows.
LoopFigures loop_figures(const Waves& waves, int ratio, double vdd, int cycles);

}  // namespace reif
