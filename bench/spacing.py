#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spacing.py   phase spacing of the four buffered outputs
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "reif_core.spice"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
TARGET_HZ = 600e6
TOLERANCE = 0.005              # final frequency against the target
RATIO = 12
LOAD = "150f"
HOLD_OHMS = 1000               # source impedance on the held filter node
COARSE_ORDER = (0, 1, 3)       # slowest first; 2 is electrically 1

TRIAL_STOP = 14.5e-9           # ring settles, then three periods are timed
TRIAL_FROM = 7e-9
TRIAL_STEP = 10e-12
SECANT_ROUNDS = 2
CONVERGED = 5e-4               # secant stops within this share of the target

SETTLE = 15e-9                 # start-up, regulator and divider settle
CYCLES = 16                    # periods averaged after settling
FINAL_STEP = 2e-12

# reif_core instances that the bench leaves out: the filter node is held
LEFT_OUT = ("xpfd", "xcp", "xlpf", "xwindow")
NEEDED = ("xbias", "xldo", "xosc", "xbuf0", "xbuf1", "xbuf2", "xbuf3", "xdiv")
PORTS = ("vdd vss out0 out1 out2 out3 divout vctrl bias_en ldo_en coarse0 coarse1 "
         "band0 band1 band2 band3 band4 n0 n1 n2 n3 div_rstb")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def read_waves(path, names=("out0", "out1", "out2", "out3")):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    columns = {}
    for name in names:
        found = [k for k, label in enumerate(header) if label in (name, f"v({name})")]
        if len(found) != 1:
            raise BenchError(f"{path}: no column {name} in the header")
        columns[name] = found[0]
    if header[0] != "time":
        raise BenchError(f"{path}: first column is not time")
    time, waves = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if time and values[0] <= time[-1]:
            raise BenchError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        for name in names:
            waves[name].append(values[columns[name]])
    return time, waves


def rising_edges(time, values, level, start=0.0):
    """Times where values cross level upward after start, interpolated."""
    edges = []
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k] and time[k] > start:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            edge = time[k - 1] + share * (time[k] - time[k - 1])
            if edge > start:
                edges.append(edge)
    return edges


def falling_edges(time, values, level, start=0.0):
    """Times where values drop from level or above to below it after start, interpolated."""
    edges = []
    for k in range(1, len(time)):
        if values[k - 1] >= level > values[k] and time[k] > start:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            edge = time[k - 1] + share * (time[k] - time[k - 1])
            if edge > start:
                edges.append(edge)
    return edges


SPACINGS = ("out0_out1", "out1_out2", "out2_out3", "out3_out0")


def phase_cycles(edges, start, cycles):
    """Rising edges of the four outputs over the first cycles out0 cycles.

    Returns the mean period and one row a cycle: out0's edge, the single edges
    of out1, out2 and out3 inside the cycle, and the next out0 edge.
    """
    reference = edges["out0"]
    if len(reference) < cycles + 2:
        raise BenchError(f"out0 has {len(reference)} rising edges after {start:g} s, {cycles + 2} needed")
    reference = reference[:cycles + 1]
    period = (reference[-1] - reference[0]) / cycles
    gaps = [b - a for a, b in zip(reference, reference[1:])]
    if max(gaps) > 1.1 * period or min(gaps) < 0.9 * period:
        raise BenchError(f"out0 periods spread from {min(gaps):g} to {max(gaps):g} s")

    rows = []
    for begin, end in zip(reference, reference[1:]):
        positions = [begin]
        for phase in (1, 2, 3):
            inside = [t for t in edges[f"out{phase}"] if begin < t < end]
            if len(inside) != 1:
                raise BenchError(f"out{phase} has {len(inside)} rising edges in the out0 cycle from {begin:g} s")
            positions.append(inside[0])
        positions.append(end)
        rows.append(positions)
    return period, rows


