#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_jitter.py   known answers for the ISF and noise measurements
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import jitter  # noqa: E402
import plot_noise  # noqa: E402

failures = []


def check(good, what):
    if not good:
        failures.append(what)
        print(f"FAIL {what}")


def near(value, expected, tolerance, what):
    good = abs(value - expected) <= tolerance * abs(expected)
    if not good:
        print(f"  {what}: {value:.6g}, expected {expected:.6g}")
    check(good, what)


def raises(action, what):
    try:
        action()
    except jitter.BenchError:
        return
    check(False, f"{what} did not fail")


# ============================================================================
# Synthetic kick responses
# ============================================================================
def synthetic_edges(gamma, period=1.6e-9, kicks=32, spacing=4, charge=1e-15, qmax=300e-15):
    """Edges of a clock whose phase steps by gamma(theta) dq / qmax at each kick."""
    count = kicks * (spacing + 1) + 12
    reference = period * (numpy.arange(count) + 0.25)
    kick_times = 3e-9 + period * (spacing + 1 / kicks) * numpy.arange(kicks)
    kicked = reference.copy()
    for kick in kick_times:
        previous = reference[numpy.searchsorted(reference, kick) - 1]
        theta = 2 * math.pi * (kick - previous) / period
        shift = gamma(theta) * charge / qmax
        kicked[reference > kick + 0.3 * period] -= shift / (2 * math.pi) * period
    return reference, kicked, kick_times, charge, qmax


def isf_cases():
    # a sine gives Gamma_rms = 1/sqrt(2) and no mean
    reference, kicked, kicks, charge, qmax = synthetic_edges(lambda theta: math.sin(theta))
    phases, shifts, period = jitter.kick_response(reference, kicked, kicks, charge)
    near(period, 1.6e-9, 1e-9, "period of the unkicked edges")
    check(len(phases) == 32 and numpy.all((phases >= 0) & (phases < 2 * math.pi)), "one phase a kick, in one cycle")
    fit = jitter.fourier_fit(phases, shifts, 6)
    near(jitter.fourier_rms(fit) * qmax, 1 / math.sqrt(2), 1e-3, "Gamma_rms of a sine")
    check(abs(fit[0] * qmax) < 1e-3, "sine has no mean")
    near(fit[1][0][1] * qmax, 1.0, 1e-3, "sine lands in the sine term")

    # a constant positive sensitivity advances every edge: positive shift, mean equal to it
    reference, kicked, kicks, charge, qmax = synthetic_edges(lambda theta: 0.3)
    phases, shifts, _ = jitter.kick_response(reference, kicked, kicks, charge)
    near(float(numpy.mean(shifts)) * qmax, 0.3, 1e-6, "constant sensitivity, positive when edges come early")

    # a cosine at phase zero tells the phase origin from its mirror image
    reference, kicked, kicks, charge, qmax = synthetic_edges(lambda theta: math.cos(theta) + 0.5 * math.sin(2 * theta))
    fit = jitter.fourier_fit(*jitter.kick_response(reference, kicked, kicks, charge)[:2], 6)
    near(fit[1][0][0] * qmax, 1.0, 1e-3, "cosine term")
    near(fit[1][1][1] * qmax, 0.5, 1e-3, "second harmonic sine term")
    near(jitter.fourier_rms(fit) * qmax, math.sqrt(0.5 + 0.125), 1e-3, "rms of two harmonics")

    # runs that do not pair, kicks past the edges, and too few edges fail
    raises(lambda: jitter.kick_response(reference, kicked[:-1], kicks, charge), "unequal edge counts")
    slipped = kicked.copy()
    slipped[100:] += 0.5 * 1.6e-9
    raises(lambda: jitter.kick_response(reference, slipped, kicks, charge), "a slipped cycle")
    raises(lambda: jitter.kick_response(reference, kicked, kicks + 1e-6, charge), "kicks after the last edge")
    raises(lambda: jitter.kick_response(reference[:5], kicked[:5], kicks[:1], charge), "five edges")
    raises(lambda: jitter.fourier_fit(numpy.arange(10.0), numpy.zeros(10), 6), "too few kicks for the harmonics")


def crossing_cases():
    time_s = numpy.linspace(0, 10e-9, 20001)
    wave = 0.45 + 0.45 * numpy.sin(2 * math.pi * 600e6 * time_s)
    edges = jitter.crossings(time_s, wave, 0.45)
    near(float(numpy.median(numpy.diff(edges))), 1 / 600e6, 1e-6, "crossing period")
    near(edges[0], 1 / 600e6, 1e-6, "rising crossing, not falling")


