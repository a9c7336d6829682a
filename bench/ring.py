#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py   ring bench: quadrature of the drawn ring at 600 MHz
# ----------------------------------------------------------------------------
import math
import os
import sys
import time
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage  # noqa: E402
import vco_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET_HZ = stage.TARGET_HZ
TOLERANCE = 0.005               # of TARGET_HZ, on the timed run
# The trials aim at half the tolerance, so the timed run, with its finer step,
# stays inside it.
TRIAL_TOLERANCE = TOLERANCE / 2
VREG_FIRST = (0.86, 0.94)       # first two supply trials, in one deck
SECANT_STEPS = 6                # further trials, one deck each
VREG_LIMITS = (0.5, 1.5)
SETTLE_CYCLES = 24
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 200           # at TARGET_HZ
MAX_STEP = 1 / TARGET_HZ / STEPS_PER_CYCLE
PERIOD_SPREAD = 0.01            # of the mean period, over the measured cycles
DEVIATION_SPREAD = 0.001        # of the mean period, cycle to cycle on one net
KICK = 1e-3
LOAD_FARADS = 150e-15
NETS = ["a", "b", "c", "d"]
SAVED = NETS + ["vreg"]
SHARES = {"b": 0.25, "c": 0.5, "d": 0.75}


def fail(message):
    print(f"ring bench: {message}", file=sys.stderr)
    sys.exit(1)


def step(name, function, *arguments):
    """A step of the stage bench's code, which prints its own failure under
    the stage bench's name and exits; this adds the ring bench's step."""
    try:
        return function(*arguments)
    except SystemExit as error:
        if error.code in (0, None):
            raise
        fail(f"{name} failed")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def quadrature_deviations(edges, cycles, period_spread=PERIOD_SPREAD, deviation_spread=DEVIATION_SPREAD):
    """Mean deviation of each rising edge of b, c and d from a quarter, a half
    and three quarters of its cycle after the rising edge of a, over the last
    whole cycles of a (as many as cycles). A positive deviation is a late edge.
    Returns the mean period and the deviations in seconds."""
    missing = [name for name in NETS if name not in edges]
    if missing:
        raise measure.MeasureError(f"no edges of {', '.join(missing)}")
    if cycles < 1:
        raise measure.MeasureError("cycles must be positive")
    starts = edges["a"][-(cycles + 1):]
    cycle = measure.period(edges["a"], cycles, period_spread)

    deviations = {}
    for name, share in SHARES.items():
        values = []
        for start, stop in zip(starts, starts[1:]):
            inside = [moment for moment in edges[name] if start <= moment < stop]
            if len(inside) != 1:
                raise measure.MeasureError(f"{len(inside)} rising edges of {name} in the cycle from {start:g} s")
            values.append(inside[0] - start - share * (stop - start))
        if max(values) - min(values) > deviation_spread * cycle:
            raise measure.MeasureError(f"{name} moves by {max(values) - min(values):.4g} s over the cycles, "
                                       "not settled")
        deviations[name] = sum(values) / len(values)
    return cycle, deviations


def worst_deviation(deviations):
    """The net of b, c and d whose mean deviation is largest, and its size."""
    missing = set(SHARES) - set(deviations)
    if missing:
        raise measure.MeasureError(f"no deviation for {', '.join(sorted(missing))}")
    name = max(SHARES, key=lambda net: abs(deviations[net]))
    return name, abs(deviations[name])


def measure_waves(path, cycles=MEASURED_CYCLES):
    """Period, threshold and deviations from a wrdata file of a, b, c, d and
    vreg. Edges are the rising crossings of vreg/2, with vreg averaged over
    the measured span."""
    times, waves = measure.read_waves(path, SAVED)
    rough = measure.crossings(times, measure.difference(waves["a"], waves["c"]), 0.0, True)
    if len(rough) < cycles + 2:
        raise measure.MeasureError(f"{len(rough)} cycles of a, {cycles + 2} needed")
    level = measure.average(times, waves["vreg"], rough[-(cycles + 2)], times[-1]) / 2
    edges = {name: measure.crossings(times, waves[name], level, True, rough[-(cycles + 2)]) for name in NETS}
    cycle, deviations = quadrature_deviations(edges, cycles)
    return cycle, level, deviations


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def cell_file(folder, netlist):
    """The ring netlist and the buffer, which the configuration does not list."""
    path = folder / "ring_cells.spice"
    path.write_text("* ring under test and the phase buffers\n"
                    f'.include "{Path(netlist).resolve()}"\n'
                    f'.include "{ROOT / "spice" / "reif_buf.spice"}"\n')
    return path


def buffer_lines():
    """The four buffers as the core wires them, each output into its load."""
    lines = []
    for index, (first, second) in enumerate((("a", "c"), ("b", "d"), ("c", "a"), ("d", "b"))):
        lines += [f"xbuf{index} vdd vreg 0 {first} {second} out{index} tap{index} reif_buf",
                  f"cload{index} out{index} 0 {LOAD_FARADS:g}",
                  f"cw_tap{index} tap{index} 0 5f",
                  f"xtapn{index} 0 tap{index} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
                  "pd=1.42 ps=1.42",
                  f"xtapp{index} vdd tap{index} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
                  "as=0.2436 pd=2.26 ps=2.26"]
    return lines


