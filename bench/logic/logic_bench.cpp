// ----------------------------------------------------------------------------
// logic_bench.cpp   self-checking reif_ctrl bench around the loop model
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analog.hpp"
#include "loop.hpp"
#include "table.hpp"

namespace {

using reif::Force;
using reif::Loop;
using reif::Table;

// ----------------------------------------------------------------------------
// Registers and timing
// ----------------------------------------------------------------------------
constexpr int reg_ctrl = 0, reg_n = 1, reg_status = 2, reg_coarse = 3, reg_band = 4, reg_icp = 5, reg_gain = 6,
              reg_reserved = 7;

enum State { s_reset, s_bias, s_ldo, s_preset, s_coarse, s_search, s_gain_lo, s_gain_hi, s_icp, s_arm,
             s_lock_wait, s_track };

const char* const state_names[] = {"reset", "bias", "ldo", "preset", "coarse", "search", "gain_lo",
                                   "gain_hi", "icp", "arm", "lock_wait", "track"};

constexpr double cycle_s = 20e-9;
constexpr double startup_timeout_s = 150e-6;
constexpr double relock_timeout_s = 200e-6;
constexpr double tap_margin_v = 10e-3;   // lock point this near a midpoint between taps may take either tap

// expected lengths in reference cycles
constexpr int bias_cycles = 100;         // 2 us
constexpr int ldo_cycles = 16;
constexpr int trial_cycles = 40;         // 8 settling, 32 counted
constexpr int gain_count_cycles = 64;
constexpr int arm_cycles = 8;
constexpr int lock_cycles = 128;         // clean cycles before lock
constexpr int lock_latency = 6;          // divider start and count synchronisers, in cycles
constexpr int align_cycles = 64;         // divided edge moved onto the reference this often
constexpr int relock_cycles = 640;       // after a reference step of several cycles

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------
struct Result {
    bool pass = false;
    std::string detail;
};

int failures = 0;
int checks = 0;

// PRESET_SETTLE and PRESET_COLD of the RTL, given on the command line
int preset_settle_cycles = 0;
int preset_cold_cycles = 0;

void report(const std::string& name, const Result& result) {
    ++checks;
    if (!result.pass) ++failures;
    std::printf("%s %s: %s\n", result.pass ? "pass" : "FAIL", name.c_str(), result.detail.c_str());
    std::fflush(stdout);
}

// A check that throws has not run, and counts as failed.
void run_check(const std::string& name, const std::function<Result()>& body) {
    Result result;
    try {
        result = body();
    } catch (const std::exception& error) {
        result = {false, std::string("did not run: ") + error.what()};
    }
    report(name, result);
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// ----------------------------------------------------------------------------
// Loop helpers
// ----------------------------------------------------------------------------
int state_of(Loop& loop) { return (loop.read(reg_status) >> 4) & 15; }
bool range_end_of(Loop& loop) { return (loop.read(reg_status) >> 3) & 1; }

struct Start {
    bool locked = false;
    double lock_s = 0;       // from the end of reset
    double release_s = 0;
    double clean_s = 0;      // last slip, or the release if later
    int release_pre = -1;    // preset tap held up to the release
    int coarse = 0, band = 0, icp_sel = 0, gain = 0;
    int highest_coarse = 0;
    bool cal_fail_seen = false;
    std::vector<int> states;  // every state entered, in order
};

// Steps one reference cycle at a time until lock or timeout, recording states.
Start start_up(Loop& loop, double timeout_s, bool do_reset = true) {
    Start start;
    if (do_reset) loop.reset();
    double begin = loop.time_s();
    int last = -1;
    long slips = loop.counts().slips;
    while (loop.time_s() - begin < timeout_s) {
        int state = state_of(loop);
        if (state == s_arm) start.release_pre = loop.controls().pre;
        if (state != last) {
            start.states.push_back(state);
            if (state == s_lock_wait) start.release_s = start.clean_s = loop.time_s() - begin;
            last = state;
        }
        if (loop.counts().slips != slips) {
            slips = loop.counts().slips;
            if (state == s_lock_wait || state == s_track) start.clean_s = loop.time_s() - begin;
        }
        start.highest_coarse = std::max(start.highest_coarse, loop.coarse());
        if (loop.cal_fail()) start.cal_fail_seen = true;
        if (loop.lock()) {
            start.locked = true;
            start.lock_s = loop.time_s() - begin;
            break;
        }
        loop.run_cycles(1);
    }
    start.coarse = loop.coarse();
    start.band = loop.band();
    start.icp_sel = loop.icp_sel();
    start.gain = loop.read(reg_gain);
    return start;
}

// Preset tap nearest vctrl (1 vmid, 2 vlo, 3 vhi), and whether vctrl lies
// within margin of a midpoint between taps, where either neighbour will do.
int nearest_tap(const reif::WindowValues& window, double vctrl, double margin, bool& near_midpoint) {
    double low = 0.5 * (window.vlo_tap_v + window.vmid_v), high = 0.5 * (window.vmid_v + window.vhi_tap_v);
    near_midpoint = std::fabs(vctrl - low) < margin || std::fabs(vctrl - high) < margin;
    return vctrl < low ? 2 : vctrl > high ? 3 : 1;
}

const char* tap_name(int pre) { return pre == 1 ? "vmid" : pre == 2 ? "vlo" : pre == 3 ? "vhi" : "none"; }

bool visited(const Start& start, int state) {
    for (int s : start.states)
        if (s == state) return true;
    return false;
}

// Runs for a time and reports whether lock, no slip and a clear cal_fail held throughout.
bool hold(Loop& loop, double seconds, std::string& why) {
    loop.clear_counts();
    loop.run_time(seconds);
    const auto& counts = loop.counts();
    if (counts.lock_drops || !loop.lock()) {
        why = format("lock dropped %ld times in %.0f us", counts.lock_drops, seconds * 1e6);
        return false;
    }
    if (counts.slips) {
        why = format("%ld slips in %.0f us with lock asserted", counts.slips, seconds * 1e6);
        return false;
    }
    if (counts.cal_fail_rises || loop.cal_fail()) {
        why = format("cal_fail rose in %.0f us", seconds * 1e6);
        return false;
    }
    return true;
}

bool run_to_state(Loop& loop, int state, double timeout_s) {
    return loop.run_until([&] { return state_of(loop) == state; }, timeout_s);
}

// Runs to the release and returns the preset tap held in the arm state, or -1.
int run_to_release(Loop& loop, double timeout_s) {
    int tap = -1;
    bool released = loop.run_until([&] {
        if (state_of(loop) == s_arm) tap = loop.controls().pre;
        return state_of(loop) == s_lock_wait;
    }, timeout_s);
    return released ? tap : -1;
}

std::string codes(const Start& start) {
    return format("coarse %d, band %d, icp_sel %d, gain %d", start.coarse, start.band, start.icp_sel, start.gain);
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
struct Setup {
    std::map<std::string, std::string> corners;   // corner name to table path
    std::string top, bottom, bottom_near, hot, slow;
    int gain_k = 0;
};

Result lock_at(const Table& table, int ratio, double gain_k) {
    double temp = table.param("corner_temp_c");
    Loop loop(table, ratio, temp);
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked)
        return {false, format("no lock in %.0f us (%s, cal_fail %d)", startup_timeout_s * 1e6, codes(start).c_str(),
                              int(loop.cal_fail()))};
    if (start.cal_fail_seen) return {false, "cal_fail rose during start-up"};
    double clean_cycles = (start.lock_s - start.clean_s) / cycle_s;
    if (clean_cycles < lock_cycles || clean_cycles > lock_cycles + lock_latency)
        return {false, format("lock %.0f cycles after the last slip or the release", clean_cycles)};
    std::string why;
    if (!hold(loop, 100e-6, why)) return {false, why};

    // release from the tap nearest the lock point
    bool near_midpoint = false;
    auto window = loop.analog().window(temp, loop.analog().vdd());
    int tap = nearest_tap(window, loop.vctrl(), tap_margin_v, near_midpoint);
    if (start.release_pre != tap && !near_midpoint)
        return {false, format("released from %s, the lock point %.4f V is nearest %s", tap_name(start.release_pre),
                              loop.vctrl(), tap_name(tap))};

    // icp_sel is the floor of K / gain, less one, within 0 to 15 (F9)
    int sel = start.icp_sel, gain = start.gain;
    bool floor_ok = gain == 0 ? sel == 15
                              : ((sel + 1) * gain <= gain_k || sel == 0) && ((sel + 2) * gain > gain_k || sel == 15);
    if (!floor_ok) return {false, format("icp_sel %d is not the floor for gain %d", sel, gain)};

    // coarse 3 only when coarse 1 at band 0 cannot reach the target at vmid (F5)
    const auto& analog = loop.analog();
    double vmid = analog.window(temp, analog.vdd()).vmid_v;
    double offset = analog.regulator(1e-3, temp).offset_v;
    double fastest_1 = analog.ring_hz(1, 0, vmid + offset, temp);
    double target = 50e6 * ratio;
    if (start.highest_coarse == 3 && fastest_1 >= target)
        return {false, format("coarse 3 visited though coarse 1 reaches %.0f MHz at band 0", fastest_1 * 1e-6)};

    return {true, format("lock %.2f us after reset, release %.2f us from %s, %.0f cycles after the last slip, %s",
                         start.lock_s * 1e6, start.release_s * 1e6, tap_name(start.release_pre), clean_cycles,
                         codes(start).c_str())};
}

// States in order, each with its length in cycles, and the release edge.
Result startup_sequence(const Table& table) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    loop.reset();
    std::vector<std::pair<int, int>> lengths;   // state, cycles
    int last = state_of(loop), cycles = 0;
    bool bad_outputs = false, release_seen = false, release_ok = false;
    int release_tap = -1;
    std::string why;
    reif::Controls before = loop.controls();
    for (int cycle = 0; cycle < 6000 && last != s_track; ++cycle) {
        loop.run_cycles(1);
        ++cycles;
        int state = state_of(loop);
        auto c = loop.controls();

        // outputs each state must hold, the release tap one from the gain counts to the release
        bool released = state == s_lock_wait || state == s_track;
        if ((state == s_icp || state == s_arm) && release_tap < 0) release_tap = c.pre;
        int want_pre = released ? 0 : state == s_gain_lo ? 2 : state == s_gain_hi ? 3
                     : (state == s_icp || state == s_arm) ? release_tap : 1;
        if (release_tap == 0 && !bad_outputs) {
            bad_outputs = true;
            why = "preset released before the arm state ended";
        }
        if (state >= s_bias && c.pre != want_pre && !bad_outputs) {
            bad_outputs = true;
            why = format("pre %d in state %s", c.pre, state_names[state]);
        }
        if (c.pump_en != released && !bad_outputs) {
            bad_outputs = true;
            why = format("pump_en %d in state %s", int(c.pump_en), state_names[state]);
        }
        if (state >= s_bias && !c.bias_en && !bad_outputs) {
            bad_outputs = true;
            why = "bias_en low after the bias step";
        }
        if (state >= s_preset && !c.ldo_en && !bad_outputs) {
            bad_outputs = true;
            why = "ldo_en low after the regulator step";
        }
        if (state == s_arm && c.div_rstb && !bad_outputs) {
            bad_outputs = true;
            why = "div_rstb high before release";
        }
        if (released && !release_seen) {
            release_seen = true;
            release_ok = !before.pump_en && before.pre != 0 && !before.div_rstb && c.pump_en && c.pre == 0 && c.div_rstb;
        }
        before = c;

        if (state != last) {
            lengths.push_back({last, cycles});
            cycles = 0;
            last = state;
        }
    }
    if (bad_outputs) return {false, why};
    if (!release_ok) return {false, "pre, pump_en and div_rstb did not change together at release"};

    std::string trace;
    bool timing_ok = true;
    int preset_total = 0;
    for (auto [state, length] : lengths) {
        trace += format("%s %d, ", state_names[state], length);
        int want = -1;
        switch (state) {
        case s_bias: want = bias_cycles; break;
        case s_ldo: want = ldo_cycles; break;
        case s_search: want = 3 * trial_cycles; break;
        case s_coarse: want = 2 * trial_cycles; break;
        case s_gain_lo:
        case s_gain_hi: want = preset_settle_cycles + gain_count_cycles; break;
        case s_arm: want = arm_cycles; break;
        default: break;
        }
        if (state == s_lock_wait && length < lock_cycles) timing_ok = false;
        if (state <= s_preset) preset_total += length;
        if (want >= 0 && std::abs(length - want) > 2) timing_ok = false;
    }
    if (std::abs(preset_total - (bias_cycles + preset_cold_cycles)) > 4) timing_ok = false;
    if (!timing_ok) return {false, "state lengths off: " + trace};
    return {true, "cycles " + trace + "release from " + tap_name(release_tap)};
}

Result n_write_after_lock(const Table& table, const Start& clean8) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the write"};
    loop.write(reg_n, 8);
    auto c = loop.controls();
    if (loop.lock() || c.pump_en || c.pre != 1 || c.n != 8 || state_of(loop) != s_preset)
        return {false, format("after the write: lock %d, pump_en %d, pre %d, n %d, state %d", int(loop.lock()),
                              int(c.pump_en), c.pre, c.n, state_of(loop))};
    Start again = start_up(loop, relock_timeout_s, false);
    if (!again.locked) return {false, "no relock at N = 8"};
    if (again.cal_fail_seen) return {false, "cal_fail during the relock"};
    if (visited(again, s_bias)) return {false, "the restart went back to the bias step"};
    std::string why;
    if (!hold(loop, 50e-6, why)) return {false, why};
    if (again.coarse != clean8.coarse) return {false, format("coarse %d, a clean start at N = 8 takes %d", again.coarse, clean8.coarse)};
    return {true, format("relock %.1f us after the write, %s", again.lock_s * 1e6, codes(again).c_str())};
}

