// ----------------------------------------------------------------------------
// loop.cpp   event-driven loop model around reif_ctrl
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>

#include "analog.hpp"
#include "logic.hpp"
#include "solve.hpp"

namespace reif {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double two_pi = 6.283185307179586;
constexpr double reference_hz = 50e6;
constexpr double temp_resolution = 0.05;   // C between refreshes of temperature-dependent values
constexpr double vreg_span = 0.010;        // local frequency fit, vreg either side of its centre
constexpr double pump_resolution = 0.002;  // V of vctrl between pump lookups
constexpr double load_resolution = 0.005;  // V of vreg between regulator lookups
constexpr double vreg_stride = 0.010;      // largest vreg move in one interval
constexpr double shortest = 20e-12;        // shortest interval taken for a vreg move

}  // namespace

// ----------------------------------------------------------------------------
// State
// ----------------------------------------------------------------------------
struct Loop::State {
    Analog analog;
    Drive drive;
    int ratio;
    std::unique_ptr<Logic> logic;
    Controls controls;
    bool lock = false, cal_fail = false;

    // time and environment
    double time = 0, released = 0;
    double temp, temp_target, temp_rate = 0, temp_updated = 0;
    double vdd;

    // temperature-dependent values
    double cached_temp = never;
    FilterValues filter_values{};
    double reset_s = 0, delay_s = 0;
    WindowValues window{};

    // filter and regulator
    Filter filter;
    double vreg = 0;
    RegulatorValues regulator{};
    double regulator_vreg = never, offset_slope = 0;

    // ring and divider
    Quadratic freq;
    bool freq_valid = false;
    double phase = 0;           // ring cycles counted towards the next divider output
    double ring_fraction = 0;   // ring phase past its last rising tap edge, in cycles
    std::deque<double> arrivals;

    // pump and detector
    double up_a = 0, dn_a = 0, residual_c = 0, pump_vctrl = never, residual_vctrl = never;
    bool pump_valid = false, residual_valid = false;
    bool up = false, dn = false;
    double reset_end = never;

    // reference
    double period = 1 / reference_hz;
    double origin = 0;
    long next_index = 0;
    double next_rise = never, next_fall = never, last_rise = -never;
    long last_rise_index = -1;
    bool stopped = false;
    double step_at = never, step_size = 0;
    double modulation_amplitude = 0, modulation_hz = 0, modulation_start = 0;

    // comparators and bus
    bool hi = false, lo = false;
    Force force_hi = Force::none, force_lo = Force::none;
    bool write_pending = false;
    int write_addr = 0, write_value = 0;

    // records
    Counts counts;
    Edge last_edge{0, 0, -1, 0};
    long last_pair = -1;
    std::function<void(const Edge&)> edge_callback;

    State(const Table& table, int ratio_, double temp_c, Drive drive_)
        : analog(table), drive(drive_), ratio(ratio_), temp(temp_c), temp_target(temp_c), vdd(analog.vdd()) {
        if (ratio < 8 || ratio > 12) throw TableError("ratio must be 8 to 12");
        if (drive == Drive::logic) logic = std::make_unique<Logic>();
        controls.n = ratio;
        refresh_temperature(true);
        schedule_reference();
    }

    // ------------------------------------------------------------------------
    // Cached values
    // ------------------------------------------------------------------------
    void refresh_temperature(bool force) {
        if (!force && std::fabs(temp - cached_temp) < temp_resolution) return;
        cached_temp = temp;
        filter_values = analog.filter(temp);
        filter.r = filter_values.r_ohm;
        filter.c1 = filter_values.c1_f;
        filter.c2 = filter_values.c2_f;
        reset_s = analog.reset_s(temp);
        delay_s = analog.divider_delay(temp);
        window = analog.window(temp, vdd);
        freq_valid = false;
        pump_valid = residual_valid = false;
        regulator_vreg = never;
    }

    void refresh_ring() {
        if (freq_valid && std::fabs(vreg - freq.centre) < vreg_span) return;
        int coarse = controls.coarse, band = controls.band;
        double centre = vreg;
        double low = analog.ring_hz(coarse, band, centre - vreg_span, temp);
        double middle = analog.ring_hz(coarse, band, centre, temp);
        double high = analog.ring_hz(coarse, band, centre + vreg_span, temp);
        freq.centre = centre;
        freq.c0 = middle;
        freq.c1 = (high - low) / (2 * vreg_span);
        freq.c2 = (high - 2 * middle + low) / (2 * vreg_span * vreg_span);
        // Near the rail where the ring stops the fit is not used.
        if (low <= 0 || middle <= 0 || high <= 0) freq = Quadratic{centre, 0, 0, 0};
        freq_valid = true;
    }

