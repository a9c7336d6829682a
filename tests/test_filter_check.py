#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_filter_check.py   tests of the built-filter model check
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("filter_check", ROOT / "bench" / "filter_check.py")
filter_check = importlib.util.module_from_spec(specification)
specification.loader.exec_module(filter_check)
CheckError = filter_check.CheckError
tables = filter_check.tables


def row_lines(elements, freqs=(20e3, 5e6)):
    """ROW filter lines of C2 across R in series with C1, by temperature."""
    lines = []
    for temp, (r, c1, c2) in elements.items():
        for freq in freqs:
            g, b = tables.filter_admittance(r, c1, c2, freq)
            lines.append(f"ROW filter {temp:g} {freq:g} {g:.9e} {b:.9e}")
    return "\n".join(lines) + "\n"


TABLE = """param corner_temp_c 27
table pfd temp_c reset_s
27 1e-10

# R, C1 and C2
table filter temp_c r_ohm c1_f c2_f
-40 7883.42 1.00238e-10 1.20906e-12
27 8108.33 1.00238e-10 1.20907e-12

125 8593.13 1.00238e-10 1.20907e-12
table ldo temp_c iload_a
27 0.001
"""

ELEMENTS = {-40: (7883.42, 1.00238e-10, 1.20906e-12), 27: (8108.33, 1.00238e-10, 1.20907e-12),
            125: (8593.13, 1.00238e-10, 1.20907e-12)}