Result n_write_during_search(const Table& table, const Start& clean10) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    loop.reset();
    if (!run_to_state(loop, s_search, startup_timeout_s)) return {false, "search never reached"};
    loop.write(reg_n, 10);
    if (state_of(loop) != s_preset || loop.controls().pre != 1 || loop.n() != 10)
        return {false, format("after the write: state %d, pre %d, n %d", state_of(loop), loop.controls().pre, loop.n())};
    Start again = start_up(loop, relock_timeout_s, false);
    if (!again.locked) return {false, "no lock at N = 10"};
    if (again.cal_fail_seen) return {false, "cal_fail during the restart"};
    std::string why;
    if (!hold(loop, 50e-6, why)) return {false, why};
    if (again.coarse != clean10.coarse || again.band != clean10.band)
        return {false, format("codes %d/%d, a clean start at N = 10 gives %d/%d", again.coarse, again.band,
                              clean10.coarse, clean10.band)};
    return {true, format("lock %.1f us after the write, %s", again.lock_s * 1e6, codes(again).c_str())};
}

// A write during the first preset must not shorten its wait from 0 V.
Result n_write_during_preset(const Table& table) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    loop.reset();
    double begin = loop.time_s();
    if (!run_to_state(loop, s_preset, 10e-6)) return {false, "preset never reached"};
    loop.write(reg_n, 11);
    if (!run_to_state(loop, s_coarse, 50e-6)) return {false, "no coarse choice after the write"};
    double first_trial = (loop.time_s() - begin) / cycle_s;
    int cold_cycles = bias_cycles + preset_cold_cycles;
    if (first_trial < cold_cycles - 2)
        return {false, format("first trial %.0f cycles after reset, the preset from 0 V needs %d", first_trial,
                              cold_cycles)};
    Start start = start_up(loop, startup_timeout_s, false);
    if (!start.locked || loop.n() != 11) return {false, format("no lock at N = 11 (n %d)", loop.n())};
    return {true, format("first trial %.0f cycles after reset, lock at N = 11", first_trial)};
}

