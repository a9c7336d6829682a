#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_vco.py   tests of the ring measurement code
# ----------------------------------------------------------------------------
import argparse
import contextlib
import io
import math
import os
import sys
import tempfile
from types import SimpleNamespace
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import vco  # noqa: E402
import vco_measure as measure  # noqa: E402

MHZ = 1e6


# ----------------------------------------------------------------------------
# Synthetic ring nets
# ----------------------------------------------------------------------------
def sampled(function, stop, step=5e-12):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [function(t) for t in times]


def sine(frequency, lag_degrees=0.0, amplitude=0.45, offset=0.45):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * (frequency * t - lag_degrees / 360))


# ----------------------------------------------------------------------------
# Waveform files and edges
# ----------------------------------------------------------------------------
class Waves(unittest.TestCase):
    def test_reads_pairs(self):
        times, waves = measure.read_waves(CASES / "vco_waves.txt", ["a", "c"])
        self.assertEqual(times, [0.0, 1e-10, 2e-10, 3e-10])
        self.assertEqual(waves["a"], [0.0, 0.3, 0.9, 0.6])
        self.assertEqual(waves["c"], [0.9, 0.6, 0.0, 0.3])

    def test_garbled_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(CASES / "vco_waves_garbled.txt", ["a", "c"])

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(CASES / "vco_waves.txt", ["a", "c", "vreg"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            measure.read_waves(CASES / "vco_no_such_file.txt", ["a"])

    def test_time_must_rise(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 2e-10, 1e-10], [0, 1, 0])

    def test_crossing_interpolates(self):
        self.assertAlmostEqual(measure.crossings([0, 1e-9, 2e-9], [-1, 1, -1], 0.5)[0], 0.75e-9, delta=1e-15)

    def test_crossing_direction(self):
        rising = measure.crossings([0, 1e-9, 2e-9], [-1, 1, -1], 0.0, True)
        falling = measure.crossings([0, 1e-9, 2e-9], [-1, 1, -1], 0.0, False)
        self.assertAlmostEqual(rising[0], 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(falling[0], 1.5e-9, delta=1e-15)

    def test_average_of_ramp(self):
        self.assertAlmostEqual(measure.average([0, 1, 2], [0, 1, 2], 0.5, 1.5), 1.0)

    def test_average_outside_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.average([0, 1, 2], [0, 1, 2], 0.5, 3)


# ----------------------------------------------------------------------------
# Periods and phases
# ----------------------------------------------------------------------------
class Periods(unittest.TestCase):
    def test_known_frequency(self):
        times, values = sampled(sine(600 * MHZ), 10e-9)
        edges = measure.crossings(times, values, 0.45)
        self.assertAlmostEqual(1 / measure.period(edges), 600 * MHZ, delta=0.01 * MHZ)

    def test_uses_last_periods(self):
        edges = [0, 2e-9, 4e-9, 5e-9, 6e-9, 7e-9]
        self.assertAlmostEqual(measure.period(edges, 3), 1e-9, delta=1e-18)

    def test_unsteady_periods_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.period([0, 1e-9, 2e-9, 3.2e-9], 3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.period([0, 1e-9, 2e-9], 3)

    def test_run_for_periods_known_length(self):
        # the probe of coarse 0, band 31 at ss, -40 C: 8.76 ns, two edges after 10 ns
        edges = [6.72e-9, 15.49e-9, 24.25e-9]
        self.assertAlmostEqual(measure.run_for_periods(edges, 10e-9, 2), 10e-9 + 3.5 * 8.76e-9, delta=1e-15)
        self.assertAlmostEqual(measure.run_for_periods(edges, 10e-9, 2, margin=0), 10e-9 + 3 * 8.76e-9, delta=1e-15)

    def test_run_for_periods_holds_its_edges(self):
        cycle = 8.76e-9
        for lag in range(0, 360, 30):
            stop = measure.run_for_periods([0, cycle], 10e-9, 2)
            times, values = sampled(sine(1 / cycle, lag), stop, 20e-12)
            edges = measure.crossings(times, values, 0.45, True, 10e-9)
            self.assertGreaterEqual(len(edges), 3, msg=f"lag {lag}")

    def test_run_for_periods_needs_two_edges(self):
        for edges in ([], [5e-9], [6e-9, 5e-9]):
            with self.assertRaises(measure.MeasureError, msg=str(edges)):
                measure.run_for_periods(edges, 10e-9, 2)

    def test_quadrature_phases(self):
        frequency = 500 * MHZ
        nets = {}
        for name, lag in zip("abcd", (0, 90, 180, 270)):
            times, values = sampled(sine(frequency, lag), 12e-9)
            nets[name] = measure.crossings(times, values, 0.45)
        lags = measure.phases(nets["a"], {name: nets[name] for name in "bcd"})
        self.assertAlmostEqual(lags["b"], 90, delta=0.2)
        self.assertAlmostEqual(lags["c"], 180, delta=0.2)
        self.assertAlmostEqual(lags["d"], 270, delta=0.2)
        self.assertLess(measure.quadrature_error(lags), 0.2)

    def test_swapped_nets_are_far_from_quadrature(self):
        self.assertAlmostEqual(measure.quadrature_error({"b": 270, "c": 180, "d": 90}), 180)

    def test_static_pair_is_far_from_quadrature(self):
        self.assertAlmostEqual(measure.quadrature_error({"b": 90, "c": 0, "d": 270}), 180)

    def test_worst_phase_picked_in_both_orders(self):
        self.assertAlmostEqual(measure.quadrature_error({"b": 95, "c": 172, "d": 270}), 8)
        self.assertAlmostEqual(measure.quadrature_error({"b": 82, "c": 185, "d": 270}), 8)

    def test_missing_phase_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error({"b": 90, "c": 180})


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------
class Bands(unittest.TestCase):
    def test_span_joins_overlapping_bands(self):
        bands = [(300, 420), (400, 520), (510, 650), (640, 800)]
        self.assertEqual(measure.covered_span(bands, 500), (300, 800))

    def test_span_stops_at_gap(self):
        bands = [(300, 420), (430, 560), (550, 650), (700, 800)]
        self.assertEqual(measure.covered_span(bands, 500), (430, 650))

    def test_span_in_any_order(self):
        bands = [(640, 800), (300, 420), (510, 650), (400, 520)]
        self.assertEqual(measure.covered_span(bands, 500), (300, 800))

    def test_span_through_nested_band(self):
        bands = [(450, 700), (480, 520), (200, 460)]
        self.assertEqual(measure.covered_span(bands, 500), (200, 700))

    def test_target_in_gap_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.covered_span([(300, 480), (520, 600)], 500)

    def test_falling_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.covered_span([(300, 600), (700, 650)], 500)

    def test_garbled_bands_fail(self):
        for bands in ([], [(300, float("nan"))], [(300,)], [(0, 600)]):
            with self.assertRaises(measure.MeasureError, msg=str(bands)):
                measure.covered_span(bands, 500)

    def test_overlap_known_value(self):
        # centres 550 and 500, so a step of 50; overlap 600 - 450 = 150
        self.assertAlmostEqual(measure.least_overlap_pct([(450, 650), (400, 600)]), 300.0)
        # overlap 10 over a step of 50
        self.assertAlmostEqual(measure.least_overlap_pct([(500, 600), (490, 510)]), 20.0)

    def test_overlap_picks_worst_in_both_orders(self):
        wide, narrow = (500, 600), (470, 510)
        first = measure.least_overlap_pct([(530, 630), wide, narrow])
        second = measure.least_overlap_pct([wide, narrow, (440, 480)])
        self.assertAlmostEqual(first, 100 * 10 / 60)
        self.assertAlmostEqual(second, 100 * 10 / 60)

    def test_gap_gives_negative_overlap(self):
        self.assertAlmostEqual(measure.least_overlap_pct([(520, 600), (400, 500)]), 100 * -20 / 110)

    def test_bank_out_of_order_is_a_failing_overlap(self):
        self.assertEqual(measure.least_overlap_pct([(400, 500), (450, 550)]), measure.OUT_OF_ORDER_PCT)
        self.assertEqual(measure.least_overlap_pct([(600, 700), (400, 500), (450, 550)]), measure.OUT_OF_ORDER_PCT)
        self.assertEqual(measure.least_overlap_pct([(450, 550), (400, 500), (400, 500)]), measure.OUT_OF_ORDER_PCT)

    def test_one_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.least_overlap_pct([(400, 500)])

    def test_frequency_change(self):
        self.assertAlmostEqual(measure.frequency_change_pct(600, 603), 0.5)
        self.assertAlmostEqual(measure.frequency_change_pct(600, 597), 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.frequency_change_pct(0, 600)


# ----------------------------------------------------------------------------
# Bench schedule, start-up judgement and figures
# ----------------------------------------------------------------------------
def bank_table(tops, step=0.015, spread=0.15, vlo=0.85, vhi=0.95):
    """Band table of the bench, {(coarse, code): ((f_vlo, vlo), (f_vhi, vhi))},
    with band centres falling by step of tops[coarse] for each code."""
    table = {}
    for coarse, top in tops.items():
        for code in range(vco.BANDS):
            centre = top * (1 - step * code)
            table[(coarse, code)] = ((centre * (1 - spread), vlo), (centre * (1 + spread), vhi))
    return table


def ring_waves(frequency, stop, start_at=0.0, vreg=0.86):
    """Four nets in quadrature about vreg/2 from start_at, all at vreg/2 before."""
    waves = {}
    for name, lag in zip("abcd", (0, 90, 180, 270)):
        net = sine(frequency, lag, vreg / 2, vreg / 2)
        times, waves[name] = sampled(lambda t: net(t - start_at) if t >= start_at else vreg / 2, stop + 20e-12, 20e-12)
    waves["vreg"] = [vreg] * len(times)
    return times, waves


class Schedule(unittest.TestCase):
    def test_windows_open_after_switch(self):
        fast, slow = 5.17e-9, 8.77e-9
        bits, windows = vco.band_schedule((fast, slow))
        self.assertEqual(len(bits), 5)
        self.assertEqual(len(windows), vco.BANDS)
        self.assertAlmostEqual(windows[0][0], vco.SWEEP_SETTLE + vco.SWITCH_PERIODS * fast, delta=1e-15)
        self.assertAlmostEqual(windows[-1][1] - windows[-1][0], vco.DWELL_PERIODS * slow, delta=1e-15)
        self.assertIn(f"{windows[0][1]:.4e} {{vdd*1}}", bits[0])
        for code in range(1, vco.BANDS):
            switch = windows[code - 1][1]
            cycle = fast + (slow - fast) * code / (vco.BANDS - 1)
            self.assertAlmostEqual(windows[code][0] - switch, vco.SWITCH_PERIODS * cycle, delta=1e-15)

    def test_every_window_holds_its_periods(self):
        fast, slow = 5.17e-9, 8.77e-9
        for lag in (0, 120, 240):
            for code in (0, 16, 31):
                cycle = fast + (slow - fast) * code / (vco.BANDS - 1)
                start, stop = vco.band_schedule((fast, slow))[1][code]
                times, values = sampled(sine(1 / cycle, lag), stop, 20e-12)
                edges = measure.crossings(times, values, 0.45, True, start, stop)
                self.assertGreaterEqual(len(edges), vco.SWEEP_PERIODS + 1, msg=f"code {code}, lag {lag}")

    def test_start_window_counts_periods_of_a_slow_ring(self):
        self.assertEqual(vco.start_window(45e-9, 2e-9), (45e-9, 70e-9))
        start, stop = vco.start_window(45e-9, 8.77e-9)
        self.assertEqual(start, 45e-9)
        self.assertAlmostEqual(stop, 45e-9 + vco.START_PERIODS * 8.77e-9, delta=1e-12)

    def test_start_window_ends_on_the_written_stop_time(self):
        # the ramp run of coarse 0 at ss, -40 C: 1.6445e-07 in the deck and wave file
        self.assertEqual(vco.start_window(vco.RAMP_BY, 8.7673e-9)[1], float("1.64450000e-07"))


class Start(unittest.TestCase):
    def test_slow_ring_in_quadrature(self):
        frequency = 114 * MHZ
        start, stop = vco.start_window(45e-9, 1 / frequency)
        times, waves = ring_waves(frequency, stop)
        error, measured, swing, parted = vco.quadrature(times, waves, start, stop)
        self.assertLess(error, 0.5)
        self.assertAlmostEqual(measured, frequency, delta=0.1 * MHZ)
        self.assertAlmostEqual(swing, 1.0, delta=0.01)
        self.assertLess(parted, 1 / frequency / 4)

    def test_fixed_window_is_short_for_a_slow_ring(self):
        times, waves = ring_waves(114 * MHZ, 70e-9)
        with self.assertRaises(measure.MeasureError):
            vco.quadrature(times, waves, 45e-9, 70e-9)

    def test_late_start_is_named(self):
        # the ramp of coarse 0 at ss, -40 C: the nets rest together above vreg/2
        start, stop = vco.start_window(vco.RAMP_BY, 8.7673e-9)
        times = [k * 1e-10 for k in range(1646)]
        waves = {name: [level] * len(times) for name, level in zip("abcd", (0.503, 0.503, 0.510, 0.509))}
        waves["vreg"] = [0.888] * len(times)
        with self.assertRaisesRegex(measure.MeasureError, r"no start in 164\.4 ns: a and c never stand half of vreg "
                                                          r"apart, and a, b, c and d end between 0\.503 and 0\.510 V "
                                                          r"with vreg/2 at 0\.444 V"):
            vco.quadrature(times, waves, start, stop)

    def test_start_inside_window_gives_its_time(self):
        start, stop = vco.start_window(45e-9, 1 / (114 * MHZ))
        times, waves = ring_waves(114 * MHZ, stop, start_at=stop - 20e-9)
        with self.assertRaisesRegex(measure.MeasureError, r"4 needed, a and c apart by half of vreg at 65\.\d ns"):
            vco.quadrature(times, waves, start, stop)


def output_waves(frequency, stop, vdd=1.89, lags=(0, 90, 180, 270), levels=None):
    """Buffer outputs as steep clipped sines; levels maps an output to its
    (low, high) share of vdd."""
    levels = levels or {}
    waves = {}
    for name, lag in zip(vco.OUTPUTS, lags):
        low, high = levels.get(name, (0.0, 1.0))
        net = sine(frequency, lag, 4 * vdd, vdd / 2)
        times, waves[name] = sampled(lambda t: min(max(net(t), low * vdd), high * vdd), stop, 20e-12)
    return times, waves


class Outputs(unittest.TestCase):
    def test_clean_outputs(self):
        times, waves = output_waves(320 * MHZ, 40e-9)
        error, low, high = vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)
        self.assertLess(error, 0.5)
        self.assertEqual((low, high), (0.0, 1.0))

    def test_levels_of_the_worst_output(self):
        for name in ("out0", "out3"):
            levels = {name: (0.15, 0.85), "out1": (0.05, 0.95)}
            times, waves = output_waves(320 * MHZ, 40e-9, levels=levels)
            _, low, high = vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)
            self.assertAlmostEqual(low, 0.15, delta=1e-9, msg=name)
            self.assertAlmostEqual(high, 0.85, delta=1e-9, msg=name)

    def test_one_short_period_counts(self):
        times, waves = output_waves(320 * MHZ, 40e-9)
        waves["out2"] = [min(value, 0.8 * 1.89) if 20e-9 <= moment <= 23e-9 else value
                         for moment, value in zip(times, waves["out2"])]
        _, low, high = vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)
        self.assertEqual(low, 0.0)
        self.assertAlmostEqual(high, 0.8, delta=1e-9)

    def test_swapped_outputs(self):
        times, waves = output_waves(320 * MHZ, 40e-9, lags=(0, 270, 180, 90))
        error, _, _ = vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)
        self.assertAlmostEqual(error, 180.0, delta=0.5)

    def test_quarter_late_output(self):
        times, waves = output_waves(320 * MHZ, 40e-9, lags=(0, 96, 180, 270))
        error, _, _ = vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)
        self.assertAlmostEqual(error, 6.0, delta=0.2)

    def test_stuck_output_fails(self):
        times, waves = output_waves(320 * MHZ, 40e-9)
        waves["out3"] = [0.3 * 1.89] * len(times)
        with self.assertRaisesRegex(measure.MeasureError, "buffer outputs"):
            vco.buffer_outputs(times, waves, 1.89, 10e-9, 40e-9)

    def test_start_file_without_outputs_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(CASES / "vco_waves.txt", vco.START_SIGNALS)


