// ----------------------------------------------------------------------------
// edges.hpp   threshold crossings and phase error
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace reif {

enum class Edge { rising, falling };

// Crossings of `level`, interpolated linearly between samples. After a crossing
// the signal must pass back beyond level -+ hysteresis before the next one counts,
// so ringing near the threshold gives one edge.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, double hysteresis);

// Each reference edge paired with the nearest feedback edge, as t_fb - t_ref
// (positive when the feedback lags). A reference edge with no feedback edge within
// half a reference period has no partner, and the call throws.
std::vector<double> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                 double period);

// Edges in [from, to).
int count_between(const std::vector<double>& edges, double from, double to);

}  // namespace reif