Result n_refused(const Table& table, int value) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the write"};
    std::string why;
    if (!hold(loop, 10e-6, why)) return {false, "before the write: " + why};
    loop.clear_counts();
    loop.write(reg_n, value);
    int readback = loop.read(reg_n);
    int state = state_of(loop);
    loop.run_time(20e-6);
    if (readback != 12 || loop.n() != 12) return {false, format("N reads %d, n output %d", readback, loop.n())};
    if (state != s_track || loop.counts().lock_drops || !loop.lock())
        return {false, format("write of %d disturbed the loop (state %d, lock drops %ld)", value, state,
                              loop.counts().lock_drops)};
    return {true, format("write of %d refused, N reads 12, lock held", value)};
}

Result unreachable(const Table& table) {
    double temp = table.param("corner_temp_c");
    Loop loop(table, 12, temp);
    loop.reset();
    bool lock_seen = false;
    loop.run_until([&] {
        if (loop.lock()) lock_seen = true;
        return loop.cal_fail() && loop.time_s() > 150e-6;
    }, 400e-6);
    if (lock_seen) return {false, "lock rose although no code reaches the target"};
    if (!loop.cal_fail()) return {false, format("cal_fail clear after 400 us, band %d, vctrl %.3f V", loop.band(), loop.vctrl())};
    if (loop.band() != 0) return {false, format("cal_fail at band %d, not at the end code", loop.band())};
    if (!range_end_of(loop)) return {false, "cal_fail at band 0 without range_end"};
    return {true, format("cal_fail and range_end at coarse %d, band 0, vctrl %.3f V, lock never", loop.coarse(),
                         loop.vctrl())};
}

