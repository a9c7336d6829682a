#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_crossings.py   tests of the crossing-run figure collector
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402

FIGURES = [
    "op vreg 0.896357 gate 0.865928 mir 0.905167 tail 0.276113",
    "h_dc = 9.816939e-01",
    "ugf = 1.898707e+07",
    "h_peak = 9.816939e-01",
    "qcycle = -3.69172e-17",
    "tdr = 2.627848e-10",
    "loop r 2250 a_dc 53.6265 ugf_mhz 18.9871 pm 78.2764",
    "CASE swing 0.95 f 400e6",
    "pwr4 = 4.027993e+00",
    "v(nbias) = 7.855253e-01",
    "RESULT 332.5 331.9 1.0 0.9998",
    "RES 1 16 0.9 612.3 1.21 89.6 90.2",
    "frequency[0] = 1.000000e+04",
    "inoise_spectrum[0] = 6.347397e-08",
    "onoise_spectrum[0] = 6.178634e-08",
    "frequency[1] = 1.000000e+05",
    "inoise_spectrum[1] = 2.454633e-08",
    "onoise_spectrum[1] = 2.389369e-08",
]


def case(name):
    return (CASES / name).read_text()


def run_folder(root, corner, deck, log, status="0"):
    folder = Path(root) / corner / deck
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(case(log))
    if status is not None:
        (folder / "status").write_text(status + "\n")
    return folder


