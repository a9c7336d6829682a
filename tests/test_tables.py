#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_tables.py   tests of the block-run measurements
# ----------------------------------------------------------------------------
import bisect
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("tables", ROOT / "bench" / "tables.py")
tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tables)
BenchError = tables.BenchError

VDD = 1.8


# ----------------------------------------------------------------------------
# Synthetic signals
# ----------------------------------------------------------------------------
def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def clock(times, freq, delay=0.0, high=VDD):
    """Sine clock whose rising mid-level crossings fall at delay + k / freq."""
    return [high / 2 * (1 + math.sin(2 * math.pi * freq * (t - delay))) for t in times]


def ramp_up_down(times, low, high, top):
    return [low + (high - low) * (t / top if t <= top else 2 - t / top) for t in times]


def comparator(vin, rise_at, fall_at, start_high=False):
    """Output with hysteresis: goes high above rise_at, low below fall_at."""
    state, out = start_high, []
    for v in vin:
        if v > rise_at:
            state = True
        elif v < fall_at:
            state = False
        out.append(VDD if state else 0.0)
    return out


def inverted_comparator(vin, fall_at, rise_at):
    """Output with hysteresis: goes high below fall_at, low above rise_at."""
    state, out = True, []
    for v in vin:
        if v < fall_at:
            state = True
        elif v > rise_at:
            state = False
        out.append(VDD if state else 0.0)
    return out


