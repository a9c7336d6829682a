// ----------------------------------------------------------------------------
// jitter.hpp   loop-shaped phase noise and rms jitter estimate
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace reif {

// Operating point of the locked loop (SI units, temperature in C).
struct LoopPoint {
    double ratio, ref_hz, freq_hz, kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, reg_pole_hz, temp_c, vctrl_v;
    int coarse, band, icp_sel;
};

struct JitterSource {
    std::string name;
    double rms_ps;
};

// Integrated rms jitter from 10 kHz to 25 MHz, one entry a source, from the isf and noise
// tables that bench/jitter.py appends. When psd_path is not empty, the output phase noise
// of every source (dBc/Hz) is written there against frequency. Throws reif::TableError when
// a table it needs is missing or garbled.
std::vector<JitterSource> jitter_by_source(const Table& table, const LoopPoint& point, const std::string& psd_path);

}  // namespace reif
