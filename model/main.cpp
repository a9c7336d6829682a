// ----------------------------------------------------------------------------
// main.cpp   reif_model command line
// ----------------------------------------------------------------------------
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "analog.hpp"
#include "figures.hpp"

using namespace reif;

namespace {

constexpr double period = 20e-9;
constexpr double ramp_rate = 20e3;       // C/s, 20 C/ms
constexpr double cold_c = -40, hot_c = 125;
constexpr double supply_step_v = 0.090;
constexpr double supply_run_s = 60e-6;
constexpr int lowest_ratio = 8, highest_ratio = 12;

const char* usage =
    "usage: reif_model startup TABLE [--ratio N]\n"
    "       reif_model step TABLE --ratio N --coarse C --band B --icp-sel S --vctrl V [--plate V]\n"
    "                  --step-s S --step-at-s T --stop-s T --trace FILE [--vctrl-trace FILE --before-s T]\n"
    "       reif_model figures TABLE [--psd FILE]\n"
    "       reif_model gain TABLE [--ratio N]\n";

struct Options {
    std::string command, table;
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    double number(const std::string& name) const {
        auto found = values.find(name);
        if (found == values.end()) throw FigureError("missing --" + name);
        char* end = nullptr;
        double value = std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
            throw FigureError("--" + name + " is not a number: " + found->second);
        return value;
    }

    int integer(const std::string& name) const {
        double value = number(name);
        if (value != std::floor(value)) throw FigureError("--" + name + " must be an integer");
        return int(value);
    }

    const std::string& text(const std::string& name) const {
        auto found = values.find(name);
        if (found == values.end()) throw FigureError("missing --" + name);
        return found->second;
    }
};

Options parse(int argc, char** argv, const std::vector<std::string>& allowed) {
    Options options;
    options.command = argv[1];
    options.table = argv[2];
    for (int i = 3; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0 || i + 1 >= argc) throw FigureError("unexpected argument " + word);
        std::string name = word.substr(2);
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
            throw FigureError("unknown option " + word + " for " + options.command);
        options.values[name] = argv[++i];
    }
    return options;
}

void print(const char* name, double value, const char* format = "%.4g") {
    if (!std::isfinite(value)) throw FigureError(std::string(name) + " is not finite");
    std::printf("%s = ", name);
    std::printf(format, value);
    std::printf("\n");
}

int ratio_of(const Options& options) {
    int ratio = options.has("ratio") ? options.integer("ratio") : highest_ratio;
    if (ratio < lowest_ratio || ratio > highest_ratio) throw FigureError("--ratio must be 8 to 12");
    return ratio;
}

// ----------------------------------------------------------------------------
// startup
// ----------------------------------------------------------------------------
int startup(const Options& options) {
    Table table = Table::read(options.table);
    Loop loop(table, ratio_of(options), table.param("corner_temp_c"));
    double lock_s = start_up(loop);
    loop.run_cycles(2000);
    if (!loop.lock()) throw FigureError("startup: lock fell after it was declared");
    std::printf("preset_coarse = %d\n", loop.coarse());
    std::printf("preset_band = %d\n", loop.band());
    std::printf("preset_icp_sel = %d\n", loop.icp_sel());
    print("preset_vctrl_v", loop.vctrl(), "%.5f");
    print("lock_time_us", lock_s * 1e6, "%.2f");
    print("kvco_mhz_per_v", kvco(loop) / 1e6, "%.1f");
    print("cal_fail", loop.cal_fail(), "%.0f");
    return 0;
}