def write_waves(folder, name, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[n][k]:.12e}" for n in names) for k in range(len(columns[names[0]]))]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
class WaveFiles(unittest.TestCase):
    def test_reads_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_waves(folder, "w.txt", {"time": [0, 1e-9, 2e-9], "v(out0)": [0, 0.9, 1.8]})
            waves = tables.read_waves(path)
        self.assertEqual(tables.column(waves, "V(OUT0)"), [0, 0.9, 1.8])
        with self.assertRaises(BenchError):
            tables.column(waves, "vreg")

    def test_garbled_short_and_stuck_files_fail(self):
        for name in ("tables_garbled_waves.txt", "tables_short_row_waves.txt", "tables_stuck_time_waves.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                tables.read_waves(CASES / name)

    def test_missing_and_empty_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                tables.read_waves(Path(folder) / "none.txt")
            (Path(folder) / "empty.txt").write_text(" time v(out0)\n")
            with self.assertRaises(BenchError):
                tables.read_waves(Path(folder) / "empty.txt")

    def test_records(self):
        text = "ROW taps 0 0.84 0.9 0.95\nnoise\nROW pump 1 0.9 2e-6 2.1e-6\n"
        self.assertEqual(tables.records(text, "taps", 4), [[0, 0.84, 0.9, 0.95]])
        with self.assertRaises(BenchError):
            tables.records((CASES / "tables_short_record.txt").read_text(), "pump", 4)
        with self.assertRaises(BenchError):
            tables.records("ROW taps 0 0.84 nan 0.95\n", "taps", 4)
        with self.assertRaises(BenchError):
            tables.records("ROW taps 0 0.84 x 0.95\n", "taps", 4)


# ----------------------------------------------------------------------------
# Edges and averages
# ----------------------------------------------------------------------------
class Edges(unittest.TestCase):
    def test_crossings_both_directions(self):
        times = grid(10e-9, 10e-12)
        wave = clock(times, 500e6, delay=0.3e-9)
        rises = tables.crossings(times, wave, VDD / 2, True)
        falls = tables.crossings(times, wave, VDD / 2, False)
        self.assertAlmostEqual(rises[0], 0.3e-9, delta=1e-13)
        self.assertAlmostEqual(falls[0], 1.3e-9, delta=1e-13)
        self.assertEqual(len(tables.crossings(times, wave, VDD / 2, True, 2e-9, 6e-9)), 2)

    def test_value_at_and_mean(self):
        times = [0.0, 1.0, 2.0]
        values = [0.0, 2.0, 2.0]
        self.assertAlmostEqual(tables.value_at(times, values, 0.25), 0.5)
        self.assertAlmostEqual(tables.mean_over(times, values, 0.0, 2.0), 1.5)
        self.assertAlmostEqual(tables.integral(times, values, 1.0, 2.0), 2.0)
        with self.assertRaises(BenchError):
            tables.value_at(times, values, 3.0)
        with self.assertRaises(BenchError):
            tables.mean_over(times, values, 1.0, 1.0)


class RingLevel(unittest.TestCase):
    def level(self, freq, drift=0.0, stop=30e-9):
        times = grid(stop, 5e-12)
        out = clock(times, freq)
        # ripple at the ring frequency must average out over whole periods
        vreg = [0.9 + drift * t / stop + 5e-3 * math.sin(2 * math.pi * freq * t + 0.7) for t in times]
        iring = [1e-3 + 1e-4 * math.cos(2 * math.pi * freq * t) for t in times]
        return tables.ring_level(times, out, vreg, iring, 20e-9, stop, VDD / 2)

    def test_known_answer(self):
        for freq in (233e6, 612e6):
            with self.subTest(freq=freq):
                found, vreg, iring = self.level(freq)
                self.assertAlmostEqual(found / freq, 1, delta=1e-4)
                self.assertAlmostEqual(vreg, 0.9, delta=2e-5)
                self.assertAlmostEqual(iring, 1e-3, delta=1e-7)

    def test_unsettled_level_fails_either_way(self):
        for drift in (-12e-3, 12e-3):
            with self.subTest(drift=drift), self.assertRaises(BenchError):
                self.level(612e6, drift=drift)
        with self.assertRaises(BenchError):
            self.level(150e6, drift=12e-3, stop=30e-9)

    def test_too_slow_fails(self):
        with self.assertRaises(BenchError):
            self.level(80e6)

    def test_slow_levels_get_longer_windows(self):
        times = grid(90e-9, 10e-12)
        flat = [0.9] * len(times)
        starts, stop = tables.level_starts([20e-9] * 3, [10e-9] * 3)
        for found, expected in zip(starts + [stop], (0.0, 30e-9, 60e-9, 90e-9)):
            self.assertAlmostEqual(found, expected, delta=1e-18)
        slow = clock(times, 100e6, delay=1e-9)
        for begin in starts:
            settle, window = tables.level_timing(times, slow, flat, VDD / 2, begin, 20e-9, 10e-9)
            self.assertEqual(settle, 20e-9)
            self.assertAlmostEqual(window, 25e-9, delta=1e-11)
        fast = clock(times, 400e6)
        self.assertEqual(tables.level_timing(times, fast, flat, VDD / 2, 30e-9, 20e-9, 10e-9), (20e-9, 10e-9))
        with self.assertRaises(BenchError):
            tables.level_timing(times, clock(times, 20e6), flat, VDD / 2, 30e-9, 20e-9, 10e-9)

    def test_unsettled_levels_get_longer_settling(self):
        times = grid(90e-9, 10e-12)
        fast = clock(times, 400e6)
        for drift in (-0.3e6, 0.3e6):      # V/s, 3 mV over the window
            with self.subTest(drift=drift):
                vreg = [0.9 + drift * t for t in times]
                self.assertEqual(tables.level_timing(times, fast, vreg, VDD / 2, 30e-9, 20e-9, 10e-9),
                                 (40e-9, 10e-9))


# ----------------------------------------------------------------------------
# Window comparators
# ----------------------------------------------------------------------------
class Window(unittest.TestCase):
    TOP = 100e-6

    def run_window(self, hi_rise, hi_fall, lo_fall, lo_rise, swap=False):
        times = grid(2 * self.TOP, 20e-9)
        vin = ramp_up_down(times, 0.80, 1.00, self.TOP)
        hi = comparator(vin, hi_rise, hi_fall)
        lo = inverted_comparator(vin, lo_fall, lo_rise)
        if swap:
            hi, lo = lo, hi
        return tables.window_trips(times, vin, hi, lo, VDD / 2, self.TOP)

    def test_known_trips_in_both_orders(self):
        # hi with the larger hysteresis, then lo with the larger
        for hi_hyst, lo_hyst in ((4e-3, 1.5e-3), (1.5e-3, 4e-3)):
            with self.subTest(hi_hyst=hi_hyst):
                found = self.run_window(0.955, 0.955 - hi_hyst, 0.845, 0.845 + lo_hyst)
                self.assertAlmostEqual(found["vhi"], 0.955, delta=5e-5)
                self.assertAlmostEqual(found["vlo"], 0.845, delta=5e-5)
                self.assertAlmostEqual(found["hi_hyst"], hi_hyst, delta=1e-4)
                self.assertAlmostEqual(found["lo_hyst"], lo_hyst, delta=1e-4)

    def test_swapped_outputs_fail(self):
        with self.assertRaises(BenchError):
            self.run_window(0.955, 0.953, 0.845, 0.847, swap=True)

    def test_comparator_that_never_switches_fails(self):
        times = grid(2 * self.TOP, 20e-9)
        vin = ramp_up_down(times, 0.80, 1.00, self.TOP)
        lo = inverted_comparator(vin, 0.845, 0.847)
        with self.assertRaises(BenchError):
            tables.window_trips(times, vin, [0.0] * len(times), lo, VDD / 2, self.TOP)

    def test_ramp_points_turn_at_the_top(self):
        points, top = tables.ramp_points(0.85, 0.95)
        self.assertEqual(max(points, key=lambda p: p[1])[0], top)
        self.assertAlmostEqual(points[0][1], points[-1][1])
        slow = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:]) if b[0] > a[0]]
        self.assertAlmostEqual(min(abs(rate) for rate in slow if rate), tables.RAMP_SLOW, delta=1)


