// ----------------------------------------------------------------------------
// compare.hpp   model against transistor phase error traces
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace reif {

// One phase error a reference cycle, t_fb - t_ref in seconds, at the cycle's
// reference edge time.
struct Trace {
    std::vector<double> time;
    std::vector<double> error;
};

// Lines of "time_s phase_error_s". A first line naming those two columns and
// lines starting with # are skipped; any other line must hold two numbers, and
// time must rise.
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

}  // namespace reif