# ----------------------------------------------------------------------------
# Figures of one log
# ----------------------------------------------------------------------------
class Figures(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(crossings.figures(case("figures.log")), FIGURES)

    def test_banner_and_node_listing_are_not_figures(self):
        self.assertEqual(crossings.figures(case("banner.log")), [])
        self.assertIsNone(crossings.figure_line("vdd                                        1.8"))
        self.assertIsNone(crossings.figure_line("Stack = 0 bytes."))
        self.assertIsNone(crossings.figure_line("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"))

    def test_header_row_is_not_a_figure(self):
        self.assertIsNone(crossings.figure_line("RES coarse band vreg f_MHz I_mA b_deg"))

    def test_pairs_need_two(self):
        self.assertIsNone(crossings.figure_line("code 15"))
        self.assertEqual(crossings.figure_line("load r 800 i_ma 1.1"), "load r 800 i_ma 1.1")

    def test_not_finite_is_garbled(self):
        with self.assertRaisesRegex(crossings.CrossingError, "line 3 is garbled"):
            crossings.figures(case("garbled.log"))
        with self.assertRaises(crossings.CrossingError):
            crossings.figures("ugf = inf\n")

    def test_empty_log_has_no_figures(self):
        self.assertEqual(crossings.figures(case("empty.log")), [])

    def test_trouble(self):
        self.assertEqual(crossings.trouble(case("figures.log")), [])
        self.assertEqual(len(crossings.trouble(case("failed_measure.log"))), 2)
        self.assertEqual(len(crossings.trouble(case("aborted.log"))), 2)

    def test_stepping_failure_made_good_later(self):
        self.assertEqual(crossings.trouble(case("stepping_recovered.log")), [])
        self.assertEqual(len(crossings.trouble(case("stepping_aborted.log"))), 3)
        # a completion before the failure does not excuse it
        self.assertEqual(len(crossings.trouble(case("stepping_late_failure.log"))), 3)

    def test_expected_failure_is_named_measure_only(self):
        self.assertEqual(crossings.trouble(case("divider_extra.log"), {"extra"}), [])
        self.assertEqual(len(crossings.trouble(case("divider_extra.log"), {"t1"})), 2)
        self.assertEqual(len(crossings.trouble(case("failed_measure.log"), {"extra"})), 2)


# ----------------------------------------------------------------------------
# Run folders and the summary
# ----------------------------------------------------------------------------
class Runs(unittest.TestCase):
    def judged(self, log, status="0", deck="reif_demo"):
        with tempfile.TemporaryDirectory() as root:
            return crossings.judge(run_folder(root, "ss_cold", deck, log, status))

    def test_good_run(self):
        self.assertEqual(self.judged("figures.log"), FIGURES)

    def test_failing_runs(self):
        for log, status, reason in (("empty.log", "0", "no figures"),
                                    ("banner.log", "0", "no figures"),
                                    ("garbled.log", "0", "garbled"),
                                    ("failed_measure.log", "0", "trouble"),
                                    ("aborted.log", "0", "trouble"),
                                    ("figures.log", "1", "exit status 1"),
                                    ("figures.log", "", "exit status missing"),
                                    ("figures.log", None, "did not finish"),
                                    (None, "0", "no run.log"),
                                    (None, "2", "exit status 2")):
            with self.subTest(log=log, status=status):
                with self.assertRaisesRegex(crossings.CrossingError, reason):
                    self.judged(log, status)

    def test_divider_extra_edge_only_for_its_deck(self):
        self.assertEqual(len(self.judged("divider_extra.log", deck="reif_div_count")), 2)
        with self.assertRaisesRegex(crossings.CrossingError, "trouble"):
            self.judged("divider_extra.log", deck="reif_div_reset")

    def test_summary_goes_on_after_a_failure(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [run_folder(root, "ff_hot", "reif_pfd_reset", "empty.log"),
                       run_folder(root, "ff_hot", "reif_ldo_ac", "figures.log"),
                       Path(root) / "ff_hot" / "reif_buf_tran"]
            (folders[1] / "seconds").write_text("12.34\n")
            out = Path(root) / "summary.txt"
            self.assertEqual(crossings.collect(folders, out), 2)
            text = out.read_text()
        self.assertIn("== reif_pfd_reset at ff_hot: FAILED, printed no figures", text)
        self.assertIn(f"== reif_ldo_ac at ff_hot: ok, {len(FIGURES)} figures, 12.3 s\n" + "\n".join(FIGURES), text)
        self.assertIn("== reif_buf_tran at ff_hot: FAILED, no status, the run did not finish", text)
        self.assertTrue(text.rstrip().endswith("crossings: 1 runs ok, 2 failed"))

    def test_command_exit_status(self):
        with tempfile.TemporaryDirectory() as root:
            good = run_folder(root, "tt", "reif_ldo_ac", "figures.log")
            bad = run_folder(root, "tt", "reif_pfd_reset", "garbled.log")
            out = str(Path(root) / "summary.txt")
            self.assertEqual(crossings.main(["collect", "--out", out, str(good)]), 0)
            self.assertEqual(crossings.main(["collect", "--out", out, str(bad), str(good)]), 1)


# ----------------------------------------------------------------------------
# vco bench on the extracted ring
# ----------------------------------------------------------------------------
VCO_FIGURES = ["fmin_mhz = 151.20", "fmax_mhz = 571.64", "band_overlap_pct = 38.10", "search_margin_pct = -9.13",
               "bottom_margin_pct = 62.20", "supply_step_pct = 0.6120", "start_failures = 0"]


class VcoRun(unittest.TestCase):
    def test_bench_comments_are_not_trouble(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(crossings.judge(run_folder(root, "sf_cold", "vco", "vco_bench.log")), VCO_FIGURES)

    def test_summary_keeps_the_bench_notes(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, "sf_cold", "vco", "vco_bench.log")
            out = Path(root) / "summary.txt"
            self.assertEqual(crossings.collect([folder], out), 0)
            text = out.read_text()
        self.assertIn("\n".join(VCO_FIGURES) + "\nnote: vco bench: fmin_mhz and fmax_mhz not measured: no band holds "
                      "5e+08\nnote: vco bench: reif_model startup ended with cal_fail set", text)

    def test_comments_are_trouble_in_other_decks(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(crossings.CrossingError, "1 trouble lines, first: # start coarse 3"):
                crossings.judge(run_folder(root, "sf_cold", "reif_osc_bufload", "vco_bench.log"))

    def test_unjudged_step_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(crossings.CrossingError, "supply_step not judged"):
                crossings.judge(run_folder(root, "sf_cold", "vco", "vco_not_judged.log"))

    def test_extracted_ring_replaces_the_schematic(self):
        with tempfile.TemporaryDirectory() as root:
            ring = Path(root) / "ring.spice"
            ring.write_text("* drawn ring\n.subckt reif_osc vreg vss a b c d\n.ends\n")
            text = crossings.write_cells(root, ring).read_text()
        self.assertIn("* drawn ring\n", text)
        self.assertEqual(text.lower().count(".subckt reif_osc "), 1)
        self.assertEqual(text.lower().count(".subckt reif_ldo "), 1)
        self.assertNotIn(".subckt reif_core ", text.lower())

    def test_schematic_ring_without_extraction(self):
        with tempfile.TemporaryDirectory() as root:
            text = crossings.write_cells(root).read_text()
        self.assertEqual(text.lower().count(".subckt reif_osc "), 1)
        self.assertNotIn("extracted by Magic", text)

    def test_missing_or_wrong_ring_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(crossings.CrossingError, "no extracted ring"):
                crossings.write_cells(root, Path(root) / "none.spice")
            other = Path(root) / "other.spice"
            other.write_text(".subckt reif_osc_bare vreg vss\n.ends\n")
            with self.assertRaisesRegex(crossings.CrossingError, "holds no reif_osc"):
                crossings.write_cells(root, other)
            self.assertEqual(crossings.main(["vco", "sf_cold", root, "--ring", str(other)]), 1)


class Header(unittest.TestCase):
    def settings(self, corner):
        done = subprocess.run([str(ROOT / "bench" / "header"), corner], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, msg=done.stderr)
        return done.stdout

    def test_skewed_crossings(self):
        for corner, section, vdd, temp, passives in (("sf_cold", "sf", "1.71", "-40", "res_high__cap_high"),
                                                    ("fs_hot", "fs", "1.89", "125", "res_low__cap_low")):
            with self.subTest(corner=corner):
                text = self.settings(corner)
                self.assertIn(f"/corners/{section}.spice\n", text)
                self.assertIn(f"\n.temp {temp}\n.param vdd={vdd}\n", text)
                self.assertIn(f"/rescap/{passives}.spice\n", text)
                self.assertIn("parameters_fet_" + section, text)

    def test_unknown_corner_fails(self):
        done = subprocess.run([str(ROOT / "bench" / "header"), "nokit"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)

    def test_every_crossing_has_a_header(self):
        corners = next(line for line in (ROOT / "mk" / "crossings.mk").read_text().splitlines()
                       if line.startswith("CROSSING_CORNERS")).split(":=")[1].split()
        self.assertIn("sf_cold", corners)
        self.assertIn("fs_hot", corners)
        for corner in corners:
            with self.subTest(corner=corner):
                self.assertIn(f"\n.param vdd=", self.settings(corner))


# ----------------------------------------------------------------------------
# Filter corners
# ----------------------------------------------------------------------------
class Filter(unittest.TestCase):
    def test_design_values(self):
        zero, pole = crossings.filter_corners(8e3, 100e-12, 1.2e-12)
        self.assertAlmostEqual(zero, 198.94e3, delta=20)
        self.assertAlmostEqual(pole, 16.78e6, delta=5e3)

    def test_capacitors_in_either_order(self):
        # the pole takes C1 and C2 in series, so swapping them moves only the zero
        zero, pole = crossings.filter_corners(8e3, 1.2e-12, 100e-12)
        self.assertAlmostEqual(zero, 16.58e6, delta=5e3)
        self.assertAlmostEqual(pole, 16.78e6, delta=5e3)

    def test_bad_elements(self):
        for r, c1, c2 in ((0, 1e-10, 1e-12), (8e3, -1e-10, 1e-12), (8e3, 1e-10, 0)):
            with self.assertRaises(crossings.CrossingError):
                crossings.filter_corners(r, c1, c2)


if __name__ == "__main__":
    unittest.main()
