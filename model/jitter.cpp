// ----------------------------------------------------------------------------
// jitter.cpp   loop-shaped phase noise and rms jitter estimate
// ----------------------------------------------------------------------------
#include "jitter.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>

namespace reif {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double points_per_decade = 200;

using Complex = std::complex<double>;

// rows of one table at the point's temperature
Block at_temperature(const Table& table, const std::string& name, double temp_c) {
    const Block& block = table.block(name);
    auto temps = block.distinct("temp_c");
    double nearest = *std::min_element(temps.begin(), temps.end(),
                                       [&](double a, double b) { return std::fabs(a - temp_c) < std::fabs(b - temp_c); });
    if (std::fabs(nearest - temp_c) > 0.5)
        throw TableError(table.origin() + ": table " + name + " has no rows at " + std::to_string(temp_c) + " C");
    return block.where("temp_c", nearest);
}

struct Spectrum {
    std::vector<double> freq, psd;

    double at(double f) const {
        size_t k = std::upper_bound(freq.begin(), freq.end(), f) - freq.begin();
        k = std::clamp<size_t>(k, 1, freq.size() - 1);
        double share = std::log(f / freq[k - 1]) / std::log(freq[k] / freq[k - 1]);
        return std::exp(std::log(psd[k - 1]) + share * (std::log(psd[k]) - std::log(psd[k - 1])));
    }
};

Spectrum spectrum_of(const Block& block, const std::string& column, const std::string& where) {
    std::vector<std::pair<double, double>> rows;
    for (const auto& row : block.rows) rows.emplace_back(row[block.column("freq_hz")], row[block.column(column)]);
    std::sort(rows.begin(), rows.end());
    Spectrum out;
    for (const auto& [f, s] : rows) {
        if (!(f > 0) || !(s > 0)) throw TableError(where + " has a non-positive value");
        if (!out.freq.empty() && f <= out.freq.back()) throw TableError(where + " repeats a frequency");
        out.freq.push_back(f);
        out.psd.push_back(s);
    }
    if (out.freq.size() < 2 || out.freq.front() > jitter::low_hz * 1.0001 || out.freq.back() < jitter::high_hz * 0.9999)
        throw TableError(where + " does not span 10 kHz to 25 MHz");
    return out;
}

Spectrum spectrum_of(const Table& table, const std::string& name, const std::string& column, double temp_c) {
    return spectrum_of(at_temperature(table, name, temp_c), column, table.origin() + ": table " + name);
}

void check_point(const LoopPoint& p) {
    for (double value : {p.ratio, p.ref_hz, p.freq_hz, p.kvco_hz_per_v, p.icp_a, p.r_ohm, p.c1_f, p.c2_f, p.reg_pole_hz})
        if (!(value > 0) || !std::isfinite(value)) throw TableError("jitter: loop point has a value that is not positive");
}

}  // namespace

