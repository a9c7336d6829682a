// ----------------------------------------------------------------------------
// analog.hpp   block behaviour interpolated from one corner's table
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "table.hpp"

namespace reif {

struct FilterValues {
    double r_ohm, c1_f, c2_f;
};

struct RegulatorValues {
    double pole_hz;
    double offset_v;        // vreg - vctrl
    double supply_gain;     // vreg change per volt of vdd
};

// vlo_v and vhi_v are where lo and hi assert; each comparator releases its
// own hysteresis back inside. The presets drive the ladder taps.
struct WindowValues {
    double vlo_v, vmid_v, vhi_v, hyst_v;
    double vlo_tap_v, vhi_tap_v, lo_hyst_v, hi_hyst_v;
};

// Quadratic in x about a centre.
struct Quadratic {
    double centre = 0, c0 = 0, c1 = 0, c2 = 0;
    double at(double x) const {
        double u = x - centre;
        return c0 + u * (c1 + u * c2);
    }
};

// Every bank code at one coarse code and one window end, at the corner's own
// temperature. ratio is each code's frequency over the period quadratic
// through the band table's codes, so it is 1 at those codes.
struct BankEnd {
    double vctrl_v = 0;
    std::vector<double> freq_hz, vreg_v, ratio;   // by band code
};

class Analog {
public:
    explicit Analog(const Table& table);

    double corner_temp() const { return corner_temp_; }
    double vdd() const { return vdd_; }
    const std::vector<double>& temperatures() const { return temps_; }
    const std::vector<double>& band_codes() const { return band_codes_; }
    const std::vector<int>& coarse_codes() const { return coarse_codes_; }
    // Names of the tables with no rows at temp (within 0.5 C), empty when all have them.
    std::string missing_at(double temp) const;

    // ring
    // Frequency at a regulated rail. Each table temperature contributes a
    // fitted quadratic in vreg a band code, the period is interpolated in band
    // (the bank adds capacitance), and the result is linear in temperature.
    // Zero where the fit reaches zero (ring stopped).
    // With a bank table the result is scaled by its ratio at the code,
    // linear in vreg between the two window ends and held beyond them.
    double ring_hz(int coarse, int band, double vreg, double temp) const;
    double ring_current(int coarse, int band, double vreg, double temp) const;
    // bank table rows by coarse code, vlo end first; empty without a bank table
    bool has_bank() const { return !bank_.empty(); }
    const std::map<int, std::array<BankEnd, 2>>& bank() const { return bank_; }
    const std::array<BankEnd, 2>& bank_at(int coarse) const;   // throws without a bank table
    double bank_ratio(int coarse, int band, double vreg) const;
    // Regulated rail at a held vctrl in the band runs, averaged over band codes.
    double vreg_at(int coarse, double vctrl, double temp) const;

    // pump and detector
    void pump(int sel, double vctrl, double temp, double& up_a, double& dn_a) const;
    double offset_charge(int sel, double vctrl, double temp) const;
    double reset_s(double temp) const;

    // filter, regulator, window, divider
    FilterValues filter(double temp) const;
    RegulatorValues regulator(double iload_a, double temp) const;
    // Rail at a held vctrl, where vreg = vctrl + offset at the ring's own load.
    double rail(int coarse, int band, double vctrl, double temp) const;
    // Change of the regulator offset with vreg, through the ring's load current.
    double offset_slope(int coarse, int band, double vreg, double temp) const;
    WindowValues window(double temp, double vdd) const;
    double divider_delay(double temp) const;

    // Preset path resistance (preset buffer output and switch), from param
    // preset_r_ohm when the table has it.
    double preset_r_ohm() const { return preset_r_; }

private:
    struct Fit {
        Quadratic freq;
        double low, high;                  // vreg span of the rows
        std::vector<double> vreg, iring, vctrl;   // sorted by vreg
    };
    double ring_at(int coarse, int band, double vreg, int temp_index) const;
    double current_at(int coarse, int band, double vreg, int temp_index) const;
    const Fit& fit(int temp_index, int coarse, int band_index) const;
    int electrical(int coarse) const;
    void read_bank(const Block& rows, const std::string& origin);

    double corner_temp_, vdd_, preset_r_;
    double pump_low_ = 0, pump_high_ = 0;
    std::vector<double> temps_, band_codes_;
    std::vector<int> coarse_codes_;
    std::map<std::tuple<int, int, int>, Fit> fits_;
    std::map<int, std::array<BankEnd, 2>> bank_;
    Block pump_, offset_, pfd_, filter_, ldo_, window_, divider_;
};

// Linear interpolation in temperature of a value known at each table temperature.
double over_temperature(const std::vector<double>& temps, const std::vector<double>& values, double temp);

}  // namespace reif