// A comparator held asserted walks the bank to its end code, where range_end
// rises. cal_fail then follows lock: clear while it holds, set once it falls.
Result stuck(const Table& table, bool high) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the fault"};
    if (high) loop.force_hi(Force::high);
    else loop.force_lo(Force::high);
    int end = high ? 0 : 31;
    int last = loop.band();
    bool wrong_way = false;
    loop.run_until([&] {
        int b = loop.band();
        if (high ? b > last : b < last) wrong_way = true;
        last = b;
        return range_end_of(loop);
    }, 200e-6);
    if (wrong_way) return {false, "the bank stepped away from the end code"};
    if (!range_end_of(loop) || loop.band() != end)
        return {false, format("band %d, range_end %d after 200 us", loop.band(), int(range_end_of(loop)))};

    // four more decisions at the end code
    loop.clear_counts();
    loop.run_time(10e-6);
    bool locked = loop.lock() && loop.counts().lock_drops == 0;
    if (!range_end_of(loop) || loop.band() != end) return {false, "range_end or the end code not held"};
    if (loop.cal_fail() == locked)
        return {false, format("cal_fail %d with lock %s", int(loop.cal_fail()), locked ? "held" : "lost")};
    return {true, format("stepped from band %d to %d, range_end set, lock %s, cal_fail %s", start.band, end,
                         locked ? "held" : "lost", loop.cal_fail() ? "set" : "clear")};
}

