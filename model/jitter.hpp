// ----------------------------------------------------------------------------
// jitter.hpp   loop-shaped phase noise and rms jitter estimate
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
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

// Integrated rms jitter from 10 kHz to 25 MHz, one entry a source (pump, resistor, regulator,
// bias, ring), from the isf and noise tables that bench/jitter.py appends. bias is the
// reference bias's noise that reaches vreg through the regulator. When psd_path is not empty, the output phase noise
// of every source (dBc/Hz) is written there against frequency. Throws reif::TableError when
// a table it needs is missing or garbled.
std::vector<JitterSource> jitter_by_source(const Table& table, const LoopPoint& point, const std::string& psd_path);

namespace jitter {

constexpr double low_hz = 10e3;
constexpr double high_hz = 25e6;

// R in series with C1, C2 across
std::complex<double> filter_impedance(double freq_hz, double r_ohm, double c1_f, double c2_f);

// Icp/(2 pi) Z Kvco H_reg / (N s), with the detector's half-cycle sampling delay
std::complex<double> open_loop_gain(const LoopPoint& point, double freq_hz);

// Square root of the integral of a one-sided phase PSD (rad^2/Hz) over [low, high], in ps at carrier_hz.
// The PSD is sampled on freq_hz (ascending) and integrated log-log piecewise.
double integrated_ps(const std::vector<double>& freq_hz, const std::vector<double>& phase_psd, double low,
                     double high, double carrier_hz);

// Free-running phase PSD coefficients of the ring, Sphi(f) = white / f^2 + flicker / f^3, from the
// sensitivity h (rad/C) and the noise current (white A^2/Hz, flicker A^2) at the same phases of
// one net, times the number of equal nets.
struct RingNoise {
    double white, flicker;
};
RingNoise ring_noise(const std::vector<double>& sensitivity, const std::vector<double>& white,
                     const std::vector<double>& flicker, int nets);

}  // namespace jitter
}  // namespace reif
