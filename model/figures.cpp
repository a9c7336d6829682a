// ----------------------------------------------------------------------------
// figures.cpp   loop figures measured on the event-driven model
// ----------------------------------------------------------------------------
#include "figures.hpp"

#include <algorithm>
#include <cmath>

#include "analog.hpp"

namespace reif {

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr double reference_hz = 50e6;
constexpr double period = 1 / reference_hz;
constexpr double modulation_s = 50e-12;
constexpr int settle_cycles = 400;
constexpr int measure_cycles = 500;
constexpr int locked_settle = 2000;          // reference cycles after lock before a figure
constexpr double step_watch_s = 2e-6;        // phase error watched after a bank step

double db(std::complex<double> value) { return 20 * std::log10(std::abs(value)); }

void require_lock(const Loop& loop, const std::string& where) {
    if (!loop.lock()) throw FigureError(where + ": the loop lost lock");
}

}  // namespace

// ----------------------------------------------------------------------------
// Phase modulation
// ----------------------------------------------------------------------------
std::complex<double> fit_tone(const std::vector<double>& time, const std::vector<double>& value, double frequency_hz) {
    size_t count = time.size();
    if (count < 8 || value.size() != count) throw FigureError("tone fit needs eight points or more");
    double middle = 0.5 * (time.front() + time.back());
    double scale = std::max(1e-30, 0.5 * (time.back() - time.front()));
    double m[4][5] = {};
    for (size_t i = 0; i < count; ++i) {
        double w = two_pi * frequency_hz * time[i];
        double basis[4] = {std::cos(w), -std::sin(w), 1, (time[i] - middle) / scale};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) m[r][c] += basis[r] * basis[c];
            m[r][4] += basis[r] * value[i];
        }
    }
    for (int i = 0; i < 4; ++i) {
        int pivot = i;
        for (int r = i + 1; r < 4; ++r)
            if (std::fabs(m[r][i]) > std::fabs(m[pivot][i])) pivot = r;
        std::swap(m[i], m[pivot]);
        if (std::fabs(m[i][i]) < 1e-12 * count) throw FigureError("tone fit is singular");
        for (int r = 0; r < 4; ++r) {
            if (r == i) continue;
            double share = m[r][i] / m[i][i];
            for (int c = i; c < 5; ++c) m[r][c] -= share * m[i][c];
        }
    }
    return {m[0][4] / m[0][0], m[1][4] / m[1][1]};
}

std::complex<double> phase_response(Loop& loop, double frequency_hz, double amplitude_s, int settle, int measure) {
    loop.set_reference_modulation(amplitude_s, frequency_hz);
    loop.on_edge(nullptr);
    loop.run_cycles(settle);

    // whole modulation periods
    double periods = std::max(1.0, std::round(measure * period * frequency_hz));
    long cycles = std::lround(periods / (frequency_hz * period));
    std::vector<double> time, input, output;
    loop.on_edge([&](const Edge& edge) {
        double nominal = edge.reference_index * period;
        time.push_back(nominal);
        input.push_back(edge.reference_s - nominal);
        output.push_back(edge.time_s - nominal);
    });
    loop.run_cycles(cycles);
    loop.on_edge(nullptr);
    loop.set_reference_modulation(0, 0);
    if (long(time.size()) < cycles - 2) throw FigureError("phase response: divided edges missing");
    return fit_tone(time, output, frequency_hz) / fit_tone(time, input, frequency_hz);
}