// ----------------------------------------------------------------------------
// step
// ----------------------------------------------------------------------------
// The analog part is driven directly, as the transistor loop bench drives it:
// codes, vctrl and the C1 plate placed, then divider, detector and pump
// released together 1 ns after a reference edge. Time zero of the traces is
// that release. The vctrl trace holds vctrl before_s ahead of each reference
// edge, its first line the held level before the release.
int step(const Options& options) {
    Table table = Table::read(options.table);
    int ratio = ratio_of(options);
    Loop loop(table, ratio, table.param("corner_temp_c"), Drive::direct);
    loop.reset();
    Controls controls;
    controls.bias_en = controls.ldo_en = true;
    controls.coarse = options.integer("coarse");
    controls.band = options.integer("band");
    controls.icp_sel = options.integer("icp-sel");
    controls.n = ratio;
    if (controls.coarse < 0 || controls.coarse > 3 || controls.band < 0 || controls.band > 31 || controls.icp_sel < 0 ||
        controls.icp_sel > 15)
        throw FigureError("step: code out of range");
    loop.set_controls(controls);
    double vctrl = options.number("vctrl"), plate = options.has("plate") ? options.number("plate") : vctrl;
    loop.set_vctrl(vctrl, plate);
    double size = options.number("step-s"), at = options.number("step-at-s"), stop = options.number("stop-s");
    if (!(stop > at && at > 0)) throw FigureError("step: needs 0 < step-at-s < stop-s");
    bool sampled = options.has("vctrl-trace");
    double before = sampled ? options.number("before-s") : 0;
    if (sampled != options.has("before-s")) throw FigureError("step: --vctrl-trace and --before-s go together");
    if (sampled && !(before > 0 && before < period / 2))
        throw FigureError("step: --before-s must lie between the release and the reference edge before it");

    const double edge_offset = 1e-9;
    loop.run_cycles(3);
    loop.run_time(edge_offset);
    double zero = loop.time_s();

    // The window's preset holds vctrl up to the release in the product, so the
    // filter is placed again here, after its own relaxation over the cycles before it.
    loop.set_vctrl(vctrl, plate);
    controls.div_rstb = controls.pump_en = true;
    loop.set_controls(controls);
    loop.set_reference_step(zero + at, size);

    // one line a reference edge
    // In the pull-in two divided edges can pair with one reference edge; the
    // nearer is kept, as reif_measure errors pairs the transistor run's edges.
    std::ofstream trace(options.text("trace"));
    if (!trace) throw FigureError("cannot write " + options.text("trace"));
    trace << "time_s phase_error_s\n";
    long written = 0;
    bool held = false;
    Edge last{};
    auto flush = [&] {
        char line[64];
        std::snprintf(line, sizeof line, "%.12e %.6e\n", last.reference_s - zero, last.phase_error_s);
        trace << line;
        ++written;
    };
    loop.on_edge([&](const Edge& edge) {
        if (held && edge.reference_index == last.reference_index) {
            if (std::fabs(edge.phase_error_s) < std::fabs(last.phase_error_s)) last = edge;
            return;
        }
        if (held) flush();
        last = edge;
        held = true;
    });

    // vctrl ahead of each reference edge, at zero - edge_offset + k period before the step
    std::ofstream samples;
    if (sampled) {
        samples.open(options.text("vctrl-trace"));
        if (!samples) throw FigureError("cannot write " + options.text("vctrl-trace"));
        samples << "time_s vctrl_v\n";
        char line[64];
        std::snprintf(line, sizeof line, "%.12e %.8e\n", -edge_offset - before, loop.vctrl());
        samples << line;
        for (long k = 1;; ++k) {
            double edge = -edge_offset + k * period;
            if (edge >= at) edge += size;
            double when = edge - before;
            if (when > stop) break;
            loop.run_time(zero + when - loop.time_s());
            std::snprintf(line, sizeof line, "%.12e %.8e\n", when, loop.vctrl());
            samples << line;
        }
        samples.close();
        if (!samples) throw FigureError("write failed: " + options.text("vctrl-trace"));
    }
    loop.run_time(zero + stop - loop.time_s());
    loop.on_edge(nullptr);
    if (held) flush();
    trace.close();
    if (!trace) throw FigureError("write failed: " + options.text("trace"));
    if (written < long(0.9 * stop / period)) throw FigureError("step: divided edges missing from the trace");
    print("cycles_written", written, "%.0f");
    print("final_phase_error_ps", loop.phase_error_s() * 1e12, "%.2f");
    print("final_vctrl_v", loop.vctrl(), "%.5f");
    return 0;
}