class Figures(unittest.TestCase):
    def test_step_point_inside_window(self):
        # coarse 1, band 6 of a 700 MHz bank: 541.45 to 732.55 MHz over the window
        table = bank_table({0: 500 * MHZ, 1: 700 * MHZ, 3: 900 * MHZ})
        vset, source = vco.step_point(table, {"coarse": 1, "band": 6, "vctrl": 0.88293, "cal_fail": 0})
        self.assertAlmostEqual(vset, 0.85 + 0.1 * 58.55 / 191.1, delta=1e-9)
        self.assertIn("the sweep", source)

    def test_step_point_short_of_600_mhz(self):
        # coarse 3, band 2 reaches 591.2 MHz at vhi, so the step runs there
        table = bank_table({0: 300 * MHZ, 1: 400 * MHZ, 3: 530 * MHZ})
        vset, source = vco.step_point(table, {"coarse": 3, "band": 2, "vctrl": 0.97, "cal_fail": 1})
        self.assertEqual(vset, 0.95)
        self.assertEqual(source, "vhi, as the code reaches only 591.2 MHz there")

    def test_step_point_over_600_mhz(self):
        # coarse 3, band 2 starts at 688.5 MHz at vlo
        table = bank_table({0: 500 * MHZ, 1: 700 * MHZ, 3: 835 * MHZ})
        vset, source = vco.step_point(table, {"coarse": 3, "band": 2, "vctrl": 0.80, "cal_fail": 1})
        self.assertEqual(vset, 0.85)
        self.assertEqual(source, "vlo, as the code runs at 688.5 MHz there")

    def test_step_point_without_the_code_takes_the_preset(self):
        table = bank_table({3: 900 * MHZ})
        vset, source = vco.step_point(table, {"coarse": 1, "band": 6, "vctrl": 0.88293, "cal_fail": 0})
        self.assertEqual(vset, 0.88293)
        self.assertIn("the model's preset", source)

    def test_step_point_on_a_falling_band_fails(self):
        table = bank_table({1: 700 * MHZ})
        table[(1, 6)] = ((640 * MHZ, 0.85), (590 * MHZ, 0.95))
        with self.assertRaises(measure.MeasureError):
            vco.step_point(table, {"coarse": 1, "band": 6, "vctrl": 0.88, "cal_fail": 0})

    def test_startup_known_presets(self):
        point = vco.parse_startup((CASES / "vco_startup_tt.txt").read_text())
        self.assertEqual(point, {"coarse": 1, "band": 6, "vctrl": 0.88293, "cal_fail": 0})

    def test_startup_missing_or_garbled_fails(self):
        for name in ("vco_startup_no_cal_fail.txt", "vco_startup_garbled.txt"):
            with self.assertRaises(measure.MeasureError, msg=name):
                vco.parse_startup((CASES / name).read_text())
        with self.assertRaises(measure.MeasureError):
            vco.parse_startup("")

    def test_startup_out_of_range_fails(self):
        text = (CASES / "vco_startup_tt.txt").read_text()
        for old, new in (("preset_band = 6", "preset_band = 32"), ("preset_coarse = 1", "preset_coarse = 2"),
                         ("preset_vctrl_v = 0.88293", "preset_vctrl_v = -0.1"), ("cal_fail = 0", "cal_fail = 2")):
            with self.assertRaises(measure.MeasureError, msg=new):
                vco.parse_startup(text.replace(old, new))

    def test_logic_point_needs_corner_and_temperature(self):
        arguments = argparse.Namespace(header="h.spice", netlist="n.spice", vdd=1.8, corner=None, temp="27")
        with self.assertRaisesRegex(measure.MeasureError, "no corner or temperature"):
            vco.logic_point(arguments, Path(tempfile.gettempdir()))

    def test_margins_known_values(self):
        # coarse 3, band 2 at vhi: 880 * 0.97 * 1.15 = 981.64 MHz; coarse 0,
        # band 31 at vlo: 500 * 0.535 * 0.85 = 227.375 MHz
        figures, notes = vco.margin_figures(bank_table({0: 500 * MHZ, 1: 700 * MHZ, 3: 880 * MHZ}))
        self.assertEqual(figures, {"search_margin_pct": "63.61", "bottom_margin_pct": "43.16"})
        self.assertEqual(notes, [])

    def test_margins_negative(self):
        # 598.4 MHz at the top, as the extracted ring gives at ss, -40 C, and
        # 421 MHz at the bottom
        table = bank_table({0: 500 * MHZ, 3: 900 * MHZ})
        table[(3, 2)] = ((400 * MHZ, 0.8518), (598.4 * MHZ, 0.9583))
        table[(0, 31)] = ((421 * MHZ, 0.8731), (560 * MHZ, 0.98))
        figures, notes = vco.margin_figures(table)
        self.assertEqual(figures, {"search_margin_pct": "-0.27", "bottom_margin_pct": "-5.25"})
        self.assertEqual(notes, [])

    def test_margins_read_the_right_end(self):
        # vlo and vhi swapped in the table would give 60.00 and -12.50
        table = bank_table({0: 500 * MHZ, 3: 900 * MHZ})
        table[(3, 2)] = ((640 * MHZ, 0.85), (660 * MHZ, 0.95))
        table[(0, 31)] = ((350 * MHZ, 0.85), (450 * MHZ, 0.95))
        figures, _ = vco.margin_figures(table)
        self.assertEqual(figures, {"search_margin_pct": "10.00", "bottom_margin_pct": "12.50"})

    def test_margins_without_their_codes(self):
        figures, notes = vco.margin_figures(bank_table({1: 700 * MHZ}))
        self.assertEqual(figures, {})
        self.assertEqual(notes, ["search_margin_pct not measured: the sweep holds no coarse 3, band 2",
                                 "bottom_margin_pct not measured: the sweep holds no coarse 0, band 31"])

    def test_margins_with_a_garbled_frequency(self):
        table = bank_table({0: 500 * MHZ, 3: 900 * MHZ})
        table[(0, 31)] = ((math.nan, 0.85), (450 * MHZ, 0.95))
        figures, notes = vco.margin_figures(table)
        self.assertEqual(list(figures), ["search_margin_pct"])
        self.assertEqual(notes, ["bottom_margin_pct not measured: coarse 0, band 31 has no valid frequency"])

    def test_band_figures_known_values(self):
        # least overlap at codes 30 and 31: (0.28275 - 0.0045 * 30) / 0.015
        figures, notes = vco.band_figures(bank_table({0: 500 * MHZ, 1: 700 * MHZ, 3: 900 * MHZ}), (0, 1, 3))
        self.assertEqual(figures, {"fmin_mhz": "227.38", "fmax_mhz": "1035.00", "band_overlap_pct": "985.00"})
        self.assertEqual(notes, [])

    def test_band_figures_without_500_mhz(self):
        figures, notes = vco.band_figures(bank_table({0: 300 * MHZ, 1: 350 * MHZ, 3: 400 * MHZ}), (0, 1, 3))
        self.assertEqual(figures, {"band_overlap_pct": "985.00"})
        self.assertEqual(len(notes), 1)
        self.assertIn("fmin_mhz and fmax_mhz not measured: no band holds", notes[0])

    def test_band_figures_with_a_falling_band(self):
        table = bank_table({0: 500 * MHZ, 1: 700 * MHZ, 3: 900 * MHZ})
        table[(1, 7)] = ((600 * MHZ, 0.85), (590 * MHZ, 0.95))
        figures, notes = vco.band_figures(table, (0, 1, 3))
        self.assertEqual(figures, {})
        self.assertEqual(len(notes), 2)