// Manual codes at an end code whose lock point lies nearest mid-window (F13).
Result end_code_in_window(const Table& table, int end) {
    double temp = table.param("corner_temp_c");
    reif::Analog analog(table);
    double vmid = analog.window(temp, analog.vdd()).vmid_v;
    double offset = analog.regulator(1e-3, temp).offset_v;
    int best_coarse = -1, best_ratio = 0;
    double best_distance = 1e9;
    for (int coarse : {0, 1, 3})
        for (int ratio = 8; ratio <= 12; ++ratio) {
            double f = analog.ring_hz(coarse, end, vmid + offset, temp);
            double distance = std::fabs(std::log(f / (50e6 * ratio)));
            if (distance < best_distance) {
                best_distance = distance;
                best_coarse = coarse;
                best_ratio = ratio;
            }
        }
    if (best_distance > 0.06) return {false, format("no coarse code and N put band %d near mid-window", end)};

    Loop loop(table, best_ratio, temp);
    loop.reset();
    loop.write(reg_coarse, best_coarse);
    loop.write(reg_band, end);
    loop.write(reg_icp, 6);
    loop.write(reg_ctrl, 1);
    Start start = start_up(loop, startup_timeout_s, false);
    if (!start.locked) return {false, format("no lock at coarse %d, band %d, N = %d", best_coarse, end, best_ratio)};
    std::string why;
    if (!hold(loop, 150e-6, why)) return {false, why + format(", band %d, vctrl %.4f V", loop.band(), loop.vctrl())};
    if (loop.band() != end) return {false, format("tracking left band %d for %d", end, loop.band())};
    if (range_end_of(loop)) return {false, format("range_end set at band %d inside the window", end)};
    return {true, format("held at coarse %d, band %d, N = %d, vctrl %.4f V, cal_fail and range_end clear", best_coarse,
                         end, best_ratio, loop.vctrl())};
}

// Target in the top or bottom part of the span, reached by tracking from the
// search's last code (R2). range_end tells whether the comparator stays asserted
// there, and the release comes from the window end on the target's side.
Result range_end(const Table& table, int ratio, int end, bool comparator_held) {
    double temp = table.param("corner_temp_c");
    Loop loop(table, ratio, temp);
    loop.reset();
    int tap = run_to_release(loop, startup_timeout_s);
    int want_tap = end == 0 ? 3 : 2;
    if (tap != want_tap) return {false, format("released from %s, not %s", tap_name(tap), tap_name(want_tap))};
    bool settled = loop.run_until([&] { return loop.lock() && loop.band() == end && state_of(loop) == s_track; },
                                  300e-6);
    if (!settled)
        return {false, format("band %d, lock %d, cal_fail %d, vctrl %.4f V after 300 us", loop.band(),
                              int(loop.lock()), int(loop.cal_fail()), loop.vctrl())};
    loop.run_time(20e-6);
    std::string why;
    if (!hold(loop, 100e-6, why)) return {false, why + format(" at band %d, vctrl %.4f V", loop.band(), loop.vctrl())};
    if (range_end_of(loop) != comparator_held)
        return {false, format("range_end %d at band %d, vctrl %.4f V", int(range_end_of(loop)), loop.band(), loop.vctrl())};
    return {true, format("released from %s, locked at band %d, vctrl %.4f V, cal_fail clear, range_end %s",
                         tap_name(tap), loop.band(), loop.vctrl(), comparator_held ? "set" : "clear")};
}

// Lock point below vlo at band 31 inside the pump's range, so lock holds with
// lo asserted: range_end must rise and stay, and cal_fail stay clear (R2). With
// coarse set the codes are loaded in manual mode, otherwise the search runs.
Result range_end_held(const Table& table, int ratio, double temp, int coarse) {
    Loop loop(table, ratio, temp);
    loop.reset();
    if (coarse >= 0) {
        loop.write(reg_coarse, coarse);
        loop.write(reg_band, 31);
        loop.write(reg_icp, 6);
        loop.write(reg_ctrl, 1);
    }
    double vlo = loop.analog().window(temp, loop.analog().vdd()).vlo_v;
    int tap = run_to_release(loop, startup_timeout_s);
    int want_tap = coarse >= 0 ? 1 : 2;
    if (tap != want_tap) return {false, format("released from %s, not %s", tap_name(tap), tap_name(want_tap))};
    bool at_end = loop.run_until([&] { return range_end_of(loop); }, 300e-6);
    if (!at_end)
        return {false, format("range_end clear after 300 us at band %d, vctrl %.1f mV from vlo", loop.band(),
                              (loop.vctrl() - vlo) * 1e3)};
    std::string why;
    if (!hold(loop, 50e-6, why)) return {false, why + format(" at band %d", loop.band())};
    double below = (vlo - loop.vctrl()) * 1e3;
    if (loop.band() != 31 || below <= 0)
        return {false, format("not a range end: band %d, vctrl %.1f mV from vlo", loop.band(), -below)};
    if (!range_end_of(loop)) return {false, "range_end fell with the lock point below vlo"};
    return {true, format("released from %s, lock held, range_end set, cal_fail clear at coarse %d, band 31, "
                         "vctrl %.1f mV below vlo", tap_name(tap), loop.coarse(), below)};
}