// ----------------------------------------------------------------------------
// gain: bandwidth against icp_sel from the logic's locked codes
// ----------------------------------------------------------------------------
int gain(const Options& options) {
    Table table = Table::read(options.table);
    int ratio = ratio_of(options);
    double temp = table.param("corner_temp_c");
    Loop locked(table, ratio, temp);
    start_up(locked);
    locked.run_cycles(2000);
    Controls codes = locked.controls();
    int count = locked.read(6);
    std::printf("# N %d, coarse %d, band %d, vctrl %.4f V, logic's icp_sel %d, gain count %d, Kvco %.1f MHz/V\n", ratio,
                codes.coarse, codes.band, locked.vctrl(), codes.icp_sel, count, kvco(locked) / 1e6);
    double target = 3.2e6, best_below = 0, previous = 0, slices_for_target = 0;
    int best_sel = -1;
    for (int sel = 0; sel < 16; ++sel) {
        Loop loop(table, ratio, temp, Drive::direct);
        loop.reset();
        Controls controls = codes;
        controls.icp_sel = sel;
        controls.pre = 0;
        loop.set_controls(controls);
        loop.set_vctrl(locked.vctrl());
        loop.run_cycles(3000);
        // direct drive has no lock detector, so lock is judged from the phase error
        if (std::fabs(loop.phase_error_s()) > 1e-9) throw FigureError("gain: no lock at icp_sel " + std::to_string(sel));
        // sweep_bandwidth asks lock() of the logic, so the sweep is stepped here directly
        Sweep sweep;
        double below = 0, above = 0;
        for (double f = 0.1e6; f < 30e6; f *= 1.15) {
            double value = 20 * std::log10(std::abs(phase_response(loop, f, 50e-12, 400, 500)));
            sweep.peaking_db = std::max(sweep.peaking_db, value);
            if (value < -3) {
                above = f;
                break;
            }
            below = f;
        }
        if (above == 0 || below == 0) throw FigureError("gain: no 3 dB point at icp_sel " + std::to_string(sel));
        for (int i = 0; i < 6; ++i) {
            double middle = std::sqrt(below * above);
            (20 * std::log10(std::abs(phase_response(loop, middle, 50e-12, 400, 500))) < -3 ? above : below) = middle;
        }
        double bandwidth = std::sqrt(below * above);
        std::printf("icp_sel %2d  bandwidth_mhz %.3f  peaking_db %.2f\n", sel, bandwidth / 1e6, sweep.peaking_db);
        if (bandwidth <= target && bandwidth > best_below) {
            best_below = bandwidth;
            best_sel = sel;
        }
        // pump slices (1 + icp_sel) for the target, interpolated between codes
        if (sel > 0 && previous < target && bandwidth >= target)
            slices_for_target = sel + (target - previous) / (bandwidth - previous);
        previous = bandwidth;
        // Codes far above the target say nothing about GAIN_K.
        if (bandwidth > 3 * target) break;
    }
    if (slices_for_target > 0 && count > 0)
        std::printf("# 3.2 MHz needs %.3f slices, so GAIN_K = %.0f before the logic's rounding down\n",
                    slices_for_target, slices_for_target * count);
    // icp_sel + 1 = floor(GAIN_K / count) in the logic
    if (best_sel >= 0 && count > 0)
        std::printf("# highest icp_sel at or below 3.2 MHz: %d (%.3f MHz); GAIN_K from %d to %d gives it at count %d\n",
                    best_sel, best_below / 1e6, (best_sel + 1) * count, (best_sel + 2) * count - 1, count);
    return 0;
}