// ============================================================================
// Loop shaping
// ============================================================================
namespace jitter {

Complex filter_impedance(double freq_hz, double r_ohm, double c1_f, double c2_f) {
    Complex s(0, 2 * pi * freq_hz);
    Complex series = r_ohm + 1.0 / (s * c1_f);
    return series / (1.0 + s * c2_f * series);
}

Complex open_loop_gain(const LoopPoint& p, double freq_hz) {
    Complex s(0, 2 * pi * freq_hz);
    Complex regulator = 1.0 / (1.0 + s / (2 * pi * p.reg_pole_hz));
    Complex sampling = std::exp(-s / (2 * p.ref_hz));
    return p.icp_a / (2 * pi) * filter_impedance(freq_hz, p.r_ohm, p.c1_f, p.c2_f) * 2.0 * pi * p.kvco_hz_per_v *
           regulator * sampling / (p.ratio * s);
}

double integrated_ps(const std::vector<double>& freq_hz, const std::vector<double>& phase_psd, double low, double high,
                     double carrier_hz) {
    if (freq_hz.size() != phase_psd.size() || freq_hz.size() < 2 || !(low < high) || !(carrier_hz > 0))
        throw TableError("jitter: integration needs two or more samples and low < high");
    if (freq_hz.front() > low * 1.0001 || freq_hz.back() < high * 0.9999)
        throw TableError("jitter: the phase noise does not span the integration band");
    double total = 0;
    for (size_t k = 1; k < freq_hz.size(); ++k) {
        double f1 = freq_hz[k - 1], f2 = freq_hz[k], s1 = phase_psd[k - 1], s2 = phase_psd[k];
        if (!(f2 > f1) || !(s1 >= 0) || !(s2 >= 0) || !std::isfinite(s1) || !std::isfinite(s2))
            throw TableError("jitter: phase noise samples are unsorted, negative or not finite");
        double a = std::max(f1, low), b = std::min(f2, high);
        if (a >= b) continue;
        if (s1 == 0 || s2 == 0) {
            total += 0.5 * (s1 + s2) * (b - a);
            continue;
        }
        // power law through the two samples
        double slope = std::log(s2 / s1) / std::log(f2 / f1);
        double sa = s1 * std::pow(a / f1, slope);
        total += std::fabs(slope + 1) < 1e-9 ? sa * a * std::log(b / a)
                                              : sa * a / (slope + 1) * (std::pow(b / a, slope + 1) - 1);
    }
    return std::sqrt(total) / (2 * pi * carrier_hz) * 1e12;
}

RingNoise ring_noise(const std::vector<double>& sensitivity, const std::vector<double>& white,
                     const std::vector<double>& flicker, int nets) {
    size_t n = sensitivity.size();
    if (n < 4 || white.size() != n || flicker.size() != n || nets < 1)
        throw TableError("jitter: ring sensitivity and noise need equal phases, four or more");
    double squares = 0, upconverted = 0;
    for (size_t k = 0; k < n; ++k) {
        if (!(white[k] >= 0) || !(flicker[k] >= 0) || !std::isfinite(sensitivity[k]))
            throw TableError("jitter: ring noise is negative or not finite");
        squares += sensitivity[k] * sensitivity[k] * white[k];
        upconverted += sensitivity[k] * std::sqrt(flicker[k]);
    }
    squares /= double(n);
    upconverted /= double(n);
    return {nets * squares / (4 * pi * pi), nets * upconverted * upconverted / (4 * pi * pi)};
}

}  // namespace jitter

