#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_spacing.py   tests of the phase spacing measurement
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "spacing.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("spacing", BENCH)
spacing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spacing)

VDD = 1.8
PERIOD = 1 / 600e6
EDGE = 60e-12                  # 0 to 100 % ramp
STEP = 5e-12


# ----------------------------------------------------------------------------
# Synthetic outputs
# ----------------------------------------------------------------------------
def square(t, delay, period=PERIOD, duty=0.5):
    """Trapezoid clock crossing mid-rail upward at delay + k*period, high for duty*period."""
    high = duty * period
    phase = (t - delay + EDGE / 2) % period
    if phase < EDGE:
        return VDD * phase / EDGE
    if phase < high:
        return VDD
    if phase < high + EDGE:
        return VDD * (1 - (phase - high) / EDGE)
    return 0.0


def waves(offsets, stop=40e-9, period=PERIOD, step=STEP, duties=(0.5, 0.5, 0.5, 0.5)):
    """out0 at 1 ns, outk a k/4 period later plus offsets[k-1]."""
    count = int(stop / step)
    time = [k * step for k in range(count)]
    delays = [1e-9] + [1e-9 + k * period / 4 + offsets[k - 1] for k in (1, 2, 3)]
    values = {f"out{k}": [square(t, delays[k], period, duties[k]) for t in time] for k in range(4)}
    return time, values


def write(path, time, values, names=("out0", "out1", "out2", "out3")):
    with open(path, "w") as output:
        output.write(" ".join(["time", *names]) + "\n")
        for k, t in enumerate(time):
            output.write(" ".join([f"{t:.6e}", *(f"{values[name][k]:.6e}" for name in names)]) + "\n")


def measure(time, values, start=5e-9, cycles=12):
    return spacing.spacing(time, values, VDD / 2, start, cycles)


def measure_falls(time, values, start=5e-9, cycles=12):
    return spacing.falling(time, values, VDD / 2, start, cycles)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
class Edges(unittest.TestCase):
    def test_interpolated_crossing(self):
        time = [0, 1e-9, 2e-9, 3e-9]
        values = [0, 0.6, 1.2, 1.8]
        self.assertAlmostEqual(spacing.rising_edges(time, values, 0.9)[0], 1.5e-9, delta=1e-15)

    def test_falling_edges_ignored(self):
        time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        values = [1.8, 0, 1.8, 0, 0]
        self.assertEqual(len(spacing.rising_edges(time, values, 0.9)), 1)

    def test_interpolated_falling_crossing(self):
        time = [0, 1e-9, 2e-9, 3e-9]
        values = [1.8, 1.5, 0.3, 0]
        self.assertAlmostEqual(spacing.falling_edges(time, values, 0.9)[0], 1.5e-9, delta=1e-15)

    def test_rising_edges_ignored_on_fall(self):
        time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        values = [0, 1.8, 0, 1.8, 1.8]
        edges = spacing.falling_edges(time, values, 0.9)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0], 1.5e-9, delta=1e-15)

    def test_touching_the_level_is_no_edge(self):
        time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        values = [0, 1.8, 0.9, 1.8, 0]
        self.assertEqual(len(spacing.rising_edges(time, values, 0.9)), 1)
        edges = spacing.falling_edges(time, values, 0.9)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0], 3.5e-9, delta=1e-15)