// ----------------------------------------------------------------------------
// figures
// ----------------------------------------------------------------------------
int figures(const Options& options) {
    auto started = std::chrono::steady_clock::now();
    Table table = Table::read(options.table);
    Analog analog(table);
    double corner = analog.corner_temp();
    // Ramps and temperature ends need every table at both ends of the range.
    for (double temp : {cold_c, corner, hot_c}) {
        std::string missing = analog.missing_at(temp);
        if (!missing.empty())
            throw FigureError(options.table + ": no rows at " + std::to_string(int(temp)) + " C in" + missing);
    }
    if (!analog.has_bank())
        throw FigureError(options.table + ": no bank table, so bank_lsb_pct and bank_step_error_ns cannot be measured");
    double worst_peaking = -1e9;
    bool complete = true;

    // bandwidth at every N from the logic's own start-up
    double lock_time_s = 0, forced_error = 0;
    LoopPoint jitter_point{};
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
        Loop loop(table, ratio, corner);
        double lock_s = start_up(loop);
        loop.run_cycles(2000);
        if (loop.cal_fail()) throw FigureError("cal_fail set after start-up at N " + std::to_string(ratio));
        LoopPoint point = loop_point(loop);
        double crossover = point.icp_a * point.r_ohm * point.kvco_hz_per_v / (6.283185307179586 * ratio) *
                           point.c1_f / (point.c1_f + point.c2_f);
        std::printf("icp_sel_n%d = %d\n", ratio, loop.icp_sel());
        std::printf("gain_count_n%d = %d\n", ratio, loop.read(6));
        std::printf("codes_n%d = %d %d\n", ratio, loop.coarse(), loop.band());
        print(("kvco_mhz_per_v_n" + std::to_string(ratio)).c_str(), point.kvco_hz_per_v / 1e6, "%.1f");
        print(("crossover_mhz_n" + std::to_string(ratio)).c_str(), crossover / 1e6, "%.3f");
        print(("lock_time_us_n" + std::to_string(ratio)).c_str(), lock_s * 1e6, "%.2f");
        Sweep sweep = sweep_bandwidth(loop);
        print("bandwidth_mhz", sweep.bandwidth_hz / 1e6, "%.3f");
        print(("peaking_db_n" + std::to_string(ratio)).c_str(), sweep.peaking_db, "%.3f");
        BankStep crossed;
        double forced = forced_bank_steps(loop, &crossed);
        print(("bank_step_error_forced_ns_n" + std::to_string(ratio)).c_str(), forced * 1e9, "%.3f");
        // the band first, so that the figure's value is a number
        if (crossed.band >= 0)
            std::printf("bank_step_crossed_n%d = %d (band %d to %d, coarse %d, %.3f %% at %s)\n", ratio, crossed.band,
                        crossed.band, crossed.band + 1, crossed.coarse, 100 * crossed.share, crossed.end ? "vhi" : "vlo");
        else
            std::printf("bank_step_crossed_n%d = none (no two adjacent codes lock inside the window)\n", ratio);
        forced_error = std::max(forced_error, forced);
        worst_peaking = std::max(worst_peaking, sweep.peaking_db);
        lock_time_s = std::max(lock_time_s, lock_s);
        if (ratio == highest_ratio) jitter_point = point;
        std::fflush(stdout);
    }

    // temperature ramps from both ends at every N
    long slips = 0, unlocks = 0, cal_fail = 0, bank_steps = 0;
    double step_error = 0;
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
        for (double start : {cold_c, hot_c}) {
            double far = start == cold_c ? hot_c : cold_c;
            Ramp ramp = run_ramp(table, ratio, start, far, ramp_rate);
            std::string tag = "_n" + std::to_string(ratio) + (start == cold_c ? "_from_cold" : "_from_hot");
            std::printf("ramp%s = slips %ld unlocks %ld cal_fail %ld bank_steps %ld step_error_ns %.3f icp_sel %d\n",
                        tag.c_str(), ramp.slips, ramp.unlocks, ramp.cal_fail, ramp.bank_steps,
                        ramp.bank_step_error_s * 1e9, ramp.icp_sel);
            if (ramp.far_end.bandwidth_hz > 0) {
                print("bandwidth_mhz", ramp.far_end.bandwidth_hz / 1e6, "%.3f");
                print(("peaking_db" + tag).c_str(), ramp.far_end.peaking_db, "%.3f");
                worst_peaking = std::max(worst_peaking, ramp.far_end.peaking_db);
            } else {
                std::fprintf(stderr, "reif_model: no bandwidth at %g C for N %d from %g C (lock lost)\n",
                             far, ratio, start);
                complete = false;
            }
            slips += ramp.slips;
            unlocks += ramp.unlocks;
            cal_fail += ramp.cal_fail;
            bank_steps += ramp.bank_steps;
            step_error = std::max(step_error, ramp.bank_step_error_s);
            std::fflush(stdout);
        }
    print("peaking_db", worst_peaking, "%.3f");
    print("ramp_slips", slips, "%.0f");
    print("ramp_unlocks", unlocks, "%.0f");
    print("ramp_cal_fail", cal_fail, "%.0f");
    print("ramp_bank_steps", bank_steps, "%.0f");
    print("bank_step_error_ramp_ns", step_error * 1e9, "%.3f");
    print("bank_step_error_ns", std::max(step_error, forced_error) * 1e9, "%.3f");

    // locked supply steps each way
    for (double sign : {+1.0, -1.0}) {
        SupplyStep result = run_supply_step(table, highest_ratio, sign * supply_step_v, supply_run_s);
        std::string tag = sign > 0 ? "_up" : "_down";
        print(("supply_step_bank_steps" + tag).c_str(), result.bank_steps, "%.0f");
        print(("supply_step_error_ns" + tag).c_str(), result.peak_error_s * 1e9, "%.3f");
        print(("supply_step_slips" + tag).c_str(), result.slips + result.unlocks, "%.0f");
    }

    print("band_row_error_pct", 100 * band_row_error(analog, table), "%.3f");
    BankStep worst_step;
    print("bank_lsb_pct", 100 * bank_lsb_share(analog, &worst_step), "%.3f");
    std::printf("bank_lsb_worst = %d (band %d to %d, coarse %d, %s, vctrl %.4f V, %g C)\n", worst_step.band,
                worst_step.band, worst_step.band + 1, worst_step.coarse, worst_step.end ? "vhi" : "vlo",
                worst_step.vctrl_v, corner);
    print("lock_time_us", lock_time_s * 1e6, "%.2f");

    // jitter estimate at N = 12, corner temperature
    auto sources = jitter_by_source(table, jitter_point, options.has("psd") ? options.text("psd") : "");
    if (sources.empty()) throw FigureError("jitter: no sources");
    double sum = 0;
    for (const auto& source : sources) {
        print(("jitter_" + source.name + "_ps").c_str(), source.rms_ps, "%.3f");
        sum += source.rms_ps * source.rms_ps;
    }
    print("jitter_ps", std::sqrt(sum), "%.3f");

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    print("model_seconds", seconds, "%.1f");
    if (!complete) {
        std::fprintf(stderr, "reif_model: figures incomplete\n");
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        std::string command = argv[1];
        if (command == "startup") return startup(parse(argc, argv, {"ratio"}));
        if (command == "step")
            return step(parse(argc, argv, {"ratio", "coarse", "band", "icp-sel", "vctrl", "plate", "step-s",
                                           "step-at-s", "stop-s", "trace", "vctrl-trace", "before-s"}));
        if (command == "figures") return figures(parse(argc, argv, {"psd"}));
        if (command == "gain") return gain(parse(argc, argv, {"ratio"}));
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "reif_model: %s\n", error.what());
        return 1;
    }
}