# ----------------------------------------------------------------------------
# Detector, pump and divider
# ----------------------------------------------------------------------------
class Detector(unittest.TestCase):
    def test_overlap_width(self):
        times = grid(20e-9, 5e-12)
        up = [VDD if 5e-9 <= t < 5.4e-9 else 0.0 for t in times]
        down = [VDD if 5.1e-9 <= t < 5.45e-9 else 0.0 for t in times]
        self.assertAlmostEqual(tables.overlap_width(times, up, down, VDD / 2, 0, 20e-9), 0.3e-9, delta=1e-11)
        self.assertAlmostEqual(tables.overlap_width(times, down, up, VDD / 2, 0, 20e-9), 0.3e-9, delta=1e-11)
        with self.assertRaises(BenchError):
            tables.overlap_width(times, up, [0.0] * len(times), VDD / 2, 0, 20e-9)

    def test_held_charge_sign_and_size(self):
        times = grid(20e-9, 10e-12)
        for charge in (0.2e-15, -0.05e-15):
            with self.subTest(charge=charge):
                # a packet at 8 ns on 1 pF, with a 10 nA feed through 10 MOhm from 0.1 V below
                vout = [0.9 + (charge / 1e-12 if t >= 8e-9 else 0.0) for t in times]
                vset = 0.8
                found = tables.held_charge(times, vout, 2e-9, 18e-9, 1e-12, 10e6, vset)
                fed = tables.integral(times, [(vset - v) / 10e6 for v in vout], 2e-9, 18e-9)
                self.assertAlmostEqual(found, charge - fed, delta=1e-21)
                self.assertAlmostEqual(tables.held_charge(times, vout, 2e-9, 18e-9, 1e-12, 1e15, 0.9), charge,
                                       delta=1e-21)

    def test_edge_delay(self):
        times = grid(70e-9, 5e-12)
        tap = clock(times, 600e6)
        period = 1 / 600e6
        # output edges 0.2 ns after every twelfth rising tap edge, and after a falling edge
        for offset, delay in ((0.0, 0.2e-9), (period / 2, 0.3e-9)):
            with self.subTest(offset=offset):
                edges = [k * 12 * period + offset + delay for k in range(4)]
                out = [VDD if any(e <= t < e + 5e-9 for e in edges) else 0.0 for t in times]
                self.assertAlmostEqual(tables.edge_delay(times, tap, out, VDD / 2), delay, delta=6e-12)

    def test_edge_delay_fails_without_edges_or_when_it_moves(self):
        times = grid(70e-9, 5e-12)
        tap = clock(times, 600e6)
        period = 1 / 600e6
        out = [VDD if t >= 30e-9 else 0.0 for t in times]
        with self.assertRaises(BenchError):
            tables.edge_delay(times, tap, out, VDD / 2)
        edges = [k * 12 * period + delay for k, delay in enumerate((0.2e-9, 0.2e-9, 0.4e-9, 0.2e-9))]
        out = [VDD if any(e <= t < e + 5e-9 for e in edges) else 0.0 for t in times]
        with self.assertRaises(BenchError):
            tables.edge_delay(times, tap, out, VDD / 2)