    // The offset falls with the ring's load, which rises with vreg, so it is
    // linearised about the present rail. Held in steps instead, it would keep
    // whatever value a pump pulse left the rail at, several mV off.
    void refresh_regulator() {
        if (std::fabs(vreg - regulator_vreg) < load_resolution) return;
        double centre = std::max(vreg, 0.0);
        double load = analog.ring_current(controls.coarse, controls.band, centre, temp);
        regulator = analog.regulator(load, temp);
        offset_slope = std::min(0.5, analog.offset_slope(controls.coarse, controls.band, centre, temp));
        regulator_vreg = centre;
    }

    // The unit current comes from the bias core's resistor voltage, not from
    // vdd, so a supply step leaves the pump as the table has it.
    void refresh_pump() {
        if (pump_valid && std::fabs(filter.v - pump_vctrl) < pump_resolution) return;
        pump_vctrl = filter.v;
        analog.pump(controls.icp_sel, pump_vctrl, temp, up_a, dn_a);
        pump_valid = true;
    }

    // The measured charge at zero phase error holds the overlap of both
    // currents, so only what the overlap does not explain is added as a
    // packet. It is taken at the C1 plate, the resting vctrl of the table's
    // held node, because vctrl itself is kicked away from rest by each pulse.
    void refresh_residual() {
        if (residual_valid && std::fabs(filter.v1 - residual_vctrl) < pump_resolution) return;
        residual_vctrl = filter.v1;
        double up, dn;
        analog.pump(controls.icp_sel, residual_vctrl, temp, up, dn);
        residual_c = analog.offset_charge(controls.icp_sel, residual_vctrl, temp) - (up - dn) * reset_s;
        residual_valid = true;
    }

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    double reference_edge(long index) const {
        double nominal = origin + index * period;
        double edge = nominal;
        if (nominal >= step_at) edge += step_size;
        if (modulation_amplitude != 0 && nominal >= modulation_start)
            edge += modulation_amplitude * std::sin(two_pi * modulation_hz * (nominal - modulation_start));
        return edge;
    }

    void schedule_reference() {
        if (stopped) {
            next_rise = never;
            return;
        }
        next_rise = reference_edge(next_index);
    }

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------
    void apply(const Controls& next, bool next_lock, bool next_cal_fail) {
        Controls before = controls;
        if (next.band != before.band && before.pump_en && next.pump_en) ++counts.bank_steps;
        if (lock && !next_lock) ++counts.lock_drops;
        if (!cal_fail && next_cal_fail) ++counts.cal_fail_rises;
        controls = next;
        lock = next_lock;
        cal_fail = next_cal_fail;
        if (next.coarse != before.coarse || next.band != before.band) {
            freq_valid = false;
            regulator_vreg = never;
        }
        if (next.icp_sel != before.icp_sel) pump_valid = residual_valid = false;
        if (!next.div_rstb) {
            phase = 0;
            arrivals.clear();
            up = dn = false;
            reset_end = never;
        } else if (!before.div_rstb) {
            // The first divided edge comes N tap edges after the release, and
            // the first of them is the ring's next rising edge.
            phase = ring_fraction;
        }
    }

    void read_logic() {
        Controls next = controls;
        bool next_lock = lock, next_cal_fail = cal_fail;
        logic->outputs(next, next_lock, next_cal_fail);
        apply(next, next_lock, next_cal_fail);
    }

    void update_comparators() {
        double v = filter.v;
        bool powered = controls.bias_en;
        if (!powered) {
            hi = lo = false;
        } else {
            if (hi ? v < window.vhi_v - window.hi_hyst_v : v > window.vhi_v) hi = !hi;
            if (lo ? v > window.vlo_v + window.lo_hyst_v : v < window.vlo_v) lo = !lo;
        }
    }

