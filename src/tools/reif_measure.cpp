// ----------------------------------------------------------------------------
// reif_measure.cpp   figures of the loop bench's runs
// ----------------------------------------------------------------------------
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "../measure/edges.hpp"
#include "../measure/loop_figures.hpp"
#include "../measure/preset.hpp"
#include "../measure/waves.hpp"

namespace {

struct Options {
    std::string command, file;
    std::map<std::string, double> numbers;

    double get(const std::string& name) const {
        auto found = numbers.find(name);
        if (found == numbers.end()) throw std::runtime_error("missing --" + name);
        return found->second;
    }
};

Options parse(int count, char** words) {
    if (count < 3) throw std::runtime_error("usage: reif_measure loop|errors|search|preset FILE --name value ...");
    Options options{words[1], words[2], {}};
    for (int i = 3; i < count; i += 2) {
        std::string name = words[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= count) throw std::runtime_error("bad option " + name);
        size_t used = 0;
        const double value = std::stod(words[i + 1], &used);
        if (used != std::string(words[i + 1]).size()) throw std::runtime_error("bad value for " + name);
        options.numbers[name.substr(2)] = value;
    }
    return options;
}

std::vector<reif::BandPoint> table(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open " + path);
    return reif::read_band_points(input);
}

int run(const Options& options) {
    if (options.command == "loop") {
        const int ratio = static_cast<int>(options.get("ratio"));
        const auto waves = reif::read_waves_file(options.file, {"ref", "fb", "out", "isupply"});
        const auto figures = reif::loop_figures(waves, ratio, options.get("vdd"), static_cast<int>(options.get("cycles")));
        std::printf("output_edges = %d\nexpected_edges = %d\n", figures.output_edges, figures.expected_edges);
        std::printf("output_mhz = %.4f\nmean_phase_error_ps = %.2f\n", figures.output_mhz, figures.mean_error_ps);
        if (!figures.counted) {
            std::fprintf(stderr, "no lock figure: %s\n", figures.why.c_str());
            return 3;
        }
        std::printf("lock_error_ps = %.2f\nspur_dbc = %.2f\npower_mw = %.4f\n", figures.lock_error_ps,
                    figures.spur_dbc, figures.power_mw);
        return 0;
    }
    if (options.command == "errors") {
        const double vdd = options.get("vdd");
        const auto waves = reif::read_waves_file(options.file, {"ref", "fb"});
        const auto reference = reif::crossings(waves.time, waves.column("ref"), vdd / 2, reif::Edge::rising, 0.1 * vdd);
        const auto feedback = reif::crossings(waves.time, waves.column("fb"), vdd / 2, reif::Edge::rising, 0.1 * vdd);
        const double period = 1 / options.get("reference-hz");
        for (double edge : reference) {
            if (edge + period / 2 > waves.time.back()) break;
            try {
                const double error = reif::phase_errors({edge}, feedback, period).front();
                std::printf("%.6e %.3f\n", edge, error * 1e12);
            } catch (const std::exception&) {
                std::printf("%.6e nan\n", edge);
            }
        }
        return 0;
    }
    if (options.command == "search") {
        try {
            const auto choice = reif::search_band(table(options.file), options.get("target"),
                                                  static_cast<int>(options.get("mid-band")));
            std::printf("coarse = %d\nband = %d\n", choice.coarse, choice.band);
        } catch (const reif::MissingPoint& missing) {
            std::printf("need_coarse = %d\nneed_band = %d\n", missing.coarse, missing.band);
        }
        return 0;
    }
    if (options.command == "preset") {
        const auto preset = reif::choose_preset(
            table(options.file), static_cast<int>(options.get("coarse")), options.get("target"), options.get("vlo"),
            options.get("vhi"), static_cast<int>(options.get("ratio")), options.get("unit-ir"), options.get("crossover"));
        std::printf("band = %d\nvctrl = %.5f\nkvco_mhz_per_v = %.2f\nicp_sel = %d\nin_window = %d\n", preset.band,
                    preset.vctrl, preset.kvco * 1e-6, preset.icp_sel, preset.in_window ? 1 : 0);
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