Sweep sweep_bandwidth(Loop& loop) {
    require_lock(loop, "bandwidth");
    Sweep sweep;
    auto measure = [&](double f) {
        double value = db(phase_response(loop, f, modulation_s, settle_cycles, measure_cycles));
        if (!std::isfinite(value)) throw FigureError("bandwidth: response not finite");
        sweep.points.emplace_back(f, value);
        return value;
    };

    // grid up to the first point 3 dB down
    const double grid[] = {0.05e6, 0.1e6, 0.2e6, 0.35e6, 0.5e6, 0.7e6, 0.9e6, 1.1e6, 1.3e6, 1.6e6, 2.0e6, 2.4e6,
                           2.8e6, 3.2e6, 3.6e6, 4.0e6, 4.5e6, 5.0e6, 5.5e6, 6.0e6, 7.0e6, 8.0e6, 10e6, 12.5e6};
    double below = 0, above = 0;
    for (double f : grid) {
        double value = measure(f);
        if (value < -3) {
            above = f;
            break;
        }
        below = f;
    }
    if (above == 0) throw FigureError("bandwidth: the response never fell 3 dB below 12.5 MHz");
    if (below == 0) throw FigureError("bandwidth: the response is 3 dB down at the lowest frequency");

    // crossing, bisected in log frequency
    for (int i = 0; i < 7; ++i) {
        double middle = std::sqrt(below * above);
        (measure(middle) < -3 ? above : below) = middle;
    }
    sweep.bandwidth_hz = std::sqrt(below * above);

    // peak, refined about the highest grid point
    auto best = std::max_element(sweep.points.begin(), sweep.points.end(),
                                 [](const auto& a, const auto& b) { return a.second < b.second; });
    double centre = best->first;
    for (double share : {0.85, 0.92, 1.08, 1.15}) measure(centre * share);
    for (const auto& [f, value] : sweep.points) sweep.peaking_db = std::max(sweep.peaking_db, value);
    std::sort(sweep.points.begin(), sweep.points.end());
    require_lock(loop, "bandwidth");
    return sweep;
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------
double start_up(Loop& loop, double timeout_s) {
    loop.reset();
    if (!loop.run_until([&] { return loop.lock(); }, timeout_s))
        throw FigureError("start-up: no lock within " + std::to_string(timeout_s * 1e6) + " us at " +
                          std::to_string(loop.temperature()) + " C, N " + std::to_string(loop.n()));
    return loop.time_s() - loop.released_s();
}

namespace {

// Peak phase error within step_watch_s of every band change.
struct StepWatch {
    Loop& loop;
    int band;
    double until = -1, peak = 0;

    explicit StepWatch(Loop& l) : loop(l), band(l.band()) {}

    void operator()(const Edge& edge) {
        if (loop.band() != band) {
            band = loop.band();
            until = edge.time_s + step_watch_s;
        }
        if (edge.time_s <= until) peak = std::max(peak, std::fabs(edge.phase_error_s));
    }
};

}  // namespace

Ramp run_ramp(const Table& table, int ratio, double start_c, double far_c, double rate_c_per_s) {
    Ramp ramp;
    ramp.ratio = ratio;
    ramp.start_c = start_c;
    ramp.far_c = far_c;
    Loop loop(table, ratio, start_c);
    start_up(loop);
    loop.run_cycles(locked_settle);
    require_lock(loop, "ramp start");
    ramp.icp_sel = loop.icp_sel();
    bool failed_at_start = loop.cal_fail();
    loop.clear_counts();

    StepWatch watch(loop);
    auto follow = [&] { loop.on_edge([&](const Edge& edge) { watch(edge); }); };
    double leg_s = std::fabs(far_c - start_c) / rate_c_per_s;

    // out, bandwidth at the far end, back
    follow();
    loop.ramp_temperature(far_c, rate_c_per_s);
    loop.run_time(leg_s + 10 * period);
    if (loop.lock()) ramp.far_end = sweep_bandwidth(loop);
    Counts out = loop.counts();
    loop.clear_counts();
    follow();
    loop.ramp_temperature(start_c, rate_c_per_s);
    loop.run_time(leg_s + 10 * period);
    loop.on_edge(nullptr);

    const Counts& back = loop.counts();
    ramp.slips = out.slips + back.slips;
    ramp.unlocks = out.lock_drops + back.lock_drops;
    ramp.cal_fail = out.cal_fail_rises + back.cal_fail_rises + (failed_at_start ? 1 : 0);
    ramp.bank_steps = out.bank_steps + back.bank_steps;
    ramp.bank_step_error_s = watch.peak;
    return ramp;
}

namespace {

// One forced bank step toward band + direction with the other comparator held
// low, then the watch and the settling with both held low, so that tracking
// leaves the band where the step put it.
void forced_step(Loop& loop, int direction, double& peak) {
    int band = loop.band();
    loop.force_hi(direction < 0 ? Force::high : Force::low);
    loop.force_lo(direction > 0 ? Force::high : Force::low);
    bool moved = loop.run_until([&] { return loop.band() != band; }, 2e-6);
    loop.force_hi(Force::low);
    loop.force_lo(Force::low);
    if (!moved) throw FigureError("bank step: the band did not move with a comparator held");
    if (loop.band() - band != direction) throw FigureError("bank step: the band moved more than one code");
    loop.on_edge([&](const Edge& edge) { peak = std::max(peak, std::fabs(edge.phase_error_s)); });
    loop.run_time(step_watch_s);
    loop.on_edge(nullptr);
    loop.run_cycles(locked_settle);
    require_lock(loop, "bank step");
}

// Largest bank table step between two codes that both lock inside the window
// (vlo to vhi trip levels) at the loop's N, coarse code and temperature.
BankStep worst_reachable_step(const Loop& loop) {
    const Analog& analog = loop.analog();
    int coarse = loop.coarse();
    double temp = loop.temperature(), target = loop.n() * reference_hz;
    WindowValues window = analog.window(temp, loop.supply());
    auto locks = [&](int band) {
        double low = analog.ring_hz(coarse, band, analog.rail(coarse, band, window.vlo_v, temp), temp);
        double high = analog.ring_hz(coarse, band, analog.rail(coarse, band, window.vhi_v, temp), temp);
        return low <= target && target <= high;
    };
    const auto& ends = analog.bank_at(coarse);
    BankStep worst;
    worst.band = -1;
    for (int band = 0; band + 1 < int(ends[0].freq_hz.size()); ++band) {
        if (!locks(band) || !locks(band + 1)) continue;
        for (int end = 0; end < 2; ++end) {
            const std::vector<double>& freq = ends[end].freq_hz;
            double share = std::fabs(freq[band + 1] - freq[band]) / freq[band];
            if (worst.band < 0 || share > worst.share) worst = BankStep{share, ends[end].vctrl_v, coarse, band, end};
        }
    }
    return worst;
}

}  // namespace

double forced_bank_steps(Loop& loop, BankStep* crossed) {
    if (!loop.analog().has_bank()) throw FigureError("bank step: the table has no bank rows");
    require_lock(loop, "bank step");
    double peak = 0;
    for (bool down : {true, false}) {
        int band = loop.band();
        if (down ? band == 0 : band == 31) continue;
        if (down) loop.force_hi(Force::high);
        else loop.force_lo(Force::high);
        bool moved = loop.run_until([&] { return loop.band() != band; }, 2e-6);
        loop.force_hi(Force::none);
        loop.force_lo(Force::none);
        if (!moved) throw FigureError("bank step: the band did not move with a comparator held");
        if (std::abs(loop.band() - band) != 1) throw FigureError("bank step: the band moved more than one code");
        loop.on_edge([&](const Edge& edge) { peak = std::max(peak, std::fabs(edge.phase_error_s)); });
        loop.run_time(step_watch_s);
        loop.on_edge(nullptr);
        loop.run_cycles(locked_settle);
        require_lock(loop, "bank step");
    }

    // walk to the largest reachable step and across it both ways
    BankStep worst = worst_reachable_step(loop);
    if (crossed) *crossed = worst;
    if (worst.band >= 0) {
        while (loop.band() != worst.band) forced_step(loop, loop.band() < worst.band ? 1 : -1, peak);
        forced_step(loop, 1, peak);
        forced_step(loop, -1, peak);
    }
    loop.force_hi(Force::none);
    loop.force_lo(Force::none);
    return peak;
}

SupplyStep run_supply_step(const Table& table, int ratio, double step_v, double run_s) {
    SupplyStep result;
    result.step_v = step_v;
    Loop loop(table, ratio, table.param("corner_temp_c"));
    start_up(loop);
    loop.run_cycles(locked_settle);
    require_lock(loop, "supply step");
    loop.clear_counts();
    double peak = 0;
    loop.on_edge([&](const Edge& edge) { peak = std::max(peak, std::fabs(edge.phase_error_s)); });
    loop.set_supply(loop.supply() + step_v);
    loop.run_time(run_s);
    loop.on_edge(nullptr);
    result.bank_steps = loop.counts().bank_steps;
    result.slips = loop.counts().slips;
    result.unlocks = loop.counts().lock_drops;
    result.peak_error_s = peak;
    return result;
}

double bank_lsb_share(const Analog& analog, BankStep* where) {
    if (!analog.has_bank()) throw FigureError("bank LSB: the table has no bank rows");
    BankStep worst;
    for (const auto& [coarse, ends] : analog.bank())
        for (int end = 0; end < 2; ++end) {
            const std::vector<double>& freq = ends[end].freq_hz;
            for (int band = 0; band + 1 < int(freq.size()); ++band) {
                double share = std::fabs(freq[band + 1] - freq[band]) / freq[band];
                if (share > worst.share) worst = BankStep{share, ends[end].vctrl_v, coarse, band, end};
            }
        }
    if (where) *where = worst;
    return worst.share;
}

double band_row_error(const Analog& analog, const Table& table) {
    const Block& band = table.block("band");
    int kt = band.column("temp_c"), kc = band.column("coarse"), kb = band.column("band"), kv = band.column("vctrl_v"),
        kf = band.column("freq_hz");
    double worst = 0;
    for (const auto& row : band.rows) {
        double temp = row[kt], vctrl = row[kv];
        int coarse = int(std::lround(row[kc])), code = int(std::lround(row[kb]));
        double model = analog.ring_hz(coarse, code, analog.rail(coarse, code, vctrl, temp), temp);
        worst = std::max(worst, std::fabs(model - row[kf]) / row[kf]);
    }
    return worst;
}

double kvco(const Loop& loop) {
    // through the regulator, whose offset moves with the ring's load
    const Analog& analog = loop.analog();
    int coarse = loop.coarse(), band = loop.band();
    double dv = 1e-3, temp = loop.temperature();
    double shift = loop.vreg() - analog.rail(coarse, band, loop.vctrl(), temp);
    auto f = [&](double vctrl) { return analog.ring_hz(coarse, band, analog.rail(coarse, band, vctrl, temp) + shift, temp); };
    return (f(loop.vctrl() + dv) - f(loop.vctrl() - dv)) / (2 * dv);
}

LoopPoint loop_point(Loop& loop) {
    const Analog& analog = loop.analog();
    double temp = loop.temperature();
    double up, dn;
    analog.pump(loop.icp_sel(), loop.vctrl(), temp, up, dn);
    FilterValues filter = analog.filter(temp);
    double load = analog.ring_current(loop.coarse(), loop.band(), loop.vreg(), temp);
    LoopPoint point{};
    point.ratio = loop.n();
    point.ref_hz = reference_hz;
    point.freq_hz = loop.ring_hz();
    point.kvco_hz_per_v = kvco(loop);
    point.icp_a = 0.5 * (up + dn);
    point.r_ohm = filter.r_ohm;
    point.c1_f = filter.c1_f;
    point.c2_f = filter.c2_f;
    point.reg_pole_hz = analog.regulator(load, temp).pole_hz;
    point.temp_c = temp;
    point.vctrl_v = loop.vctrl();
    point.coarse = loop.coarse();
    point.band = loop.band();
    point.icp_sel = loop.icp_sel();
    return point;
}

}  // namespace reif