class Spacing(unittest.TestCase):
    def test_exact_quarters(self):
        period, deviations = measure(*waves([0, 0, 0]))
        self.assertAlmostEqual(period, PERIOD, delta=1e-15)
        self.assertEqual(len(deviations), 4)
        for value in deviations:
            self.assertLess(abs(value), 0.01e-12)

    def test_opposite_offsets_add(self):
        _, deviations = measure(*waves([4e-12, -4e-12, 0]))
        expected = [4e-12, -8e-12, 4e-12, 0]
        for got, value in zip(deviations, expected):
            self.assertAlmostEqual(got, value, delta=0.02e-12)
        self.assertAlmostEqual(spacing.worst(deviations), 8e-12, delta=0.02e-12)

    def test_opposite_offsets_other_order(self):
        _, deviations = measure(*waves([-4e-12, 4e-12, 0]))
        self.assertAlmostEqual(deviations[1], 8e-12, delta=0.02e-12)
        self.assertAlmostEqual(spacing.worst(deviations), 8e-12, delta=0.02e-12)

    def test_known_offsets(self):
        _, deviations = measure(*waves([3e-12, -5e-12, 1e-12]))
        for got, expected in zip(deviations, [3e-12, -8e-12, 6e-12, -1e-12]):
            self.assertAlmostEqual(got, expected, delta=0.02e-12)

    def test_last_spacing_closes_the_cycle(self):
        _, deviations = measure(*waves([0, 0, 5e-12]))
        self.assertAlmostEqual(deviations[3], -5e-12, delta=0.02e-12)
        self.assertAlmostEqual(sum(deviations), 0, delta=0.02e-12)

    def test_worst_found_in_each_spacing(self):
        cases = {0: [6e-12, 2e-12, 1e-12], 1: [1e-12, 7e-12, 5e-12],
                 2: [0, -3e-12, 3e-12], 3: [1e-12, 2e-12, 6e-12]}
        for place, offsets in cases.items():
            _, deviations = measure(*waves(offsets))
            magnitudes = [abs(value) for value in deviations]
            self.assertEqual(magnitudes.index(max(magnitudes)), place, offsets)
            self.assertAlmostEqual(spacing.worst(deviations), 6e-12, delta=0.02e-12)

    def test_late_worst_beats_early(self):
        _, deviations = measure(*waves([-2e-12, -2e-12, 5e-12]))
        self.assertAlmostEqual(spacing.worst(deviations), 7e-12, delta=0.02e-12)
        _, deviations = measure(*waves([5e-12, -2e-12, -2e-12]))
        self.assertAlmostEqual(spacing.worst(deviations), 7e-12, delta=0.02e-12)

    def test_other_frequency(self):
        period = 1 / 400e6
        period_found, deviations = measure(*waves([2e-12, 0, -2e-12], stop=60e-9, period=period))
        self.assertAlmostEqual(period_found, period, delta=1e-15)
        self.assertAlmostEqual(spacing.worst(deviations), 2e-12, delta=0.02e-12)

    def test_reversed_order_is_a_large_error(self):
        time, values = waves([0, 0, 0])
        values["out1"], values["out3"] = values["out3"], values["out1"]
        _, deviations = measure(time, values)
        self.assertAlmostEqual(spacing.worst(deviations), PERIOD / 2, delta=0.05e-12)

    def test_adjacent_swap_is_a_large_error(self):
        time, values = waves([0, 0, 0])
        values["out1"], values["out2"] = values["out2"], values["out1"]
        _, deviations = measure(time, values)
        self.assertAlmostEqual(spacing.worst(deviations), PERIOD / 2, delta=0.05e-12)

    def test_only_settled_cycles_count(self):
        time, values = waves([4e-12, 0, 0])
        _, early = waves([40e-12, 0, 0])
        for k, t in enumerate(time):
            if t < 4e-9:
                values["out1"][k] = early["out1"][k]
        _, deviations = measure(time, values, start=5e-9)
        self.assertAlmostEqual(deviations[0], 4e-12, delta=0.02e-12)
        self.assertAlmostEqual(deviations[1], -4e-12, delta=0.02e-12)

    def test_stuck_phase_fails(self):
        time, values = waves([0, 0, 0])
        values["out2"] = [0.0] * len(time)
        with self.assertRaises(spacing.BenchError):
            measure(time, values)

    def test_doubled_phase_fails(self):
        time, values = waves([0, 0, 0])
        _, fast = waves([0, 0, 0], period=PERIOD / 2)
        values["out3"] = fast["out3"]
        with self.assertRaises(spacing.BenchError):
            measure(time, values)

    def test_too_few_cycles_fails(self):
        with self.assertRaises(spacing.BenchError):
            measure(*waves([0, 0, 0], stop=10e-9))


