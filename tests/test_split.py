#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_split.py   split bench stand-ins and measurements, known answers
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pll  # noqa: E402
import split  # noqa: E402

CASES = ROOT / "tests" / "cases" / "split"
TABLE = CASES / "tables_ff.txt"
VDD = 1.89
START = 20e-9


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------
def square(t, period, delay, vdd=VDD, edge=50e-12):
    """Square wave rising at delay + k period, with linear edges."""
    phase = (t - delay) % period
    if phase < edge:
        return vdd * phase / edge
    if phase < period / 2:
        return vdd
    if phase < period / 2 + edge:
        return vdd * (1 - (phase - period / 2) / edge)
    return 0.0


def write_cycles(path, error, pump_sign, cycles=12, skip_output=None):
    """ref, fb, out, isupply and ipump over whole reference cycles.

    The divided clock is late by error, out runs at N times the reference in
    step with it, and the pump carries pump_sign times 10 uA for |error| from
    the earlier edge of each pair. isupply is 5 mA throughout.
    """
    period = split.PERIOD
    start = START
    step = 5e-12
    lines = ["time ref fb out isupply ipump"]
    count = int((start + cycles * period) / step)
    output_period = period / split.RATIO
    for k in range(count):
        t = k * step
        ref = square(t, period, start) if t >= start - 1e-9 else 0.0
        fb = square(t, period, start + error) if t >= start + error - 1e-9 else 0.0
        out = square(t, output_period, start + error - 1e-9)
        if math.floor((t - start - error + 1e-9) / output_period) == skip_output:
            out = 0.0
        phase = (t - start - min(error, 0)) % period
        ipump = pump_sign * 10e-6 if t >= start + min(error, 0) - 1e-12 and phase < abs(error) else 0.0
        lines.append(f"{t:.6e} {ref:.6f} {fb:.6f} {out:.6f} 5e-3 {ipump:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


class Measurements(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "cycles.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_rising_edges_at_known_times(self):
        times = [k * 1e-12 for k in range(4001)]
        values = [square(t, 1e-9, 0.2e-9) for t in times]
        edges = split.rising_edges(times, values, VDD / 2, 0.1 * VDD)
        self.assertEqual(len(edges), 4)
        for k, edge in enumerate(edges):
            self.assertAlmostEqual(edge, 0.2e-9 + k * 1e-9 + 25e-12, delta=1e-13)

    def test_counts_between_marks(self):
        self.assertEqual(split.counts_between([0.5, 1.5, 1.7, 2.0, 3.5], [0, 1, 2, 3]), [1, 2, 1])

    def test_charge_of_a_pulse(self):
        times = [0, 1e-9, 1.0001e-9, 1.1e-9, 1.1001e-9, 2e-9]
        current = [0, 0, 10e-6, 10e-6, 0, 0]
        self.assertAlmostEqual(split.charge(times, current, 0, 2e-9) * 1e15, 1.0, delta=0.01)
        with self.assertRaises(split.BenchError):
            split.charge(times, current, 0, 3e-9)

    def test_correction_sign_both_ways(self):
        self.assertEqual(split.correction_sign(-100e-12, -1e-15), 1)
        self.assertEqual(split.correction_sign(100e-12, 1e-15), 1)
        self.assertEqual(split.correction_sign(-100e-12, 1e-15), -1)
        self.assertEqual(split.correction_sign(100e-12, -1e-15), -1)
        with self.assertRaises(split.BenchError):
            split.correction_sign(0, 1e-15)

    def test_cycles_with_a_late_divided_clock(self):
        write_cycles(self.path, 200e-12, 1)
        found = split.cycle_figures(self.path, VDD, START, 10)
        self.assertEqual(found["divided_count_min"], 12)
        self.assertEqual(found["divided_count_max"], 12)
        self.assertAlmostEqual(found["first_error_ps"], 200, delta=1)
        self.assertAlmostEqual(found["first_charge_fc"], 2.0, delta=0.1)
        self.assertAlmostEqual(found["total_charge_fc"], 20.0, delta=1)
        self.assertEqual(split.correction_sign(found["first_error_ps"], found["first_charge_fc"]), 1)

    def test_cycles_with_an_early_divided_clock_and_the_wrong_pump(self):
        write_cycles(self.path, -150e-12, 1)
        found = split.cycle_figures(self.path, VDD, START, 10)
        self.assertAlmostEqual(found["first_error_ps"], -150, delta=1)
        self.assertAlmostEqual(found["first_charge_fc"], 1.5, delta=0.1)
        self.assertEqual(split.correction_sign(found["first_error_ps"], found["first_charge_fc"]), -1)

    def test_a_missing_output_edge_shows_in_the_count(self):
        write_cycles(self.path, 100e-12, -1, skip_output=3 * split.RATIO + 5)
        found = split.cycle_figures(self.path, VDD, START, 10)
        self.assertEqual(found["divided_count_min"], 11)
        self.assertEqual(found["divided_count_max"], 12)

    def test_too_few_cycles_fail(self):
        write_cycles(self.path, 100e-12, 1, cycles=7)
        with self.assertRaises(split.BenchError):
            split.cycle_figures(self.path, VDD, START, 10)

    def test_free_running_frequency(self):
        period = 1 / 601.2e6
        step = 10e-12
        lines = ["time out"] + [f"{k * step:.6e} {square(k * step, period, 0.3e-9):.6f}" for k in range(int(80e-9 / step))]
        self.path.write_text("\n".join(lines) + "\n")
        self.assertAlmostEqual(split.free_running_hz(self.path, VDD, 20e-9, 70e-9) / 601.2e6, 1, delta=1e-6)
        self.assertAlmostEqual(split.free_running_hz(self.path, VDD, 40e-9, 61e-9) / 601.2e6, 1, delta=1e-6)
        with self.assertRaises(split.BenchError):
            split.free_running_hz(self.path, VDD, 40e-9, 59e-9)
        self.path.write_text(self.path.read_text().replace("time out", "time fb"))
        with self.assertRaises(split.BenchError):
            split.free_running_hz(self.path, VDD, 20e-9, 70e-9)

    def test_garbled_missing_and_empty_waves_fail(self):
        write_cycles(self.path, 100e-12, 1)
        lines = self.path.read_text().splitlines()
        for text in ("\n".join(lines[:50] + ["1e-9 0.1 x 0.2 5e-3 0"] + lines[50:]),
                     "\n".join(lines[:50] + ["1e-9 0.1"] + lines[50:]),
                     "\n".join(line.rsplit(" ", 1)[0] for line in lines),
                     ""):
            self.path.write_text(text + "\n")
            with self.assertRaises(split.BenchError):
                split.cycle_figures(self.path, VDD, START, 10)
        self.path.unlink()
        with self.assertRaises(split.BenchError):
            split.cycle_figures(self.path, VDD, START, 10)


# ----------------------------------------------------------------------------
# Figures read from the runs and from reif_measure
# ----------------------------------------------------------------------------
class SettlingFigures(unittest.TestCase):
    log = (CASES / "settling.log").read_text()

    def test_known_log(self):
        found = split.settling_figures(self.log, VDD)
        self.assertEqual(found["final_band"], 2)
        self.assertEqual(found["final_n"], 12)
        self.assertAlmostEqual(found["lock_at_s"], 41.2106e-6)
        self.assertAlmostEqual(found["release_at_s"], 34.8106e-6)
        self.assertAlmostEqual(found["vctrl_release_v"], 0.986291)
        self.assertAlmostEqual(found["vctrl_end_v"], 0.922222)
        self.assertAlmostEqual(found["zero_end_v"], 0.922222)
        self.assertAlmostEqual(found["vreg_end_v"], 0.916225)

    def test_missing_garbled_and_repeated_figures_fail(self):
        for bad in (self.log.replace("final_band = 2\n", ""),
                    self.log.replace("vreg_end_v = 0.916225\n", ""),
                    self.log.replace("zero_end_v = 0.922222", "zero_end_v = 0.92x"),
                    self.log.replace("lock_at_s = 4.12106E-05", "lock_at_s = "),
                    self.log.replace("lock_at_s = 4.12106E-05\n", ""),
                    self.log + "vctrl_end_v = 0.9\n",
                    self.log + "final_n = 8\n",
                    ""):
            with self.assertRaises(split.BenchError):
                split.settling_figures(bad, VDD)

    def test_release_figures(self):
        found = split.settling_figures(self.log, VDD)
        self.assertAlmostEqual(found["zero_release_v"], 0.987732)
        self.assertEqual((found["release_coarse"], found["release_band"], found["release_icp_sel"]), (1, 2, 11))
        for bad in (self.log.replace("release_icp_sel = 11\n", ""), self.log + "zero_release_v = 0.9\n",
                    self.log.replace("zero_release_v = 0.987732", "zero_release_v = 0.98x")):
            with self.assertRaises(split.BenchError):
                split.settling_figures(bad, VDD)


class SettlingState(unittest.TestCase):
    log = (CASES / "settling.log").read_text()
    step = 43.8e-6

    def state(self, step=None, **changes):
        found = split.settling_figures(self.log, VDD) | changes
        return split.logic_state(found, step or self.step)

    def test_locked_run(self):
        figures, failures = self.state()
        self.assertEqual(failures, [])
        self.assertAlmostEqual(figures["lock_after_release_us"], 6.4, places=6)
        self.assertAlmostEqual(figures["zero_release_v"], 0.987732)
        self.assertEqual(figures["band_release"], 2)
        self.assertAlmostEqual(figures["step_us"], 43.8)

    def test_no_lock(self):
        figures, failures = self.state(lock_seen=0, final_lock=0)
        self.assertNotIn("lock_asserted_us", figures)
        self.assertEqual(failures, ["lock never asserted"])

    def test_lock_after_the_step_fails(self):
        _, failures = self.state(step=41.2e-6)
        self.assertEqual(len(failures), 1)
        self.assertIn("after the step", failures[0])
        self.assertEqual(self.state(step=41.22e-6)[1], [])

    def test_lock_lost_cal_fail_and_a_preset_left_on(self):
        self.assertEqual(self.state(final_lock=0)[1], ["lock fell before the end of the run"])
        self.assertEqual(len(self.state(final_cal_fail=1, final_pre=3)[1]), 2)

    def test_release_before_reset_or_after_the_step(self):
        for release in (0.0, 44e-6):
            with self.assertRaises(split.BenchError):
                self.state(release_at_s=release)


class StepPlacement(unittest.TestCase):
    def test_midway_after_the_model_lock_and_margin(self):
        for lock_time in (41.2e-6, 20.0e-6, 20.011e-6):
            step, stop = split.step_placement(lock_time)
            earliest = split.RESET_RELEASE + lock_time + split.LOCK_MARGIN
            self.assertGreaterEqual(step, earliest)
            self.assertLess(step, earliest + split.PERIOD)
            cycles = (step - split.FIRST_EDGE) / split.PERIOD
            self.assertAlmostEqual(cycles - math.floor(cycles), 0.5, places=6)
            self.assertAlmostEqual(stop - step, 4.86e-6, places=12)

    def test_known_answer_and_a_later_lock(self):
        step, _ = split.step_placement(41.2e-6)
        self.assertAlmostEqual(step, 43.8e-6, delta=1e-12)
        self.assertGreater(split.step_placement(42.2e-6)[0], step)

    def test_no_lock_time_fails(self):
        for lock_time in (0.0, -1e-6, float("nan")):
            with self.assertRaises(split.BenchError):
                split.step_placement(lock_time)


class SettlingDeck(unittest.TestCase):
    def test_auto_mode_from_reset_with_the_product_logic(self):
        arguments = type("Arguments", (), {"header": "h.spice", "netlist": "n.spice", "vdd": VDD})()
        deck = split.settling_deck(arguments, Path("core.spice"), 43.8e-6, 48.66e-6, 200e-12)
        self.assertNotIn(".ic", deck)
        self.assertIn(f'simulation="{ROOT}/build/cosim/reif_ctrl_cosim.so"', deck)
        self.assertEqual(deck.count(" d_cosim "), 1)
        for name in ("bias_en", "ldo_en", "pre0", "pre1", "pump_en"):
            self.assertNotIn(f"v{name} ", deck)
            self.assertNotIn(f"logic_{name}", deck)
        self.assertIn("vwe we 0 dc 0", deck)
        self.assertIn("tran 2e-10 4.867e-05 0 2e-10", deck)
        self.assertIn("meas tran zero_release find v(xcore.xlpf.zero) when v(pump_en)=0.945 rise=1", deck)
        self.assertIn("let release_band = 1 * (at_band0 gt 0.945) + 2 * (at_band1 gt 0.945)", deck)


class LockFigures(unittest.TestCase):
    text = (CASES / "lock.txt").read_text()

    def test_known_output(self):
        found = split.lock_figures(self.text)
        self.assertEqual(found, {"lock_error_ps": 14.52, "mean_error_last_ps": -2.87, "mean_error_before_ps": -3.21})

    def test_missing_garbled_and_unparsed_lines_fail(self):
        for bad in (self.text.replace("lock_error_ps = 14.52\n", ""),
                    self.text.replace("14.52", "14.5x"),
                    self.text + "no lock figure\n",
                    ""):
            with self.assertRaises(split.BenchError):
                split.lock_figures(bad)


class SpurFigures(unittest.TestCase):
    text = (CASES / "spur.txt").read_text()

    def test_known_output(self):
        found = split.spur_figures(0, self.text, "")
        self.assertEqual(found["output_edges"], 96)
        self.assertAlmostEqual(found["spur_dbc"], -71.35)
        self.assertAlmostEqual(found["power_mw"], 8.3127)
        self.assertAlmostEqual(found["output_mhz"], 600.0021)

    def test_wrong_count_missing_and_garbled_output_fail(self):
        cases = [(3, self.text.split("spur_dbc")[0], "no spur figure: 95 output edges in the last 8 reference cycles"),
                 (2, "", "reif_measure: no column out"),
                 (0, self.text.replace("output_edges = 96", "output_edges = 95"), ""),
                 (0, self.text.replace("power_mw = 8.3127\n", ""), ""),
                 (0, self.text.replace("-71.35", "-71.3.5"), ""),
                 (0, self.text + "spur window 2\n", ""),
                 (0, "", "")]
        for code, text, error in cases:
            with self.assertRaises(split.BenchError):
                split.spur_figures(code, text, error)


class DividerStart(unittest.TestCase):
    log = (CASES / "divider_start.log").read_text()

    def test_known_log(self):
        found = split.divider_start(self.log)
        self.assertEqual(found["counts"], {8: 8, 12: 12})
        self.assertEqual(found["lead"], 0)
        self.assertAlmostEqual(found["edge_s"], 332.4e-12, delta=0.1e-12)

    def test_a_first_edge_a_tap_period_late_is_a_lead_of_one(self):
        period = 1 / split.loop.TARGET_HZ
        text = self.log
        for name in ("first8_s", "second8_s", "low8_s", "high8_s", "first12_s", "second12_s", "low12_s", "high12_s"):
            value = split.values_of(self.log)[name]
            text = text.replace(f"{name} = ", f"{name} = {value + period:.6e}\n#")
        found = split.divider_start(text)
        self.assertEqual(found["counts"], {8: 9, 12: 13})
        self.assertEqual(found["lead"], 1)

    def test_leads_that_differ_with_n_fail_in_both_orders(self):
        period = 1 / split.loop.TARGET_HZ
        values = split.values_of(self.log)
        for ratio in (8, 12):
            text = self.log.replace(f"first{ratio}_s = ", f"first{ratio}_s = {values[f'first{ratio}_s'] + period:.6e}\n#")
            text = text.replace(f"second{ratio}_s = ",
                                f"second{ratio}_s = {values[f'second{ratio}_s'] + period:.6e}\n#")
            with self.assertRaises(split.BenchError):
                split.divider_start(text)

    def test_wrong_period_missing_and_garbled_figures_fail(self):
        for bad in (self.log.replace("second12_s = 4.62333e-08", "second12_s = 4.79e-08"),
                    self.log.replace("high12_s = 4.64357e-08\n", ""),
                    self.log.replace("release_s = 6.8667e-09", "release_s = 6.8x"),
                    self.log.replace("high12_s = 4.64357e-08", "high12_s = 4.60e-08"),
                    ""):
            with self.assertRaises(split.BenchError):
                split.divider_start(bad)


class ModelStep(unittest.TestCase):
    """reif_model step from the tt settling run's release, on the model bench's tt table."""
    table = ROOT / "tests" / "cases" / "tables_tt.txt"

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_step(self, plate=0.987732, extra=()):
        words = [split.MODEL, "step", self.table, "--ratio", "12", "--coarse", "1", "--band", "2",
                 "--icp-sel", "11", "--vctrl", "0.986291", "--plate", str(plate), "--step-s", "1e-9",
                 "--step-at-s", "9.0e-6", "--stop-s", "13.86e-6", "--trace", self.folder / "phase.txt", *extra]
        return subprocess.run([str(word) for word in words], capture_output=True, text=True)

    def traces(self, plate=0.987732):
        done = self.run_step(plate, ("--vctrl-trace", self.folder / "vctrl.txt", "--before-s", "1e-9"))
        self.assertEqual(done.returncode, 0, done.stderr)
        read = lambda name: [tuple(map(float, line.split())) for line in
                             (self.folder / name).read_text().splitlines()[1:]]
        return read("phase.txt"), read("vctrl.txt")

    def test_one_phase_line_a_reference_edge_through_the_pull_in(self):
        # A slip leaves a reference edge unpaired, so a gap may span whole periods, and the step adds 1 ns.
        phase, _ = self.traces()
        gaps = [later[0] - earlier[0] for earlier, later in zip(phase, phase[1:])]
        periods = [(gap - (1e-9 if earlier[0] < 9e-6 <= later[0] else 0)) / split.PERIOD
                   for gap, earlier, later in zip(gaps, phase, phase[1:])]
        self.assertTrue(all(count >= 0.999 and abs(count - round(count)) < 1e-3 for count in periods),
                        "phase trace repeats or splits a reference edge")
        self.assertGreater(len(phase), 0.9 * 13.86e-6 / split.PERIOD)

    def test_vctrl_held_to_the_release_then_pulled_in(self):
        _, vctrl = self.traces()
        self.assertEqual(vctrl[0], (-2e-9, 0.986291))
        self.assertAlmostEqual(vctrl[1][0], 18e-9, delta=1e-15)
        self.assertLess(vctrl[1][1], 0.986291)
        self.assertAlmostEqual(vctrl[-1][1], 0.916, delta=0.005)

    def test_a_higher_plate_holds_vctrl_higher(self):
        _, low = self.traces(plate=0.980)
        _, high = self.traces(plate=0.990)
        self.assertGreater(high[1][1] - low[1][1], 1e-3)
        self.assertGreater(high[4][1] - low[4][1], 2e-3)

    def test_vctrl_trace_needs_its_lead(self):
        vctrl = self.folder / "vctrl.txt"
        self.assertNotEqual(self.run_step(extra=("--vctrl-trace", vctrl)).returncode, 0)
        self.assertNotEqual(self.run_step(extra=("--vctrl-trace", vctrl, "--before-s", "15e-9")).returncode, 0)


class ModelLockTime(unittest.TestCase):
    STARTUP = "preset_coarse = 1\npreset_band = 2\npreset_icp_sel = 11\npreset_vctrl_v = 0.92178\n"

    def presets(self, text, need_lock_time=True):
        saved_run, saved_environment = pll.run, dict(os.environ)
        pll.run = lambda words, what, capture=False: text if capture else ""
        os.environ.update(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_VDD="1.8")
        try:
            return pll.corner_presets(Path("/nonexistent"), need_lock_time)
        finally:
            pll.run = saved_run
            os.environ.clear()
            os.environ.update(saved_environment)

    def test_lock_time_read_for_the_split(self):
        _, _, presets, lock_time = self.presets(self.STARTUP + "lock_time_us = 41.20\n")
        self.assertAlmostEqual(lock_time, 41.2e-6, delta=1e-15)
        self.assertEqual(presets["preset_band"], "2")

    def test_missing_or_garbled_lock_time_fails_the_split_only(self):
        for text in (self.STARTUP, self.STARTUP + "lock_time_us = 41.2x\n"):
            with self.assertRaises(pll.BenchError):
                self.presets(text)
        self.assertIsNone(self.presets(self.STARTUP, need_lock_time=False)[3])


class LoopRunChoice(unittest.TestCase):
    def choose(self, **environment):
        saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_CORNER", "REIF_LOOP_RUN")}
        try:
            os.environ.update(environment)
            return pll.loop_run()
        finally:
            for name, value in saved.items():
                os.environ.pop(name, None)
                if value is not None:
                    os.environ[name] = value

    def test_split_at_every_corner(self):
        self.assertEqual(self.choose(SIGNOFF_CORNER="tt"), ("tt", "split"))
        self.assertEqual(self.choose(SIGNOFF_CORNER="ff"), ("ff", "split"))
        self.assertEqual(self.choose(SIGNOFF_CORNER="ss"), ("ss", "split"))
        self.assertEqual(self.choose(SIGNOFF_CORNER="ss_cold"), ("ss_cold", "whole"))
        self.assertEqual(self.choose(), ("unnamed corner", "whole"))

    def test_override_either_way_and_a_wrong_name_fails(self):
        self.assertEqual(self.choose(SIGNOFF_CORNER="tt", REIF_LOOP_RUN="whole"), ("tt", "whole"))
        self.assertEqual(self.choose(SIGNOFF_CORNER="ss", REIF_LOOP_RUN="split"), ("ss", "split"))
        with self.assertRaises(pll.BenchError):
            self.choose(SIGNOFF_CORNER="tt", REIF_LOOP_RUN="Split")


# ----------------------------------------------------------------------------
# Table, fits and netlists
# ----------------------------------------------------------------------------
class Fits(unittest.TestCase):
    def test_fit_passes_through_the_table(self):
        fits = split.ring_fits(TABLE)
        blocks, _ = split.read_table(TABLE)
        for row in blocks["band"]:
            hz = split.ring_hz(fits, int(row["coarse"]), int(row["band"]), row["vreg_v"])
            self.assertAlmostEqual(hz / row["freq_hz"], 1, delta=1e-6)

    def test_coarse_two_is_coarse_one(self):
        fits = split.ring_fits(TABLE)
        self.assertEqual(split.ring_hz(fits, 2, 18, 0.9), split.ring_hz(fits, 1, 18, 0.9))
        self.assertNotAlmostEqual(split.ring_hz(fits, 3, 18, 0.9) / split.ring_hz(fits, 1, 18, 0.9), 1, delta=0.05)

    def test_between_band_codes_the_period_is_interpolated(self):
        fits = split.ring_fits(TABLE)
        low, middle, high = (split.ring_hz(fits, 1, band, 0.9) for band in (0, 16, 31))
        between = split.ring_hz(fits, 1, 8, 0.9)
        self.assertTrue(middle < between < low)
        self.assertTrue(high < middle)

    def test_garbled_tables_fail(self):
        text = TABLE.read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            for bad in (text.replace("-40 1 16 0.90308", "-40 1 16 x0.90308"),
                        text.replace("-40 1 16 0.90308 6.36807e+08", "-40 1 16 0.90308"),
                        text.replace("table band", "table bands"),
                        "\n".join(line for line in text.splitlines() if not line.startswith("-40 1 "))):
                path.write_text(bad)
                with self.assertRaises(split.BenchError):
                    split.ring_fits(path)
            with self.assertRaises(split.BenchError):
                split.read_table(Path(folder) / "missing.txt")

    def test_trim_moves_the_ring_to_the_target_either_way(self):
        fits = split.ring_fits(TABLE)
        for factor in (1.005, 0.995):
            vreg = 0.88
            measured = split.ring_hz(fits, 1, 18, vreg)
            shift = split.trim_volts(fits, 1, 18, vreg, measured, measured / factor)
            self.assertEqual(shift < 0, factor > 1)
            self.assertAlmostEqual(split.ring_hz(fits, 1, 18, vreg + shift) * factor / measured, 1, delta=1e-4)

    def test_start_trim_reaches_the_target_with_a_slope_off_the_table(self):
        fits = split.ring_fits(TABLE)
        start = {"vctrl_end_v": 0.89, "zero_end_v": 0.889, "vreg_end_v": 0.88}
        slope = (split.ring_hz(fits, 1, 18, 0.881) - split.ring_hz(fits, 1, 18, 0.879)) / 2e-3
        for offset, factor in ((0.005, 0.7), (-0.004, 1.4)):
            ring = lambda volts: split.loop.TARGET_HZ * (1 + offset) + factor * slope * (volts["vctrl_end_v"] - 0.89)
            trimmed, tried = split.trim_start(ring, start, fits, 1, 18)
            self.assertLessEqual(abs(ring(trimmed) / split.loop.TARGET_HZ - 1), split.TRIM_TOLERANCE)
            self.assertEqual(tried[0], (0.89, split.loop.TARGET_HZ * (1 + offset)))
            self.assertAlmostEqual(trimmed["zero_end_v"] - trimmed["vctrl_end_v"], -1e-3, delta=1e-9)
            self.assertEqual(trimmed["vctrl_end_v"] < 0.89, offset > 0)

    def test_start_trim_fails_on_a_ring_that_does_not_follow(self):
        fits = split.ring_fits(TABLE)
        start = {"vctrl_end_v": 0.89, "zero_end_v": 0.89, "vreg_end_v": 0.88}
        for ring in (lambda volts: 601e6, lambda volts: 601e6 - 2e9 * (volts["vctrl_end_v"] - 0.89)):
            with self.assertRaises(split.BenchError):
                split.trim_start(ring, start, fits, 1, 18)
        trimmed, tried = split.trim_start(lambda volts: split.loop.TARGET_HZ, start, fits, 1, 18)
        self.assertEqual((trimmed, len(tried)), (start, 1))

    def test_start_trim_takes_the_table_slope_over_a_change_within_resolution(self):
        # the second reading rises by 1e-5 of the target where the trim asked for a fall of 5e-4
        fits = split.ring_fits(TABLE)
        start = {"vctrl_end_v": 0.89, "zero_end_v": 0.89, "vreg_end_v": 0.88}
        target = split.loop.TARGET_HZ
        readings = iter((target * 1.0005, target * 1.00051, target))
        trimmed, tried = split.trim_start(lambda volts: next(readings), start, fits, 1, 18)
        self.assertEqual(len(tried), 3)
        self.assertLess(tried[1][0], tried[0][0])
        self.assertLess(tried[2][0], tried[1][0])

    def test_divider_delay_from_the_table(self):
        self.assertAlmostEqual(split.divider_delay(TABLE), 3.62234e-10)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text(TABLE.read_text().replace("table divider temp_c delay_s\n-40 3.62234e-10\n", ""))
            with self.assertRaises(split.BenchError):
                split.divider_delay(path)

    def test_core_variant_replaces_ring_buffers_divider_and_taps(self):
        text = split.core_variant(split.CORE.read_text(), "reif_core_split", standin=split.STANDIN)
        self.assertIn(".subckt reif_core_split ", text)
        self.assertRegex(text, r"(?m)^xring vdd vss vreg band0 band1 band2 band3 band4 coarse0 coarse1 "
                               r"n0 n1 n2 n3 div_rstb divout reif_ring_div_fit$")
        self.assertNotRegex(text, r"(?m) (reif_osc|reif_buf|reif_div)$")
        self.assertNotRegex(text, r"\btap[0-3]\b")
        for block in ("reif_bias", "reif_pfd", "reif_cp", "reif_lpf", "reif_window", "reif_ldo"):
            self.assertRegex(text, rf"(?m) {block}$")
        self.assertRegex(text, r"(?m)^cw_vreg vreg vss 30f")
        self.assertRegex(text, r"(?m)^cw_divout divout vss 10f")

    def test_core_variant_probes_the_pump(self):
        probe = split.core_variant(split.CORE.read_text(), "reif_core_probe", pump_probe=True)
        self.assertRegex(probe, r"(?m)^xcp .* pump reif_cp$")
        self.assertIn("vpump pump vctrl 0", probe)
        self.assertRegex(probe, r"(?m)^xosc .* reif_osc$")

    def test_core_variant_of_another_core_fails(self):
        core = split.CORE.read_text()
        for bad in (core.replace("reif_div\n", "reif_divider\n"),
                    core.replace("xbuf3 ", "* xbuf3 "),
                    core.replace(".ends reif_core", "cstray a vss 1f\n.ends reif_core")):
            with self.assertRaises(split.BenchError):
                split.core_variant(bad, "x", standin=split.STANDIN)
        with self.assertRaises(split.BenchError):
            split.core_variant(core.replace("reif_cp", "reif_pump"), "x", pump_probe=True)


# ----------------------------------------------------------------------------
# Stand-in in ngspice
# ----------------------------------------------------------------------------
DELAY = 3.62234e-10
EDGE = 300e-12


def standin_run(fits, lines, measures, vreg=0.9, coarse=1, band=18, ratio=12, release=(50e-9,), stop=200e-9,
                step=50e-12, lead=0, delay=DELAY, hold=100e-9):
    """The stand-in alone at fixed codes and vreg; div_rstb rises at each release and falls hold after it."""
    points = ["0 0"]
    for at in release:
        points += [f"{at - 50e-12:.12g} 0", f"{at + 50e-12:.12g} {VDD}", f"{at + hold:.12g} {VDD}",
                   f"{at + hold + 100e-12:.12g} 0"]
    deck = "\n".join([
        "* REIF stand-in test", split.ring_div_standin(fits, VDD, delay, lead, EDGE),
        f"vreg vreg 0 {vreg}",
        *[f"vband{k} band{k} 0 {VDD if band >> k & 1 else 0}" for k in range(5)],
        *[f"vcoarse{k} coarse{k} 0 {VDD if coarse >> k & 1 else 0}" for k in range(2)],
        *[f"vn{k} n{k} 0 {VDD if ratio >> k & 1 else 0}" for k in range(4)],
        f"vrstb div_rstb 0 pwl({' '.join(points)})",
        f"vdd vdd 0 {VDD}",
        "xring vdd 0 vreg band0 band1 band2 band3 band4 coarse0 coarse1 n0 n1 n2 n3 div_rstb divout reif_ring_div_fit",
        "cload divout 0 20f", *lines,
        ".control", "set num_threads=1", f"tran {step:g} {stop:g} 0 {step:g}",
        *[line for name, what in measures.items() for line in (f"meas tran {name} {what}", f'echo "{name} = $&{name}"')],
        ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "standin.spice").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "standin.spice"], cwd=folder, capture_output=True, text=True)
    found = split.values_of(done.stdout)
    if done.returncode or set(found) < set(measures):
        raise AssertionError(f"ngspice failed:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
    return found


class StandinRuns(unittest.TestCase):
    fits = split.ring_fits(TABLE)
    level = VDD / 2

    def rising(self, number, after=0):
        return f"when v(divout)={self.level} rise={number} td={after:g}"

    def test_runs_at_the_table_frequency_over_n_at_the_table_points(self):
        blocks, _ = split.read_table(TABLE)
        rows = [row for row in blocks["band"] if row["band"] in (0, 31) or row["coarse"] == 1]
        with tempfile.TemporaryDirectory() as folder:
            hz_error, current_error = split.fit_check(self.fits, VDD, DELAY, 0, EDGE, Path(folder), rows, 100e-12)
        self.assertLess(hz_error, 0.1)
        self.assertLess(current_error, 0.01)

    def test_fit_check_sees_a_frequency_off_the_table(self):
        row = {"coarse": 1, "band": 18, "vreg_v": 0.88, "iring_a": 1.4e-3}
        right = dict(row, freq_hz=split.ring_hz(self.fits, 1, 18, 0.88))
        wrong = dict(row, freq_hz=split.ring_hz(self.fits, 1, 20, 0.88))
        with tempfile.TemporaryDirectory() as folder:
            right_error, _ = split.fit_check(self.fits, VDD, DELAY, 0, EDGE, Path(folder), [right], 100e-12)
            wrong_error, _ = split.fit_check(self.fits, VDD, DELAY, 0, EDGE, Path(folder), [wrong], 100e-12)
        self.assertLess(right_error, 0.1)
        self.assertGreater(wrong_error, 1.0)

    def test_divides_by_eight_and_twelve_from_the_n_bits(self):
        ring = split.ring_hz(self.fits, 1, 18, 0.88)
        for ratio in (8, 12):
            found = standin_run(self.fits, [], {"first": self.rising(2), "last": self.rising(6)}, vreg=0.88,
                                ratio=ratio, hold=200e-9, stop=260e-9)
            self.assertAlmostEqual((found["last"] - found["first"]) / 4 * ring, ratio, delta=0.01)

    def test_first_edge_after_the_release(self):
        ring = split.ring_hz(self.fits, 1, 18, 0.88)
        for ratio, lead in ((12, 0), (8, 0), (12, 1)):
            found = standin_run(self.fits, [], {"release": f"when v(div_rstb)={self.level} rise=1",
                                                "first": self.rising(1)}, vreg=0.88, ratio=ratio, lead=lead)
            expected = (ratio + lead - 0.5) / ring + DELAY
            self.assertAlmostEqual(found["first"] - found["release"], expected, delta=3e-12)

    def test_delay_moves_the_first_edge(self):
        measures = {"release": f"when v(div_rstb)={self.level} rise=1", "first": self.rising(1)}
        short = standin_run(self.fits, [], measures, delay=DELAY)
        long = standin_run(self.fits, [], measures, delay=2 * DELAY)
        self.assertAlmostEqual((long["first"] - long["release"]) - (short["first"] - short["release"]), DELAY,
                               delta=2e-12)

    def test_holds_in_reset_and_restarts_on_each_release(self):
        measures = {"first": self.rising(1, 0), "again": self.rising(1, 200e-9),
                    "held": "max v(divout) from=155e-9 to=299e-9"}
        found = standin_run(self.fits, [], measures, release=(50e-9, 300e-9), stop=360e-9)
        self.assertLess(found["held"], 0.01 * VDD)
        self.assertAlmostEqual(found["again"] - 300e-9, found["first"] - 50e-9, delta=1e-12)

    def test_no_edge_before_release_and_a_clean_rise(self):
        measures = {"before": "max v(divout) from=0 to=49e-9", "low": f"when v(divout)={0.1 * VDD} rise=2",
                    "high": f"when v(divout)={0.9 * VDD} rise=2"}
        found = standin_run(self.fits, [], measures)
        self.assertLess(found["before"], 0.01 * VDD)
        self.assertAlmostEqual(found["high"] - found["low"], EDGE, delta=0.02 * EDGE)

    def test_draws_the_table_current_from_vreg(self):
        blocks, _ = split.read_table(TABLE)
        for row in [row for row in blocks["band"] if row["coarse"] == 3 and row["band"] == 16][:2]:
            found = standin_run(self.fits, [], {"current": "avg i(vreg) from=10e-9 to=40e-9"}, vreg=row["vreg_v"],
                                coarse=3, band=16, stop=60e-9)
            self.assertAlmostEqual(-found["current"] / row["iring_a"], 1, delta=1e-3)


if __name__ == "__main__":
    unittest.main(verbosity=2)