    bool hi_out() const { return force_hi == Force::none ? hi : force_hi == Force::high; }
    bool lo_out() const { return force_lo == Force::none ? lo : force_lo == Force::high; }

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    void reference_rise() {
        last_rise = next_rise;
        last_rise_index = next_index;
        ++counts.reference_edges;
        ++next_index;
        next_fall = last_rise + 0.5 * period;
        schedule_reference();

        if (temp_rate != 0) {
            double moved = temp_rate * (time - temp_updated);
            temp = temp_target > temp ? std::min(temp_target, temp + moved) : std::max(temp_target, temp - moved);
            if (temp == temp_target) temp_rate = 0;
        }
        temp_updated = time;
        refresh_temperature(false);
        update_comparators();

        if (logic) {
            logic->set_comparators(hi_out(), lo_out());
            if (write_pending) logic->set_bus(write_addr, write_value, true);
            logic->set_reference(true);
            if (write_pending) {
                logic->set_bus(write_addr, write_value, false);
                write_pending = false;
            }
            read_logic();
        }

        if (controls.div_rstb && !up) {
            up = true;
            if (dn) reset_end = time + reset_s;
        }
    }

    void reference_fall() {
        next_fall = never;
        if (logic) {
            logic->set_reference(false);
            read_logic();
        }
    }

    void divided_arrival() {
        arrivals.pop_front();
        ++counts.divided_edges;
        if (logic) {
            logic->set_divided(true);
            logic->set_divided(false);
            read_logic();
            if (!controls.div_rstb) return;
        }
        if (!dn) {
            dn = true;
            if (up) reset_end = time + reset_s;
        }

        // phase error against the nearest reference edge
        Edge edge{time, last_rise, last_rise_index, time - last_rise};
        if (next_rise != never && next_rise - time < time - last_rise)
            edge = Edge{time, next_rise, next_index, time - next_rise};
        if (edge.reference_index >= 0) {
            if (last_pair >= 0 && edge.reference_index != last_pair + 1)
                counts.slips += std::labs(edge.reference_index - last_pair - 1);
            last_pair = edge.reference_index;
            last_edge = edge;
            if (edge_callback) edge_callback(edge);
        }
    }

    void detector_reset() {
        reset_end = never;
        up = dn = false;
        if (controls.pump_en && controls.bias_en) {
            refresh_residual();
            filter.inject(residual_c);
        }
    }

    // ------------------------------------------------------------------------
    // Interval
    // ------------------------------------------------------------------------
    // Ring cycles over [0, s] of an interval, with the frequency's linear term
    // integrated exactly and its small curvature term by Simpson's rule.
    double cycles(const Expo& rail, double s) const {
        if (freq.c0 <= 0) return 0;
        double linear = freq.c0 * s + freq.c1 * (rail.integral(s) - freq.centre * s);
        if (freq.c2 == 0) return linear;
        double u0 = rail.at(0) - freq.centre, u1 = rail.at(0.5 * s) - freq.centre, u2 = rail.at(s) - freq.centre;
        return linear + freq.c2 * s * (u0 * u0 + 4 * u1 * u1 + u2 * u2) / 6;
    }

    double frequency(const Expo& rail, double s) const {
        if (freq.c0 <= 0) return 0;
        return std::max(0.0, freq.at(rail.at(s)));
    }

    void process_due() {
        for (;;) {
            if (reset_end <= time) detector_reset();
            else if (!arrivals.empty() && arrivals.front() <= time) divided_arrival();
            else if (next_rise <= time) reference_rise();
            else if (next_fall <= time) reference_fall();
            else return;
        }
    }