class Falling(unittest.TestCase):
    OFFSETS = [3e-12, -5e-12, 1e-12]
    DUTIES = (0.50, 0.46, 0.53, 0.51)

    def test_exact_halves(self):
        duties, falls = measure_falls(*waves([0, 0, 0]))
        self.assertEqual(len(duties), 4)
        self.assertEqual(len(falls), 4)
        for value in duties:
            self.assertAlmostEqual(value, 0.5, delta=1e-5)
        for value in falls:
            self.assertLess(abs(value), 0.01e-12)

    def test_known_duties(self):
        duties, _ = measure_falls(*waves(self.OFFSETS, duties=self.DUTIES))
        for got, expected in zip(duties, self.DUTIES):
            self.assertAlmostEqual(got, expected, delta=1e-5)
        self.assertAlmostEqual(spacing.duty_error(duties), 0.04, delta=1e-5)

    def test_known_fall_spacings(self):
        _, falls = measure_falls(*waves(self.OFFSETS, duties=self.DUTIES))
        # falls land 0, 3 ps - 0.04T, -5 ps + 0.03T and 1 ps + 0.01T from their ideal places
        expected = [3e-12 - 0.04 * PERIOD, -8e-12 + 0.07 * PERIOD, 6e-12 - 0.02 * PERIOD, -1e-12 - 0.01 * PERIOD]
        for got, value in zip(falls, expected):
            self.assertAlmostEqual(got, value, delta=0.02e-12)
        self.assertAlmostEqual(spacing.worst(falls), 108.667e-12, delta=0.02e-12)

    def test_rising_spacings_unchanged_by_duty(self):
        _, plain = measure(*waves(self.OFFSETS))
        _, skewed = measure(*waves(self.OFFSETS, duties=self.DUTIES))
        for got, value in zip(skewed, plain):
            self.assertAlmostEqual(got, value, delta=0.01e-12)

    def test_duty_unchanged_by_rising_offsets(self):
        duties, falls = measure_falls(*waves([40e-12, -25e-12, 10e-12]))
        for value in duties:
            self.assertAlmostEqual(value, 0.5, delta=1e-5)
        for got, value in zip(falls, [40e-12, -65e-12, 35e-12, -10e-12]):
            self.assertAlmostEqual(got, value, delta=0.02e-12)

    def test_late_fall_is_long_spacing(self):
        _, falls = measure_falls(*waves([0, 0, 0], duties=(0.5, 0.52, 0.5, 0.5)))
        self.assertAlmostEqual(falls[0], 0.02 * PERIOD, delta=0.02e-12)
        self.assertAlmostEqual(falls[1], -0.02 * PERIOD, delta=0.02e-12)
        self.assertAlmostEqual(falls[2], 0, delta=0.02e-12)

    def test_out3_fall_in_next_cycle(self):
        duties, falls = measure_falls(*waves([0, 0, 0], duties=(0.5, 0.5, 0.5, 0.3)))
        self.assertAlmostEqual(duties[3], 0.3, delta=1e-5)
        self.assertAlmostEqual(falls[2], -0.2 * PERIOD, delta=0.02e-12)
        self.assertAlmostEqual(falls[3], 0.2 * PERIOD, delta=0.02e-12)
        duties, falls = measure_falls(*waves([0, 0, 0], duties=(0.5, 0.5, 0.5, 0.7)))
        self.assertAlmostEqual(duties[3], 0.7, delta=1e-5)
        self.assertAlmostEqual(falls[3], -0.2 * PERIOD, delta=0.02e-12)

    def test_duty_worst_in_each_output(self):
        for place in range(4):
            duties = [0.49, 0.51, 0.495, 0.505]
            duties[place] = 0.535
            got, _ = measure_falls(*waves([0, 0, 0], duties=duties))
            distances = [abs(value - 0.5) for value in got]
            self.assertEqual(distances.index(max(distances)), place, duties)
            self.assertAlmostEqual(spacing.duty_error(got), 0.035, delta=1e-5)

    def test_duty_worst_on_either_side(self):
        for duties, expected in (((0.5, 0.46, 0.53, 0.5), 0.04), ((0.5, 0.53, 0.46, 0.5), 0.04),
                                 ((0.5, 0.54, 0.47, 0.5), 0.04), ((0.5, 0.47, 0.54, 0.5), 0.04)):
            got, _ = measure_falls(*waves([0, 0, 0], duties=duties))
            self.assertAlmostEqual(spacing.duty_error(got), expected, delta=1e-5, msg=duties)

    def test_fall_worst_in_both_orders(self):
        for duties in ((0.5, 0.5, 0.512, 0.5), (0.5, 0.5, 0.488, 0.5)):
            _, falls = measure_falls(*waves([0, 0, 0], duties=duties))
            self.assertAlmostEqual(spacing.worst(falls), 0.012 * PERIOD, delta=0.02e-12)
        _, falls = measure_falls(*waves([0, 0, 0], duties=(0.5, 0.506, 0.5, 0.488)))
        self.assertAlmostEqual(spacing.worst(falls), 0.012 * PERIOD, delta=0.02e-12)
        self.assertAlmostEqual(falls[3], 0.012 * PERIOD, delta=0.02e-12)
        _, falls = measure_falls(*waves([0, 0, 0], duties=(0.5, 0.488, 0.5, 0.506)))
        self.assertAlmostEqual(spacing.worst(falls), 0.012 * PERIOD, delta=0.02e-12)
        self.assertAlmostEqual(falls[1], 0.012 * PERIOD, delta=0.02e-12)

    def test_only_settled_cycles_count(self):
        time, values = waves([0, 0, 0])
        _, early = waves([0, 0, 0], duties=(0.5, 0.5, 0.4, 0.5))
        for k, t in enumerate(time):
            if t < 4e-9:
                values["out2"][k] = early["out2"][k]
        duties, falls = measure_falls(time, values, start=5e-9)
        self.assertAlmostEqual(duties[2], 0.5, delta=1e-5)
        self.assertLess(spacing.worst(falls), 0.01e-12)

    def test_missing_last_fall_fails(self):
        time, values = waves([0, 0, 0])
        values["out3"] = [VDD if t > 25.9e-9 else value for t, value in zip(time, values["out3"])]
        period, _ = measure(time, values)
        self.assertAlmostEqual(period, PERIOD, delta=1e-15)
        with self.assertRaises(spacing.BenchError):
            measure_falls(time, values)

    def test_stuck_phase_fails(self):
        time, values = waves([0, 0, 0])
        values["out1"] = [VDD] * len(time)
        with self.assertRaises(spacing.BenchError):
            measure_falls(time, values)


