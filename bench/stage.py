#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage.py   stage bench: one loaded ring stage against the ring
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_measure as measure  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET_HZ = 600e6
COARSE_CODES = (0, 1, 3)
CORNER_BANDS = (0, 31)
SEARCH_MID = 18                 # bank code of the coarse trials
VREG_MID = 0.9                  # middle of the filter-node window
VREG_SWEEP = (0.86, 0.90, 0.94)
SUPPLY_OHMS = 2                 # ring supply through the regulator's output cap
SUPPLY_FARADS = 200e-12
SOURCE_OHMS = 50                # drive of the stage inputs
RING_RUN = 45e-9
RING_FROM = 12e-9
MAX_STEP = 20e-12
DRIVE_POINTS = 200
STAGE_CYCLES = 12
MEASURED_CYCLES = 4
SIGNALS = ["a", "b", "c", "d"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="REIF stage bench at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    return arguments


def fail(message):
    print(f"stage bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = folder / f"{name}.log"
    started = time.time()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    body = log.read_text(errors="replace")
    trouble = re.findall(r"(?m)^.*(?:\berror\b|Timestep too small|simulation\(s\) aborted|"
                         r"can't find|could not find|unknown subckt).*$", body, re.I)
    if done.returncode != 0 or trouble:
        fail(f"ngspice failed in {log}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    print(f"# {name}: {time.time() - started:.0f} s")
    return body


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def preamble(arguments, title, coarse=1, band=16, vreg=VREG_MID):
    return [
        f"* {title}",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        ".options method=trap rshunt=1e12",
        f".param vr={vreg:.6f} coarse={coarse} band={band}",
        "",
        "* ring supply, the regulator's output capacitor and a small source resistance",
        "vsupply  supply 0 {vr}",
        f"rsupply  supply vreg {SUPPLY_OHMS:g}",
        f"csupply  vreg   0 {SUPPLY_FARADS:g}",
        "vdd      vdd    0 {vdd}",
    ]


def code_sources(enables):
    lines = ["vc0 coarse0 0 {vdd*(coarse-2*floor(coarse/2))}", "vc1 coarse1 0 {vdd*floor(coarse/2)}"]
    lines += [f"vb{bit} band{bit} 0 {{vdd*(floor(band/{1 << bit})-2*floor(band/{2 << bit}))}}" for bit in range(5)]
    if enables:
        # segment enables at the vreg level, as the ring's own enable inverters give
        lines += ["ven0  en0  0 {vr*(coarse-2*floor(coarse/2))}", "ven0b en0b 0 {vr*(1-coarse+2*floor(coarse/2))}",
                  "ven1  en1  0 {vr*floor(coarse/2)}", "ven1b en1b 0 {vr*(1-floor(coarse/2))}"]
    return lines


def buffer_pair(first, second, index):
    """The two buffers on a pair of complementary nets, with their loads and taps."""
    lines = []
    for k, (inp, inn) in enumerate(((first, second), (second, first))):
        name = f"{index}{k}"
        lines += [f"xbuf{name} vdd 0 {inp} {inn} out{name} tap{name} reif_buf",
                  f"cload{name} out{name} 0 150f",
                  f"cw_tap{name} tap{name} 0 5f",
                  f"xtapn{name} 0 tap{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
                  "pd=1.42 ps=1.42",
                  f"xtapp{name} vdd tap{name} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
                  "as=0.2436 pd=2.26 ps=2.26"]
    return lines


def ring_deck(arguments, points, name):
    """Whole ring with its four buffers, one transient a point (coarse, band, vreg)."""
    lines = preamble(arguments, "REIF stage bench, ring runs") + code_sources(False) + [
        "xosc vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc",
        *buffer_pair("a", "c", 0), *buffer_pair("b", "d", 1),
        ".ic v(a)={vr} v(b)={vr/2} v(c)=0 v(d)={vr/2}",
        ".save " + " ".join(f"v({signal})" for signal in SIGNALS),
        ".control",
    ]
    for index, (coarse, band, vreg) in enumerate(points):
        lines += [f"alterparam coarse = {coarse}", f"alterparam band = {band}", f"alterparam vr = {vreg:.6f}",
                  "reset", f"tran 10p {RING_RUN:g} 0 {MAX_STEP:g}",
                  f"wrdata {name}_{index}.txt " + " ".join(f"v({signal})" for signal in SIGNALS), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_frequencies(arguments, folder, name, points):
    run_ngspice(folder, name, ring_deck(arguments, points, name))
    result = []
    for index, point in enumerate(points):
        times, waves = measure.read_waves(folder / f"{name}_{index}.txt", SIGNALS)
        edges = measure.crossings(times, measure.difference(waves["a"], waves["c"]), 0.0, True, RING_FROM)
        try:
            result.append(1 / measure.period(edges, 3, 0.01))
        except measure.MeasureError as error:
            fail(f"ring at coarse {point[0]}, band {point[1]}, vreg {point[2]:.3f} V: {error}")
    return result


def stage_deck(arguments, coarse, band, vreg, cycle, drive):
    """One stage (a, c in; d, b out) driven with the ring's own waveforms,
    loaded by the next stage, which has its own latch, bank and buffers."""
    lines = preamble(arguments, "REIF stage bench, one loaded stage", coarse, band, vreg) + code_sources(True)
    for net, (moments, values) in drive.items():
        points = " ".join(f"{moment:.5e} {value:.5f}" for moment, value in zip(moments, values))
        lines += [f"vdrive_{net} src_{net} 0 pwl({points}) r=0", f"rdrive_{net} src_{net} {net} {SOURCE_OHMS:g}"]
    lines += [
        "",
        "* driven nets: the latch, bank, buffers and wiring they carry in the ring",
        "xlac  a c vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "xlca  c a vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "",
        "* stage under test",
        "xfad  a d vreg 0 en0 en0b en1 en1b reif_osc_fwd",
        "xfcb  c b vreg 0 en0 en0b en1 en1b reif_osc_fwd",
        "xlbd  b d vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "xldb  d b vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "",
        "* next stage, which loads the outputs as the ring does",
        "xfdc  d c2 vreg 0 en0 en0b en1 en1b reif_osc_fwd",
        "xfba  b a2 vreg 0 en0 en0b en1 en1b reif_osc_fwd",
        "xlac2 a2 c2 vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "xlca2 c2 a2 vreg 0 en0 en0b en1 en1b reif_osc_latch",
        "",
    ]
    for net in ("a", "c", "b", "d", "a2", "c2"):
        lines += [f"xbank_{net} {net} 0 band0 band1 band2 band3 band4 reif_osc_bank", f"cw_{net} {net} 0 5f"]
    lines += [*buffer_pair("a", "c", 0), *buffer_pair("b", "d", 1), *buffer_pair("a2", "c2", 2)]
    stop = STAGE_CYCLES * cycle
    lines += [
        ".ic v(b)={vr/2} v(d)={vr/2} v(a2)={vr/2} v(c2)={vr/2+0.001}",
        ".save v(a) v(b) v(c) v(d)",
        ".control",
        f"tran 10p {stop:.5e} 0 {MAX_STEP:g}",
        "wrdata stage_waves.txt v(a) v(b) v(c) v(d)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# The 600 MHz point
# ----------------------------------------------------------------------------
def target_code(arguments, folder):
    """The code the search settles on for 600 MHz at mid-window: the coarse code
    whose band 18 is nearest, then the band of the form 4k+2 nearest. The period
    is interpolated linearly over the bank from bands 0 and 31."""
    points = [(coarse, band, VREG_MID) for coarse in COARSE_CODES for band in CORNER_BANDS]
    found = dict(zip(points, ring_frequencies(arguments, folder, "corners", points)))

    def frequency(coarse, band):
        fast, slow = found[(coarse, 0, VREG_MID)], found[(coarse, 31, VREG_MID)]
        return 1 / (1 / fast + band / 31 * (1 / slow - 1 / fast))

    for coarse in COARSE_CODES:
        print(f"# coarse {coarse} at {VREG_MID} V: band 0 {frequency(coarse, 0) / 1e6:.1f} MHz, "
              f"band 31 {frequency(coarse, 31) / 1e6:.1f} MHz")
    coarse = min(COARSE_CODES, key=lambda c: abs(frequency(c, SEARCH_MID) - TARGET_HZ))
    band = min(range(2, 32, 4), key=lambda b: abs(frequency(coarse, b) - TARGET_HZ))
    return coarse, band


def target_vreg(arguments, folder, coarse, band):
    points = [(coarse, band, vreg) for vreg in VREG_SWEEP]
    frequencies = ring_frequencies(arguments, folder, "vreg", points)
    pairs = list(zip(VREG_SWEEP, frequencies))
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if not f2 > f1:
            fail(f"ring frequency falls with vreg at coarse {coarse}, band {band}")
    # linear through the two nearest points, extrapolated at the ends
    (v1, f1), (v2, f2) = sorted(pairs, key=lambda pair: abs(pair[1] - TARGET_HZ))[:2]
    return v1 + (TARGET_HZ - f1) * (v2 - v1) / (f2 - f1)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def main():
    arguments = parse_arguments()
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    coarse, band = target_code(arguments, folder)
    vreg = target_vreg(arguments, folder, coarse, band)

    # the ring at that point, and one period of a and c to drive the stage
    run_ngspice(folder, "ring", ring_deck(arguments, [(coarse, band, vreg)], "ring"))
    times, waves = measure.read_waves(folder / "ring_0.txt", SIGNALS)
    ring = measure.difference(waves["a"], waves["c"])
    try:
        edges = measure.crossings(times, ring, 0.0, True, RING_FROM)
        cycle = measure.period(edges, 4, 0.01)
        drive = {net: measure.one_period(times, waves[net], edges[-2], cycle, DRIVE_POINTS) for net in ("a", "c")}
    except measure.MeasureError as error:
        fail(f"ring run: {error}")
    ring_hz = 1 / cycle
    print(f"# 600 MHz point: coarse {coarse}, band {band}, vreg {vreg:.4f} V, ring {ring_hz / 1e6:.2f} MHz")

    run_ngspice(folder, "stage", stage_deck(arguments, coarse, band, vreg, cycle, drive))
    times, waves = measure.read_waves(folder / "stage_waves.txt", SIGNALS)
    try:
        delay = measure.stage_delay(times, measure.difference(waves["a"], waves["c"]),
                                    measure.difference(waves["d"], waves["b"]), MEASURED_CYCLES)
        phase = measure.excess_phase_deg(delay, ring_hz)
        predicted = measure.predicted_frequency(delay)
        error = measure.prediction_error_pct(predicted, ring_hz)
    except measure.MeasureError as problem:
        fail(f"stage run: {problem}")
    print(f"# stage delay {1e12 * delay:.2f} ps, predicted ring {predicted / 1e6:.2f} MHz")
    print(f"excess_phase_deg = {phase:.2f}")
    print(f"prediction_error_pct = {error:.3f}")
    print(f"# bench time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