def fit_cases():
    freq = numpy.logspace(3, 8, 26)
    white, flicker, error = jitter.white_flicker_fit(freq, 1e-24 + 1e-18 / freq)
    near(white, 1e-24, 1e-3, "white term")
    near(flicker, 1e-18, 1e-3, "flicker term")
    check(error < 1e-3, "fit error of an exact spectrum")
    white, flicker, _ = jitter.white_flicker_fit(freq, 4e-20 / freq)
    check(white == 0 and abs(flicker / 4e-20 - 1) < 1e-6, "flicker alone")
    white, flicker, _ = jitter.white_flicker_fit(freq, numpy.full(26, 3e-25))
    check(flicker == 0 and abs(white / 3e-25 - 1) < 1e-6, "white alone")
    raises(lambda: jitter.white_flicker_fit(freq, numpy.zeros(26)), "a zero spectrum")
    raises(lambda: jitter.white_flicker_fit(freq[:2], numpy.ones(2)), "two points")


# ============================================================================
# Table file and operating point
# ============================================================================
BAND = """param corner_temp_c 27
table band temp_c coarse band vctrl_v freq_hz vreg_v iring_a
27 1 0 0.80 540e6 0.79 1e-3
27 1 0 0.90 620e6 0.89 1e-3
27 1 0 1.00 700e6 0.99 1e-3
27 3 22 0.80 560e6 0.79 1e-3
27 3 22 0.90 600e6 0.89 1e-3
27 3 22 1.00 640e6 0.99 1e-3
125 3 22 0.80 500e6 0.79 1e-3
125 3 22 1.00 560e6 0.99 1e-3
table window temp_c vdd_v vlo_v vmid_v vhi_v hyst_v
27 1.8 0.846 0.9 0.954 0.005
"""

COARSE = """table band temp_c coarse band vctrl_v freq_hz vreg_v iring_a
27 1 0 0.80 550e6 0.79 1e-3
27 1 0 1.00 650e6 0.99 1e-3
27 1 31 0.80 250e6 0.79 1e-3
27 1 31 1.00 350e6 0.99 1e-3
27 3 0 0.80 850e6 0.79 1e-3
27 3 0 1.00 950e6 0.99 1e-3
27 3 31 0.80 510e6 0.79 1e-3
27 3 31 1.00 610e6 0.99 1e-3
"""

SPREAD = """table band temp_c coarse band vctrl_v freq_hz vreg_v iring_a
27 2 0 0.80 700e6 0.79 1e-3
27 2 0 1.00 900e6 0.99 1e-3
27 2 31 0.80 300e6 0.79 1e-3
27 2 31 1.00 500e6 0.99 1e-3
27 0 0 0.80 300e6 0.79 1e-3
27 0 0 1.00 400e6 0.99 1e-3
"""


def table_cases():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "table.txt"
        path.write_text(BAND)
        params, blocks = jitter.read_tables(path)
        near(params["corner_temp_c"], 27, 0, "param read")
        coarse, band, vctrl = jitter.pick_point(blocks, 27, 1.8)
        check((coarse, band) == (3, 22) and abs(vctrl - 0.9) < 1e-9, "code nearest the window midpoint")
        # the same rows in the other order pick the same code
        lines = BAND.split("\n")
        swapped = "\n".join(lines[:2] + lines[5:8] + lines[2:5] + lines[8:])
        path.write_text(swapped)
        coarse, band, vctrl = jitter.pick_point(jitter.read_tables(path)[1], 27, 1.8)
        check((coarse, band) == (3, 22) and abs(vctrl - 0.9) < 1e-9, "rows in the other order")
        raises(lambda: jitter.pick_point({"band": {"columns": blocks["band"]["columns"], "rows": [
            [125, 3, 22, 0.8, 300e6, 0.79, 1e-3], [125, 3, 22, 1.0, 360e6, 0.99, 1e-3]]}}, 125, 1.71),
            "no code comes near 600 MHz at 125 C")
        path.write_text(SPREAD)
        coarse, band, vctrl = jitter.pick_point(jitter.read_tables(path)[1], 27, 1.8)
        check((coarse, band) == (2, 13), "band between table codes, log frequency linear in code")
        near(vctrl, 0.9 + (600e6 - 800e6 * 0.5 ** (13 / 31)) / 1e9, 1e-6, "starting vctrl from the band's slope")
        # the coarse code nearest the target at mid-code wins, as in the logic's search,
        # even where another coarse code hits the target exactly at a bank end
        path.write_text(COARSE)
        coarse, band, vctrl = jitter.pick_point(jitter.read_tables(path)[1], 27, 1.8)
        check(coarse == 3 and 24 <= band <= 28, "coarse code chosen at the bank's mid-code")
        raises(lambda: jitter.pick_point(blocks, -40, 1.98), "no rows at -40 C")
        raises(lambda: jitter.pick_point({}, 27, 1.8), "no band table")

        for case in ("jitter_short_row.txt", "jitter_word.txt"):
            raises(lambda: jitter.read_tables(ROOT / "tests" / "cases" / case), case)

        text = jitter.format_table("isf", ["temp_c", "phase_rad"], [[27, 0.5], [27, 1.5]])
        path.write_text(text)
        _, blocks = jitter.read_tables(path)
        check(blocks["isf"]["rows"] == [[27, 0.5], [27, 1.5]], "format and read agree")
        raises(lambda: jitter.format_table("isf", ["temp_c", "phase_rad"], [[27]]), "short row written")