def spacing(time, waves, level, start, cycles):
    """Mean deviation of the four adjacent spacings from a quarter period.

    Each cycle runs from one out0 rising edge to the next. The spacings are
    out0 to out1, out1 to out2, out2 to out3 and out3 to the next out0, each
    less a quarter of that cycle's period. Returns the mean period and the four
    mean deviations in seconds, in the order of SPACINGS (positive = long).
    """
    edges = {name: rising_edges(time, values, level, start) for name, values in waves.items()}
    period, rows = phase_cycles(edges, start, cycles)
    totals = [0.0] * len(SPACINGS)
    for positions in rows:
        quarter = (positions[-1] - positions[0]) / 4
        for k in range(len(SPACINGS)):
            totals[k] += positions[k + 1] - positions[k] - quarter
    return period, [total / cycles for total in totals]


def next_fall(falls, rise, name):
    after = [t for t in falls if t > rise]
    if not after:
        raise BenchError(f"{name} has no falling edge after its rising edge at {rise:g} s")
    return after[0]


def falling(time, waves, level, start, cycles):
    """Duty cycles and falling-edge spacings over the cycles of spacing().

    A high time runs from an output's rising edge in the cycle to its next
    falling edge, which for out3 lies in the following cycle. The duty cycle
    is the summed high time over the summed cycle periods. The falling-edge
    spacings take the same pairs as SPACINGS, each less a quarter of the
    period from out0's falling edge to its next one. Returns the four duty
    cycles as fractions and the four mean deviations in seconds.
    """
    rises = {name: rising_edges(time, values, level, start) for name, values in waves.items()}
    falls = {name: falling_edges(time, values, level, start) for name, values in waves.items()}
    _, rows = phase_cycles(rises, start, cycles)
    highs = [0.0] * 4
    totals = [0.0] * len(SPACINGS)
    for positions in rows:
        edges = []
        for phase, rise in enumerate(positions):
            name = f"out{phase % 4}"
            edges.append(next_fall(falls[name], rise, name))
        for phase in range(4):
            highs[phase] += edges[phase] - positions[phase]
        quarter = (edges[-1] - edges[0]) / 4
        for k in range(len(SPACINGS)):
            totals[k] += edges[k + 1] - edges[k] - quarter
    span = rows[-1][-1] - rows[0][0]
    return [high / span for high in highs], [total / cycles for total in totals]


def worst(deviations):
    return max(abs(value) for value in deviations)


