// ----------------------------------------------------------------------------
// loop.hpp   event-driven loop model around reif_ctrl
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <memory>
#include <string>

#include "table.hpp"

namespace reif {

class Analog;
class Logic;

// ----------------------------------------------------------------------------
// Controls and records
// ----------------------------------------------------------------------------
// Analog controls, as reif_ctrl drives them (pre: 0 released, 1 vmid, 2 vlo, 3 vhi).
struct Controls {
    bool bias_en  = false;
    bool ldo_en   = false;
    int  pre      = 0;
    bool pump_en  = false;
    int  icp_sel  = 0;
    int  coarse   = 0;
    int  band     = 0;
    int  n        = 12;
    bool div_rstb = false;
};

enum class Force { none, low, high };

// One divided edge at the detector, paired with the nearest reference edge.
struct Edge {
    double time_s;          // divided edge
    double reference_s;     // nearest reference edge
    long   reference_index; // count of that reference edge since construction
    double phase_error_s;   // time_s - reference_s, positive when feedback is late
};

// Counts since construction or clear_counts().
struct Counts {
    long reference_edges = 0;
    long divided_edges   = 0;
    long slips           = 0;   // divided edges that skipped or repeated a reference edge
    long bank_steps      = 0;   // band changes while the pump is enabled
    long lock_drops      = 0;   // lock falling edges
    long cal_fail_rises  = 0;
};

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------
// With Drive::logic the Verilated reif_ctrl runs on the reference and divided
// clocks and its outputs drive the analog part. With Drive::direct the analog
// part follows set_controls() and the logic is not built into the run.
enum class Drive { logic, direct };

class Loop {
public:
    Loop(const Table& table, int ratio, double temp_c, Drive drive = Drive::logic);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // reset and time
    // Power-on state (vctrl and vreg at 0 V, ring stopped), rst_n low for
    // hold_cycles reference cycles, then released. With a ratio other than 12
    // the N register is written on the first cycle after release.
    void reset(int hold_cycles = 4);
    void run_cycles(long cycles);
    void run_time(double seconds);
    // Runs until done() holds at a reference edge or timeout_s passes; true when done.
    bool run_until(const std::function<bool()>& done, double timeout_s);
    double time_s() const;
    double released_s() const;        // last release of rst_n

    // register bus
    // write() presents the bus before the next rising reference edge and
    // returns after that edge; read() is combinational and does not advance time.
    void write(int addr, int value);
    int  read(int addr);

    // hooks
    void force_hi(Force force);
    void force_lo(Force force);
    void stop_reference(bool stopped);
    void set_temperature(double temp_c);
    // Temperature moves at rate_c_per_s until it reaches target_c.
    void ramp_temperature(double target_c, double rate_c_per_s);
    void set_supply(double vdd_v);
    // Moves the divider's count so that its next edge at the detector falls
    // exactly on the next reference edge.
    void align_divided_edge();
    // Reference edges after at_s come size_s later (positive delays the reference).
    void set_reference_step(double at_s, double size_s);
    // Reference edges move by amplitude_s sin(2 pi f (t - start)) from the next edge on.
    void set_reference_modulation(double amplitude_s, double frequency_hz);
    double reference_modulation_at(double time_s) const;

    // direct drive
    void set_controls(const Controls& controls);
    // Both filter capacitors and the regulator placed at their steady state for vctrl_v.
    void set_vctrl(double vctrl_v);
    // vctrl (C2) and the C1 plate placed apart, the regulator at its steady state for vctrl_v.
    void set_vctrl(double vctrl_v, double plate_v);

    // observation
    bool lock() const;
    bool cal_fail() const;
    int coarse() const;
    int band() const;
    int icp_sel() const;
    int n() const;
    Controls controls() const;
    double vctrl() const;
    double vreg() const;
    double temperature() const;
    double supply() const;
    double ring_hz() const;           // at the present vreg
    double phase_error_s() const;     // last divided edge
    const Counts& counts() const;
    void clear_counts();
    // Called for every divided edge that reaches the detector.
    void on_edge(std::function<void(const Edge&)> callback);

    const Analog& analog() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace reif