# ----------------------------------------------------------------------------
# Regulator and filter
# ----------------------------------------------------------------------------
class Regulator(unittest.TestCase):
    def test_cutoff_of_one_pole(self):
        freqs = [1e3 * 10 ** (k / 20) for k in range(140)]
        for pole in (16e6, 55e6):
            with self.subTest(pole=pole):
                gain = [0.98 / math.sqrt(1 + (f / pole) ** 2) for f in freqs]
                self.assertAlmostEqual(tables.cutoff(freqs, gain) / pole, 1, delta=0.01)

    def test_cutoff_never_reached_fails(self):
        freqs = [1e3, 1e4, 1e5]
        with self.assertRaises(BenchError):
            tables.cutoff(freqs, [1.0, 0.9, 0.8])

    def test_rejection_sign(self):
        self.assertAlmostEqual(tables.rejection_db(0.01), 40.0)
        self.assertAlmostEqual(tables.rejection_db(0.05), 26.0206, places=3)
        with self.assertRaises(BenchError):
            tables.rejection_db(0.0)

    def test_loads_span_the_ring(self):
        band = [(27, 0, 0, 0.9, 5e8, 0.9, current) for current in (0.4e-3, 3e-3, 1e-3)]
        loads = tables.ldo_loads(band)
        self.assertEqual(len(loads), tables.LDO_LOADS)
        self.assertAlmostEqual(loads[0], 0.4e-3 * tables.LDO_SPAN[0])
        self.assertAlmostEqual(loads[-1], 3e-3 * tables.LDO_SPAN[1])


class Filter(unittest.TestCase):
    def test_known_elements(self):
        for r, c1, c2 in ((16e3, 50e-12, 0.6e-12), (8e3, 100e-12, 1.5e-12)):
            with self.subTest(r=r):
                points = [(f, *tables.filter_admittance(r, c1, c2, f)) for f in tables.FILTER_FREQS]
                found = tables.filter_elements(points)
                for value, expected in zip(found, (r, c1, c2)):
                    self.assertAlmostEqual(value / expected, 1, delta=1e-6)

    def test_frequencies_in_the_wrong_order_fail(self):
        points = [(f, *tables.filter_admittance(16e3, 50e-12, 0.6e-12, f)) for f in reversed(tables.FILTER_FREQS)]
        with self.assertRaises(BenchError):
            tables.filter_elements(points)

    def test_pure_capacitor_fails(self):
        points = [(f, 0.0, 2 * math.pi * f * 50e-12) for f in tables.FILTER_FREQS]
        with self.assertRaises(BenchError):
            tables.filter_elements(points)


# ----------------------------------------------------------------------------
# Bank runs
# ----------------------------------------------------------------------------
ENDS = (0.85, 0.98)
BAND_LEVELS = (0.82, 0.915, 1.01)


def ring_hz(coarse, code, vctrl, carry=None):
    """Test ring: 1 GHz at coarse 0, band 0, vctrl 0.85 V, 2.5% a code; carry scales bands 8 to 15."""
    freq = 1e9 * (1 + 2 * (vctrl - 0.85)) * (1 + 0.3 * coarse) / (1 + 0.025 * code)
    if carry and (coarse, vctrl) == carry[0] and 8 <= code <= 15:
        freq *= carry[1]
    return freq


def band_rows_of(freq=ring_hz):
    return [(27.0, coarse, code, level, freq(coarse, code, level), level - 5e-3, 1e-3)
            for coarse in tables.COARSE_CODES for code in (0, 16, 31) for level in BAND_LEVELS]


