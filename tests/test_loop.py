#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_loop.py   loop bench's reading of its ngspice log and logic
# ----------------------------------------------------------------------------
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402

CLEAN = "Circuit: REIF whole loop\nDoing analysis at TEMP = -40.000000\nNo. of Data Rows : 812345\n"


class LogTrouble(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(loop.trouble_in(CLEAN), [])

    def test_stepping_warnings_that_a_later_method_follows(self):
        # the operating point at ff: true gmin stepping fails, source stepping converges
        body = CLEAN + "Warning: True gmin stepping failed\nWarning: Dynamic gmin stepping failed\n" \
                       "Warning: source stepping failed\n"
        self.assertEqual(loop.trouble_in(body), [])

    def test_stepping_then_abort(self):
        body = CLEAN + "Warning: True gmin stepping failed\nError: tran simulation(s) aborted\n"
        self.assertEqual(loop.trouble_in(body), ["Error: tran simulation(s) aborted"])

    def test_abort_then_stepping(self):
        body = CLEAN + "Error: tran simulation(s) aborted\nWarning: source stepping failed\n"
        self.assertEqual(loop.trouble_in(body), ["Error: tran simulation(s) aborted"])

    def test_timestep_too_small(self):
        body = CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-18\n"
        self.assertEqual(len(loop.trouble_in(body)), 1)

    def test_other_failure_is_trouble(self):
        self.assertEqual(len(loop.trouble_in(CLEAN + "Warning: gmin stepping failed badly\n")), 1)
        self.assertEqual(len(loop.trouble_in(CLEAN + "Note: load of model failed\n")), 1)

    def test_error_word_anywhere(self):
        self.assertEqual(len(loop.trouble_in(CLEAN + "ERROR: no such vector vctrl\n")), 1)


# ----------------------------------------------------------------------------
# Logic state at the end of the whole-loop run
# ----------------------------------------------------------------------------
PRESETS = {"preset_coarse": 3, "preset_band": 14, "preset_icp_sel": 10, "preset_vctrl_v": 0.8896}
ENDS = {"coarse": 3, "band": 14, "icp_sel": 10, "n": 12, "pre": 0, "bias_en": 1, "ldo_en": 1, "pump_en": 1,
        "div_rstb": 1, "lock": 1, "cal_fail": 0}


def logic_log(release=4.1063e-07, lock_at=6.81063e-06, lock_seen=1, **ends):
    lines = [f"release_at_s = {release:g}", "vctrl_release_v = 0.8893", f"lock_seen = {lock_seen}"]
    if lock_at is not None:
        lines.append(f"lock_at_s = {lock_at:g}")
    lines += [f"final_{name} = {ends.get(name, value)}" for name, value in ENDS.items()]
    return CLEAN + "\n".join(lines) + "\n"


class LogicFigures(unittest.TestCase):
    def state(self, stop=7.0e-6, **settings):
        return loop.logic_state(loop.logic_figures(logic_log(**settings), 1.8), PRESETS, stop)

    def test_locked_run(self):
        figures, failures = self.state()
        self.assertEqual(failures, [])
        self.assertAlmostEqual(figures["release_us"], 0.41063, places=5)
        self.assertAlmostEqual(figures["lock_asserted_us"], 6.81063, places=5)
        self.assertAlmostEqual(figures["lock_after_release_us"], 6.4, places=5)
        self.assertEqual(figures["band_end"], 14)

    def test_band_step_by_tracking_is_no_failure(self):
        figures, failures = self.state(band=15)
        self.assertEqual((figures["band_end"], failures), (15, []))

    def test_no_lock(self):
        figures, failures = self.state(lock_seen=0, lock_at=None, lock=0)
        self.assertNotIn("lock_asserted_us", figures)
        self.assertEqual(failures, ["lock never asserted"])

    def test_lock_lost_at_the_end(self):
        self.assertEqual(self.state(lock=0)[1], ["lock fell before the end of the run"])

    def test_lock_at_the_last_edge(self):
        self.assertEqual(len(self.state(stop=6.83e-6)[1]), 1)

    def test_cal_fail_and_wrong_ratio(self):
        failures = self.state(cal_fail=1, n=8)[1]
        self.assertEqual(len(failures), 2)
        self.assertIn("cal_fail is set", failures)

    def test_codes_other_than_the_preset(self):
        self.assertEqual(len(self.state(coarse=1)[1]), 1)
        self.assertEqual(len(self.state(icp_sel=6)[1]), 1)

    def test_held_enables_read_back(self):
        self.assertEqual(len(self.state(pre=1, ldo_en=0)[1]), 2)

    def test_late_or_missing_release(self):
        with self.assertRaises(loop.BenchError):
            self.state(release=0.9e-6)
        with self.assertRaises(loop.BenchError):
            self.state(release=0)

    def test_missing_figure(self):
        text = logic_log().replace("final_cal_fail = 0\n", "")
        with self.assertRaises(loop.BenchError):
            loop.logic_figures(text, 1.8)
        with self.assertRaises(loop.BenchError):
            loop.logic_figures(logic_log(lock_at=None), 1.8)

    def test_garbled_and_repeated_figure(self):
        with self.assertRaises(loop.BenchError):
            loop.logic_figures(logic_log().replace("lock_seen = 1", "lock_seen = yes"), 1.8)
        with self.assertRaises(loop.BenchError):
            loop.logic_figures(logic_log() + "final_band = 14\n", 1.8)


RELEASE_LOG = "zero_release_v = 0.8871\nrelease_coarse = 3\nrelease_band = 14\nrelease_icp_sel = 10\n"


class ReleaseFigures(unittest.TestCase):
    def test_known_log(self):
        found = loop.release_figures(CLEAN + RELEASE_LOG)
        self.assertEqual(found, {"zero_release_v": 0.8871, "release_coarse": 3, "release_band": 14,
                                 "release_icp_sel": 10})

    def test_missing_repeated_or_garbled(self):
        for body in (RELEASE_LOG.replace("release_band = 14\n", ""), RELEASE_LOG + "release_band = 15\n",
                     RELEASE_LOG.replace("0.8871", "nan-ish")):
            with self.assertRaises(loop.BenchError):
                loop.release_figures(CLEAN + body)


WINDOW_TABLE = """param corner_temp_c 27
table window temp_c vdd_v vlo_v vmid_v vhi_v hyst_v vlo_tap_v vhi_tap_v hi_hyst_v lo_hyst_v
-40 1.8 0.85 0.80 0.98 0.002 0.85 0.98 0.002 0.002
27 1.71 0.85 0.90 0.98 0.002 0.85 0.98 0.002 0.002
27 1.8 0.85 0.92 0.98 0.002 0.85 0.98 0.002 0.002
27 1.89 0.85 0.96 0.98 0.002 0.85 0.98 0.002 0.002
"""


class WindowMid(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.table = self.folder / "table.txt"
        self.table.write_text(WINDOW_TABLE)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_row_and_between_rows(self):
        self.assertAlmostEqual(loop.window_vmid(self.table, 1.8), 0.92, places=9)
        self.assertAlmostEqual(loop.window_vmid(self.table, 1.845), 0.94, places=9)
        self.assertAlmostEqual(loop.window_vmid(self.table, 1.755), 0.91, places=9)

    def test_outside_the_rows_or_no_window(self):
        with self.assertRaises(loop.BenchError):
            loop.window_vmid(self.table, 1.95)
        self.table.write_text("param corner_temp_c 27\n")
        with self.assertRaises(loop.BenchError):
            loop.window_vmid(self.table, 1.8)


class LogicDeck(unittest.TestCase):
    def test_held_enables_logic_preset_and_vmid_start(self):
        arguments = type("Arguments", (), {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8})()
        deck = loop.loop_deck(arguments, PRESETS, loop.STEP_TIME, loop.STOP_TIME, 0.9173,
                              Path("/x/reif_ctrl_loop.so"))
        for name in loop.HELD:
            self.assertIn(f"logic_{name}", deck)
        self.assertIn("vbias_en bias_en 0 dc 1.8", deck)
        self.assertNotIn("vpre0", deck)
        self.assertNotIn("logic_pre0", deck)
        self.assertIn(" pre1 pre0 pump_en ", deck)
        self.assertNotIn("vpump_en", deck)
        self.assertIn(".ic v(vctrl)=0.917300 v(xcore.xlpf.zero)=0.917300", deck)
        self.assertNotIn("0.8896", deck.split(".ic", 1)[1].split("\n", 1)[0])
        self.assertIn("release_band", deck)
        self.assertIn('simulation="/x/reif_ctrl_loop.so"', deck)
        self.assertEqual(deck.count(" d_cosim "), 1)
        self.assertLess(deck.index(loop.KEEP_TRTOL), deck.index("tran "))


FILTER_TABLE = """param corner_temp_c 125
table filter temp_c r_ohm c1_f c2_f
-40 7600 1.0e-10 1.0e-12
125 8400 1.2e-10 2.0e-12
table divider temp_c delay_s
125 6e-10
"""


class ReleaseLevel(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, text):
        path = self.folder / "table.txt"
        path.write_text(text)
        return path

    def test_caps_at_the_corner_temperature(self):
        self.assertEqual(loop.filter_caps(self.table(FILTER_TABLE)), (1.2e-10, 2.0e-12))

    def test_level_weights_the_plate_by_c1(self):
        # 30 mV between plate and vctrl, C1 60 times C2: the level is 30/61 mV under the plate
        state = {"zero_release_v": 0.948, "vctrl_release_v": 0.918}
        level = loop.release_level(state, self.table(FILTER_TABLE))
        self.assertAlmostEqual(level, 0.948 - 0.030 / 61, places=12)
        swapped = {"zero_release_v": 0.918, "vctrl_release_v": 0.948}
        self.assertAlmostEqual(loop.release_level(swapped, self.table(FILTER_TABLE)), 0.918 + 0.030 / 61,
                               places=12)

    def test_missing_filter_table_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.filter_caps(self.table(FILTER_TABLE.replace("table filter", "table other")))

    def test_missing_corner_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.filter_caps(self.table(FILTER_TABLE.replace("param corner_temp_c 125\n", "")))

    def test_garbled_filter_row_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.filter_caps(self.table(FILTER_TABLE.replace("125 8400 1.2e-10 2.0e-12", "125 8400 1.2e-10")))


if __name__ == "__main__":
    unittest.main()
