// ----------------------------------------------------------------------------
// solve.hpp   exact filter and regulator solutions between events
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>

namespace reif {

// ----------------------------------------------------------------------------
// Exponential sums
// ----------------------------------------------------------------------------
// x(s) = a + b s + sum c[k] exp(rate[k] s), for s from the start of an interval.
struct Expo {
    static constexpr int terms = 3;
    double a = 0, b = 0;
    double c[terms] = {0, 0, 0};
    double rate[terms] = {0, 0, 0};

    double at(double s) const {
        double x = a + b * s;
        for (int k = 0; k < terms; ++k)
            if (c[k] != 0) x += c[k] * std::exp(rate[k] * s);
        return x;
    }

    double slope(double s) const {
        double x = b;
        for (int k = 0; k < terms; ++k)
            if (c[k] != 0) x += c[k] * rate[k] * std::exp(rate[k] * s);
        return x;
    }

    // integral from 0 to s
    double integral(double s) const {
        double x = a * s + 0.5 * b * s * s;
        for (int k = 0; k < terms; ++k) {
            if (c[k] == 0) continue;
            double r = rate[k] * s;
            x += std::fabs(r) < 1e-12 ? c[k] * s : c[k] * std::expm1(r) / rate[k];
        }
        return x;
    }
};

// ----------------------------------------------------------------------------
// Loop filter
// ----------------------------------------------------------------------------
// Pump current into the vctrl node, C2 from vctrl to ground, R from vctrl to
// the C1 plate, and an optional preset path (conductance g_preset towards
// v_preset) into vctrl. The input is constant over an interval, so the
// two-state system has an exact solution.
struct Filter {
    double r = 16e3, c1 = 50e-12, c2 = 0.6e-12;
    double v = 0, v1 = 0;   // vctrl and the C1 plate

    // vctrl and the C1 plate over the coming interval
    void plan(double current, double g_preset, double v_preset, Expo& vctrl, Expo& plate) const {
        vctrl = Expo{};
        plate = Expo{};
        double g = 1 / r;
        if (g_preset <= 0) {
            double total = c1 + c2;
            double charge = c2 * v + c1 * v1;
            double rate = -total / (r * c1 * c2);
            double settled = current * r * c1 / total;   // v - v1 once the R current carries the pump current
            double gap = v - v1 - settled;
            vctrl.a = (charge + c1 * settled) / total;
            vctrl.b = current / total;
            vctrl.c[0] = c1 * gap / total;
            vctrl.rate[0] = rate;
            plate.a = (charge - c2 * settled) / total;
            plate.b = current / total;
            plate.c[0] = -c2 * gap / total;
            plate.rate[0] = rate;
            return;
        }

        // A = [[-(g + gp)/C2, g/C2], [g/C1, -g/C1]], both rates negative
        double a11 = -(g + g_preset) / c2, a12 = g / c2, a21 = g / c1, a22 = -g / c1;
        double trace = a11 + a22, det = a11 * a22 - a12 * a21;
        double root = std::sqrt(std::max(0.0, 0.25 * trace * trace - det));
        double rate1 = 0.5 * trace + root, rate2 = 0.5 * trace - root;
        double settled = v_preset + current / g_preset;
        // eigenvectors (a21, rate - a11)... from the second row: (rate - a22, a21)
        double x1 = rate1 - a22, y1 = a21, x2 = rate2 - a22, y2 = a21;
        double dx = v - settled, dy = v1 - settled;
        double d = x1 * y2 - x2 * y1;
        double alpha1 = (dx * y2 - x2 * dy) / d;
        double alpha2 = (x1 * dy - dx * y1) / d;
        vctrl.a = settled;
        vctrl.c[0] = alpha1 * x1;
        vctrl.rate[0] = rate1;
        vctrl.c[1] = alpha2 * x2;
        vctrl.rate[1] = rate2;
        plate.a = settled;
        plate.c[0] = alpha1 * y1;
        plate.rate[0] = rate1;
        plate.c[1] = alpha2 * y2;
        plate.rate[1] = rate2;
    }

    // charge packet into the vctrl node, faster than R C2
    void inject(double charge) { v += charge / c2; }
};

// ----------------------------------------------------------------------------
// Regulator
// ----------------------------------------------------------------------------
// First-order closed loop with its pole at rate (rad/s): vreg follows
// target(s) = input(s) + shift. The response to an exponential sum is again one.
inline Expo follow(const Expo& input, double shift, double rate, double start) {
    // A pole that meets one of the input's rates would need a t exp(rate t)
    // term, so the pole is moved by a part in 1e6 instead.
    for (int k = 0; k < Expo::terms; ++k)
        if (input.c[k] != 0 && std::fabs(rate + input.rate[k]) < 1e-6 * rate) rate *= 1 + 1e-5;
    Expo out;
    out.a = input.a + shift - input.b / rate;
    out.b = input.b;
    double particular = out.a;
    int used = 0;
    for (int k = 0; k < Expo::terms; ++k) {
        if (input.c[k] == 0) continue;
        double denominator = rate + input.rate[k];
        out.c[used] = input.c[k] * rate / denominator;
        out.rate[used] = input.rate[k];
        particular += out.c[used];
        ++used;
    }
    out.c[Expo::terms - 1] = start - particular;
    out.rate[Expo::terms - 1] = -rate;
    return out;
}

}  // namespace reif