    void advance(double until) {
        for (;;) {
            process_due();
            if (time >= until) return;
            refresh_ring();
            refresh_regulator();

            double next = std::min({until, next_rise, next_fall, reset_end,
                                    arrivals.empty() ? never : arrivals.front()});
            if (next < time) next = time;

            // pump current and preset over the interval
            bool powered = controls.bias_en;
            double current = 0;
            if (powered && controls.pump_en && (up || dn)) {
                refresh_pump();
                current = (up ? up_a : 0) - (dn ? dn_a : 0);
            }
            double g_preset = 0, v_preset = 0;
            if (powered && controls.pre != 0) {
                g_preset = 1 / analog.preset_r_ohm();
                v_preset = controls.pre == 1 ? window.vmid_v : controls.pre == 2 ? window.vlo_tap_v : window.vhi_tap_v;
            }
            Expo vctrl, plate;
            filter.plan(current, g_preset, v_preset, vctrl, plate);

            // regulator
            double rate = two_pi * regulator.pole_hz;
            Expo rail;
            if (powered && controls.ldo_en) {
                // dvreg/dt = rate (vctrl + offset + slope (vreg - centre) + supply - vreg)
                double gain = 1 / (1 - offset_slope);
                double shift = regulator.offset_v - offset_slope * regulator_vreg +
                               regulator.supply_gain * (vdd - analog.vdd());
                Expo scaled = vctrl;
                scaled.a *= gain;
                scaled.b *= gain;
                for (double& c : scaled.c) c *= gain;
                rail = follow(scaled, shift * gain, rate, vreg);
            } else {
                rail = follow(Expo{}, 0, rate, vreg);
            }

            // Large rail moves (start-up, enable) are taken in short pieces so
            // that the local frequency fit stays valid.
            double span = next - time;
            while (span > shortest && std::fabs(rail.at(span) - vreg) > vreg_stride) span *= 0.25;
            span = std::max(span, std::min(shortest, next - time));
            bool tap = false;

            // ring crossing of the divider count
            if (controls.div_rstb && freq.c0 > 0) {
                double remaining = controls.n - phase;
                if (cycles(rail, span) >= remaining) {
                    double low = 0, high = span;
                    double s = std::clamp(remaining / std::max(frequency(rail, 0), 1.0), 0.0, span);
                    for (int i = 0; i < 40; ++i) {
                        double error = cycles(rail, s) - remaining;
                        if (error > 0) high = s;
                        else low = s;
                        if (std::fabs(error) < 1e-9) break;
                        double f = frequency(rail, s);
                        double step = f > 0 ? s - error / f : 0.5 * (low + high);
                        s = step > low && step < high ? step : 0.5 * (low + high);
                    }
                    span = s;
                    tap = true;
                }
            }

            // advance to the end of the interval
            double phase_gain = cycles(rail, span);
            filter.v = vctrl.at(span);
            filter.v1 = plate.at(span);
            vreg = rail.at(span);
            time = span == next - time ? next : time + span;
            if (controls.div_rstb) phase += phase_gain;
            ring_fraction += phase_gain;
            ring_fraction -= std::floor(ring_fraction);
            if (tap) {
                phase -= controls.n;
                if (phase < 0) phase = 0;
                arrivals.push_back(time + delay_s);
            }

        }
    }
};

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------
Loop::Loop(const Table& table, int ratio, double temp_c, Drive drive)
    : state_(std::make_unique<State>(table, ratio, temp_c, drive)) {}

Loop::~Loop() = default;

void Loop::reset(int hold_cycles) {
    State& s = *state_;
    s.filter.v = s.filter.v1 = 0;
    s.vreg = 0;
    s.phase = 0;
    s.ring_fraction = 0;
    s.arrivals.clear();
    s.up = s.dn = false;
    s.reset_end = never;
    s.hi = s.lo = false;
    s.last_pair = -1;
    s.freq_valid = false;
    s.regulator_vreg = never;
    if (s.logic) {
        s.logic->set_reset(true);
        s.read_logic();
        run_cycles(hold_cycles);
        s.logic->set_reset(false);
        s.released = s.time;
        s.read_logic();
        if (s.ratio != 12) write(1, s.ratio);
    } else {
        Controls controls;
        controls.n = s.ratio;
        s.apply(controls, false, false);
        s.released = s.time;
    }
}

void Loop::run_cycles(long cycles) {
    State& s = *state_;
    if (s.stopped) {
        run_time(cycles * s.period);
        return;
    }
    long target = s.counts.reference_edges + cycles;
    while (s.counts.reference_edges < target) s.advance(s.next_rise);
}

void Loop::run_time(double seconds) { state_->advance(state_->time + seconds); }

bool Loop::run_until(const std::function<bool()>& done, double timeout_s) {
    State& s = *state_;
    double end = s.time + timeout_s;
    while (s.time < end) {
        if (done()) return true;
        s.advance(std::min(end, s.stopped ? s.time + s.period : s.next_rise));
    }
    return done();
}

double Loop::time_s() const { return state_->time; }
double Loop::released_s() const { return state_->released; }

void Loop::write(int addr, int value) {
    State& s = *state_;
    if (!s.logic) throw TableError("register write without the logic");
    if (s.stopped) throw TableError("register write with the reference stopped");
    s.write_pending = true;
    s.write_addr = addr;
    s.write_value = value;
    run_cycles(1);
}

int Loop::read(int addr) {
    State& s = *state_;
    if (!s.logic) throw TableError("register read without the logic");
    return s.logic->rdata(addr);
}

