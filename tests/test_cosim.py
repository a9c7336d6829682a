#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_cosim.py   reif_ctrl d_cosim deck against known answers
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cosim"
DECK = ROOT / "bench" / "cosim" / "reif_ctrl_cosim.spice"
RTL = ROOT / "rtl" / "reif_ctrl.sv"
OBJECT = ROOT / "build" / "cosim" / "reif_ctrl_cosim.so"

CODES = ("coarse", "band", "icp_sel", "n")
LEVELS = ("pre", "pump_en", "div_rstb", "cal_fail", "unknown_outputs", "lock_seen")
TIMES = ("arm_time_us", "release_time_us")
LOCK_TIME = "lock_time_us"
FIGURES = CODES + LEVELS + TIMES + (LOCK_TIME,)

FIGURE_LINE = re.compile(r"^([a-z_]+) = (.*)$")
NUMBER = re.compile(r"^-?\d+(?:\.\d*)?(?:e[-+]?\d+)?$")
TROUBLE = re.compile(r"(?im)^.*(?:error|warning|unable|cannot|mismatched|failed|aborted).*$")


class CosimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------
def parse_output(text):
    """Figures of one deck run. Any ngspice complaint, a garbled, repeated or
    missing figure, or a lock time that disagrees with lock_seen is an error."""
    trouble = TROUBLE.findall(text)
    if trouble:
        raise CosimError(f"ngspice reported: {trouble[0].strip()}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            if any(line.strip().startswith(name + " ") for name in FIGURES):
                raise CosimError(f"garbled line '{line.strip()}'")
            continue
        name, value = match.groups()
        if name not in FIGURES:
            continue
        if not NUMBER.match(value.strip()):
            raise CosimError(f"garbled value in '{line.strip()}'")
        if name in figures:
            raise CosimError(f"{name} printed twice")
        figures[name] = float(value)

    missing = [name for name in FIGURES if name != LOCK_TIME and name not in figures]
    if missing:
        raise CosimError(f"no {', '.join(missing)} in the output")
    for name in CODES + LEVELS:
        if figures[name] != int(figures[name]):
            raise CosimError(f"{name} = {figures[name]:g} is not a whole number")
        figures[name] = int(figures[name])
    if figures["lock_seen"] not in (0, 1):
        raise CosimError(f"lock_seen = {figures['lock_seen']}")
    if figures["lock_seen"] == 1 and LOCK_TIME not in figures:
        raise CosimError("lock seen but no lock_time_us")
    if figures["lock_seen"] == 0 and LOCK_TIME in figures:
        raise CosimError("lock_time_us without lock")
    return figures


# ----------------------------------------------------------------------------
# Deck and RTL settings
# ----------------------------------------------------------------------------
def deck_parameters(text):
    found = re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)
    return {name: value for name, value in found}


def with_settings(text, settings):
    for name, value in settings.items():
        pattern = re.compile(rf"(?m)^(\.param\s+{name}\s*=\s*)\S+\s*$")
        if len(pattern.findall(text)) != 1:
            raise CosimError(f"the deck has no single .param {name}")
        text = pattern.sub(lambda match: match.group(1) + value, text)
    return text


def rtl_parameter(name):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    if len(found) != 1:
        raise CosimError(f"no single parameter {name} in {RTL.name}")
    return int(found[0])


