// ----------------------------------------------------------------------------
// figures.hpp   loop figures measured on the event-driven model
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "jitter.hpp"
#include "loop.hpp"

namespace reif {

struct FigureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Phase modulation
// ----------------------------------------------------------------------------
// Least-squares fit of x = re cos(w t) - im sin(w t) + offset + drift t, so the
// returned phasor is the tone's complex amplitude.
std::complex<double> fit_tone(const std::vector<double>& time, const std::vector<double>& value, double frequency_hz);

// Closed-loop phase response at one modulation frequency: the divided edge's
// phasor over the reference edge's, measured on whole modulation periods
// after settle_cycles.
std::complex<double> phase_response(Loop& loop, double frequency_hz, double amplitude_s, int settle_cycles,
                                    int measure_cycles);

struct Sweep {
    double bandwidth_hz = 0;   // -3 dB of the closed-loop phase response
    double peaking_db = 0;
    std::vector<std::pair<double, double>> points;   // frequency, magnitude in dB
};

// Sweeps a locked loop from 50 kHz up until the response falls 3 dB, then
// bisects the crossing. Throws when the loop loses lock or never falls 3 dB.
Sweep sweep_bandwidth(Loop& loop);

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------
// Reset and the logic's own start-up; returns the time from reset to lock.
double start_up(Loop& loop, double timeout_s = 400e-6);

struct Ramp {
    int ratio = 12;
    double start_c = 0, far_c = 0;
    int icp_sel = 0;
    long slips = 0, unlocks = 0, bank_steps = 0;
    long cal_fail = 0;               // rises, and one when set before the ramp
    double bank_step_error_s = 0;    // peak |phase error| after a bank step
    Sweep far_end;                   // bandwidth at the far end with icp_sel from the start
};

// Locked start at start_c, ramp to far_c at rate, sweep the bandwidth there,
// and ramp back.
Ramp run_ramp(const Table& table, int ratio, double start_c, double far_c, double rate_c_per_s);

// One bank step of the bank table, from band to band + 1
struct BankStep {
    double share = 0, vctrl_v = 0;
    int coarse = 0, band = 0;
    int end = 0;                // 0 at vlo, 1 at vhi
};

// Locked loop: one bank step down and one up, each asked for by holding a
// comparator asserted until the band moves. The band is then walked, one
// forced step at a time, to the largest step of the bank table between two
// codes that both lock inside the window at this N, and stepped across it
// both ways. Returns the peak |phase error| within 2 us of any step, and the
// crossed pair in crossed when given. Throws without a bank table.
double forced_bank_steps(Loop& loop, BankStep* crossed = nullptr);

struct SupplyStep {
    double step_v = 0;
    long bank_steps = 0, slips = 0, unlocks = 0;
    double peak_error_s = 0;
};

// Locked at the corner temperature, vdd steps by step_v and the loop runs on for run_s.
SupplyStep run_supply_step(const Table& table, int ratio, double step_v, double run_s);

// Largest |f(b + 1) - f(b)| / f(b) over the bank table's codes, coarse codes
// and window ends. Throws without a bank table.
double bank_lsb_share(const Analog& analog, BankStep* worst = nullptr);

// Largest relative difference between a band row's frequency and the model's
// at that row's vctrl, with vreg from the regulator at the ring's load.
double band_row_error(const Analog& analog, const Table& table);

// Operating point of a locked loop for the jitter estimate.
LoopPoint loop_point(Loop& loop);

// Small-signal gain of the ring at the loop's present state (Hz/V of vreg).
double kvco(const Loop& loop);

}  // namespace reif