class Simulator(unittest.TestCase):
    def run_with(self, body):
        """run_ngspice with an ngspice stand-in that runs body."""
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            stand_in = folder / "ngspice"
            stand_in.write_text(f"#!/bin/sh\n{body}\n")
            stand_in.chmod(0o755)
            with mock.patch.dict(os.environ, {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}), \
                    contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                return vco.run_ngspice(folder, "deck", "* deck\n.end\n")

    def test_clean_run_returns_its_log(self):
        self.assertIn("WINDOW levels 0.85 0.90 0.95", self.run_with("echo WINDOW levels 0.85 0.90 0.95"))

    def levels_with(self, body, vdd=1.8):
        """window_levels with an ngspice stand-in that runs body."""
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            stand_in = folder / "ngspice"
            stand_in.write_text(f"#!/bin/sh\n{body}\n")
            stand_in.chmod(0o755)
            arguments = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=vdd)
            with mock.patch.dict(os.environ, {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}), \
                    contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                return vco.window_levels(arguments, folder)

    def test_window_levels_known_values(self):
        self.assertEqual(self.levels_with("echo WINDOW levels 0.8517 0.9172 0.9827"), [0.8517, 0.9172, 0.9827])

    def test_window_levels_that_cannot_serve_fail(self):
        for body in ("echo WINDOW levels 0.8517 0.9827", "echo WINDOW levels 0.9827 0.9172 0.8517",
                     "echo WINDOW levels 0.8517 0.9172 1.95", "echo WINDOW levels 0.8517 x 0.9827", "echo done"):
            with self.assertRaises(SystemExit, msg=body):
                self.levels_with(body)

    def test_failed_runs_exit_non_zero(self):
        for body in ("exit 1", "echo 'Error: no such vector a'", "echo 'doAnalyses: TRAN:  Timestep too small'",
                     "echo 'simulation(s) aborted'"):
            with self.assertRaises(SystemExit, msg=body) as raised:
                self.run_with(body)
            self.assertEqual(raised.exception.code, 1, msg=body)