def raw_cases():
    cases = ROOT / "tests" / "cases"
    freq, whole, bias = jitter.share_of(*jitter.read_raw(cases / "jitter_noise_raw.txt"), "xbias")
    check(list(freq) == [1e3, 1e6], "rawfile frequencies")
    near(whole[0], 25.0, 1e-12, "rawfile total noise power")
    near(bias[0], 9.0, 1e-12, "bias share, not the .id part again")
    near(bias[1], 0.09, 1e-12, "bias share at the second point")
    near(float(jitter.share_of(*jitter.read_raw(cases / "jitter_noise_raw.txt"), "xldo")[2][0]), 16.0, 1e-12, "other share")
    raises(lambda: jitter.share_of(*jitter.read_raw(cases / "jitter_noise_unequal_raw.txt"), "xbias"), "shares not adding up")
    raises(lambda: jitter.read_raw(cases / "jitter_noise_cut_raw.txt"), "cut rawfile")
    raises(lambda: jitter.read_raw(cases / "jitter_none_raw.txt"), "missing rawfile")


def plot_cases():
    cases = ROOT / "tests" / "cases"
    names, columns = plot_noise.read_psd(cases / "jitter_psd.txt")
    check(names == ["freq_hz", "pump", "total"], "PSD columns")
    # -110 dBc/Hz from 10 kHz to 1 MHz: 2e-11 rad^2/Hz over 0.99 MHz
    expected = math.sqrt(2e-11 * 0.99e6) / (2 * math.pi * 600e6) * 1e12
    near(plot_noise.rms_ps(columns["freq_hz"], columns["total"], 600e6), expected, 1e-9, "rms of a flat PSD")
    try:
        plot_noise.read_psd(cases / "jitter_psd_short.txt")
        check(False, "short PSD row did not fail")
    except ValueError:
        pass


def command_cases():
    # missing environment and a missing header fail with a non-zero exit
    script = str(ROOT / "bench" / "jitter.py")
    with tempfile.TemporaryDirectory() as folder:
        bare = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, script, "--table", f"{folder}/t.txt", "--rundir", folder],
                              env=bare, capture_output=True, text=True)
        check(done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr, "missing environment fails")
        nothing = dict(bare, SIGNOFF_HEADER=f"{folder}/none.spice", SIGNOFF_NETLIST=f"{folder}/none.spice",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        done = subprocess.run([sys.executable, script, "--table", f"{folder}/t.txt", "--rundir", folder],
                              env=nothing, capture_output=True, text=True)
        check(done.returncode != 0 and "not a file" in done.stderr, "missing header fails")
        Path(f"{folder}/h.spice").write_text("* header\n")
        Path(f"{folder}/t.txt").write_text("table isf temp_c phase_rad dphi_per_c\n27 0 1\n")
        given = dict(nothing, SIGNOFF_HEADER=f"{folder}/h.spice", SIGNOFF_NETLIST=f"{folder}/h.spice")
        done = subprocess.run([sys.executable, script, "--table", f"{folder}/t.txt", "--rundir", folder,
                               "--coarse", "3", "--band", "22", "--vctrl", "0.9"], env=given, capture_output=True, text=True)
        check(done.returncode != 0 and "already holds" in done.stderr, "a second append fails")
        done = subprocess.run([sys.executable, script, "--table", f"{folder}/u.txt", "--rundir", folder,
                               "--coarse", "3"], env=given, capture_output=True, text=True)
        check(done.returncode != 0 and "together" in done.stderr, "a partial operating point fails")


def main():
    isf_cases()
    crossing_cases()
    fit_cases()
    table_cases()
    raw_cases()
    plot_cases()
    command_cases()
    if failures:
        print(f"test_jitter.py: {len(failures)} failed")
        return 1
    print("test_jitter.py: all passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