// ============================================================================
// Sources
// ============================================================================
std::vector<JitterSource> jitter_by_source(const Table& table, const LoopPoint& point, const std::string& psd_path) {
    check_point(point);

    // ring, from the kick sensitivity and the noise at the same phases
    Block isf = at_temperature(table, "isf", point.temp_c);
    Block ring = at_temperature(table, "noise_ring", point.temp_c);
    auto phases = isf.values("phase_rad");
    auto ring_phases = ring.values("phase_rad");
    if (phases.size() != ring_phases.size())
        throw TableError(table.origin() + ": isf and noise_ring have different phases");
    for (size_t k = 0; k < phases.size(); ++k)
        if (std::fabs(phases[k] - ring_phases[k]) > 1e-4)
            throw TableError(table.origin() + ": isf and noise_ring have different phases");
    double nets = table.param("isf_nets");
    if (nets < 1 || nets != std::floor(nets)) throw TableError(table.origin() + ": isf_nets is not a count");
    auto free = jitter::ring_noise(isf.values("dphi_per_c"), ring.values("white_a2_per_hz"),
                                   ring.values("flicker_a2"), int(nets));

    // pump, on only for the detector's reset pulse
    Block pump_rows = at_temperature(table, "noise_pump", point.temp_c).where("sel", point.icp_sel);
    Spectrum pump = spectrum_of(pump_rows, "a2_per_hz", table.origin() + ": noise_pump at icp_sel");
    Block pfd = table.block("pfd");
    double pulse = interpolate(pfd.values("temp_c"), pfd.values("reset_s"), point.temp_c);
    double duty = pulse * point.ref_hz;
    if (!(duty > 0 && duty < 0.5)) throw TableError(table.origin() + ": reset pulse out of range");
    if (pump.freq.back() < 1e9) throw TableError(table.origin() + ": noise_pump stops below 1 GHz");

    // The pump adds one pulse of charge a reference cycle, so its noise is
    // sampled: the in-band part scaled by duty^2, plus every reference harmonic
    // folded down through the pulse's sinc^2. Above the sweep it stays flat.
    int harmonics = int(pump.freq.back() / point.ref_hz);
    double folded = 0;
    for (int m = 1; m <= harmonics; ++m) {
        double x = pi * m * duty;
        folded += pump.at(m * point.ref_hz) * std::pow(std::sin(x) / x, 2);
    }
    folded += pump.psd.back() / (2 * pi * pi * duty * duty * harmonics);

    Spectrum resistor = spectrum_of(table, "noise_filter", "voc_v2_per_hz", point.temp_c);
    Spectrum regulator = spectrum_of(table, "noise_regulator", "vreg_v2_per_hz", point.temp_c);

    // the part of the regulator's output noise that comes from reif_bias
    Spectrum bias_share;
    {
        Block rows = at_temperature(table, "noise_regulator", point.temp_c);
        std::vector<std::pair<double, double>> shares;
        for (const auto& row : rows.rows)
            shares.emplace_back(row[rows.column("freq_hz")], row[rows.column("bias_v2_per_hz")] / row[rows.column("vreg_v2_per_hz")]);
        std::sort(shares.begin(), shares.end());
        for (const auto& [f, share] : shares) {
            if (!(share >= 0 && share <= 1.0001)) throw TableError(table.origin() + ": noise_regulator bias part out of range");
            bias_share.freq.push_back(std::log(f));
            bias_share.psd.push_back(std::min(share, 1.0));
        }
    }

    // output phase noise, one-sided rad^2/Hz
    const std::vector<std::string> names = {"pump", "resistor", "regulator", "bias", "ring"};
    std::vector<double> freq;
    std::vector<std::vector<double>> psd(names.size());
    int count = int(std::ceil(std::log10(jitter::high_hz / jitter::low_hz) * points_per_decade));
    for (int k = 0; k <= count; ++k) {
        double f = jitter::low_hz * std::pow(jitter::high_hz / jitter::low_hz, double(k) / count);
        Complex s(0, 2 * pi * f);
        Complex loop = 1.0 / (1.0 + jitter::open_loop_gain(point, f));
        Complex to_phase = 2 * pi * point.kvco_hz_per_v / s;
        Complex through_regulator = to_phase / (1.0 + s / (2 * pi * point.reg_pole_hz));
        Complex impedance = jitter::filter_impedance(f, point.r_ohm, point.c1_f, point.c2_f);
        double pump_current = duty * duty * (pump.at(f) + 2 * folded);
        freq.push_back(f);
        psd[0].push_back(std::norm(impedance * through_regulator * loop) * pump_current);
        psd[1].push_back(std::norm(through_regulator * loop) * resistor.at(f));
        double share = interpolate(bias_share.freq, bias_share.psd, std::log(f));
        psd[2].push_back(std::norm(to_phase * loop) * regulator.at(f) * (1 - share));
        psd[3].push_back(std::norm(to_phase * loop) * regulator.at(f) * share);
        psd[4].push_back(std::norm(loop) * (free.white / (f * f) + free.flicker / (f * f * f)));
    }

    std::vector<JitterSource> sources;
    for (size_t k = 0; k < names.size(); ++k)
        sources.push_back({names[k], jitter::integrated_ps(freq, psd[k], jitter::low_hz, jitter::high_hz, point.freq_hz)});

    if (!psd_path.empty()) {
        std::ofstream out(psd_path);
        if (!out) throw TableError(psd_path + ": cannot be written");
        out << "# output phase noise by source, dBc/Hz (model estimate from " << table.origin() << ")\n";
        out << "# freq_hz";
        for (const auto& name : names) out << ' ' << name;
        out << " total\n" << std::scientific << std::setprecision(6);
        for (size_t i = 0; i < freq.size(); ++i) {
            double total = 0;
            out << freq[i];
            for (size_t k = 0; k < names.size(); ++k) {
                total += psd[k][i];
                out << ' ' << 10 * std::log10(std::max(psd[k][i], 1e-300) / 2);
            }
            out << ' ' << 10 * std::log10(std::max(total, 1e-300) / 2) << '\n';
        }
        if (!out) throw TableError(psd_path + ": write failed");
    }
    return sources;
}

}  // namespace reif
