// ----------------------------------------------------------------------------
// loop_figures.hpp   lock, spur and power of a loop transient
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "waves.hpp"

namespace reif {

struct LockFigures {
    double window_start = 0;       // s
    double window_end = 0;         // s
    double lock_error_ps = 0;      // largest |t_fb - t_ref|
    double mean_error_ps = 0;      // mean t_fb - t_ref over the window
    double previous_mean_ps = 0;   // the same over the window before it
};

struct OutputFigures {
    bool counted = false;          // output edges in the window equal cycles * N
    std::string why;               // reason when not counted
    int output_edges = 0;
    int expected_edges = 0;
    double spur_dbc = 0;
    double power_mw = 0;
    double output_mhz = 0;
};

struct LoopFigures : LockFigures, OutputFigures {};

// Periodic part of the edge time error at the rate of one cycle per `edges_per_cycle`
// edges, as the phase-modulation sideband in dBc. Edge times are fitted by a line
// first, so a frequency offset is not taken for a spur.
double spur_dbc(const std::vector<double>& edges, int edges_per_cycle);

// The same sideband from one least-squares fit of the edge times to a quadratic
// in the edge index plus a cosine and a sine at the cycle rate. A run that is
// still pulling in has a drifting period, which the line above would leave in
// the residual.
double spur_dbc_quadratic(const std::vector<double>& edges, int edges_per_cycle);

// Mean of v * i over [from, to] by the trapezoid rule; i is the current out of
// the supply, in A.
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts, double from,
                  double to);

// Reference, feedback and output-phase columns are named ref, fb and out; the
// supply current column is isupply (positive out of the supply). The window is
// the last `cycles` reference cycles, and the run must hold two such windows.
LoopFigures loop_figures(const Waves& waves, int ratio, double vdd, int cycles);

// Phase error figures of loop_figures from the ref and fb columns alone, for a
// run with no output nets.
LockFigures lock_figures(const Waves& waves, double vdd, int cycles);

// Output figures over the same last `cycles` reference cycles from the ref, out
// and isupply columns, with the spur of spur_dbc_quadratic. One window is
// enough here, for a short run started in lock.
OutputFigures spur_figures(const Waves& waves, int ratio, double vdd, int cycles);

}  // namespace reif
