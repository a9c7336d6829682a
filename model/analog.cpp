// ----------------------------------------------------------------------------
// analog.cpp   block behaviour interpolated from one corner's table
// ----------------------------------------------------------------------------
#include "analog.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <numeric>
#include <tuple>

namespace reif {

namespace {

// Preset driver as one source resistance. 160 Ohm gives the 130 mV step between
// taps the settling of bench/blocks/reif_window_preset.spice (within 2 mV in
// 0.22 us at the worst crossing); the driver's own output resistance is 25 Ohm
// or less, and its settling is set by its amplifier, not by a resistance.
constexpr double default_preset_r = 160;
constexpr double compliance = 0.4;
constexpr int bank_codes = 32;

// Values at the two table temperatures around temp, blended linearly.
double blend(const Block& block, double temp, const std::function<double(const Block&)>& value) {
    auto temps = block.distinct("temp_c");
    if (temps.size() == 1) return value(block.where("temp_c", temps[0]));
    size_t k = std::upper_bound(temps.begin(), temps.end(), temp) - temps.begin();
    k = std::clamp<size_t>(k, 1, temps.size() - 1);
    double low = value(block.where("temp_c", temps[k - 1]));
    double high = value(block.where("temp_c", temps[k]));
    return interpolate({temps[k - 1], temps[k]}, {low, high}, temp);
}

// Piecewise-linear interpolation of value_name against x_name, extrapolated
// from the end segments, or held at the end rows when clamp is set.
double along(const Block& rows, const std::string& x_name, double x, const std::string& value_name,
             bool clamp = false) {
    std::vector<std::pair<double, double>> points;
    int kx = rows.column(x_name), kv = rows.column(value_name);
    for (const auto& row : rows.rows) points.emplace_back(row[kx], row[kv]);
    std::sort(points.begin(), points.end());
    std::vector<double> xs, vs;
    for (const auto& [px, pv] : points) {
        if (!xs.empty() && px == xs.back())
            throw TableError("two rows at " + x_name + " = " + std::to_string(px));
        xs.push_back(px);
        vs.push_back(pv);
    }
    if (clamp) x = std::clamp(x, xs.front(), xs.back());
    return interpolate(xs, vs, x);
}

// Interpolation on a grid: linear in outer between its two nearest values,
// piecewise-linear in inner.
double grid(const Block& rows, const std::string& outer_name, double outer, const std::string& inner_name,
            double inner, const std::string& value_name) {
    auto outers = rows.distinct(outer_name);
    if (outers.size() == 1) return along(rows, inner_name, inner, value_name, true);
    size_t k = std::upper_bound(outers.begin(), outers.end(), outer) - outers.begin();
    k = std::clamp<size_t>(k, 1, outers.size() - 1);
    double low = along(rows.where(outer_name, outers[k - 1]), inner_name, inner, value_name, true);
    double high = along(rows.where(outer_name, outers[k]), inner_name, inner, value_name, true);
    return interpolate({outers[k - 1], outers[k]}, {low, high}, outer);
}

// Least-squares quadratic (a line for two points) about the mean abscissa.
Quadratic fit_quadratic(const std::vector<double>& x, const std::vector<double>& y) {
    Quadratic q;
    size_t count = x.size();
    q.centre = std::accumulate(x.begin(), x.end(), 0.0) / count;
    if (count == 1) {
        q.c0 = y[0];
        return q;
    }
    if (count == 2) {
        q.c1 = (y[1] - y[0]) / (x[1] - x[0]);
        q.c0 = y[0] + q.c1 * (q.centre - x[0]);
        return q;
    }
    double s[5] = {0, 0, 0, 0, 0}, t[3] = {0, 0, 0};
    for (size_t i = 0; i < count; ++i) {
        double u = x[i] - q.centre, p = 1;
        for (int j = 0; j < 5; ++j, p *= u) s[j] += p;
        t[0] += y[i];
        t[1] += y[i] * u;
        t[2] += y[i] * u * u;
    }
    double m[3][4] = {{s[0], s[1], s[2], t[0]}, {s[1], s[2], s[3], t[1]}, {s[2], s[3], s[4], t[2]}};
    for (int i = 0; i < 3; ++i) {
        int pivot = i;
        for (int r = i + 1; r < 3; ++r)
            if (std::fabs(m[r][i]) > std::fabs(m[pivot][i])) pivot = r;
        std::swap(m[i], m[pivot]);
        if (m[i][i] == 0) throw TableError("band table: repeated vreg values");
        for (int r = 0; r < 3; ++r) {
            if (r == i) continue;
            double share = m[r][i] / m[i][i];
            for (int c = i; c < 4; ++c) m[r][c] -= share * m[i][c];
        }
    }
    q.c0 = m[0][3] / m[0][0];
    q.c1 = m[1][3] / m[1][1];
    q.c2 = m[2][3] / m[2][2];
    return q;
}

// First of the three codes nearest band (all of them when there are fewer).
int nearest_first(const std::vector<double>& codes, int band) {
    int count = std::min<int>(3, codes.size());
    int first = 0;
    while (first + count < int(codes.size()) && std::fabs(codes[first + count] - band) < std::fabs(codes[first] - band))
        ++first;
    return first;
}

// Quadratic through three points, or a line through two.
double lagrange(const double* x, const double* y, int count, double at) {
    if (count == 1) return y[0];
    if (count == 2) return y[0] + (y[1] - y[0]) * (at - x[0]) / (x[1] - x[0]);
    double value = 0;
    for (int i = 0; i < 3; ++i) {
        double term = y[i];
        for (int j = 0; j < 3; ++j)
            if (j != i) term *= (at - x[j]) / (x[i] - x[j]);
        value += term;
    }
    return value;
}

}  // namespace

double over_temperature(const std::vector<double>& temps, const std::vector<double>& values, double temp) {
    if (temps.size() == 1) return values[0];
    size_t k = std::upper_bound(temps.begin(), temps.end(), temp) - temps.begin();
    k = std::clamp<size_t>(k, 1, temps.size() - 1);
    return interpolate({temps[k - 1], temps[k]}, {values[k - 1], values[k]}, temp);
}

// ----------------------------------------------------------------------------
// Construction
// ----------------------------------------------------------------------------
Analog::Analog(const Table& table)
    : corner_temp_(table.param("corner_temp_c")),
      vdd_(table.param("vdd_v")),
      preset_r_(table.has_param("preset_r_ohm") ? table.param("preset_r_ohm") : default_preset_r),
      pump_(table.block("pump")),
      offset_(table.block("offset")),
      pfd_(table.block("pfd")),
      filter_(table.block("filter")),
      ldo_(table.block("ldo")),
      window_(table.block("window")),
      divider_(table.block("divider")) {
    const std::string origin = table.origin() + ": ";
    const Block& band = table.block("band");
    for (const char* name : {"temp_c", "coarse", "band", "vctrl_v", "freq_hz", "vreg_v", "iring_a"}) {
        try {
            band.column(name);
        } catch (const TableError& error) {
            throw TableError(origin + "band: " + error.what());
        }
    }
    for (const auto& [block, columns] : std::vector<std::pair<const Block*, std::vector<std::string>>>{
             {&pump_, {"temp_c", "sel", "vctrl_v", "up_a", "dn_a"}},
             {&offset_, {"temp_c", "sel", "vctrl_v", "charge_c"}},
             {&pfd_, {"temp_c", "reset_s"}},
             {&filter_, {"temp_c", "r_ohm", "c1_f", "c2_f"}},
             {&ldo_, {"temp_c", "iload_a", "pole_hz", "offset_v", "rejection_db"}},
             {&window_, {"temp_c", "vdd_v", "vlo_v", "vmid_v", "vhi_v", "hyst_v"}},
             {&divider_, {"temp_c", "delay_s"}}})
        for (const auto& name : columns) {
            try {
                block->column(name);
            } catch (const TableError& error) {
                throw TableError(origin + error.what());
            }
        }

    auto pump_vctrl = pump_.values("vctrl_v");
    pump_low_ = *std::min_element(pump_vctrl.begin(), pump_vctrl.end());
    pump_high_ = *std::max_element(pump_vctrl.begin(), pump_vctrl.end());
    if (!(pump_low_ > 0 && pump_high_ < vdd_)) throw TableError(origin + "pump rows must lie between 0 V and vdd");

    temps_ = band.distinct("temp_c");
    band_codes_ = band.distinct("band");
    for (double code : band.distinct("coarse")) coarse_codes_.push_back(int(std::lround(code)));
    if (band_codes_.size() < 2) throw TableError(origin + "band table needs two band codes or more");
    for (int t = 0; t < int(temps_.size()); ++t) {
        Block at_temp = band.where("temp_c", temps_[t]);
        for (int coarse : coarse_codes_) {
            Block at_coarse = at_temp.where("coarse", coarse);
            for (int b = 0; b < int(band_codes_.size()); ++b) {
                Block rows = at_coarse.where("band", band_codes_[b]);
                if (rows.rows.size() < 2)
                    throw TableError(origin + "band table: fewer than two vctrl points at temp " +
                                     std::to_string(temps_[t]) + ", coarse " + std::to_string(coarse) +
                                     ", band " + std::to_string(int(band_codes_[b])));
                std::vector<std::array<double, 4>> points;
                int kv = rows.column("vreg_v"), kf = rows.column("freq_hz"), ki = rows.column("iring_a"),
                    kc = rows.column("vctrl_v");
                for (const auto& row : rows.rows) points.push_back({row[kv], row[kf], row[ki], row[kc]});
                std::sort(points.begin(), points.end());
                Fit fit;
                std::vector<double> freq;
                for (const auto& point : points) {
                    if (point[1] <= 0) throw TableError(origin + "band table: frequency not positive");
                    if (!fit.vctrl.empty() && point[3] <= fit.vctrl.back())
                        throw TableError(origin + "band table: vreg does not rise with vctrl");
                    fit.vreg.push_back(point[0]);
                    freq.push_back(point[1]);
                    fit.iring.push_back(point[2]);
                    fit.vctrl.push_back(point[3]);
                }
                fit.freq = fit_quadratic(fit.vreg, freq);
                fit.low = fit.vreg.front();
                fit.high = fit.vreg.back();
                fits_[{t, coarse, b}] = fit;
            }
        }
    }
    if (std::find(coarse_codes_.begin(), coarse_codes_.end(), 1) == coarse_codes_.end())
        throw TableError(origin + "band table has no coarse code 1");
    if (table.has_block("bank")) read_bank(table.block("bank"), origin);
}

void Analog::read_bank(const Block& rows, const std::string& origin) {
    const std::string where = origin + "bank table: ";
    for (const char* name : {"temp_c", "coarse", "band", "vctrl_v", "freq_hz", "vreg_v"}) {
        try {
            rows.column(name);
        } catch (const TableError& error) {
            throw TableError(where + error.what());
        }
    }
    auto temps = rows.distinct("temp_c");
    if (temps.size() != 1 || std::fabs(temps[0] - corner_temp_) > 0.5)
        throw TableError(where + "rows must all be at the corner temperature");
    for (double code : rows.distinct("coarse"))
        if (std::find(coarse_codes_.begin(), coarse_codes_.end(), int(std::lround(code))) == coarse_codes_.end())
            throw TableError(where + "coarse code " + std::to_string(code) + " is not in the band table");

    int kb = rows.column("band"), kf = rows.column("freq_hz"), kv = rows.column("vreg_v");
    for (int coarse : coarse_codes_) {
        Block at_coarse = rows.where("coarse", coarse);
        auto levels = at_coarse.distinct("vctrl_v");
        if (levels.size() != 2)
            throw TableError(where + "coarse " + std::to_string(coarse) + " has rows at " +
                             std::to_string(levels.size()) + " vctrl levels, two needed");
        for (int end = 0; end < 2; ++end) {
            BankEnd& bank = bank_[coarse][end];
            bank.vctrl_v = levels[end];
            bank.freq_hz.assign(bank_codes, 0);
            bank.vreg_v.assign(bank_codes, 0);
            bank.ratio.assign(bank_codes, 0);
            for (const auto& row : at_coarse.where("vctrl_v", levels[end]).rows) {
                long code = std::lround(row[kb]);
                if (code < 0 || code >= bank_codes || row[kb] != double(code))
                    throw TableError(where + "band code " + std::to_string(row[kb]) + " is not 0 to 31");
                if (bank.freq_hz[code] != 0)
                    throw TableError(where + "two rows at coarse " + std::to_string(coarse) + ", band " +
                                     std::to_string(code));
                if (!(row[kf] > 0)) throw TableError(where + "frequency not positive");
                bank.freq_hz[code] = row[kf];
                bank.vreg_v[code] = row[kv];
            }
            for (int code = 0; code < bank_codes; ++code)
                if (bank.freq_hz[code] == 0)
                    throw TableError(where + "no row at coarse " + std::to_string(coarse) + ", band " +
                                     std::to_string(code) + ", vctrl " + std::to_string(levels[end]));

            // each code against the period quadratic through the band table's codes
            for (int code = 0; code < bank_codes; ++code) {
                int first = nearest_first(band_codes_, code), count = std::min<int>(3, band_codes_.size());
                double codes[3], periods[3];
                for (int i = 0; i < count; ++i) {
                    codes[i] = band_codes_[first + i];
                    long at = std::lround(codes[i]);
                    if (at < 0 || at >= bank_codes || codes[i] != double(at))
                        throw TableError(where + "band table code " + std::to_string(codes[i]) + " is not 0 to 31");
                    periods[i] = 1 / bank.freq_hz[at];
                }
                bank.ratio[code] = bank.freq_hz[code] * lagrange(codes, periods, count, code);
            }
        }
    }
}

std::string Analog::missing_at(double temp) const {
    auto has = [&](const std::vector<double>& temps) {
        return std::any_of(temps.begin(), temps.end(), [&](double t) { return std::fabs(t - temp) <= 0.5; });
    };
    std::string missing;
    if (!has(temps_)) missing += " band";
    for (const auto& [name, block] : std::vector<std::pair<const char*, const Block*>>{
             {"pump", &pump_}, {"offset", &offset_}, {"pfd", &pfd_}, {"filter", &filter_}, {"ldo", &ldo_},
             {"window", &window_}, {"divider", &divider_}})
        if (!has(block->distinct("temp_c"))) missing += std::string(" ") + name;
    return missing;
}

// ----------------------------------------------------------------------------
// Ring
// ----------------------------------------------------------------------------
int Analog::electrical(int coarse) const {
    if (coarse == 2) coarse = 1;   // two and three segments differ only in code 3
    if (std::find(coarse_codes_.begin(), coarse_codes_.end(), coarse) == coarse_codes_.end())
        throw TableError("band table has no coarse code " + std::to_string(coarse));
    return coarse;
}

const Analog::Fit& Analog::fit(int temp_index, int coarse, int band_index) const {
    return fits_.at({temp_index, coarse, band_index});
}

double Analog::ring_at(int coarse, int band, double vreg, int t) const {
    int count = std::min<int>(3, band_codes_.size());
    int first = nearest_first(band_codes_, band);
    double codes[3], periods[3];
    for (int i = 0; i < count; ++i) {
        const Fit& f = fit(t, coarse, first + i);
        double value;
        if (vreg < f.low) {
            double slope = f.freq.c1 + 2 * f.freq.c2 * (f.low - f.freq.centre);
            value = f.freq.at(f.low) + slope * (vreg - f.low);
        } else if (vreg > f.high) {
            double slope = f.freq.c1 + 2 * f.freq.c2 * (f.high - f.freq.centre);
            value = f.freq.at(f.high) + slope * (vreg - f.high);
        } else {
            value = f.freq.at(vreg);
        }
        if (value <= 0) return 0;
        codes[i] = band_codes_[first + i];
        periods[i] = 1 / value;
    }
    double period = lagrange(codes, periods, count, band);
    return period > 0 ? 1 / period : 0;
}

// The bank table is taken at the corner's own temperature only. Its ratios
// are applied at every temperature, because a carry's share of the step is
// set by capacitance more than by the devices.
double Analog::ring_hz(int coarse, int band, double vreg, double temp) const {
    coarse = electrical(coarse);
    double ratio = bank_ratio(coarse, band, vreg);
    if (temps_.size() == 1) return ratio * ring_at(coarse, band, vreg, 0);
    size_t k = std::upper_bound(temps_.begin(), temps_.end(), temp) - temps_.begin();
    k = std::clamp<size_t>(k, 1, temps_.size() - 1);
    double low = ring_at(coarse, band, vreg, int(k - 1)), high = ring_at(coarse, band, vreg, int(k));
    if (low <= 0 || high <= 0) return 0;
    return ratio * std::max(0.0, interpolate({temps_[k - 1], temps_[k]}, {low, high}, temp));
}

const std::array<BankEnd, 2>& Analog::bank_at(int coarse) const {
    if (bank_.empty()) throw TableError("the table has no bank rows");
    return bank_.at(electrical(coarse));
}

double Analog::bank_ratio(int coarse, int band, double vreg) const {
    if (bank_.empty()) return 1;
    if (band < 0 || band >= bank_codes) throw TableError("bank code " + std::to_string(band) + " is not 0 to 31");
    const auto& [low, high] = bank_.at(electrical(coarse));
    double from = low.vreg_v[band], to = high.vreg_v[band];
    if (from == to) return low.ratio[band];
    double share = std::clamp((vreg - from) / (to - from), 0.0, 1.0);
    return low.ratio[band] + share * (high.ratio[band] - low.ratio[band]);
}

double Analog::current_at(int coarse, int band, double vreg, int t) const {
    std::vector<double> codes, values;
    for (int b = 0; b < int(band_codes_.size()); ++b) {
        const Fit& f = fit(t, coarse, b);
        codes.push_back(band_codes_[b]);
        values.push_back(std::max(0.0, interpolate(f.vreg, f.iring, vreg)));
    }
    return interpolate(codes, values, band);
}

double Analog::ring_current(int coarse, int band, double vreg, double temp) const {
    coarse = electrical(coarse);
    std::vector<double> values;
    for (int t = 0; t < int(temps_.size()); ++t) values.push_back(current_at(coarse, band, vreg, t));
    return std::max(0.0, over_temperature(temps_, values, temp));
}

double Analog::vreg_at(int coarse, double vctrl, double temp) const {
    coarse = electrical(coarse);
    std::vector<double> values;
    for (int t = 0; t < int(temps_.size()); ++t) {
        double sum = 0;
        for (int b = 0; b < int(band_codes_.size()); ++b) {
            const Fit& f = fit(t, coarse, b);
            sum += interpolate(f.vctrl, f.vreg, vctrl);
        }
        values.push_back(sum / band_codes_.size());
    }
    return over_temperature(temps_, values, temp);
}

// ----------------------------------------------------------------------------
// Pump, detector, filter, regulator, window, divider
// ----------------------------------------------------------------------------
void Analog::pump(int sel, double vctrl, double temp, double& up_a, double& dn_a) const {
    up_a = blend(pump_, temp, [&](const Block& rows) { return grid(rows, "sel", sel, "vctrl_v", vctrl, "up_a"); });
    dn_a = blend(pump_, temp, [&](const Block& rows) { return grid(rows, "sel", sel, "vctrl_v", vctrl, "dn_a"); });

    // Outside the rows the currents are held to the pump's compliance budget
    // (0.4 V from either rail), and then fade to zero at the rails, so that a
    // runaway vctrl stops at the supply as the pump would.
    double low = std::min(pump_low_, compliance), high = std::max(pump_high_, vdd_ - compliance);
    if (vctrl > high) up_a *= std::clamp((vdd_ - vctrl) / (vdd_ - high), 0.0, 1.0);
    if (vctrl < low) dn_a *= std::clamp(vctrl / low, 0.0, 1.0);
}

double Analog::offset_charge(int sel, double vctrl, double temp) const {
    return blend(offset_, temp, [&](const Block& rows) { return grid(rows, "sel", sel, "vctrl_v", vctrl, "charge_c"); });
}

double Analog::reset_s(double temp) const {
    return blend(pfd_, temp, [](const Block& rows) { return rows.rows[0][rows.column("reset_s")]; });
}

FilterValues Analog::filter(double temp) const {
    auto value = [&](const char* name) {
        return blend(filter_, temp, [&](const Block& rows) { return rows.rows[0][rows.column(name)]; });
    };
    return {value("r_ohm"), value("c1_f"), value("c2_f")};
}

RegulatorValues Analog::regulator(double iload_a, double temp) const {
    // held at the end loads, because a pole extrapolated to no load can turn negative
    auto value = [&](const char* name) {
        return blend(ldo_, temp, [&](const Block& rows) { return along(rows, "iload_a", iload_a, name, true); });
    };
    double rejection = std::fabs(value("rejection_db"));
    double pole = value("pole_hz");
    if (!(pole > 0)) throw TableError("ldo table: pole not positive at " + std::to_string(iload_a) + " A");
    return {pole, value("offset_v"), std::pow(10.0, -rejection / 20)};
}

double Analog::rail(int coarse, int band, double vctrl, double temp) const {
    double vreg = vctrl;
    for (int i = 0; i < 20; ++i) {
        double next = vctrl + regulator(ring_current(coarse, band, vreg, temp), temp).offset_v;
        if (std::fabs(next - vreg) < 1e-9) return next;
        vreg = next;
    }
    return vreg;
}

double Analog::offset_slope(int coarse, int band, double vreg, double temp) const {
    const double dv = 0.005;
    double high = regulator(ring_current(coarse, band, vreg + dv, temp), temp).offset_v;
    double low = regulator(ring_current(coarse, band, vreg - dv, temp), temp).offset_v;
    return (high - low) / (2 * dv);
}

WindowValues Analog::window(double temp, double vdd) const {
    auto value = [&](const char* name) {
        return blend(window_, temp, [&](const Block& rows) { return along(rows, "vdd_v", vdd, name); });
    };
    WindowValues window{value("vlo_v"), value("vmid_v"), value("vhi_v"), value("hyst_v"), 0, 0, 0, 0};
    // taps and separate hysteresis when the table has them
    auto optional = [&](const char* name, double otherwise) {
        return std::count(window_.columns.begin(), window_.columns.end(), name) ? value(name) : otherwise;
    };
    window.vlo_tap_v = optional("vlo_tap_v", window.vlo_v);
    window.vhi_tap_v = optional("vhi_tap_v", window.vhi_v);
    window.lo_hyst_v = optional("lo_hyst_v", window.hyst_v);
    window.hi_hyst_v = optional("hi_hyst_v", window.hyst_v);
    return window;
}

double Analog::divider_delay(double temp) const {
    return blend(divider_, temp, [](const Block& rows) { return rows.rows[0][rows.column("delay_s")]; });
}

}  // namespace reif
