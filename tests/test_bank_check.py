#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_bank_check.py   tests of the bank order and carry check
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("bank_check", ROOT / "bench" / "bank_check.py")
bank_check = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bank_check)
CheckError = bank_check.CheckError


def bank(carry=0.0, top=500e6, unit=0.0215):
    """f = F / (1 + unit code), with code 16 moved by carry units."""
    freq = {code: top / (1 + unit * code) for code in bank_check.CODES}
    freq[16] = top / (1 + unit * (16 + carry))
    return freq


def results(freq):
    return "RES band f_hz\n" + "".join(f"RES {code} {value:.6e}\n" for code, value in freq.items())


# ----------------------------------------------------------------------------
# Deck results
# ----------------------------------------------------------------------------
class Results(unittest.TestCase):
    def test_clean_case(self):
        freq = bank_check.frequencies((CASES / "bank_check_tt.txt").read_text())
        self.assertEqual(freq, {0: 5.86213e8, 15: 4.75084e8, 16: 4.65051e8, 31: 3.93953e8})

    def test_failed_measure_fails(self):
        with self.assertRaises(CheckError):
            bank_check.frequencies((CASES / "bank_check_short_run.txt").read_text())

    def test_missing_or_garbled_results_fail(self):
        good = results(bank())
        cases = {
            "empty": "",
            "header only": "RES band f_hz\n",
            "code missing": good.replace("RES 16 ", "RES 17 "),
            "code twice": good + "RES 0 5e8\n",
            "word": good.replace("RES 15 ", "RES 15 fast "),
            "negative": good.replace("RES 31 ", "RES 31 -"),
            "zero": "".join(line if not line.startswith("RES 0 ") else "RES 0 0\n"
                            for line in good.splitlines(keepends=True)),
            "not finite": good.replace("RES 15 ", "RES 15 inf #"),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(CheckError):
                    bank_check.frequencies(text)


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
class Verdict(unittest.TestCase):
    def test_even_bank_passes_with_its_known_step(self):
        passed, message = bank_check.judge(bank())
        self.assertTrue(passed, message)
        # with f = F / (1 + u b) the carry step is u / (1 + 15 u), against the mean of (1 + 31 u)^(1/31)
        self.assertIn(f"carry step {100 * 0.0215 / (1 + 15 * 0.0215):.3f}%", message)
        self.assertIn(f"mean step {100 * ((1 + 31 * 0.0215) ** (1 / 31) - 1):.3f}%", message)

    def test_cases_of_the_extracted_ring(self):
        passed, message = bank_check.judge(bank_check.frequencies((CASES / "bank_check_tt.txt").read_text()))
        self.assertTrue(passed, message)
        self.assertIn("carry step 2.157%, mean step 1.290%, DNL +0.67 LSB", message)
        passed, message = bank_check.judge(bank_check.frequencies((CASES / "bank_check_band4.txt").read_text()))
        self.assertFalse(passed)
        self.assertTrue(message.startswith("bank out of order, band 16 is not slower than band 15"), message)

    def test_carry_within_and_beyond_one_lsb(self):
        # carry in units of the even bank's step, which is close to the mean step
        for carry, passed in ((0.0, True), (0.8, True), (-0.8, True), (1.3, False), (2.0, False)):
            with self.subTest(carry=carry):
                ok, message = bank_check.judge(bank(carry))
                self.assertEqual(ok, passed, message)
                if not passed:
                    self.assertTrue(message.startswith("carry step far from the mean"), message)

    def test_out_of_order_at_each_pair(self):
        for low, high in ((0, 15), (15, 16), (16, 31)):
            with self.subTest(pair=(low, high)):
                freq = bank()
                freq[low], freq[high] = freq[high], freq[low]
                passed, message = bank_check.judge(freq)
                self.assertFalse(passed)
                self.assertIn("out of order", message)
        freq = bank()
        freq[16] = freq[15]
        self.assertFalse(bank_check.judge(freq)[0])

    def test_reversed_bank_fails(self):
        freq = bank()
        reversed_freq = {code: freq[31 - code] for code in bank_check.CODES}
        self.assertFalse(bank_check.judge(reversed_freq)[0])


# ----------------------------------------------------------------------------
# Whole check with a stand-in ring run
# ----------------------------------------------------------------------------
class Check(unittest.TestCase):
    def run_check(self, ring_run):
        saved = bank_check.ring_run
        bank_check.ring_run = ring_run
        output = io.StringIO()
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(output):
                ring = Path(folder) / "ring.spice"
                ring.write_text(".subckt reif_osc\n.ends\n")
                code = bank_check.main(["--ring", str(ring), "--dir", str(Path(folder) / "run")])
        finally:
            bank_check.ring_run = saved
        return code, output.getvalue()

    def test_verdicts(self):
        code, text = self.run_check(lambda folder, ring: (CASES / "bank_check_tt.txt").read_text())
        self.assertEqual(code, 0, text)
        self.assertTrue(text.startswith("pass bank_carry: carry step 2.157%"), text)
        code, text = self.run_check(lambda folder, ring: (CASES / "bank_check_band4.txt").read_text())
        self.assertEqual(code, 1, text)
        self.assertIn("FAIL bank_carry: bank out of order", text)

    def test_a_run_that_fails_is_no_verdict(self):
        def failed(folder, ring):
            raise CheckError("ring run failed (exit code 1)")

        for run in (failed, lambda folder, ring: (CASES / "bank_check_short_run.txt").read_text()):
            code, text = self.run_check(run)
            self.assertEqual(code, 1, text)
            self.assertIn("FAIL bank_carry:", text)
            self.assertNotIn("out of order", text)

    def test_missing_ring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(CheckError):
                bank_check.ring_run(Path(folder), Path(folder) / "none.spice")


if __name__ == "__main__":
    unittest.main()
