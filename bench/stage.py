#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage.py   stage bench: one loaded ring stage against the ring
# ----------------------------------------------------------------------------
import argparse
import dataclasses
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

# ring netlist and its cut copy
RING = "reif_osc"
RING_PORTS = ["vreg", "vss", "a", "b", "c", "d", "band0", "band1", "band2", "band3", "band4", "coarse0", "coarse1"]
CUT = "reif_osc_cut"
CUT_PORTS = RING_PORTS[:6] + ["a2", "c2"] + RING_PORTS[6:]
RAILS = ("vreg", "vss")
NEXT_STAGE = {"b": "a", "d": "c"}           # gate net and the ring net its inverter drives
STAGE_UNDER_TEST = {"a": "d", "c": "b"}
CUT_NETS = {"a": "a2", "c": "c2"}
WIDTH_MATCH = 0.02                          # largest width difference of the two moved inverters
WIRE_OHMS = 1e9                             # a resistor below this on a ring net is wire resistance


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
# Ring netlist
# ----------------------------------------------------------------------------
class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str          # model or subcircuit, or the value of an R, C or L
    params: list

    @property
    def letter(self):
        return self.name[0]

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    params: list
    elements: list
    cards: list


def cards_of(text):
    """Lines of a netlist in lower case, continuations joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("continuation line with no card before it")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [re.sub(r"\s*=\s*", "=", card) for card in cards]


def element_of(card):
    words = card.split()
    name, letter = words[0], words[0][0]
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"instance with no nodes: {card[:80]}")
        return Element(name, positional[:-1], positional[-1], [word for word in words[1:] if "=" in word])
    count = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}.get(letter)
    if count is None:
        raise NetlistError(f"element {name} is of a kind the cut does not read")
    if len(words) < count + 2:
        raise NetlistError(f"element {name} is short: {card[:80]}")
    return Element(name, words[1:count + 1], words[count + 1], words[count + 2:])


def read_subcircuits(text):
    """Every subcircuit of a netlist; the first definition of a name wins, as in ngspice."""
    found, global_nets, open_part = {}, {"0"}, None
    for card in cards_of(text):
        words = card.split()
        if words[0] == ".subckt":
            if open_part is not None:
                raise NetlistError(f"subckt {words[1] if len(words) > 1 else ''} inside {open_part.name}")
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            open_part = Subcircuit(words[1], [w for w in words[2:] if "=" not in w],
                                   [w for w in words[2:] if "=" in w], [], [])
        elif words[0] == ".ends":
            if open_part is None:
                raise NetlistError(".ends with no .subckt")
            found.setdefault(open_part.name, open_part)
            open_part = None
        elif words[0] == ".global":
            global_nets.update(words[1:])
        elif open_part is not None:
            if words[0].startswith("."):
                open_part.cards.append(card)
            else:
                open_part.elements.append(element_of(card))
    if open_part is not None:
        raise NetlistError(f"subckt {open_part.name} has no .ends")
    return found, global_nets


def flat_ring(text):
    """reif_osc as one flat list of elements. Inner nets and elements of the
    project's own subcircuits are named as an extraction names them (xfad/n01
    becomes xfad_n01), so a schematic and an extracted netlist read alike."""
    parts, global_nets = read_subcircuits(text)
    if RING not in parts:
        raise NetlistError(f"no subckt {RING}")
    ring = parts[RING]
    if ring.ports != RING_PORTS:
        raise NetlistError(f"{RING} has ports {' '.join(ring.ports)}, not {' '.join(RING_PORTS)}")
    elements = []

    def expand(part, nodes, prefix, trail):
        if part.params or part.cards:
            raise NetlistError(f"subckt {part.name} holds parameters or cards ({(part.params + part.cards)[0]})")
        for element in part.elements:
            mapped = [nodes.get(node) or (node if node in global_nets else prefix + node) for node in element.nodes]
            if element.letter == "x" and element.model in parts:
                inner = parts[element.model]
                if element.model in trail:
                    raise NetlistError(f"subckt {element.model} contains itself")
                if element.params:
                    raise NetlistError(f"instance {prefix}{element.name} of {element.model} has parameters")
                if len(mapped) != len(inner.ports):
                    raise NetlistError(f"instance {prefix}{element.name} has {len(mapped)} nodes, "
                                       f"{element.model} {len(inner.ports)} ports")
                expand(inner, dict(zip(inner.ports, mapped)), f"{prefix}{element.name}_", trail | {element.model})
            else:
                name = element.name if not prefix else f"{element.letter}_{prefix}{element.name}"
                elements.append(dataclasses.replace(element, name=name, nodes=mapped))

    expand(ring, {port: port for port in RING_PORTS}, "", {RING})
    names = [element.name for element in elements]
    if len(set(names)) != len(names):
        raise NetlistError(f"{RING} flattens to two elements of one name")
    return elements


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", word)
    if not match:
        raise NetlistError(f"not a number: {word}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
             "mil": 25.4e-6}
    return float(match[1]) * scale.get(match[2], 1.0)


def polarity(element):
    """n or p for a transistor, None for any other element."""
    if element.letter == "m" or (element.letter == "x" and len(element.nodes) == 4):
        kind = re.search(r"([np])fet|([np])mos", element.model)
        if kind:
            return kind[1] or kind[2]
        if element.letter == "m":
            raise NetlistError(f"transistor {element.name} has model {element.model}, neither n nor p")
    return None


def width(element):
    values = dict(param.split("=", 1) for param in element.params)
    if "w" not in values:
        raise NetlistError(f"transistor {element.name} has no width")
    return spice_number(values["w"]) * spice_number(values.get("m", "1"))


def cut_ring(elements):
    """The ring with the next stage's forward inverters (gate b or d, channel
    on a or c) moved onto a2 and c2. Their stacks and enables sit on inner nets
    of their own and follow them unchanged. Returns the cut elements and the
    names of the moved transistors."""
    transistors = [element for element in elements if polarity(element)]
    for element in elements:
        if element.letter == "r" and set(element.nodes) & {"a", "b", "c", "d"} \
                and spice_number(element.model) < WIRE_OHMS:
            raise NetlistError(f"resistor {element.name} on a ring net: the cut needs a capacitance-only netlist")

    # next stage, moved
    moved, paths = {}, {}
    for element in transistors:
        drain, gate, source, body = element.nodes
        ring_nets = {drain, source} & set(CUT_NETS)
        if gate not in NEXT_STAGE or not ring_nets:
            continue
        if ring_nets != {NEXT_STAGE[gate]}:
            raise NetlistError(f"transistor {element.name} has gate {gate} and a channel on "
                               f"{' and '.join(sorted(ring_nets))}, not a forward inverter of the ring")
        if body in CUT_NETS:
            raise NetlistError(f"transistor {element.name} has its body on {body}")
        moved[element.name] = dataclasses.replace(
            element, nodes=[CUT_NETS.get(node, node) for node in (drain, gate, source)] + [body])
        key = (gate, polarity(element))
        paths[key] = paths.get(key, 0.0) + width(element)

    # both moved inverters whole and alike
    for polarity_name in ("n", "p"):
        sizes = [paths.get((gate, polarity_name), 0.0) for gate in NEXT_STAGE]
        if min(sizes) <= 0:
            raise NetlistError(f"no {polarity_name}fet drives a from b and c from d in both inverters")
        if max(sizes) > (1 + WIDTH_MATCH) * min(sizes):
            raise NetlistError(f"{polarity_name}fet widths of the two moved inverters differ: "
                               f"{sizes[0]:.4g} and {sizes[1]:.4g}")

    # stacks and enables private to the moved inverters
    for element in moved.values():
        inner = [node for node in (element.nodes[0], element.nodes[2]) if node not in CUT_NETS.values()]
        for node in inner:
            if node in RAILS:
                continue
            if node in RING_PORTS:
                raise NetlistError(f"transistor {element.name} joins {node} to the ring net it drives")
            for other in transistors:
                if other.name in moved:
                    continue
                if other.nodes[1] == node or other.nodes[3] == node:
                    raise NetlistError(f"stack node {node} of {element.name} drives a gate or body ({other.name})")
                ends = {other.nodes[0], other.nodes[2]}
                if node in ends and not (ends - {node}) <= set(RAILS):
                    raise NetlistError(f"stack node {node} of {element.name} is shared with {other.name}, "
                                       "which is not a rail device")

    # stage under test still there
    for gate, output in STAGE_UNDER_TEST.items():
        if not any(element.nodes[1] == gate and output in (element.nodes[0], element.nodes[2])
                   for element in transistors):
            raise NetlistError(f"no transistor drives {output} from {gate}")

    cut = [moved.get(element.name, element) for element in elements]
    return cut, sorted(moved)


def cut_subcircuit(text):
    """Text of subckt reif_osc_cut, made from the reif_osc of a netlist, and the moved transistors."""
    cut, moved = cut_ring(flat_ring(text))
    lines = [f".subckt {CUT} {' '.join(CUT_PORTS)}", *(element.text() for element in cut), f".ends {CUT}", ""]
    return "\n".join(lines), moved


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


def code_sources():
    lines = ["vc0 coarse0 0 {vdd*(coarse-2*floor(coarse/2))}", "vc1 coarse1 0 {vdd*floor(coarse/2)}"]
    lines += [f"vb{bit} band{bit} 0 {{vdd*(floor(band/{1 << bit})-2*floor(band/{2 << bit}))}}" for bit in range(5)]
    return lines


def buffer_pair(first, second, index, rail="vreg"):
    """The two buffers on a pair of complementary nets, with their loads and taps."""
    lines = []
    for k, (inp, inn) in enumerate(((first, second), (second, first))):
        name = f"{index}{k}"
        lines += [f"xbuf{name} vdd {rail} 0 {inp} {inn} out{name} tap{name} reif_buf",
                  f"cload{name} out{name} 0 150f",
                  f"cw_tap{name} tap{name} 0 5f",
                  f"xtapn{name} 0 tap{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
                  "pd=1.42 ps=1.42",
                  f"xtapp{name} vdd tap{name} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
                  "as=0.2436 pd=2.26 ps=2.26"]
    return lines


def ring_deck(arguments, points, name):
    """Whole ring with its four buffers, one transient a point (coarse, band, vreg)."""
    lines = preamble(arguments, "REIF stage bench, ring runs") + code_sources() + [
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


def stage_deck(arguments, cut_path, coarse, band, vreg, cycle, drive):
    """One stage (a, c in; d, b out) driven with the ring's own waveforms.

    The stage is the ring's own netlist cut so that the next stage drives a2
    and c2 in place of a and c, which the sources drive. A second cut copy
    loads a2 and c2 as the ring loads a and c, from a supply of its own so
    that its current does not move vreg."""
    lines = preamble(arguments, "REIF stage bench, one loaded stage", coarse, band, vreg) + code_sources()
    lines += [f'.include "{cut_path}"', "", "* supply of the load copy",
              "vsupply2 supply2 0 {vr}", f"rsupply2 supply2 vreg2 {SUPPLY_OHMS:g}", f"csupply2 vreg2   0 {SUPPLY_FARADS:g}",
              "", "* stage inputs"]
    for net, (moments, values) in drive.items():
        points = " ".join(f"{moment:.5e} {value:.5f}" for moment, value in zip(moments, values))
        lines += [f"vdrive_{net} src_{net} 0 pwl({points}) r=0", f"rdrive_{net} src_{net} {net} {SOURCE_OHMS:g}"]
    codes = "band0 band1 band2 band3 band4 coarse0 coarse1"
    lines += [
        "",
        "* stage under test, with the driven nets' latches and banks and the next stage",
        f"xstage vreg  0 a  b  c  d  a2 c2 {codes} {CUT}",
        "",
        "* load of the next stage's outputs",
        f"xload  vreg2 0 a2 b3 c2 d3 a3 c3 {codes} {CUT}",
        "",
        "* buffers on every ring net and its copy",
        *buffer_pair("a", "c", 0), *buffer_pair("b", "d", 1), *buffer_pair("a2", "c2", 2, "vreg2"), *buffer_pair("b3", "d3", 3, "vreg2"),
    ]
    stop = STAGE_CYCLES * cycle
    lines += [
        ".ic v(b)={vr/2} v(d)={vr/2} v(a2)={vr/2} v(c2)={vr/2+0.001} v(b3)={vr/2} v(d3)={vr/2+0.001}",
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

    try:
        cut, moved = cut_subcircuit(Path(arguments.netlist).read_text(errors="replace"))
    except (NetlistError, OSError) as error:
        fail(f"cut of {RING} in {arguments.netlist}: {error}")
    cut_path = folder / "stage_ring.spice"
    cut_path.write_text(f"* {CUT}: {RING} with {len(moved)} transistors moved onto a2 and c2 (bench/stage.py)\n"
                        + "".join(f"* moved {' '.join(moved[k:k + 12])}\n" for k in range(0, len(moved), 12)) + cut)
    print(f"# cut: {len(moved)} transistors of the next stage moved onto a2 and c2")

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

    run_ngspice(folder, "stage", stage_deck(arguments, cut_path, coarse, band, vreg, cycle, drive))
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