// Divided edges on the reference edge from release on (R7).
Result edge_on_reference(const Table& table) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    loop.reset();
    if (!run_to_state(loop, s_lock_wait, startup_timeout_s)) return {false, "no release"};
    double release = loop.time_s();
    loop.align_divided_edge();
    bool locked = loop.run_until([&] { return loop.lock(); }, 3 * lock_cycles * cycle_s);
    if (!locked) return {false, format("no lock within %d cycles of release with the edges aligned", 3 * lock_cycles)};
    double lock_after = loop.time_s() - release;
    loop.clear_counts();
    for (int alignment = 0; alignment < 32; ++alignment) {
        loop.align_divided_edge();
        loop.run_cycles(align_cycles);
    }
    if (loop.counts().lock_drops || !loop.lock()) return {false, "lock dropped with the edges aligned"};
    return {true, format("lock %.2f us after release, held over 32 alignments", lock_after * 1e6)};
}

// A reference step within one count keeps lock. One of several counts drops
// it, and lock returns exactly LOCK_CYCLES, plus the count's latency, after
// the last slip.
Result reference_step(const Table& table, double step_s, bool expect_drop) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the step"};
    std::string why;
    if (!hold(loop, 10e-6, why)) return {false, "before the step: " + why};
    loop.clear_counts();
    loop.set_reference_step(loop.time_s() + 1e-6, step_s);
    if (!expect_drop) {
        loop.run_time(2e-6 + 2 * align_cycles * cycle_s);
        long drops = loop.counts().lock_drops;
        if (!hold(loop, 20e-6, why) || drops) return {false, format("%.0f ns step: lock dropped", step_s * 1e9)};
        return {true, format("%.0f ns step, lock held", step_s * 1e9)};
    }

    long slips = 0;
    double last_slip = 0;
    bool dropped = false;
    bool again = loop.run_until([&] {
        if (loop.counts().slips != slips) {
            slips = loop.counts().slips;
            last_slip = loop.time_s();
        }
        dropped = dropped || !loop.lock();
        return dropped && loop.lock();
    }, 1e-6 + relock_cycles * cycle_s);
    if (!dropped) return {false, format("%.0f ns step: lock held", step_s * 1e9)};
    if (!again) return {false, format("%.0f ns step: no relock within %d cycles", step_s * 1e9, relock_cycles)};
    double clean_cycles = (loop.time_s() - last_slip) / cycle_s;
    if (clean_cycles < lock_cycles || clean_cycles > lock_cycles + lock_latency)
        return {false, format("%.0f ns step: relock %.0f cycles after the last slip", step_s * 1e9, clean_cycles)};
    return {true, format("%.0f ns step, %ld slips, relock %.0f cycles after the last", step_s * 1e9, slips,
                         clean_cycles)};
}

// Drift from the corner temperature to both ends with tracking.
Result temperature_ramp(const Table& table, int ratio) {
    Loop loop(table, ratio, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the ramp"};
    loop.clear_counts();
    int lowest = loop.band(), highest = loop.band();
    bool cal_fail = false;
    for (double target : {125.0, -40.0}) {
        loop.ramp_temperature(target, 1e6);
        loop.run_until([&] {
            lowest = std::min(lowest, loop.band());
            highest = std::max(highest, loop.band());
            cal_fail = cal_fail || loop.cal_fail();
            return loop.temperature() == target;
        }, 300e-6);
        if (loop.temperature() != target) return {false, format("ramp did not reach %.0f C", target)};
    }
    std::string why;
    bool held = hold(loop, 20e-6, why);
    const auto& counts = loop.counts();
    std::string steps = format("bands %d to %d, %ld bank steps", lowest, highest, counts.bank_steps);
    if (cal_fail || counts.cal_fail_rises) return {false, "cal_fail rose on the ramp, " + steps};
    if (counts.lock_drops) return {false, format("lock dropped %ld times, ", counts.lock_drops) + steps};
    if (!held) return {false, why};
    return {true, "lock held from 27 to 125 to -40 C at 1 C/us, " + steps};
}

Result reference_stop(const Table& table, bool relock) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock before the stop"};
    loop.stop_reference(true);
    loop.run_time(2e-6);
    if (loop.lock()) return {false, "lock still high 2 us after the reference stopped"};
    if (!relock) return {true, "lock low 2 us after the reference stopped"};
    loop.stop_reference(false);
    bool locked = loop.run_until([&] { return loop.lock(); }, relock_timeout_s);
    if (!locked) return {false, format("no relock in %.0f us after the reference returned", relock_timeout_s * 1e6)};
    return {true, format("relock at band %d", loop.band())};
}