def figures_of(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines()
                                                   if " = " in line)}


class Files(unittest.TestCase):
    def run_cli(self, path, window=("--start", "5e-9", "--cycles", "12")):
        return subprocess.run([sys.executable, str(BENCH), "--measure", str(path), "--vdd", "1.8", *window],
                              capture_output=True, text=True)

    def test_written_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            write(path, *waves([0, 2.5e-12, -1e-12]))
            done = self.run_cli(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = figures_of(done)
        self.assertAlmostEqual(figures["error_ps"], 3.5, delta=0.02)
        self.assertAlmostEqual(figures["spacing_out2_out3_ps"], -3.5, delta=0.02)
        self.assertAlmostEqual(figures["spacing_out3_out0_ps"], 1.0, delta=0.02)

    def test_duty_case(self):
        # offsets 3, -5 and 1 ps, duty cycles 50, 46, 53 and 51 %, exact breakpoints to 50 ns
        done = self.run_cli(CASES / "spacing_duty.txt", window=())
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = figures_of(done)
        expected = {
            "error_ps": 8.0, "frequency_mhz": 600.0, "spacing_out0_out1_ps": 3.0, "spacing_out1_out2_ps": -8.0,
            "spacing_out2_out3_ps": 6.0, "spacing_out3_out0_ps": -1.0,
            "duty_error_pct": 4.0, "duty_out0_pct": 50.0, "duty_out1_pct": 46.0,
            "duty_out2_pct": 53.0, "duty_out3_pct": 51.0,
            "fall_error_ps": 108.667, "fall_spacing_out0_out1_ps": -63.667,
            "fall_spacing_out1_out2_ps": 108.667, "fall_spacing_out2_out3_ps": -27.333,
            "fall_spacing_out3_out0_ps": -17.667,
        }
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.002, msg=name)
        self.assertEqual(sorted(figures), sorted(expected))

    def test_missing_fall_fails(self):
        # out3 held high from 42.5 ns, before the fall that ends its last counted high time
        done = self.run_cli(CASES / "spacing_no_fall.txt", window=())
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("out3 has no falling edge", done.stderr)
        self.assertEqual(figures_of(done), {})

    def test_garbled_file_fails(self):
        done = self.run_cli(CASES / "spacing_garbled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)
        self.assertEqual(figures_of(done), {})

    def test_missing_column_fails(self):
        done = self.run_cli(CASES / "spacing_missing_out.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no column out3", done.stderr)

    def test_short_row_fails(self):
        done = self.run_cli(CASES / "spacing_short_row.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("fields", done.stderr)

    def test_missing_file_fails(self):
        done = self.run_cli(CASES / "no_such_file.txt")
        self.assertNotEqual(done.returncode, 0)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "empty.txt"
            path.write_text("")
            done = self.run_cli(path)
        self.assertNotEqual(done.returncode, 0)


class Netlist(unittest.TestCase):
    def test_core_subset(self):
        text = spacing.spacing_core()
        names = [line.split()[0] for line in text.splitlines()[1:-1] if line.strip()]
        for name in spacing.NEEDED:
            self.assertIn(name, names)
        for name in spacing.LEFT_OUT:
            self.assertNotIn(name, names)

    def test_core_without_divider_fails(self):
        text = "\n".join(line for line in spacing.CORE.read_text().splitlines() if not line.startswith("xdiv"))
        with self.assertRaises(spacing.BenchError):
            spacing.spacing_core(text)


if __name__ == "__main__":
    unittest.main()
