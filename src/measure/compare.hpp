// ----------------------------------------------------------------------------
// compare.hpp   model against transistor traces
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace reif {

// One value a reference cycle: the phase error t_fb - t_ref in seconds at the
// cycle's reference edge, or vctrl in volts sampled ahead of it.
struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// Lines of "time_s value". A first line naming the columns (time_s and a
// name) and lines starting with # are skipped; any other line must hold two
// numbers, and time must rise.
Trace read_trace(std::istream& input, const std::string& name);
Trace read_trace_file(const std::string& path);

struct Comparison {
    double worst_pct = 0;          // largest |a - b| as a share of |step|
    double worst_time = 0;         // s, reference edge of that cycle in trace a
    int cycles = 0;                // cycles compared
};

// Compares the cycles in (step_at, until]. Every cycle there must be in both
// traces, one point each and no more than a quarter period apart in time, or
// the call throws.
Comparison compare_traces(const Trace& a, const Trace& b, double step, double step_at, double until, double period);

// value at each edge less `before`, interpolated; time is that instant less
// origin. Edges whose instant falls outside the samples are left out.
Trace sample_before(const std::vector<double>& time, const std::vector<double>& value,
                    const std::vector<double>& edges, double before, double origin);

struct PullIn {
    double worst_pct = 0;          // largest |a - b| as a share of step
    double worst_time = 0;         // s, sample of trace a
    double step = 0;               // V, release level less a's last point
    int cycles = 0;                // points compared
};

// Compares vctrl traces from the last point before time zero (the release)
// to the last point at or before until (lock). Trace a is the transistor
// run. The scale is the frequency step in volts: release_level, the filter's
// charge level at the release ((C1 plate + C2 vctrl) / (C1 + C2)), less a's
// level at lock. vctrl alone is a poor scale, because the preset holds it at
// the tap while the plate still lags, and it jumps to the plate at release.
// Every cycle must be in both traces, one point each and paired within a
// quarter period, or the call throws; so does a zero step.
PullIn compare_pullin(const Trace& a, const Trace& b, double until, double period, double release_level);

}  // namespace reif