Result reset_mid_search(const Table& table, const Start& clean) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    loop.reset();
    if (!run_to_state(loop, s_search, startup_timeout_s)) return {false, "search never reached"};
    loop.reset();
    auto c = loop.controls();
    int state = state_of(loop);
    if (state > s_bias || c.pump_en || c.ldo_en || c.pre != 1 || c.div_rstb || loop.lock() || loop.cal_fail())
        return {false, format("after reset: state %d, pump_en %d, ldo_en %d, pre %d, div_rstb %d", state,
                              int(c.pump_en), int(c.ldo_en), c.pre, int(c.div_rstb))};
    Start again = start_up(loop, startup_timeout_s, false);
    if (!again.locked) return {false, "no lock after the second reset"};
    if (again.coarse != clean.coarse || again.band != clean.band || again.icp_sel != clean.icp_sel)
        return {false, format("%s, a clean start gives coarse %d, band %d, icp_sel %d", codes(again).c_str(),
                              clean.coarse, clean.band, clean.icp_sel)};
    return {true, format("lock %.1f us after the second reset, %s", again.lock_s * 1e6, codes(again).c_str())};
}

Result manual_mode(const Table& table, const Start& clean, bool restart) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    int icp = std::max(0, clean.icp_sel - 1);
    if (restart) {
        Start first = start_up(loop, startup_timeout_s);
        if (!first.locked) return {false, "no lock before the restart"};
    } else {
        loop.reset();
    }
    loop.write(reg_coarse, clean.coarse);
    loop.write(reg_band, clean.band);
    loop.write(reg_icp, icp);
    loop.write(reg_ctrl, restart ? 3 : 1);
    if (restart && (state_of(loop) != s_preset || loop.lock()))
        return {false, format("restart bit: state %d, lock %d", state_of(loop), int(loop.lock()))};
    if ((loop.read(reg_ctrl) & 2) != 0) return {false, "restart bit reads back set"};
    Start start = start_up(loop, startup_timeout_s, false);
    if (!start.locked) return {false, "no lock with manual codes"};
    for (int skipped : {s_coarse, s_search, s_gain_lo, s_gain_hi, s_icp})
        if (visited(start, skipped)) return {false, format("state %s ran in manual mode", state_names[skipped])};
    if (start.coarse != clean.coarse || start.band != clean.band || start.icp_sel != icp)
        return {false, codes(start) + format(", manual coarse %d, band %d, icp_sel %d", clean.coarse, clean.band, icp)};
    return {true, format("lock %.1f us, %s", start.lock_s * 1e6, codes(start).c_str())};
}

Result register_map(const Table& table) {
    Loop loop(table, 12, table.param("corner_temp_c"));
    Start start = start_up(loop, startup_timeout_s);
    if (!start.locked) return {false, "no lock"};
    std::string bad;
    auto expect = [&](const char* name, int got, int want) {
        if (got != want && bad.empty()) bad = format("%s reads %d, expected %d", name, got, want);
    };
    int status = loop.read(reg_status);
    expect("STATUS lock", status & 1, 1);
    expect("STATUS cal_fail", (status >> 1) & 1, 0);
    expect("STATUS busy", (status >> 2) & 1, 0);
    expect("STATUS range_end", (status >> 3) & 1, 0);
    expect("COARSE", loop.read(reg_coarse), loop.coarse());
    expect("BAND", loop.read(reg_band), loop.band());
    expect("ICP_SEL", loop.read(reg_icp), loop.icp_sel());
    expect("N", loop.read(reg_n), 12);
    expect("CTRL", loop.read(reg_ctrl), 0);
    expect("reserved", loop.read(reg_reserved), 0);
    if (start.gain <= 0) bad = bad.empty() ? "GAIN reads 0 after a measured start" : bad;

    // manual values are held apart from the codes in use
    loop.write(reg_band, (loop.band() + 7) & 31);
    expect("BAND after a manual write", loop.read(reg_band), loop.band());
    expect("band after a manual write", loop.band(), start.band);

    // busy before release
    loop.reset();
    loop.run_cycles(200);
    status = loop.read(reg_status);
    expect("STATUS busy in start-up", (status >> 2) & 1, 1);
    expect("STATUS lock in start-up", status & 1, 0);
    if (!bad.empty()) return {false, bad};
    return {true, format("GAIN %d, STATUS 0x%02x in start-up", start.gain, status)};
}

