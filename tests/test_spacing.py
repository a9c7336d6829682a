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
def square(t, delay, period=PERIOD):
    """Trapezoid clock whose rising edge crosses mid-rail at delay + k*period."""
    phase = (t - delay + EDGE / 2) % period
    if phase < EDGE:
        return VDD * phase / EDGE
    if phase < period / 2:
        return VDD
    if phase < period / 2 + EDGE:
        return VDD * (1 - (phase - period / 2) / EDGE)
    return 0.0


def waves(offsets, stop=40e-9, period=PERIOD, step=STEP):
    """out0 at 1 ns, outk a k/4 period later plus offsets[k-1]."""
    count = int(stop / step)
    time = [k * step for k in range(count)]
    delays = [1e-9] + [1e-9 + k * period / 4 + offsets[k - 1] for k in (1, 2, 3)]
    values = {f"out{k}": [square(t, delays[k], period) for t in time] for k in range(4)}
    return time, values


def write(path, time, values, names=("out0", "out1", "out2", "out3")):
    with open(path, "w") as output:
        output.write(" ".join(["time", *names]) + "\n")
        for k, t in enumerate(time):
            output.write(" ".join([f"{t:.6e}", *(f"{values[name][k]:.6e}" for name in names)]) + "\n")


def measure(time, values, start=5e-9, cycles=12):
    return spacing.spacing(time, values, VDD / 2, start, cycles)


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


class Files(unittest.TestCase):
    def run_cli(self, path):
        return subprocess.run([sys.executable, str(BENCH), "--measure", str(path), "--vdd", "1.8",
                               "--start", "5e-9", "--cycles", "12"], capture_output=True, text=True)

    def test_written_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            write(path, *waves([0, 2.5e-12, -1e-12]))
            done = self.run_cli(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["error_ps"]), 3.5, delta=0.02)
        self.assertAlmostEqual(float(figures["spacing_out2_out3_ps"]), -3.5, delta=0.02)
        self.assertAlmostEqual(float(figures["spacing_out3_out0_ps"]), 1.0, delta=0.02)

    def test_garbled_file_fails(self):
        done = self.run_cli(CASES / "spacing_garbled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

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