def figures(bandwidths):
    """reif_model figures lines: a bandwidth and its peaking line for each point."""
    lines = ["icp_sel_n8 = 10"]
    for name, value in bandwidths.items():
        lines += [f"bandwidth_mhz = {value:.3f}", f"peaking_db_{name} = 0.600"]
    return "\n".join(lines + ["peaking_db = 0.600"]) + "\n"


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------
class BuiltRows(unittest.TestCase):
    def test_known_elements(self):
        rows = filter_check.built_rows(row_lines({27: (8000.0, 100e-12, 1.2e-12), -40: (16000.0, 50e-12, 2.4e-12)}))
        self.assertEqual([row[0] for row in rows], [-40, 27])
        for row, expected in zip(rows, ((16000.0, 50e-12, 2.4e-12), (8000.0, 100e-12, 1.2e-12))):
            for value, known in zip(row[1:], expected):
                self.assertAlmostEqual(value / known, 1, places=6)

    def test_frequency_order_does_not_matter(self):
        lines = row_lines({27: (8000.0, 100e-12, 1.2e-12)}).splitlines()
        rows = filter_check.built_rows("\n".join(reversed(lines)))
        self.assertAlmostEqual(rows[0][1] / 8000.0, 1, places=6)

    def test_block_run_case(self):
        rows = filter_check.built_rows((CASES / "filter_check_rows.txt").read_text())
        self.assertEqual([row[0] for row in rows], [-40, 27, 125])
        committed = filter_check.table_rows((CASES / "tables_tt.txt").read_text())
        for row, table_row in zip(rows, committed):
            for value, known in zip(row[1:], table_row[1:]):
                self.assertLess(abs(value / known - 1), 5e-4)

    def test_swapped_columns_fail(self):
        lines = []
        for line in row_lines({27: (8000.0, 100e-12, 1.2e-12)}).splitlines():
            words = line.split()
            lines.append(" ".join(words[:4] + [words[5], words[4]]))
        with self.assertRaises(CheckError):
            filter_check.built_rows("\n".join(lines))

    def test_missing_or_garbled_rows_fail(self):
        whole = row_lines(ELEMENTS)
        cases = {
            "empty": "",
            "one frequency": "\n".join(whole.splitlines()[1:]),
            "three frequencies": whole + whole.splitlines()[0] + "\n",
            "word": whole.replace("5e+06", "five", 1),
            "short": whole.rsplit(" ", 1)[0],
            "not finite": whole.replace(whole.split()[4], "nan", 1),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(CheckError):
                    filter_check.built_rows(text)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
class Table(unittest.TestCase):
    def test_reads_rows_across_a_blank_line(self):
        rows = filter_check.table_rows(TABLE)
        self.assertEqual([row[0] for row in rows], [-40, 27, 125])
        self.assertEqual(rows[1][1], 8108.33)

    def test_replaces_only_the_filter_rows(self):
        rows = [(-40.0, 1000.0, 1e-10, 1e-12), (27.0, 2000.0, 2e-10, 2e-12), (125.0, 3000.0, 3e-10, 3e-12)]
        text = filter_check.with_filter(TABLE, rows)
        self.assertEqual(filter_check.table_rows(text), rows)
        self.assertIn("table pfd temp_c reset_s\n27 1e-10\n", text)
        self.assertIn("table ldo temp_c iload_a\n27 0.001\n", text)
        self.assertIn("# R, C1 and C2\n", text)
        self.assertNotIn("8108.33", text)

    def test_committed_table_round_trip(self):
        text = (CASES / "tables_tt.txt").read_text()
        committed = filter_check.table_rows(text)
        again = filter_check.with_filter(text, committed)
        self.assertEqual(filter_check.table_rows(again), committed)
        self.assertEqual(len(again.splitlines()), len(text.splitlines()))

    def test_other_temperatures_fail(self):
        with self.assertRaises(CheckError):
            filter_check.with_filter(TABLE, [(-40.0, 1e3, 1e-10, 1e-12), (27.0, 1e3, 1e-10, 1e-12)])
        with self.assertRaises(CheckError):
            filter_check.with_filter(TABLE, [(-40.0, 1e3, 1e-10, 1e-12), (27.0, 1e3, 1e-10, 1e-12),
                                             (85.0, 1e3, 1e-10, 1e-12)])

    def test_garbled_or_missing_table_fails(self):
        cases = {
            "no filter": TABLE.replace("table filter", "table other"),
            "columns": TABLE.replace("r_ohm c1_f", "c1_f r_ohm"),
            "word": TABLE.replace("8108.33", "eight"),
            "short row": TABLE.replace("27 8108.33 1.00238e-10 1.20907e-12", "27 8108.33 1.00238e-10"),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(CheckError):
                    filter_check.table_rows(text)


# ----------------------------------------------------------------------------
# Model output and verdict
# ----------------------------------------------------------------------------
class ModelOutput(unittest.TestCase):
    def test_committed_table_case(self):
        points = filter_check.model_points((CASES / "filter_check_model.txt").read_text())
        self.assertEqual(len(points), 15)
        self.assertEqual(points["n8"], (3.252, 0.571))
        self.assertEqual(points["n12_from_cold"], (2.404, 0.662))
        self.assertEqual(points["n11_from_hot"], (4.103, 0.497))

    def test_garbled_or_missing_output_fails(self):
        good = figures({"n8": 3.2, "n9": 3.1})
        cases = {
            "empty": "",
            "no peaking line": good.replace("peaking_db_n9 = 0.600\n", ""),
            "not a number": good.replace("3.100", "nan"),
            "twice": good + figures({"n8": 3.2}),
            "crash": "reif_model: start-up: no lock within 400 us\n",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(CheckError):
                    filter_check.model_points(text)


class Verdict(unittest.TestCase):
    TABLE_POINTS = {"n8": (3.0, 0.6), "n12_from_cold": (2.5, 0.6)}

    def test_worst_point_in_both_orders(self):
        for name, other in (("n8", "n12_from_cold"), ("n12_from_cold", "n8")):
            for sign in (+1, -1):
                with self.subTest(worst=name, sign=sign):
                    built = {name: (self.TABLE_POINTS[name][0] * (1 + sign * 0.04), 0.6),
                             other: (self.TABLE_POINTS[other][0] * (1 - sign * 0.01), 0.6)}
                    worst, share = filter_check.worst_difference(self.TABLE_POINTS, built)
                    self.assertEqual(worst, name)
                    self.assertAlmostEqual(share, 0.04, places=9)

    def test_differing_points_fail(self):
        for built in ({"n8": (3.0, 0.6)}, {"n8": (3.0, 0.6), "n12_from_cold": (2.5, 0.6), "n9": (3.0, 0.6)}):
            with self.assertRaises(CheckError):
                filter_check.worst_difference(self.TABLE_POINTS, built)


# ----------------------------------------------------------------------------
# Whole check with a stand-in block run and model
# ----------------------------------------------------------------------------
class Check(unittest.TestCase):
    """The stand-in model prints a bandwidth proportional to the table's R at 27 C."""

    def run_check(self, block_text, model_body=None):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            table = folder / "tables.txt"
            table.write_text(TABLE)
            model = folder / "reif_model"
            model.write_text(model_body or
                             "#!/bin/sh\n"
                             "r=$(awk '$1==\"table\"{on=($2==\"filter\")} on&&$1==27{print $2}' \"$2\")\n"
                             "awk -v r=\"$r\" 'BEGIN{printf \"bandwidth_mhz = %.3f\\npeaking_db_n8 = 0.6\\n\", "
                             "3*r/8108.33; printf \"bandwidth_mhz = 2.500\\npeaking_db_n8_from_cold = 0.6\\n\"}'\n")
            model.chmod(0o755)
            saved = filter_check.MODEL, filter_check.MODEL_TARGET, filter_check.block_run
            filter_check.MODEL, filter_check.MODEL_TARGET = model, None
            filter_check.block_run = lambda _: block_text
            output = io.StringIO()
            try:
                with contextlib.redirect_stdout(output):
                    code = filter_check.main(["--table", str(table), "--dir", str(folder / "run")])
            finally:
                filter_check.MODEL, filter_check.MODEL_TARGET, filter_check.block_run = saved
            return code, output.getvalue()

    def test_built_filter_as_committed_passes(self):
        code, text = self.run_check(row_lines(ELEMENTS))
        self.assertEqual(code, 0, text)
        self.assertIn("pass filter_bandwidth: 3.000 against 3.000 MHz at n8, 0.0%", text)

    def test_resistor_within_and_beyond_the_tolerance(self):
        for scale, passed in ((1.04, True), (0.96, True), (1.06, False), (0.94, False), (2.0, False), (0.1, False)):
            with self.subTest(scale=scale):
                elements = {temp: (r * scale, c1, c2) for temp, (r, c1, c2) in ELEMENTS.items()}
                code, text = self.run_check(row_lines(elements))
                self.assertEqual(code, 0 if passed else 1, text)
                said = "FAIL filter_bandwidth: the built filter moves the bandwidth" in text
                self.assertEqual(said, not passed, text)

    def test_failures_that_are_not_a_verdict(self):
        crash = "#!/bin/sh\necho 'reif_model: start-up: no lock' >&2\nexit 1\n"
        for name, block_text, model in (("no rows", "", None), ("model crash", row_lines(ELEMENTS), crash),
                                        ("temperature missing", row_lines({27: ELEMENTS[27]}), None)):
            with self.subTest(name):
                code, text = self.run_check(block_text, model)
                self.assertEqual(code, 1, text)
                self.assertIn("FAIL filter_bandwidth:", text)
                self.assertNotIn("moves the bandwidth", text)


if __name__ == "__main__":
    unittest.main()