def duty_error(duties):
    return max(abs(duty - 0.5) for duty in duties)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spacing_core(core_text=None):
    """reif_core without detector, pump, filter and window, as subckt spacing_core."""
    core_text = CORE.read_text() if core_text is None else core_text
    body, inside = [], False
    for line in logical_lines(core_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "reif_core":
            inside = True
            continue
        if words[0].lower() == ".ends" and inside:
            break
        if inside and not words[0].startswith("*") and words[0].lower() not in LEFT_OUT:
            body.append(line)
    if not inside:
        raise BenchError(f"no subckt reif_core in {CORE}")
    names = {line.split()[0].lower() for line in body}
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise BenchError(f"reif_core lacks {', '.join(missing)}")
    return "\n".join([f".subckt spacing_core {PORTS}", *body, ".ends spacing_core", ""])


def deck(header, netlist, vdd):
    vmid = vdd / 2
    codes = {"coarse0": 0, "coarse1": 0} | {f"band{bit}": 0 for bit in range(5)}
    ratio = {f"n{bit}": vdd * (RATIO >> bit & 1) for bit in range(4)}
    sources = [f"v{name} {name} 0 dc 0" for name in codes]
    sources += [f"v{name} {name} 0 dc {level:g}" for name, level in ratio.items()]
    sources += [f"v{name} {name} 0 dc {vdd:g}" for name in ("bias_en", "ldo_en", "div_rstb")]
    loads = [f"cload{k} out{k} 0 {LOAD}" for k in range(4)] + ["clogic divout 0 10f"]
    period_meas = (f"meas tran tper trig v(out0) val={vdd / 2:g} rise=1 td={TRIAL_FROM:g} "
                   f"targ v(out0) val={vdd / 2:g} rise=4 td={TRIAL_FROM:g}")
    final_stop = SETTLE + (CYCLES + 3) / TARGET_HZ

    def trial(label):
        # Vectors made after a tran belong to its plot, so the frequency goes
        # back to the const plot through a variable before the plot is destroyed.
        # A failed meas keeps its old value, so the period is cleared first.
        return [
            f"tran {TRIAL_STEP:g} {TRIAL_STOP:g} 0 {TRIAL_STEP:g}",
            "let tper = -1",
            period_meas,
            "let trial = 0",
            "if tper > 0",
            "  let trial = 3/tper",
            "end",
            'set trialtext = "$&trial"',
            "destroy all",
            "let freq = $trialtext",
            f'echo "TRIAL {label} coarse $&coarse band $&band vctrl $&vset freq $&freq"',
        ]

    def set_codes():
        lines = [f"let level = (coarse - 2*floor(coarse/2))*{vdd:g}", "alter vcoarse0 dc = $&level",
                 f"let level = floor(coarse/2)*{vdd:g}", "alter vcoarse1 dc = $&level"]
        for bit in range(5):
            lines += [f"let level = (floor(band/{2 ** bit}) - 2*floor(band/{2 ** (bit + 1)}))*{vdd:g}",
                      f"alter vband{bit} dc = $&level"]
        return lines

    control = [".control", "set num_threads=1", f"let target = {TARGET_HZ:g}", f"let vset = {vmid:g}",
               "alter vhold dc = $&vset", "let chosen = -1", "let band = 0"]

    # coarse code: the slowest that reaches the target at its fastest band
    for coarse in COARSE_ORDER:
        control += ["if chosen < 0", f"  let coarse = {coarse}", *set_codes(), *trial("coarse"),
                    "  if freq >= target", f"    let chosen = {coarse}", "  end", "end"]
    control += ["if chosen < 0", '  echo "SEARCH no coarse code reaches the target"', "  quit 1", "end",
                "let coarse = chosen"]

    # band: the slowest code still at or above the target at vmid
    control += ["let low = 0", "let high = 32"]
    for _ in range(5):
        control += ["let band = floor((low + high)/2)", *set_codes(), *trial("band"),
                    "if freq >= target", "  let low = band", "else", "  let high = band", "end"]
    control += ["let band = low", *set_codes()]

    # filter node: secant on frequency, starting from vmid and 5 mV below
    control += ["let v0 = vset", "let f0 = 0", *trial("vctrl"), "let f0 = freq",
                "let vset = v0 - 0.005", "alter vhold dc = $&vset", *trial("vctrl"), "let v1 = vset", "let f1 = freq"]
    for _ in range(SECANT_ROUNDS):
        control += [f"if abs(f1 - target) > {CONVERGED:g}*target",
                    "if f1 = f0 or f1 = 0 or f0 = 0", '  echo "SEARCH secant stalled"', "  quit 1", "end",
                    "let vset = v1 + (target - f1)*(v1 - v0)/(f1 - f0)",
                    "if vset > v1 + 0.05", "  let vset = v1 + 0.05", "end",
                    "if vset < v1 - 0.05", "  let vset = v1 - 0.05", "end",
                    "let v0 = v1", "let f0 = f1", "alter vhold dc = $&vset", *trial("vctrl"),
                    "let v1 = vset", "let f1 = freq", "end"]
    control += ["let vset = v1", "alter vhold dc = $&vset"]

    # final run, outputs written for the measurement
    control += [
        f"tran {FINAL_STEP:g} {final_stop:g} 0 {FINAL_STEP:g}",
        "set wr_singlescale", "set wr_vecnames",
        "let out0 = v(out0)", "let out1 = v(out1)", "let out2 = v(out2)", "let out3 = v(out3)",
        "wrdata spacing_waves.txt out0 out1 out2 out3",
        f"meas tran ivdd avg i(vdd) from={SETTLE:g} to={final_stop:g}",
        f'echo "FINAL coarse $&coarse band $&band vctrl $&vset ivdd $&ivdd"',
        ".endc",
    ]

    # a millivolt on one net keeps the ring off its static state
    kick = f".ic v(xcore.a)={vmid:g} v(xcore.c)=0 v(xcore.b)={vmid / 2 + 1e-3:g} v(xcore.d)={vmid / 2:g}"
    return "\n".join([
        "* REIF phase spacing, ring and four buffers at 600 MHz",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".options method=trap rshunt=1e12",
        spacing_core(),
        f"vdd vdd 0 {vdd:g}",
        f"vhold hold 0 dc {vmid:g}",
        f"rhold hold vctrl {HOLD_OHMS}",
        "xcore vdd 0 out0 out1 out2 out3 divout vctrl bias_en ldo_en coarse0 coarse1",
        "+ band0 band1 band2 band3 band4 n0 n1 n2 n3 div_rstb spacing_core",
        *sources, *loads, kick,
        *control, ".end", "",
    ])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def simulate(arguments):
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spacing.spice").write_text(deck(arguments.header, arguments.netlist, arguments.vdd))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    waves = folder / "spacing_waves.txt"
    if waves.exists():
        waves.unlink()
    log = folder / "spacing.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "spacing.spice"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = log.read_text(errors="replace")
    # a trial whose ring is too slow to time leaves a failed tper measure, read as 0 Hz
    text = re.sub(r"(?m)^(?:Error: measure\s+tper\b.*| meas tran tper .* failed!)$", "", text)
    trouble = re.findall(r"(?m)^(?:SEARCH .*|.*(?:\berror\b|Timestep too small|simulation\(s\) aborted).*)$", text, re.I)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed, see {log}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    final = re.search(r"(?m)^FINAL coarse (\S+) band (\S+) vctrl (\S+) ivdd (\S+)", text)
    if not final:
        raise BenchError(f"no final run in {log}")
    return waves, {"coarse": int(float(final[1])), "band": int(float(final[2])),
                   "vctrl": float(final[3]), "ivdd": float(final[4])}


def report(period, deviations, duties, falls):
    print(f"error_ps = {worst(deviations) * 1e12:.3f}")
    print(f"frequency_mhz = {1e-6 / period:.3f}")
    for name, value in zip(SPACINGS, deviations):
        print(f"spacing_{name}_ps = {value * 1e12:.3f}")
    print(f"duty_error_pct = {duty_error(duties) * 100:.3f}")
    for phase, duty in enumerate(duties):
        print(f"duty_out{phase}_pct = {duty * 100:.3f}")
    print(f"fall_error_ps = {worst(falls) * 1e12:.3f}")
    for name, value in zip(SPACINGS, falls):
        print(f"fall_spacing_{name}_ps = {value * 1e12:.3f}")


def parse_arguments():
    parser = argparse.ArgumentParser(description="REIF phase spacing at 600 MHz, one mismatch sample")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--measure", metavar="WAVES", help="measure a written waveform file, no simulation")
    parser.add_argument("--start", type=float, default=SETTLE, help="settling time before the measurement (s)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    if not arguments.vdd > 0:
        parser.error("--vdd (or SIGNOFF_VDD) is needed")
    if not arguments.measure:
        for name in ("header", "netlist", "dir"):
            if not getattr(arguments, name):
                parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    return arguments


def main():
    arguments = parse_arguments()
    try:
        if arguments.measure:
            waves = arguments.measure
        else:
            waves, point = simulate(arguments)
        time, values = read_waves(waves)
        period, deviations = spacing(time, values, arguments.vdd / 2, arguments.start, arguments.cycles)
        duties, falls = falling(time, values, arguments.vdd / 2, arguments.start, arguments.cycles)
        if not arguments.measure:
            if abs(1 / period / TARGET_HZ - 1) > TOLERANCE:
                raise BenchError(f"ring at {1e-6 / period:.2f} MHz after the search, {TARGET_HZ * 1e-6:g} MHz needed")
            print(f"# coarse {point['coarse']}, band {point['band']}, vctrl {point['vctrl']:.4f} V, "
                  f"supply {-point['ivdd'] * arguments.vdd * 1e3:.2f} mW")
    except BenchError as error:
        print(f"spacing bench: {error}", file=sys.stderr)
        sys.exit(1)
    report(period, deviations, duties, falls)


if __name__ == "__main__":
    main()