def pwl_points(text):
    values = [float(word) for word in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    return [values[::2], values[1::2]]


def pwl_value(text, at):
    times, values = pwl_points(text) if isinstance(text, str) else text
    if at >= times[-1]:
        return values[-1]
    k = bisect.bisect_right(times, at)
    return values[k - 1] + (values[k] - values[k - 1]) * (at - times[k - 1]) / (times[k] - times[k - 1])


class RingStandIn:
    """Bench whose runs write the waves of a ring that follows the deck's band and vctrl sources."""

    def __init__(self, folder, freq, step=20e-12):
        self.vdd, self.folder, self.freq, self.step = VDD, Path(folder), freq, step
        self.ports = tables.subckt_ports(tables.CORE.read_text())
        self.decks = {}

    def preamble(self, title, temp, options=""):
        return f"* {title}\n"

    def run(self, name, text, outputs):
        self.decks[name] = text
        sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
        coarse = sum(1 << bit for bit in range(2) if float(sources[f"vcoarse{bit}"].split()[3]) > VDD / 2)
        sources = {name: pwl_points(line) for name, line in sources.items() if "pwl(" in line}
        stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")))
        times, out, phase = grid(stop, self.step), [], 0.0
        for k, moment in enumerate(times):
            code = sum(1 << bit for bit in range(5) if pwl_value(sources[f"vband{bit}"], moment) > VDD / 2)
            vctrl = pwl_value(sources["vctrl"], moment)
            if k:
                phase += 2 * math.pi * self.freq(coarse, code, round(vctrl, 6)) * self.step
            out.append(0.8 * math.sin(phase - math.pi / 3))
        write_waves(self.folder, outputs[0], {"time": times, "ring": out,
                                              "vreg": [0.9] * len(times), "iring": [1e-3] * len(times)})

    def waves(self, name):
        return tables.read_waves(self.folder / name)


class Bank(unittest.TestCase):
    def test_predicted_period(self):
        band = band_rows_of()
        for coarse, code, vctrl in ((1, 7, 0.87), (1, 24, 0.87), (3, 8, 0.98), (0, 15, 1.03)):
            with self.subTest(coarse=coarse, code=code, vctrl=vctrl):
                # the test ring's period is linear in code, and close to linear in vctrl
                found = tables.predicted_period(band, coarse, code, vctrl)
                self.assertAlmostEqual(found * ring_hz(coarse, code, vctrl), 1, delta=0.01)
        self.assertAlmostEqual(tables.predicted_period(band, 1, 7, 0.915) * ring_hz(1, 7, 0.915), 1, delta=1e-9)
        with self.assertRaises(BenchError):
            tables.predicted_period([row for row in band if row[3] != 0.82 and row[3] != 1.01], 1, 7, 0.9)
        with self.assertRaises(BenchError):
            tables.predicted_period([row for row in band if row[2] == 0], 1, 7, 0.9)

    def test_schedule(self):
        periods = [[1e-9 * (1 + 0.025 * code) for code in range(32)], [0.7e-9 * (1 + 0.025 * code) for code in range(32)]]
        steps, stop = tables.bank_schedule(periods)
        self.assertEqual([(end, code) for end, code, *_ in steps],
                         [(0, code) for code in range(32)] + [(1, code) for code in reversed(range(32))])
        self.assertEqual(stop, steps[-1][4])
        for k, (end, code, switch, begin, finish) in enumerate(steps):
            cycle = tables.BANK_MARGIN * periods[end][code]
            settle = tables.BANK_SETTLE if k in (0, 32) else tables.BANK_EDGE + tables.BANK_SKIP * cycle
            self.assertAlmostEqual(begin - switch, settle, delta=1e-15)
            self.assertAlmostEqual(finish - begin, (tables.BANK_PERIODS + 1) * cycle, delta=1e-15)
            if k:
                self.assertEqual(switch, steps[k - 1][4])

    def test_sources_follow_the_schedule(self):
        periods = [[1e-9] * 32, [0.7e-9] * 32]
        steps, _ = tables.bank_schedule(periods)
        vctrl, bands = tables.bank_sources(steps, ENDS, VDD)
        line = "vctrl vctrl 0 pwl(" + " ".join(f"{t:.9g} {v:.6f}" for t, v in vctrl) + ")"
        for end, code, switch, begin, finish in steps:
            for moment in (begin, finish - 1e-12):
                found = sum(1 << bit for bit in range(5) if pwl_value(bands[f"band{bit}"], moment) > VDD / 2)
                self.assertEqual(found, code)
                self.assertAlmostEqual(pwl_value(line, moment), ENDS[end], delta=1e-9)

    def test_rows_known_answer_with_a_carry(self):
        # bands 8 to 15 at coarse 1, vhi 4% slow: steps of 6.4% at 7 to 8 and -1.6% at 15 to 16
        carry = ((1, ENDS[1]), 0.96)
        freq = lambda coarse, code, vctrl: ring_hz(coarse, code, vctrl, carry)  # noqa: E731
        with tempfile.TemporaryDirectory() as folder:
            bench = RingStandIn(folder, freq)
            rows = tables.bank_rows(bench, 27.0, band_rows_of(), ENDS, "_27")
            self.assertEqual(sorted(bench.decks), ["bank_27_0", "bank_27_1", "bank_27_3"])
        self.assertEqual([row[1:4] for row in rows],
                         [(coarse, code, level) for coarse in tables.COARSE_CODES for level in ENDS
                          for code in range(32)])
        for row in rows:
            self.assertAlmostEqual(row[4] / freq(*row[1:4]), 1, delta=2e-4, msg=row[:4])
            self.assertEqual(row[0], 27.0)
            self.assertAlmostEqual(row[5], 0.9, delta=1e-9)
        found = {(row[1], row[2], row[3]): row[4] for row in rows}
        self.assertAlmostEqual(1 - found[(1, 8, ENDS[1])] / found[(1, 7, ENDS[1])], 1 - 0.96 * 1.175 / 1.2, delta=3e-4)
        self.assertAlmostEqual(1 - found[(1, 16, ENDS[1])] / found[(1, 15, ENDS[1])], 1 - 1.375 / 1.4 / 0.96,
                               delta=3e-4)
        self.assertAlmostEqual(1 - found[(1, 8, ENDS[0])] / found[(1, 7, ENDS[0])], 1 - 1.175 / 1.2, delta=3e-4)

    def test_ring_far_slower_than_predicted_fails(self):
        slow = lambda coarse, code, vctrl: 0.4 * ring_hz(coarse, code, vctrl)  # noqa: E731
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchError) as caught:
            tables.bank_rows(RingStandIn(folder, slow), 27.0, band_rows_of(), ENDS, "_27")
        self.assertIn("coarse 0, band 0", str(caught.exception))

    def test_stopped_ring_fails(self):
        def stops(coarse, code, vctrl):
            return 1.0 if (coarse, code, vctrl) == (1, 20, ENDS[1]) else ring_hz(coarse, code, vctrl)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchError) as caught:
            tables.bank_rows(RingStandIn(folder, stops), 27.0, band_rows_of(), ENDS, "_27")
        self.assertIn("coarse 1, band 20, vhi", str(caught.exception))


