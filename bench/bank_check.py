#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank_check.py   bank order at the top carry, extracted ring
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "blocks" / "reif_osc_carry.spice"
RING = ROOT / "build" / "layout" / "reif_osc.spice"
CORNER = "tt"
NAME = "bank_carry"
CODES = (0, 15, 16, 31)
TOP = 31

# A step is judged against the mean step as a DAC's differential
# nonlinearity. At 1 LSB or more from the mean the bank is out of order or
# leaves a gap of two mean steps, which tracking cannot fill.
DNL_LIMIT = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^RES\s+(\d+)\s+({NUMBER})\s*$")


class CheckError(Exception):
    pass


# ============================================================================
# Measurement
# ============================================================================
def frequencies(text):
    """{band code: Hz} of the deck's RES lines; each of CODES exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "RES" or words[1:] == ["band", "f_hz"]:
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise CheckError(f"ring run: garbled result {line.strip()!r}")
        code, freq = int(match.group(1)), float(match.group(2))
        if code in found:
            raise CheckError(f"ring run: band {code} twice")
        if not (math.isfinite(freq) and freq > 0):
            raise CheckError(f"ring run: band {code} at {freq} Hz")
        found[code] = freq
    missing = [str(code) for code in CODES if code not in found]
    if missing:
        raise CheckError(f"ring run: no result for band {' '.join(missing)}")
    unknown = sorted(set(found) - set(CODES))
    if unknown:
        raise CheckError(f"ring run: unexpected band {' '.join(map(str, unknown))}")
    return found


def judge(freq):
    """(passed, message). Every step lowers the frequency, and the carry step
    from 15 to 16 lies within DNL_LIMIT of the mean step (f0 / f31)^(1/31)."""
    listed = ", ".join(f"f{code} {freq[code] / 1e6:.2f}" for code in CODES) + " MHz"
    for low, high in zip(CODES, CODES[1:]):
        if not freq[high] < freq[low]:
            return False, f"bank out of order, band {high} is not slower than band {low} ({listed})"
    mean = (freq[0] / freq[TOP]) ** (1 / TOP) - 1
    carry = freq[15] / freq[16] - 1
    dnl = carry / mean - 1
    detail = f"carry step {100 * carry:.3f}%, mean step {100 * mean:.3f}%, DNL {dnl:+.2f} LSB, " \
             f"limit {DNL_LIMIT:g} LSB ({listed})"
    if abs(dnl) >= DNL_LIMIT:
        return False, f"carry step far from the mean, {detail}"
    return True, detail


# ============================================================================
# Run
# ============================================================================
def ring_run(folder, ring):
    if not Path(ring).is_file():
        raise CheckError(f"no extracted ring at {ring} (make layout extract)")
    environment = dict(os.environ, REIF_RING=str(ring))
    done = subprocess.run([str(ROOT / "bench" / "blockrun"), str(DECK), CORNER, str(folder)], env=environment,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = Path(folder) / "run.log"
    if done.returncode != 0 or not log.exists():
        raise CheckError(f"ring run failed (exit code {done.returncode}): {done.stderr.strip()[-200:]}")
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?mi)^.*(?:\berror\b|timestep too small|singular matrix).*$", text)
    if trouble:
        raise CheckError(f"ring run: {trouble.group(0).strip()}")
    return text


def check(folder, ring, build):
    # The extraction is remade only when the drawing or the schematic is newer.
    if build:
        done = subprocess.run(["make", "-s", "layout", "extract"], cwd=ROOT, stdout=subprocess.DEVNULL,
                              stderr=subprocess.PIPE, text=True)
        if done.returncode != 0:
            raise CheckError(f"make layout extract failed: {done.stderr.strip()[-200:]}")
    passed, message = judge(frequencies(ring_run(folder, ring)))
    print(f"{'pass' if passed else 'FAIL'} {NAME}: {message}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted ring at tt, coarse 1 and vreg 0.9 V, at band codes "
                                                 "0, 15, 16 and 31: bank order and carry step")
    parser.add_argument("--ring", help="extracted ring netlist (default: build/layout/reif_osc.spice, remade first)")
    parser.add_argument("--dir", help="run folder (default: a temporary one)")
    options = parser.parse_args(argv)
    ring = Path(options.ring).resolve() if options.ring else RING
    try:
        if options.dir:
            folder = Path(options.dir).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            return check(folder, ring, not options.ring)
        with tempfile.TemporaryDirectory() as folder:
            return check(Path(folder), ring, not options.ring)
    except (CheckError, OSError) as error:
        print(f"FAIL {NAME}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