# ----------------------------------------------------------------------------
# One stage
# ----------------------------------------------------------------------------
def stage_waves(frequency, delay, stop=12e-9):
    """Input difference a - c and output difference d - b of an inverting
    stage whose output lags the inverted input by delay."""
    times, stage_in = sampled(sine(frequency, 0, 0.9, 0.0), stop)
    lag = 360 * delay * frequency + 180
    return times, stage_in, sampled(sine(frequency, lag, 0.9, 0.0), stop)[1]


class Stage(unittest.TestCase):
    def test_quarter_period_stage(self):
        frequency = 600 * MHZ
        times, stage_in, stage_out = stage_waves(frequency, 1 / frequency / 4)
        delay = measure.stage_delay(times, stage_in, stage_out)
        self.assertAlmostEqual(delay, 1 / frequency / 4, delta=0.5e-12)
        self.assertAlmostEqual(measure.excess_phase_deg(delay, frequency), 90, delta=0.2)
        self.assertAlmostEqual(measure.predicted_frequency(delay), frequency, delta=1 * MHZ)

    def test_slow_stage(self):
        frequency = 600 * MHZ
        times, stage_in, stage_out = stage_waves(frequency, 500e-12)
        delay = measure.stage_delay(times, stage_in, stage_out)
        self.assertAlmostEqual(delay, 500e-12, delta=0.5e-12)
        self.assertAlmostEqual(measure.excess_phase_deg(delay, frequency), 108, delta=0.2)
        self.assertAlmostEqual(measure.predicted_frequency(delay), 500 * MHZ, delta=1 * MHZ)

    def test_non_inverting_output_is_half_a_period_off(self):
        frequency = 600 * MHZ
        times, stage_in, stage_out = stage_waves(frequency, 1 / frequency / 4)
        delay = measure.stage_delay(times, stage_in, [-value for value in stage_out])
        self.assertAlmostEqual(measure.excess_phase_deg(delay, frequency), 270, delta=0.2)

    def test_prediction_error_both_ways(self):
        self.assertAlmostEqual(measure.prediction_error_pct(660 * MHZ, 600 * MHZ), 10)
        self.assertAlmostEqual(measure.prediction_error_pct(540 * MHZ, 600 * MHZ), 10)

    def test_dead_output_fails(self):
        frequency = 600 * MHZ
        times, stage_in, _ = stage_waves(frequency, 1 / frequency / 4)
        with self.assertRaises(measure.MeasureError):
            measure.stage_delay(times, stage_in, [0.3] * len(times))

    def test_short_run_fails(self):
        frequency = 600 * MHZ
        times, stage_in, stage_out = stage_waves(frequency, 1 / frequency / 4, stop=4e-9)
        with self.assertRaises(measure.MeasureError):
            measure.stage_delay(times, stage_in, stage_out)

    def test_bad_delay_fails(self):
        for delay in (0, -1e-12):
            with self.assertRaises(measure.MeasureError):
                measure.predicted_frequency(delay)
            with self.assertRaises(measure.MeasureError):
                measure.excess_phase_deg(delay, 600 * MHZ)

    def test_one_period_repeats(self):
        frequency = 500 * MHZ
        times, values = sampled(sine(frequency), 6e-9)
        moments, period = measure.one_period(times, values, 2e-9, 1 / frequency, 100)
        self.assertEqual(len(moments), 101)
        self.assertEqual(period[0], period[-1])
        self.assertAlmostEqual(moments[-1], 2e-9, delta=1e-18)
        self.assertAlmostEqual(period[25], 0.9, delta=1e-3)
        self.assertAlmostEqual(period[75], 0.0, delta=1e-3)

    def test_period_outside_run_fails(self):
        times, values = sampled(sine(500 * MHZ), 3e-9)
        with self.assertRaises(measure.MeasureError):
            measure.one_period(times, values, 2e-9, 2e-9, 100)


if __name__ == "__main__":
    unittest.main()