void Loop::force_hi(Force force) { state_->force_hi = force; }
void Loop::force_lo(Force force) { state_->force_lo = force; }

void Loop::stop_reference(bool stopped) {
    State& s = *state_;
    if (stopped == s.stopped) return;
    s.stopped = stopped;
    if (!stopped) s.next_index = std::max(s.next_index, long(std::ceil((s.time - s.origin) / s.period)) + 1);
    s.schedule_reference();
}

void Loop::set_temperature(double temp_c) {
    State& s = *state_;
    s.temp = s.temp_target = temp_c;
    s.temp_rate = 0;
    s.refresh_temperature(true);
}

void Loop::ramp_temperature(double target_c, double rate_c_per_s) {
    State& s = *state_;
    s.temp_target = target_c;
    s.temp_rate = std::fabs(rate_c_per_s);
    s.temp_updated = s.time;
}

void Loop::set_supply(double vdd_v) {
    State& s = *state_;
    s.vdd = vdd_v;
    s.refresh_temperature(true);
}

void Loop::align_divided_edge() {
    State& s = *state_;
    if (!s.controls.div_rstb || s.stopped) return;
    s.refresh_ring();
    double f = s.freq.at(s.vreg);
    if (f <= 0) return;
    double target = s.next_rise - s.delay_s;
    if (target <= s.time) target += s.period;
    s.arrivals.clear();
    s.phase = s.controls.n - f * (target - s.time);
    // Several divided periods ahead, only the remainder is kept.
    while (s.phase < 0) s.phase += s.controls.n;
}

void Loop::set_reference_step(double at_s, double size_s) {
    state_->step_at = at_s;
    state_->step_size = size_s;
    state_->schedule_reference();
}

void Loop::set_reference_modulation(double amplitude_s, double frequency_hz) {
    State& s = *state_;
    s.modulation_amplitude = amplitude_s;
    s.modulation_hz = frequency_hz;
    s.modulation_start = s.origin + s.next_index * s.period;
    s.schedule_reference();
}

double Loop::reference_modulation_at(double time_s) const {
    const State& s = *state_;
    if (s.modulation_amplitude == 0 || time_s < s.modulation_start) return 0;
    return s.modulation_amplitude * std::sin(two_pi * s.modulation_hz * (time_s - s.modulation_start));
}

void Loop::set_controls(const Controls& controls) {
    State& s = *state_;
    if (s.logic) throw TableError("set_controls with the logic driving the loop");
    s.apply(controls, false, false);
}

void Loop::set_vctrl(double vctrl_v) { set_vctrl(vctrl_v, vctrl_v); }

void Loop::set_vctrl(double vctrl_v, double plate_v) {
    State& s = *state_;
    s.filter.v = vctrl_v;
    s.filter.v1 = plate_v;
    s.regulator_vreg = never;
    if (s.controls.bias_en && s.controls.ldo_en)
        s.vreg = s.analog.rail(s.controls.coarse, s.controls.band, vctrl_v, s.temp) +
                 s.regulator.supply_gain * (s.vdd - s.analog.vdd());
    else
        s.vreg = 0;
    s.refresh_regulator();
    s.freq_valid = false;
    s.pump_valid = s.residual_valid = false;
}

bool Loop::lock() const { return state_->lock; }
bool Loop::cal_fail() const { return state_->cal_fail; }
int Loop::coarse() const { return state_->controls.coarse; }
int Loop::band() const { return state_->controls.band; }
int Loop::icp_sel() const { return state_->controls.icp_sel; }
int Loop::n() const { return state_->controls.n; }
Controls Loop::controls() const { return state_->controls; }
double Loop::vctrl() const { return state_->filter.v; }
double Loop::vreg() const { return state_->vreg; }
double Loop::temperature() const { return state_->temp; }
double Loop::supply() const { return state_->vdd; }

double Loop::ring_hz() const {
    const State& s = *state_;
    return s.analog.ring_hz(s.controls.coarse, s.controls.band, s.vreg, s.temp);
}

double Loop::phase_error_s() const { return state_->last_edge.phase_error_s; }
const Counts& Loop::counts() const { return state_->counts; }
void Loop::clear_counts() { state_->counts = Counts{}; }
void Loop::on_edge(std::function<void(const Edge&)> callback) { state_->edge_callback = std::move(callback); }
const Analog& Loop::analog() const { return state_->analog; }

}  // namespace reif
