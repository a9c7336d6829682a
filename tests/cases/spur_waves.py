#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spur_waves.py   synthetic waves for the spur and settling cases
# ----------------------------------------------------------------------------
"""Writes wrdata tables with known answers into FOLDER.

Every signal is a train of trapezoid pulses, and the table holds exactly the
corners of all of them, so linear interpolation between rows gives back the
drawn edges with no sampling error. wrdata tables carry no comment line, so the
files are written by tests/test_cli.sh at every run and are not kept.
"""
import math
import sys
from bisect import bisect_left
from pathlib import Path

VDD          = 1.8
PERIOD       = 20e-9
RATIO        = 12
FIRST_EDGE   = 2e-9
OUTPUT_DELAY = 0.1e-9
TAIL         = 5e-9          # run end after the last reference edge
DRIFT        = 50e-12        # quadratic, over the ten-cycle window
SUPPLY_AMPS  = 5e-3


# ----------------------------------------------------------------------------
# Pulse trains
# ----------------------------------------------------------------------------
class Train:
    def __init__(self, rises, high, edge):
        self.rises, self.high, self.edge = sorted(rises), high, edge

    def corners(self):
        half = self.edge / 2
        for rise in self.rises:
            yield from (rise - half, rise + half, rise + self.high - half, rise + self.high + half)

    def at(self, t):
        half = self.edge / 2
        index = bisect_left(self.rises, t + half)
        level = 0.0
        for rise in self.rises[max(index - 2, 0):index + 1]:
            since = t - rise
            up = min(max((since + half) / self.edge, 0.0), 1.0)
            down = min(max((self.high + half - since) / self.edge, 0.0), 1.0)
            level = max(level, min(up, down))
        return level * VDD


class Constant:
    def __init__(self, value):
        self.value = value

    def corners(self):
        return ()

    def at(self, t):
        return self.value


def write(path, stop, trains, garble_row=None):
    grid = sorted({0.0, stop, *(t for train in trains.values() for t in train.corners() if 0 < t < stop)})
    lines = ["time " + " ".join(trains)]
    for row, t in enumerate(grid):
        values = [f"{train.at(t):.9e}" for train in trains.values()]
        if row == garble_row:
            values[0] = "1.8x"
        lines.append(f"{t:.15e} " + " ".join(values))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Short run in lock, for the spur
# ----------------------------------------------------------------------------
def tone_edges(dbc, cycles, window_cycles=10, phase=0.4, drop=None):
    """Output rises with a reference-rate tone of dbc and DRIFT over the window."""
    period = PERIOD / RATIO
    amplitude = 2 * 10 ** (dbc / 20) * period / (2 * math.pi)
    window = RATIO * window_cycles - 1
    edges = []
    for k in range(RATIO * cycles):
        share = k / window
        edges.append(FIRST_EDGE + OUTPUT_DELAY + k * period + DRIFT * share * share
                     + amplitude * math.cos(2 * math.pi * k / RATIO + phase))
    if drop is not None:
        del edges[drop]
    return edges


def short_run(path, dbc, drop=None, supply=True, garble_row=None):
    cycles = 12
    reference = Train([FIRST_EDGE + k * PERIOD for k in range(cycles)], PERIOD / 2, 200e-12)
    output = Train(tone_edges(dbc, cycles, drop=drop), PERIOD / RATIO / 2, 40e-12)
    trains = {"ref": reference, "out": output}
    if supply:
        trains["isupply"] = Constant(SUPPLY_AMPS)
    write(path, FIRST_EDGE + (cycles - 1) * PERIOD + TAIL, trains, garble_row)


# ----------------------------------------------------------------------------
# Settling run, for the lock figures
# ----------------------------------------------------------------------------
def settling_run(path, with_output):
    """fb 30 ps early for 25 cycles, then late by 10 and 20 ps in turn."""
    cycles = 46
    reference = [FIRST_EDGE + k * PERIOD for k in range(cycles)]
    feedback = [edge + (-30e-12 if k < 25 else (10e-12 if k % 2 else 20e-12)) for k, edge in enumerate(reference)]
    trains = {"ref": Train(reference, PERIOD / 2, 200e-12), "fb": Train(feedback, PERIOD / 2, 50e-12)}
    if with_output:
        rises = [FIRST_EDGE + OUTPUT_DELAY + k * PERIOD / RATIO for k in range(cycles * RATIO)]
        trains["out"] = Train(rises, PERIOD / RATIO / 2, 40e-12)
        trains["isupply"] = Constant(SUPPLY_AMPS)
    write(path, cycles * PERIOD + TAIL, trains)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: spur_waves.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    short_run(folder / "spur_tone_60.txt", -60)
    short_run(folder / "spur_tone_54.txt", -60 + 20 * math.log10(2))
    short_run(folder / "spur_tone_40.txt", -40)
    short_run(folder / "spur_dropped.txt", -60, drop=60)
    short_run(folder / "spur_no_isupply.txt", -60, supply=False)
    short_run(folder / "spur_garbled.txt", -60, garble_row=300)
    settling_run(folder / "settling_lock.txt", with_output=False)
    settling_run(folder / "settling_full.txt", with_output=True)


if __name__ == "__main__":
    main()