# ----------------------------------------------------------------------------
# Netlist pieces and table file
# ----------------------------------------------------------------------------
CORE = """.subckt reif_core vdd vss ref vctrl
xbias   vdd vss en nbias pbias ncp   reif_bias
xpfd    vdd vss ref divout up upb dn dnb reif_pfd
xldo    vdd vss nbias en vctrl vreg  reif_ldo
xosc    vreg vss a b c d band0 band1 band2 band3 band4 coarse0
+ coarse1 reif_osc
xdiv    vdd vss tap0 n0 n1 n2 n3 rstb divout reif_div   $ divider on tap 0
cw_vreg vreg vss 30f   $ wire estimate
.ends reif_core
"""


class Netlist(unittest.TestCase):
    def test_ports_and_placement(self):
        ports = tables.subckt_ports(".subckt cell a b\n+ c\n.ends\n.subckt other x params: w=1\n.ends\n")
        self.assertEqual(ports, {"cell": ["a", "b", "c"], "other": ["x", "params:"]})
        self.assertEqual(tables.place(ports, "x1", "cell", {"a": "1", "b": "2", "c": "3"}), "x1 1 2 3 cell")
        self.assertEqual(tables.place(ports, "x1", "cell", {"a": "1", "b": "2", "c": "3", "d": "4"}, ("d",)),
                         "x1 1 2 3 cell")
        with self.assertRaises(BenchError):
            tables.place(ports, "x1", "cell", {"a": "1", "b": "2"})
        with self.assertRaises(BenchError):
            tables.place(ports, "x1", "cell", {"a": "1", "b": "2", "c": "3", "d": "4"})
        with self.assertRaises(BenchError):
            tables.place(ports, "x1", "nocell", {})

    def test_band_core(self):
        text = tables.band_core(CORE)
        self.assertIn(".subckt reif_core_band", text)
        self.assertIn("xosc vreg_ring vss", text)
        self.assertIn("vring vreg vreg_ring 0", text)
        self.assertNotIn("reif_pfd", text)
        self.assertNotIn("reif_div", text)
        self.assertIn("cw_vreg vreg vss 30f", text)
        with self.assertRaises(BenchError):
            tables.band_core(CORE.replace("reif_osc", "reif_other"))
        with self.assertRaises(BenchError):
            tables.band_core(CORE.replace("xosc    vreg", "xosc    vdd"))

    def test_table_rows(self):
        text = tables.format_table("pfd", [(27.0, 3.3e-10)])
        self.assertEqual(text, "table pfd temp_c reset_s\n27 3.3e-10")
        with self.assertRaises(BenchError):
            tables.format_table("pfd", [(27.0,)])
        with self.assertRaises(BenchError):
            tables.format_table("pfd", [(27.0, float("nan"))])


