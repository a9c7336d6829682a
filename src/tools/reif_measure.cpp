// ----------------------------------------------------------------------------
// reif_measure.cpp   figures of the loop bench's runs
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "../measure/compare.hpp"
#include "../measure/edges.hpp"
#include "../measure/loop_figures.hpp"
#include "../measure/waves.hpp"

namespace {

struct Options {
    std::string command, file, second;
    std::map<std::string, double> numbers;
    bool no_output = false;

    double get(const std::string& name) const {
        auto found = numbers.find(name);
        if (found == numbers.end()) throw std::runtime_error("missing --" + name);
        return found->second;
    }
};

Options parse(int count, char** words) {
    if (count < 3)
        throw std::runtime_error(
            "usage: reif_measure loop|spur|errors|samples FILE | compare|pullin FILE FILE  --name value ...");
    Options options{words[1], words[2], "", {}, false};
    int first = 3;
    if (options.command == "compare" || options.command == "pullin") {
        if (count < 4) throw std::runtime_error(options.command + " needs two trace files");
        options.second = words[3];
        first = 4;
    }
    for (int i = first; i < count;) {
        std::string name = words[i];
        if (name == "--no-output") {
            if (options.command != "loop") throw std::runtime_error("--no-output is an option of loop only");
            options.no_output = true;
            ++i;
            continue;
        }
        if (name.rfind("--", 0) != 0 || i + 1 >= count) throw std::runtime_error("bad option " + name);
        size_t used = 0;
        const double value = std::stod(words[i + 1], &used);
        if (used != std::string(words[i + 1]).size()) throw std::runtime_error("bad value for " + name);
        options.numbers[name.substr(2)] = value;
        i += 2;
    }
    return options;
}

int run(const Options& options) {
    if (options.command == "loop" && options.no_output) {
        const auto waves = reif::read_waves_file(options.file, {"ref", "fb"});
        const auto figures = reif::lock_figures(waves, options.get("vdd"), static_cast<int>(options.get("cycles")));
        std::printf("mean_error_before_ps = %.2f\nmean_error_last_ps = %.2f\nlock_error_ps = %.2f\n",
                    figures.previous_mean_ps, figures.mean_error_ps, figures.lock_error_ps);
        return 0;
    }
    if (options.command == "loop") {
        const int ratio = static_cast<int>(options.get("ratio"));
        const auto waves = reif::read_waves_file(options.file, {"ref", "fb", "out", "isupply"});
        const auto figures = reif::loop_figures(waves, ratio, options.get("vdd"), static_cast<int>(options.get("cycles")));
        std::printf("output_edges = %d\nexpected_edges = %d\n", figures.output_edges, figures.expected_edges);
        std::printf("output_mhz = %.4f\n", figures.output_mhz);
        std::printf("mean_error_before_ps = %.2f\nmean_error_last_ps = %.2f\n", figures.previous_mean_ps,
                    figures.mean_error_ps);
        if (!figures.counted) {
            std::fprintf(stderr, "no lock figure: %s\n", figures.why.c_str());
            return 3;
        }
        std::printf("lock_error_ps = %.2f\nspur_dbc = %.2f\npower_mw = %.4f\n", figures.lock_error_ps,
                    figures.spur_dbc, figures.power_mw);
        return 0;
    }
    if (options.command == "spur") {
        const int ratio = static_cast<int>(options.get("ratio"));
        const auto waves = reif::read_waves_file(options.file, {"ref", "out", "isupply"});
        const auto figures = reif::spur_figures(waves, ratio, options.get("vdd"), static_cast<int>(options.get("cycles")));
        std::printf("output_edges = %d\nexpected_edges = %d\n", figures.output_edges, figures.expected_edges);
        std::printf("output_mhz = %.4f\n", figures.output_mhz);
        if (!figures.counted) {
            std::fprintf(stderr, "no spur figure: %s\n", figures.why.c_str());
            return 3;
        }
        std::printf("spur_dbc = %.2f\npower_mw = %.4f\n", figures.spur_dbc, figures.power_mw);
        return 0;
    }
    if (options.command == "errors") {
        const double vdd = options.get("vdd");
        const double origin = options.numbers.count("origin") ? options.get("origin") : 0.0;
        const auto waves = reif::read_waves_file(options.file, {"ref", "fb"});
        const auto reference = reif::crossings(waves.time, waves.column("ref"), vdd / 2, reif::Edge::rising, 0.1 * vdd);
        const auto feedback = reif::crossings(waves.time, waves.column("fb"), vdd / 2, reif::Edge::rising, 0.1 * vdd);
        if (feedback.empty()) throw std::runtime_error("no feedback edges");
        const double period = 1 / options.get("reference-hz");

        // Reference edges with no feedback edge within half a period are left
        // out; the comparison fails on a missing cycle after the step.
        std::printf("time_s phase_error_s\n");
        for (double edge : reference) {
            if (edge + period / 2 > waves.time.back()) break;
            auto after = std::lower_bound(feedback.begin(), feedback.end(), edge);
            double best = INFINITY;
            if (after != feedback.end()) best = *after - edge;
            if (after != feedback.begin() && std::fabs(*(after - 1) - edge) < std::fabs(best)) best = *(after - 1) - edge;
            if (std::fabs(best) < period / 2) std::printf("%.12e %.6e\n", edge - origin, best);
        }
        return 0;
    }
    if (options.command == "compare") {
        const auto a = reif::read_trace_file(options.file);
        const auto b = reif::read_trace_file(options.second);
        const auto result = reif::compare_traces(a, b, options.get("step"), options.get("step-at"), options.get("until"),
                                                 options.get("period"));
        std::printf("compared_cycles = %d\nmodel_error_step_at_us = %.4f\nmodel_error_step_pct = %.3f\n",
                    result.cycles, result.worst_time * 1e6, result.worst_pct);
        return 0;
    }
    if (options.command == "samples") {
        const double vdd = options.get("vdd");
        const auto waves = reif::read_waves_file(options.file, {"ref", "vctrl"});
        const auto reference = reif::crossings(waves.time, waves.column("ref"), vdd / 2, reif::Edge::rising, 0.1 * vdd);
        const auto trace = reif::sample_before(waves.time, waves.column("vctrl"), reference, options.get("before"),
                                               options.get("origin"));
        std::printf("time_s vctrl_v\n");
        for (size_t k = 0; k < trace.time.size(); ++k) std::printf("%.12e %.8e\n", trace.time[k], trace.value[k]);
        return 0;
    }
    if (options.command == "pullin") {
        const auto a = reif::read_trace_file(options.file);
        const auto b = reif::read_trace_file(options.second);
        const auto result = reif::compare_pullin(a, b, options.get("until"), options.get("period"),
                                                  options.get("release-v"));
        std::printf("pullin_cycles = %d\npullin_step_mv = %.3f\nmodel_error_pullin_at_us = %.4f\n"
                    "model_error_pullin_pct = %.3f\n",
                    result.cycles, result.step * 1e3, result.worst_time * 1e6, result.worst_pct);
        return 0;
    }
    throw std::runtime_error("unknown command " + options.command);
}

}  // namespace

int main(int count, char** words) {
    try {
        return run(parse(count, words));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "reif_measure: %s\n", error.what());
        return 2;
    }
}