int usage() {
    std::fprintf(stderr,
                 "usage: logic_bench --corner NAME=TABLE ... --top TABLE --bottom TABLE --bottom-near TABLE --hot TABLE "
                 "--slow TABLE --gain-k K --preset-settle CYCLES --preset-cold CYCLES\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    Setup setup;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (i + 1 >= argc) return usage();
        std::string value = argv[++i];
        if (arg == "--corner") {
            auto eq = value.find('=');
            if (eq == std::string::npos) return usage();
            setup.corners[value.substr(0, eq)] = value.substr(eq + 1);
        } else if (arg == "--top") setup.top = value;
        else if (arg == "--bottom") setup.bottom = value;
        else if (arg == "--bottom-near") setup.bottom_near = value;
        else if (arg == "--hot") setup.hot = value;
        else if (arg == "--slow") setup.slow = value;
        else if (arg == "--gain-k") setup.gain_k = std::atoi(value.c_str());
        else if (arg == "--preset-settle") preset_settle_cycles = std::atoi(value.c_str());
        else if (arg == "--preset-cold") preset_cold_cycles = std::atoi(value.c_str());
        else return usage();
    }
    if (setup.corners.empty() || setup.top.empty() || setup.bottom.empty() || setup.bottom_near.empty() ||
        setup.hot.empty() || setup.slow.empty() || setup.gain_k <= 0 || preset_settle_cycles <= 0 ||
        preset_cold_cycles <= 0)
        return usage();

    std::map<std::string, Table> tables;
    try {
        for (const auto& [name, path] : setup.corners) tables.emplace(name, Table::read(path));
        tables.emplace("top", Table::read(setup.top));
        tables.emplace("bottom", Table::read(setup.bottom));
        tables.emplace("bottom_near", Table::read(setup.bottom_near));
        tables.emplace("hot", Table::read(setup.hot));
        tables.emplace("slow", Table::read(setup.slow));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench: %s\n", error.what());
        return 1;
    }

    // every N at every corner (S3 start, F5, F9)
    std::map<std::string, std::map<int, Start>> clean;
    for (const auto& [name, path] : setup.corners) {
        for (int ratio = 8; ratio <= 12; ++ratio)
            run_check(format("lock_%s_n%d", name.c_str(), ratio),
                      [&] { return lock_at(tables.at(name), ratio, setup.gain_k); });
    }

    // reference starts at the typical corner
    const std::string typical = setup.corners.count("tt") ? "tt" : setup.corners.begin()->first;
    const Table& tt = tables.at(typical);
    for (int ratio : {8, 10, 12}) {
        try {
            Loop loop(tt, ratio, tt.param("corner_temp_c"));
            clean[typical][ratio] = start_up(loop, startup_timeout_s);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic bench: reference start failed: %s\n", error.what());
            return 1;
        }
    }
    const Start& clean12 = clean[typical][12];

    run_check("startup_sequence", [&] { return startup_sequence(tt); });
    run_check("n_write_after_lock", [&] { return n_write_after_lock(tt, clean[typical][8]); });
    run_check("n_write_during_search", [&] { return n_write_during_search(tt, clean[typical][10]); });
    run_check("n_write_during_preset", [&] { return n_write_during_preset(tt); });
    run_check("n_refused_7", [&] { return n_refused(tt, 7); });
    run_check("n_refused_13", [&] { return n_refused(tt, 13); });
    run_check("n_refused_24", [&] { return n_refused(tt, 24); });
    run_check("unreachable_sets_cal_fail", [&] { return unreachable(tables.at("slow")); });
    run_check("stuck_hi_end_code", [&] { return stuck(tt, true); });
    run_check("stuck_lo_end_code", [&] { return stuck(tt, false); });
    run_check("end_code_0_in_window", [&] { return end_code_in_window(tt, 0); });
    run_check("end_code_31_in_window", [&] { return end_code_in_window(tt, 31); });
    run_check("range_top_tracking", [&] { return range_end(tables.at("top"), 12, 0, false); });
    run_check("range_bottom_tracking", [&] { return range_end(tables.at("bottom"), 8, 31, true); });
    run_check("range_bottom_near_trip", [&] { return range_end(tables.at("bottom_near"), 8, 31, false); });
    run_check("range_end_hot_n8", [&] { return range_end_held(tables.at("hot"), 8, 125, -1); });
    run_check("range_end_coarse3_n8", [&] { return range_end_held(tt, 8, tt.param("corner_temp_c"), 3); });
    run_check("divided_edge_on_reference", [&] { return edge_on_reference(tt); });
    run_check("lock_holds_8ns_step", [&] { return reference_step(tt, 8e-9, false); });
    run_check("lock_drops_70ns_step", [&] { return reference_step(tt, 70e-9, true); });
    run_check("temperature_ramp_n12", [&] { return temperature_ramp(tt, 12); });
    run_check("temperature_ramp_n8", [&] { return temperature_ramp(tt, 8); });
    run_check("reference_stop_drops_lock", [&] { return reference_stop(tt, false); });
    run_check("reference_return_relocks", [&] { return reference_stop(tt, true); });
    run_check("reset_mid_search", [&] { return reset_mid_search(tt, clean12); });
    run_check("manual_mode", [&] { return manual_mode(tt, clean12, false); });
    run_check("manual_restart", [&] { return manual_mode(tt, clean12, true); });
    run_check("register_map", [&] { return register_map(tt); });

    std::printf("checks run: %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