class Command(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "tables.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_HEADER=f"{folder}/header.spice",
                               SIGNOFF_NETLIST=f"{folder}/nothing.spice", SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt",
                               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "tables.py")], env=environment,
                                  capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("tables_minutes", done.stdout)

    def test_pll_needs_a_mode(self):
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "pll.py")], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


class ModelBench(unittest.TestCase):
    """pll.py model in a copy of the tree with stand-ins for the table, jitter and model steps."""

    STAND_IN = "import sys\nopen(sys.argv[sys.argv.index('{flag}') + 1], 'a').write('{text}')\nsys.exit({code})\n"

    def run_model(self, tables_code=0, jitter_code=None):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench").mkdir()
            (root / "build").mkdir()
            (root / "bench" / "pll.py").write_text((ROOT / "bench" / "pll.py").read_text())
            (root / "bench" / "tables.py").write_text(
                self.STAND_IN.format(flag="--out", text="param vdd_v 1.8\\n", code=tables_code))
            if jitter_code is not None:
                (root / "bench" / "jitter.py").write_text(
                    self.STAND_IN.format(flag="--table", text="table noise_x a\\n", code=jitter_code))
            model = root / "build" / "reif_model"
            model.write_text("#!/bin/sh\necho \"bandwidth_mhz = 3.1\"\ncat \"$2\" >&2\n")
            model.chmod(0o755)
            environment = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(root / "run"),
                               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
            return subprocess.run([sys.executable, str(root / "bench" / "pll.py"), "model"], env=environment,
                                  capture_output=True, text=True)

    def test_model_runs_tables_jitter_and_model(self):
        done = self.run_model(jitter_code=0)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("bandwidth_mhz = 3.1", done.stdout)
        self.assertIn("param vdd_v 1.8\ntable noise_x a", done.stderr)

    def run_loop(self, startup):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench").mkdir()
            (root / "build").mkdir()
            (root / "bench" / "pll.py").write_text((ROOT / "bench" / "pll.py").read_text())
            (root / "bench" / "tables.py").write_text(
                self.STAND_IN.format(flag="--out", text="param vdd_v 1.8\\n", code=0))
            (root / "bench" / "loop.py").write_text(
                "class BenchError(Exception):\n    pass\n\n\n"
                "def run_loop(arguments, table_path, presets):\n"
                "    print('loop', arguments.vdd, sorted(presets.items()))\n    return 0\n")
            model = root / "build" / "reif_model"
            model.write_text(f"#!/bin/sh\ntest \"$1\" = startup || exit 3\nprintf '{startup}'\n")
            model.chmod(0o755)
            environment = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(root / "run"),
                               SIGNOFF_VDD="1.71", SIGNOFF_TEMP="125")
            return subprocess.run([sys.executable, str(root / "bench" / "pll.py"), "loop"], env=environment,
                                  capture_output=True, text=True)

    def test_loop_passes_the_presets(self):
        done = self.run_loop("preset_coarse = 3\\npreset_band = 0\\npreset_icp_sel = 6\\npreset_vctrl_v = 0.91\\n")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("loop 1.71 [('preset_band', '0'), ('preset_coarse', '3'), ('preset_icp_sel', '6'), "
                      "('preset_vctrl_v', '0.91')]", done.stdout)

    def test_loop_without_a_preset_fails(self):
        done = self.run_loop("preset_coarse = 3\\npreset_band = 0\\npreset_vctrl_v = 0.91\\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("loop 1.71", done.stdout)

    def test_missing_or_failing_steps_fail(self):
        for tables_code, jitter_code in ((0, None), (0, 1), (1, 0)):
            with self.subTest(tables=tables_code, jitter=jitter_code):
                done = self.run_model(tables_code, jitter_code)
                self.assertNotEqual(done.returncode, 0)
                self.assertNotIn("bandwidth_mhz", done.stdout)


if __name__ == "__main__":
    unittest.main()