def read_runs():
    runs = []
    for line in (CASES / "runs.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 3 or words[1] not in ("yes", "no"):
            raise CosimError(f"runs.txt: bad line '{line}'")
        settings = {} if words[2:] == ["-"] else dict(word.split("=", 1) for word in words[2:])
        runs.append((words[0], words[1] == "yes", settings))
    if not runs:
        raise CosimError("runs.txt lists no run")
    return runs


def run_deck(text, folder, cwd):
    deck = Path(folder) / "reif_ctrl_cosim.spice"
    deck.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise CosimError(f"ngspice exit code {done.returncode}")
    return done.stdout + done.stderr, seconds


# ----------------------------------------------------------------------------
# Runs of the deck
# ----------------------------------------------------------------------------
class DeckRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not OBJECT.exists():
            raise CosimError(f"no {OBJECT.relative_to(ROOT)}, made by make cosim")
        cls.deck = DECK.read_text()
        cls.period_us = 1e6 / float(deck_parameters(cls.deck)["ref_hz"])
        cls.arm_cycles = rtl_parameter("ARM_CYCLES")
        cls.lock_cycles = cls.arm_cycles + rtl_parameter("LOCK_CYCLES")

    def check_run(self, name, locks, settings):
        parameters = {**deck_parameters(self.deck), **settings}
        with tempfile.TemporaryDirectory() as folder:
            text, seconds = run_deck(with_settings(self.deck, settings), folder, ROOT)
        figures = parse_output(text)
        print(f"{name}: " + ", ".join(f"{key} = {figures[key]:g}" for key in FIGURES if key in figures)
              + f", ngspice {seconds:.1f} s", file=sys.stderr)

        # codes written and read back through the bridges
        for code, parameter in zip(CODES, ("coarse", "band", "icp_sel", "ratio")):
            self.assertEqual(figures[code], int(parameters[parameter]), f"{name}: {code}")

        # released: preset off, pump and divider on
        self.assertEqual(figures["pre"], 0, name)
        self.assertEqual(figures["pump_en"], 1, name)
        self.assertEqual(figures["div_rstb"], 1, name)
        self.assertEqual(figures["cal_fail"], 0, name)
        self.assertEqual(figures["unknown_outputs"], 0, name)

        # release and lock counted from the manual codes' load
        arm = figures["arm_time_us"]
        release = figures["release_time_us"] - arm
        self.assertAlmostEqual(release, self.arm_cycles * self.period_us, delta=self.period_us, msg=name)
        self.assertEqual(figures["lock_seen"], 1 if locks else 0, name)
        if locks:
            lock = figures[LOCK_TIME] - arm
            self.assertAlmostEqual(lock, self.lock_cycles * self.period_us, delta=self.period_us, msg=name)

    def test_runs(self):
        for name, locks, settings in read_runs():
            with self.subTest(run=name):
                self.check_run(name, locks, settings)

    def test_missing_object_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(CosimError):
            text, _ = run_deck(self.deck, folder, folder)
            parse_output(text)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
def edited(text, old, new):
    if old not in text:
        raise AssertionError(f"the case has no '{old}'")
    return text.replace(old, new, 1)


class Parsing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.good = (CASES / "output.txt").read_text()

    def test_known_output(self):
        figures = parse_output(self.good)
        self.assertEqual([figures[name] for name in CODES], [3, 17, 9, 10])
        self.assertEqual(figures["lock_seen"], 1)
        self.assertAlmostEqual(figures[LOCK_TIME], 16.3506)
        self.assertAlmostEqual(figures["arm_time_us"], 11.0707)

    def test_garbled_case(self):
        with self.assertRaises(CosimError):
            parse_output((CASES / "garbled.txt").read_text())

    def test_bad_outputs(self):
        bad = {
            "empty value": edited(self.good, "arm_time_us = 11.0707", "arm_time_us = "),
            "word for a number": edited(self.good, "band = 17", "band = seventeen"),
            "fraction for a code": edited(self.good, "band = 17", "band = 17.5"),
            "missing code": edited(self.good, "icp_sel = 9\n", ""),
            "repeated figure": edited(self.good, "n = 10\n", "n = 10\nn = 10\n"),
            "lock without time": edited(self.good, "lock_time_us = 16.3506\n", ""),
            "time without lock": edited(self.good, "lock_seen = 1", "lock_seen = 0"),
            "failed measure": edited(self.good, "lock_at ", " meas tran lock_at when lock=0.9 rise=1 failed!\nlock_at "),
            "object not loaded": edited(self.good, "No. of Data Rows",
                                        "Instance: actrl   Message: d_cosim failed to load simulation binary "
                                        "build/cosim/reif_ctrl_cosim.so.\nNo. of Data Rows"),
            "ports not matched": edited(self.good, "No. of Data Rows",
                                        "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator "
                                        "input counts: 17/0.\nNo. of Data Rows"),
            "empty output": "",
        }
        for name, text in bad.items():
            with self.subTest(case=name), self.assertRaises(CosimError):
                parse_output(text)


if __name__ == "__main__":
    unittest.main()
