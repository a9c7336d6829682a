#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_tables.py   hand-made model tables for the logic bench
# ----------------------------------------------------------------------------
"""Writes tests/cases/logic_*.txt, hand-made model tables for the logic bench cases
that the block-run tables do not hold (a target at a code end or out of reach).

The ring follows f = K (vreg - Vt)^1.3 / vreg / (1 + 0.0215 band) with coarse
steps of 1.40 and 1.345, fitted at tt to the held-vreg runs of reif_osc_temp
(497.0 MHz at coarse 1, band 16, vreg 0.90 V, 27 C). The ss and ff rings move K
and Vt, the special tables scale K to place the target at a code end or out of
reach. Pump, regulator and divider figures are the schematic ones of the first
loop, and the filter is the present one (8 kOhm, 100 pF, 1.2 pF). The window is
fixed in volts, with the taps and hysteresis of its schematic runs at each
corner, and the preset source is 160 Ohm, the single resistance that gives
the driver's measured settling of the 130 mV step (reif_window_preset). The ring, pump and filter figures do not come
from block runs at these corners.
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# threshold (V) and K (Hz) of coarse 1 at each temperature, tt
VT_TT = {-40: 0.683, 27: 0.589, 125: 0.535}
K_TT = {-40: 4.210e9, 27: 2.744e9, 125: 2.172e9}
COARSE_STEP = {0: 1 / 1.40, 1: 1.0, 3: 1.345}
BAND_LSB = 0.0215
LDO_OFFSET = -0.005

# window taps at each corner's own temperature (reif_window_taps, schematic,
# bandgap window) and mean hysteresis (reif_window_trip, schematic)
WINDOW = {
    "tt": (0.8558, 0.9216, 0.9875, 0.00131),
    "ss": (0.8534, 0.9190, 0.9847, 0.00124),
    "ff": (0.8517, 0.9172, 0.9830, 0.00126),
    "ff_hot": (0.8517, 0.9172, 0.9830, 0.00126),
}

CORNERS = {
    #        temp  vdd   K scale  Vt shift  R      C1      C2       reset   delay
    "tt": (27, 1.80, 1.00, 0.00, 8.0e3, 100e-12, 1.20e-12, 3.23e-10, 3.5e-10),
    "ss": (125, 1.71, 0.95, 0.02, 8.8e3, 110e-12, 1.32e-12, 4.22e-10, 4.6e-10),
    "ff": (-40, 1.89, 1.10, -0.04, 7.2e3, 90e-12, 1.08e-12, 2.47e-10, 2.6e-10),
    "ff_hot": (125, 1.89, 1.10, -0.04, 7.2e3, 90e-12, 1.08e-12, 2.47e-10, 2.6e-10),
}

# name: corner, K scale on top of the corner's own, high vctrl points, note
SPECIAL = {
    "top": ("ss", 1.0, False,
            "Slow corner with the ring slowed so that 600 MHz needs band 0 after band 1 "
            "leaves the window by 0.5 mV"),
    "bottom": ("ff", 1.0, False,
               "Fast corner, where 400 MHz needs band 31 after band 30 leaves the window, and "
               "band 31 locks half the hysteresis inside vlo, where lo stays asserted"),
    "bottom_near": ("ff", 1.0, False,
                    "Fast corner, where 400 MHz needs band 31 after band 30 leaves the window "
                    "by 0.3 mV"),
    "hot": ("ff_hot", 1.0, False,
            "Fast corner at 125 C, where 400 MHz lies 20 mV below vlo at band 31, well inside "
            "the pump's compliance"),
    "slow": ("ss", 0.30, True,
             "Slow corner with the ring at 0.3 of its speed, so that no code reaches "
             "600 MHz below the pump's compliance"),
}


def ring_hz(corner, scale, temp, coarse, band, vreg):
    _, _, k_scale, vt_shift, *_ = CORNERS[corner]
    vt = VT_TT[temp] + vt_shift
    k = K_TT[temp] * k_scale * scale * COARSE_STEP[coarse]
    if vreg <= vt:
        return 1e6
    return k * (vreg - vt) ** 1.3 / vreg / (1 + BAND_LSB * band)


def ring_current(coarse, freq, vreg):
    segments = {0: 2, 1: 3, 3: 4}[coarse]
    return 1.25e-3 * (freq / 600e6) * (vreg / 0.9) * math.sqrt(segments / 3)


def bottom_scale():
    # f(coarse 0, band 31) at 400 MHz half the hysteresis above vlo, at ff and -40 C,
    # so band 30 leaves the window and band 31 lands where lo stays asserted
    temp = CORNERS["ff"][0]
    vlo, _, _, hyst = WINDOW["ff"]
    return 400e6 / ring_hz("ff", 1.0, temp, 0, 31, vlo + hyst / 2 + LDO_OFFSET)


def bottom_near_scale():
    # f(coarse 0, band 30) at 400 MHz 0.3 mV under vlo, at ff and -40 C
    temp = CORNERS["ff"][0]
    return 400e6 / ring_hz("ff", 1.0, temp, 0, 30, WINDOW["ff"][0] - 0.0003 + LDO_OFFSET)


def hot_scale():
    # f(coarse 0, band 31) at 400 MHz 20 mV under vlo, at ff and 125 C
    temp = CORNERS["ff_hot"][0]
    return 400e6 / ring_hz("ff_hot", 1.0, temp, 0, 31, WINDOW["ff_hot"][0] - 0.020 + LDO_OFFSET)


def top_scale():
    # f(coarse 3, band 1) at 600 MHz 0.5 mV over vhi, at ss and 125 C
    temp = CORNERS["ss"][0]
    return 600e6 / ring_hz("ss", 1.0, temp, 3, 1, WINDOW["ss"][2] + 0.0005 + LDO_OFFSET)


def table_text(name):
    corner, scale, high_points, note = SPECIAL[name]
    if name == "bottom":
        scale = bottom_scale()
    if name == "bottom_near":
        scale = bottom_near_scale()
    if name == "top":
        scale = top_scale()
    if name == "hot":
        scale = hot_scale()
    temp, vdd, _, _, r, c1, c2, reset, delay = CORNERS[corner]
    temps = sorted({-40, temp, 125})
    vlo, vmid, vhi, hyst = WINDOW[corner]
    points = [vlo - 0.03, vlo, vmid, vhi, vhi + 0.03]
    if high_points:
        points += [1.10, 1.40]

    lines = [
        "# " + "-" * 76,
        f"# logic_{name}.txt   hand-made model table for the logic bench",
        "# " + "-" * 76,
        "# Written from chosen values, not from block runs: generated by bench/logic/make_tables.py.",
        f"# {note}.",
        "",
        f"param corner_temp_c   {temp}",
        f"param vdd_v           {vdd}",
        f"param scale_k         {scale:.4f}",
        "param preset_r_ohm    160",
        "",
        "table band    temp_c coarse band vctrl_v freq_hz vreg_v iring_a",
    ]
    for t in temps:
        for coarse in (0, 1, 3):
            for band in (0, 16, 31):
                for v in points:
                    vreg = min(v + LDO_OFFSET, vdd - 0.35)
                    f = ring_hz(corner, scale, t, coarse, band, vreg)
                    i = ring_current(coarse, f, vreg)
                    lines.append(f"  {t:4d} {coarse:3d} {band:4d}  {v:.4f}  {f:.5e}  {vreg:.4f}  {i:.4e}")

    # The pump loses its current outside 0.4 V to VDD - 0.4 V.
    lines += ["", "table pump    temp_c sel vctrl_v up_a dn_a"]
    for t in temps:
        for sel in (0, 6, 15):
            unit = 1.0e-6 * (1 + sel)
            for v in (0.30, 0.40, vlo - 0.03, vmid, vhi + 0.03, vdd - 0.40, vdd - 0.30):
                up = 0.0 if v > vdd - 0.35 else unit * (1 - 0.08 * (v - vmid))
                dn = 0.0 if v < 0.35 else unit * (1 + 0.08 * (v - vmid))
                lines.append(f"  {t:4d} {sel:3d}  {v:.4f}  {up:.4e}  {dn:.4e}")

    lines += ["", "table offset  temp_c sel vctrl_v charge_c"]
    for t in temps:
        for sel in (0, 6, 15):
            for v in (vlo - 0.03, vmid, vhi + 0.03):
                lines.append(f"  {t:4d} {sel:3d}  {v:.4f}  {5e-18 * (1 + sel) * v / vmid:.3e}")

    lines += ["", "table pfd     temp_c reset_s"]
    lines += [f"  {t:4d}  {reset * (1 + 0.0012 * (t - temp)):.3e}" for t in temps]

    lines += ["", "table filter  temp_c r_ohm c1_f c2_f"]
    lines += [f"  {t:4d}  {r * (1 - 0.0006 * (t - temp)):.4e}  {c1:.3e}  {c2:.3e}" for t in temps]

    lines += ["", "table ldo     temp_c iload_a pole_hz offset_v rejection_db"]
    for t in temps:
        for load, pole in ((0.4e-3, 30e6), (1.5e-3, 52e6), (3.0e-3, 66e6)):
            lines.append(f"  {t:4d}  {load:.2e}  {pole * (1 - 0.0013 * (t - 27)):.3e}  {LDO_OFFSET:.3f}  -45.7")

    lines += ["", "table window  temp_c vdd_v vlo_v vmid_v vhi_v hyst_v"]
    for t in temps:
        for supply in (vdd - 0.09, vdd, vdd + 0.09):
            lines.append(f"  {t:4d}  {supply:.2f}  {vlo:.4f}  {vmid:.4f}  {vhi:.4f}  {hyst:.4f}")

    lines += ["", "table divider temp_c delay_s"]
    lines += [f"  {t:4d}  {delay * (1 + 0.002 * (t - temp)):.3e}" for t in temps]
    return "\n".join(lines) + "\n"


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests" / "cases"
    for name in SPECIAL:
        (out / f"logic_{name}.txt").write_text(table_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