def code_lines():
    """coarse and band as logic levels from the parameters coarse and band."""
    lines = ["vc0 coarse0 0 {vdd*(coarse-2*floor(coarse/2))}", "vc1 coarse1 0 {vdd*floor(coarse/2)}"]
    lines += [f"vb{bit} band{bit} 0 {{vdd*(floor(band/{1 << bit})-2*floor(band/{2 << bit}))}}" for bit in range(5)]
    return lines


def timed_deck(cells, coarse, band, vreg):
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 2) / TARGET_HZ
    lines = stage.preamble(cells, "REIF ring bench, quadrature at 600 MHz", coarse, band, vreg)
    lines += code_lines() + [
        "",
        "xosc vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc",
        "",
        "* phase buffers, each tap with the divider's clock input",
        *buffer_lines(),
        "",
        "* start at mid-rail, one net a millivolt high",
        f".ic v(a)={{vr/2+{KICK:g}}} v(b)={{vr/2}} v(c)={{vr/2}} v(d)={{vr/2}}",
        ".save " + " ".join(f"v({name})" for name in SAVED),
        ".control",
        f"tran {MAX_STEP / 4:.4e} {stop:.5e} 0 {MAX_STEP:.4e}",
        "wrdata ring_waves.txt " + " ".join(f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Supply for 600 MHz
# ----------------------------------------------------------------------------
def target_vreg(cells, folder, coarse, band):
    """Secant on the ring frequency against vreg, from VREG_FIRST, until it is
    within TRIAL_TOLERANCE of TARGET_HZ."""
    points = [(coarse, band, vreg) for vreg in VREG_FIRST]
    frequencies = step("first vreg trials", stage.ring_frequencies, cells, folder, "vreg_first", points)
    trials = list(zip(VREG_FIRST, frequencies))
    for vreg, frequency in trials:
        print(f"# trial vreg {vreg:.5f} V: {frequency / 1e6:.3f} MHz")

    for trial in range(SECANT_STEPS + 1):
        best = min(trials, key=lambda point: abs(point[1] - TARGET_HZ))
        if abs(best[1] / TARGET_HZ - 1) <= TRIAL_TOLERANCE:
            return best
        if trial == SECANT_STEPS:
            break
        (v1, f1), (v2, f2) = trials[-2:]
        if f2 == f1:
            fail(f"ring frequency does not move with vreg at {v1:.4f} and {v2:.4f} V")
        vreg = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        if not VREG_LIMITS[0] <= vreg <= VREG_LIMITS[1]:
            fail(f"secant leaves {VREG_LIMITS[0]} to {VREG_LIMITS[1]} V at {vreg:.4f} V")
        frequency = step(f"vreg trial {trial}", stage.ring_frequencies, cells, folder, f"vreg_{trial}",
                         [(coarse, band, vreg)])[0]
        print(f"# trial vreg {vreg:.5f} V: {frequency / 1e6:.3f} MHz")
        trials.append((vreg, frequency))
    fail(f"no vreg within {100 * TRIAL_TOLERANCE:g}% of {TARGET_HZ / 1e6:g} MHz after {len(trials)} trials")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def main():
    header, netlist, directory = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR"))
    if not (header and netlist and directory):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    cells = SimpleNamespace(header=header, netlist=str(cell_file(folder, netlist)))
    started = time.time()

    coarse, band = step("code search", stage.target_code, cells, folder)
    vreg, trial_hz = target_vreg(cells, folder, coarse, band)
    print(f"# 600 MHz point: coarse {coarse}, band {band}, vreg {vreg:.5f} V ({trial_hz / 1e6:.3f} MHz in trial)")

    step("timed run", stage.run_ngspice, folder, "ring", timed_deck(cells, coarse, band, vreg))
    try:
        cycle, level, deviations = measure_waves(folder / "ring_waves.txt")
        name, worst = worst_deviation(deviations)
    except (OSError, measure.MeasureError) as error:
        fail(f"timed run: {error}")
    frequency = 1 / cycle
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        fail(f"timed run at {frequency / 1e6:.3f} MHz, not within {100 * TOLERANCE:g}% of "
             f"{TARGET_HZ / 1e6:g} MHz")

    print(f"# code: coarse {coarse}, band {band}")
    print(f"# vreg {vreg:.5f} V, threshold {level:.5f} V")
    print(f"# frequency {frequency / 1e6:.3f} MHz over {MEASURED_CYCLES} cycles, "
          f"max step {1e12 * MAX_STEP:.2f} ps")
    for net, share in SHARES.items():
        print(f"# {net}: {1e12 * deviations[net]:+.3f} ps from {share:g} of a period after a")
    print(f"# worst net {name}")
    if not math.isfinite(worst):
        fail("worst deviation is not finite")
    print(f"quadrature_error_ps = {1e12 * worst:.3f}")
    print(f"# bench time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
