#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   whole-loop transistor bench and model comparison
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "reif_core.spice"
MEASURE = ROOT / "build" / "reif_measure"
MODEL = ROOT / "build" / "reif_model"
LOGIC_OBJECT = ROOT / "build" / "cosim_loop" / "reif_ctrl_loop.so"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REFERENCE_HZ   = 50e6
PERIOD         = 1 / REFERENCE_HZ
RATIO          = 12
TARGET_HZ      = RATIO * REFERENCE_HZ
FIRST_EDGE     = 10e-9
REFERENCE_EDGE = 300e-12       # 0 to 100 %
CLOCK_EDGE     = 60e-12
FEEDBACK_EDGE  = 50e-12
SOURCE_OHMS    = 50
MAX_STEP       = 1 / TARGET_HZ / 50
SETTLED_CYCLES = 20

# reif_ctrl in d_cosim, its start-up waits cut to 4 cycles (make cosim), loads
# the manual codes 0.25 us from the start and releases at 0.41 us. The divider
# starts a cycle after the release and its count reaches the reference domain
# two cycles later, so the first 64-cycle window counts 61 and lock asserts
# after the fifth, 320 cycles after the release, at 6.81 us.
LOGIC_DELAY    = 0.5e-9        # a flop's clock to output
BRIDGE_DELAY   = 10e-12        # into the logic, so both clocks keep their analog timing
BRIDGE_EDGE    = 100e-12
LATEST_RELEASE = 0.5e-6
LOCK_HELD_CYCLES = 5

# The step falls midway between reference edges, after the start has settled.
STEP_SIZE      = 1.0e-9
STEP_TIME      = 2.14e-6
STOP_TIME      = 7.0e-6

# vctrl is compared 1 ns before each reference edge, clear of the pump pulses
SAMPLE_LEAD     = 1e-9
PULLIN_FIGURES  = ("pullin_cycles", "pullin_step_mv", "model_error_pullin_at_us", "model_error_pullin_pct")
STEP_FIGURES    = ("compared_cycles", "model_error_step_at_us", "model_error_step_pct")

# detector and pump runs at the preset
OFFSET_SETTLE  = 3             # reference cycles before the charge is counted
OFFSET_CYCLES  = 2
PRESET_NAMES   = ("preset_coarse", "preset_band", "preset_icp_sel", "preset_vctrl_v")
SPICEINIT      = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class BenchError(Exception):
    pass


# ngspice tries dynamic (or true) gmin stepping, then source stepping, for the
# operating point; one that fails is only a warning when a later one converges.
STEPPING_WARNING = re.compile(r"^Warning: (?:Dynamic gmin|True gmin|gmin|source) stepping failed\s*$")
TROUBLE = re.compile(r"(?m)^.*(?:\berror\b|Timestep too small|simulation\(s\) aborted|failed).*$", re.I)


def trouble_in(body):
    """Lines of an ngspice log that mean the run failed: an error, an aborted
    or stalled simulation, or a failure other than one stepping method."""
    return [line for line in TROUBLE.findall(body) if not STEPPING_WARNING.match(line)]


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    trouble = trouble_in(body)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {log}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    return body


def run_tool(*words):
    done = subprocess.run([str(word) for word in words], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr.strip()


def values_of(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", text)}


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------
# 10 pS from every node to ground lets the operating point converge with the
# divider's dynamic nodes and the ring's disabled segments floating. With 1 pS
# the run at ff and -40 C with the ring nets held by .ic found its operating
# point only by the transient ramp, and in a state where the ring did not
# oscillate, because the window's bandgap start-up stalls Newton. trtol=15 cuts
# rejected steps at the edges, where the 33 ps cap already holds the step; device
# bypass is left off, because it moved the lock error by 50 ps.
OPTIONS = ".options method=trap rshunt=1e11 trtol=15"

# ngspice sets trtol to 1 in a deck with any XSPICE device, which took three
# times the steps with the logic's bridges in; xtrtol keeps the loop's 15.
KEEP_TRTOL = "set xtrtol=15"


def preamble(arguments, title, core=True):
    lines = [f"* {title}", f'.include "{arguments.header}"', f'.include "{arguments.netlist}"']
    if core:
        lines.append(f'.include "{CORE}"')
    return "\n".join(lines + [OPTIONS, ""])


def core_instance():
    return ("xcore vdd 0 ref out0 out1 out2 out3 divout vctrl hi lo\n"
            "+ bias_en ldo_en pump_en pre0 pre1 sel0 sel1 sel2 sel3 coarse0 coarse1\n"
            "+ band0 band1 band2 band3 band4 n0 n1 n2 n3 div_rstb reif_core\n")


def controls(vdd, levels):
    return "".join(f"v{name} {name} 0 dc {vdd if high else 0}\n" for name, high in levels.items())


def code_levels(coarse, band, sel, ratio=RATIO):
    levels = {"bias_en": 1, "ldo_en": 1, "pre0": 0, "pre1": 0}
    levels |= {f"sel{bit}": sel >> bit & 1 for bit in range(4)}
    levels |= {"coarse0": coarse & 1, "coarse1": coarse >> 1 & 1}
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(5)}
    levels |= {f"n{bit}": ratio >> bit & 1 for bit in range(4)}
    return levels


def sel_sources(vdd, sel, prefix="v", node="sel"):
    return [f"{prefix}{node}{bit} {node}{bit} 0 dc {vdd if sel >> bit & 1 else 0}" for bit in range(4)]


def loads():
    return "".join(f"cload{k} out{k} 0 150f\n" for k in range(4)) + "clogic divout 0 10f\n"


RING_KICK = ".ic v(xcore.a)={va} v(xcore.c)={vc} v(xcore.b)={vh} v(xcore.d)={vh}\n"


def edge_sources(vdd, feedback_edge=FEEDBACK_EDGE):
    """Reference through its source impedance, feedback crossing vdd/2 with it."""
    start = 5e-9
    return [
        f"vrefsrc refsrc 0 pulse(0 {vdd:g} {start:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {PERIOD / 2:g} {PERIOD:g})",
        f"rref refsrc ref {SOURCE_OHMS}",
        f"vfbsrc fbsrc 0 pulse(0 {vdd:g} {start + (REFERENCE_EDGE - feedback_edge) / 2:g} {feedback_edge:g} "
        f"{feedback_edge:g} {PERIOD / 2:g} {PERIOD:g})",
        f"rfb fbsrc fb {SOURCE_OHMS}",
    ]


# ----------------------------------------------------------------------------
# Detector and pump runs
# ----------------------------------------------------------------------------
def detector_deck(arguments):
    vdd = arguments.vdd
    return "\n".join([
        preamble(arguments, "REIF detector run: coincident edges, the reset pulse is the up width", core=False),
        f"vdd vdd 0 {vdd:g}",
        *edge_sources(vdd),
        "xpfd vdd 0 ref fb vdd up upb dn dnb reif_pfd",
        "cup up 0 5f",
        "cdn dn 0 5f",
        ".control",
        "set num_threads=1",
        f"tran 2p {2 * PERIOD + 5e-9:g}",
        f"meas tran reset_width trig v(up) val={vdd / 2:g} rise=2 targ v(up) val={vdd / 2:g} fall=2",
        f"meas tran reset_width_dn trig v(dn) val={vdd / 2:g} rise=2 targ v(dn) val={vdd / 2:g} fall=2",
        ".endc",
        ".end",
        "",
    ])


def pump_deck(arguments, sel, vctrl):
    vdd = arguments.vdd
    return "\n".join([
        preamble(arguments, "REIF pump run: up and down current into a held filter node", core=False),
        f"vdd vdd 0 {vdd:g}",
        "xbias vdd 0 vdd nbias pbias ncp reif_bias",
        "xcp vdd 0 ncp pbias pup pupb pdn pdnb vdd psel0 psel1 psel2 psel3 out reif_cp",
        f"vout out 0 dc {vctrl:.6f}",
        f"vpup pup 0 dc {vdd:g}", "vpupb pupb 0 dc 0", "vpdn pdn 0 dc 0", f"vpdnb pdnb 0 dc {vdd:g}",
        *sel_sources(vdd, sel, node="psel"),
        ".control",
        "set num_threads=1",
        "op",
        "let icp_up = i(vout)",
        "print icp_up",
        "alter vpup dc = 0",
        f"alter vpupb dc = {vdd:g}",
        f"alter vpdn dc = {vdd:g}",
        "alter vpdnb dc = 0",
        "op",
        "let icp_dn = -i(vout)",
        "print icp_dn",
        ".endc",
        ".end",
        "",
    ])


def offset_deck(arguments, sel, vctrl, reference_delay, cycles):
    """Detector into pump, the feedback from the divider with its own load."""
    vdd = arguments.vdd
    start = OFFSET_SETTLE * PERIOD
    stop = start + cycles * PERIOD
    clock = PERIOD / RATIO
    half = REFERENCE_EDGE / 2
    return "\n".join([
        preamble(arguments, "REIF detector and pump run: net charge per cycle, coincident edges", core=False),
        f"vdd vdd 0 {vdd:g}",
        f"vrefsrc refsrc 0 pulse(0 {vdd:g} {reference_delay - half:.12g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
        f"{PERIOD / 2 - REFERENCE_EDGE:g} {PERIOD:g})",
        f"rref refsrc ref {SOURCE_OHMS}",
        "* divider clocked as from its buffer tap, its output loaded as in the core",
        f"vclksrc clksrc 0 pulse(0 {vdd:g} 1n {CLOCK_EDGE:g} {CLOCK_EDGE:g} {clock / 2 - CLOCK_EDGE:.12g} {clock:.12g})",
        f"rclk clksrc clk {SOURCE_OHMS}",
        f"vdivrstb divrstb 0 pwl(0 0 2n 0 2.1n {vdd:g})",
        *[f"vn{bit} n{bit} 0 dc {vdd if RATIO >> bit & 1 else 0}" for bit in range(4)],
        "xdiv vdd 0 clk n0 n1 n2 n3 divrstb fb reif_div",
        "cwire fb 0 10f",
        "clogic fb 0 10f",
        "xbias vdd 0 vdd nbias pbias ncp reif_bias",
        "xpfd vdd 0 ref fb vdd up upb dn dnb reif_pfd",
        "xcp vdd 0 ncp pbias up upb dn dnb vdd sel0 sel1 sel2 sel3 out reif_cp",
        f"vout out 0 dc {vctrl:.6f}",
        *sel_sources(vdd, sel),
        ".control",
        "set num_threads=1",
        f"tran 1p {stop + 1e-9:g} 0 5p",
        f"meas tran pump_charge integ i(vout) from={start:g} to={stop:g}",
        f"meas tran reference_time when v(ref)={vdd / 2:g} rise=1 td={start:g}",
        f"meas tran feedback_time when v(fb)={vdd / 2:g} rise=1 td={start - PERIOD / 2:g}",
        ".endc",
        ".end",
        "",
    ])


def offset_charge(arguments, folder, sel, vctrl, current):
    """Net pump charge per reference cycle with feedback and reference crossing vdd/2 together.

    A short first run finds where the divider's edges fall; the second places the
    reference there, and what is left of the phase error is taken out at the pump
    current.
    """
    def run(name, delay, cycles):
        found = values_of(run_ngspice(folder, name, offset_deck(arguments, sel, vctrl, delay, cycles)))
        for key in ("pump_charge", "reference_time", "feedback_time"):
            if key not in found:
                raise BenchError(f"offset run gave no {key}; see {folder / name}.log")
        error = found["feedback_time"] - found["reference_time"]
        return found["pump_charge"] / cycles, (error + PERIOD / 2) % PERIOD - PERIOD / 2

    charge, error = run("offset_align", PERIOD / 2, 1)
    charge, error = run("offset", PERIOD / 2 + error, OFFSET_CYCLES)
    if abs(error) > 5e-12:
        raise BenchError(f"offset run left {error * 1e12:.1f} ps between reference and feedback")
    return charge - current * error


def detector_and_pump(arguments, folder, presets):
    sel, vctrl = presets["preset_icp_sel"], presets["preset_vctrl_v"]
    found = {}
    for name, deck in (("detector", detector_deck(arguments)), ("pump", pump_deck(arguments, sel, vctrl))):
        found |= values_of(run_ngspice(folder, name, deck))
    for name in ("reset_width", "reset_width_dn", "icp_up", "icp_dn"):
        if name not in found:
            raise BenchError(f"detector and pump runs gave no {name}; see {folder}")
    if not (found["icp_up"] > 0 and found["icp_dn"] > 0):
        raise BenchError(f"pump currents {found['icp_up']:g} A up, {found['icp_dn']:g} A down at the preset")

    # The loop settles where the phase error's charge cancels the offset.
    current = (found["icp_up"] + found["icp_dn"]) / 2
    charge = offset_charge(arguments, folder, sel, vctrl, current)
    return {
        "pfd_up_pulse_ps": found["reset_width"] * 1e12,
        "pfd_dn_pulse_ps": found["reset_width_dn"] * 1e12,
        "pfd_reset_ps": min(found["reset_width"], found["reset_width_dn"]) * 1e12,
        "icp_up_ua": found["icp_up"] * 1e6,
        "icp_dn_ua": found["icp_dn"] * 1e6,
        "pump_offset_fc": charge * 1e15,
        "pump_offset_ps": -charge / current * 1e12,
    }


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
def reference_pwl(vdd, step_time, stop):
    points, k = ["0 0"], 0
    while True:
        nominal = FIRST_EDGE + k * PERIOD
        rise = nominal + (STEP_SIZE if nominal >= step_time else 0)
        if rise > stop + PERIOD:
            break
        fall = rise + PERIOD / 2
        half = REFERENCE_EDGE / 2
        points += [f"{rise - half:.12g} 0", f"{rise + half:.12g} {vdd:g}",
                   f"{fall - half:.12g} {vdd:g}", f"{fall + half:.12g} 0"]
        k += 1
    return "vrefsrc refsrc 0 pwl(\n" + "\n".join(f"+ {point}" for point in points) + ")\n"


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# vector order of rtl/sim/reif_ctrl_cosim.sv, MSB first
LOGIC_INPUTS = ["rst_n", "ref", "divout", "hi", "lo", "addr2", "addr1", "addr0",
                *[f"wdata{bit}" for bit in range(7, -1, -1)], "we"]
LOGIC_OUTPUTS = [*[f"rdata{bit}" for bit in range(7, -1, -1)], "bias_en", "ldo_en", "pre1", "pre0", "pump_en",
                 "sel3", "sel2", "sel1", "sel0", "coarse1", "coarse0", "band4", "band3", "band2", "band1", "band0",
                 "n3", "n2", "n1", "n0", "div_rstb", "lock", "cal_fail"]

# Bias and regulator start settled, so their enables are held high and the
# logic's own are only read back. pre comes from the logic, which presets vmid
# until it releases.
HELD = ("bias_en", "ldo_en")
CODE_GROUPS = {"coarse": ["coarse1", "coarse0"], "band": [f"band{bit}" for bit in range(4, -1, -1)],
               "icp_sel": [f"sel{bit}" for bit in range(3, -1, -1)], "n": [f"n{bit}" for bit in range(3, -1, -1)],
               "pre": ["pre1", "pre0"], "bias_en": ["bias_en"], "ldo_en": ["ldo_en"], "pump_en": ["pump_en"],
               "div_rstb": ["div_rstb"], "lock": ["lock"], "cal_fail": ["cal_fail"]}


def bus_sources(vdd, codes, ratio=RATIO):
    """Writes COARSE, BAND, ICP_SEL, N and CTRL manual on the first five reference edges after reset."""
    writes = [(3, codes["preset_coarse"]), (4, codes["preset_band"]), (5, codes["preset_icp_sel"]), (1, ratio), (0, 1)]
    idle = (2, 0)
    edge = 100e-12

    def source(node, value_of):
        level = lambda pair: vdd * value_of(pair)
        points = [(0, level(idle)), (FIRST_EDGE + 0.5 * PERIOD, level(idle))]
        for k, pair in enumerate(writes + [idle]):
            at = FIRST_EDGE + (k + 0.5) * PERIOD
            points += [(at + edge, level(pair)), (at + PERIOD, level(pair))]
        return f"v{node} {node} 0 pwl(" + " ".join(f"{t:.12g} {v:g}" for t, v in points[:-1]) + ")"

    reset = FIRST_EDGE + 0.75 * PERIOD
    lines = [f"vrst_n rst_n 0 pwl(0 0 {reset:.12g} 0 {reset + edge:.12g} {vdd:g})"]
    lines += [source(f"addr{bit}", lambda pair, bit=bit: pair[0] >> bit & 1) for bit in range(3)]
    lines += [source(f"wdata{bit}", lambda pair, bit=bit: pair[1] >> bit & 1) for bit in range(8)]
    lines.append(source("we", lambda pair: pair is not idle))
    return lines


def logic_lines(vdd, logic_object, held=()):
    """reif_ctrl in d_cosim between its bridges; outputs named in held go to logic_NAME nodes."""
    outputs = [f"logic_{node}" if node in held else node for node in LOGIC_OUTPUTS]
    digital_in = [f"d_{node}" for node in LOGIC_INPUTS]
    digital_out = [f"d_{node}" for node in LOGIC_OUTPUTS]
    return [
        f".model to_logic        adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model to_analog       dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f'.model reif_ctrl_logic d_cosim simulation="{logic_object}" delay={LOGIC_DELAY:g}',
        f"ainputs [{' '.join(LOGIC_INPUTS)}] [{' '.join(digital_in)}] to_logic",
        f"actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] reif_ctrl_logic",
        f"aoutputs [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog",
    ]


RELEASE_GROUPS = {"coarse": ["coarse1", "coarse0"], "band": [f"band{bit}" for bit in range(4, -1, -1)],
                  "icp_sel": [f"sel{bit}" for bit in range(3, -1, -1)]}


def release_readout(vdd):
    """ngspice lines that echo the codes and the C1 plate at pump_en's rise, as release_NAME."""
    lines, at = [], f"when v(pump_en)={vdd / 2:g} rise=1"
    for name, nodes in RELEASE_GROUPS.items():
        for node in nodes:
            lines.append(f"meas tran at_{node} find v({node}) {at}")
        weigh = " + ".join(f"{1 << k} * (at_{node} gt {vdd / 2:g})" for k, node in enumerate(reversed(nodes)))
        lines += [f"let release_{name} = {weigh}", f'echo "release_{name} = $&release_{name}"']
    return lines + [f"meas tran zero_release find v(xcore.xlpf.zero) {at}",
                    'echo "zero_release_v = $&zero_release"']


RELEASE_FIGURES = ("zero_release_v", *(f"release_{name}" for name in RELEASE_GROUPS))


def release_figures(body):
    """The C1 plate and the codes at the release from a run's log; a missing, repeated or garbled one fails."""
    found = {}
    for name in RELEASE_FIGURES:
        values = re.findall(rf"(?m)^{name} = (.*)$", body)
        if len(values) != 1:
            raise BenchError(f"run log gives {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"run log: {name} = {values[0].strip()} is not a number") from None
    return found


def code_readout(vdd, held=()):
    """ngspice lines that echo the logic's codes and levels at the end of the run, as final_NAME."""
    node = lambda name: f"logic_{name}" if name in held else name
    weigh = lambda names: " + ".join(f"{1 << k} * (v({node(name)})[$&last] gt {vdd / 2:g})"
                                     for k, name in enumerate(reversed(names)))
    lines = ["let last = length(time) - 1"]
    for name, nodes in CODE_GROUPS.items():
        lines += [f"let final_{name} = {weigh(nodes)}", f'echo "final_{name} = $&final_{name}"']
    return lines


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------
def window_vmid(table_path, vdd):
    """vmid of the table's window rows at its corner temperature, linear in vdd between rows."""
    import split
    try:
        blocks, params = split.read_table(table_path)
    except split.BenchError as error:
        raise BenchError(str(error)) from None
    temp = params.get("corner_temp_c")
    rows = sorted((row["vdd_v"], row["vmid_v"]) for row in blocks.get("window", [])
                  if temp is not None and abs(row["temp_c"] - temp) <= 0.5)
    for (low, low_v), (high, high_v) in zip(rows, rows[1:]):
        if low <= vdd <= high:
            return low_v + (high_v - low_v) * (vdd - low) / (high - low)
    raise BenchError(f"{table_path}: no window rows around {vdd:g} V at the corner temperature")


def loop_deck(arguments, presets, step_time, stop, vmid, logic_object=LOGIC_OBJECT):
    vdd = arguments.vdd
    held = controls(vdd, {name: level for name, level in code_levels(0, 0, 0).items() if name in HELD})
    return "\n".join([
        preamble(arguments, "REIF whole loop, transistors, reif_ctrl in d_cosim, reference phase step"),
        f"vdd vdd 0 {vdd:g}",
        reference_pwl(vdd, step_time, stop),
        f"rref refsrc ref {SOURCE_OHMS}",
        core_instance(),
        held,
        loads(),
        "",
        "* reset and register bus, manual mode on the preset codes",
        *bus_sources(vdd, presets),
        "",
        *logic_lines(vdd, logic_object, HELD),
        "",
        "* The filter starts at vmid, where the logic's preset holds it until the",
        "* release, because make cosim cuts the waits before the arm state to 4 cycles.",
        f".ic v(vctrl)={vmid:.6f} v(xcore.xlpf.zero)={vmid:.6f}",
        RING_KICK.format(va=vmid, vc=0, vh=vmid / 2),
        ".save v(ref) v(divout) v(out0) v(vctrl) v(xcore.vreg) v(xcore.xlpf.zero) i(vdd) "
        + " ".join(f"v({'logic_' + node if node in HELD else node})" for node in LOGIC_OUTPUTS[8:]),
        ".control",
        "set num_threads=1",
        KEEP_TRTOL,
        f"tran {MAX_STEP:.4g} {stop + 10e-9:.6g} 0 {MAX_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(ref)",
        "let fb = v(divout)",
        "let out = v(out0)",
        "let isupply = -i(vdd)",
        "let vctrl = v(vctrl)",
        "let vreg = v(xcore.vreg)",
        "wrdata loop.txt ref fb out isupply vctrl vreg",
        f"meas tran release_at when v(pump_en)={vdd / 2:g} rise=1",
        'echo "release_at_s = $&release_at"',
        f"meas tran vctrl_release find v(vctrl) when v(pump_en)={vdd / 2:g} rise=1",
        'echo "vctrl_release_v = $&vctrl_release"',
        *release_readout(vdd),
        f"let lock_seen = vecmax(v(lock)) gt {vdd / 2:g}",
        'echo "lock_seen = $&lock_seen"',
        "if lock_seen",
        f"  meas tran lock_at when v(lock)={vdd / 2:g} rise=1",
        '  echo "lock_at_s = $&lock_at"',
        "end",
        *code_readout(vdd, HELD),
        ".endc",
        ".end",
        "",
    ])


LOGIC_FIGURES = ("release_at_s", "vctrl_release_v", "lock_seen", *(f"final_{name}" for name in CODE_GROUPS))


def logic_figures(body, vdd):
    """Release, lock and final codes from the whole-loop log; a missing or repeated one is an error."""
    found = {}
    for name, value in re.findall(r"(?m)^(release_at_s|vctrl_release_v|lock_seen|lock_at_s|final_\w+) = (\S+)\s*$",
                                  body):
        if name in found:
            raise BenchError(f"whole-loop log gives {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"whole-loop log: {name} = {value} is not a number") from None
    missing = [name for name in LOGIC_FIGURES if name not in found]
    if found.get("lock_seen") == 1 and "lock_at_s" not in found:
        missing.append("lock_at_s")
    if missing:
        raise BenchError(f"whole-loop log gives no {' '.join(missing)}")
    return found


def filter_caps(table_path):
    """C1 and C2 of the table's filter row at its corner temperature; a missing row or column fails."""
    columns, rows, corner = None, [], None
    for line in Path(table_path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "param" and len(words) == 3 and words[1] == "corner_temp_c":
            corner = float(words[2])
        elif words[0] == "table":
            columns = words[2:] if words[1] == "filter" else None
        elif columns is not None:
            if len(words) != len(columns):
                raise BenchError(f"{table_path}: filter row '{line.strip()}' does not match its columns")
            rows.append(dict(zip(columns, map(float, words))))
    if corner is None or not rows or not {"temp_c", "c1_f", "c2_f"} <= set(rows[0]):
        raise BenchError(f"{table_path}: no filter row with temp_c, c1_f and c2_f, or no corner_temp_c")
    row = min(rows, key=lambda row: abs(row["temp_c"] - corner))
    return row["c1_f"], row["c2_f"]


def release_level(state, table_path):
    """The filter's charge level at the release, the level that sets the frequency step."""
    c1, c2 = filter_caps(table_path)
    return (c1 * state["zero_release_v"] + c2 * state["vctrl_release_v"]) / (c1 + c2)


def model_comparison(vdd, folder, table_path, state, step_time, stop, pullin=True):
    """reif_model step from the codes, vctrl and C1 plate at the release, against a run's loop.txt.

    state holds release_at_s, vctrl_release_v, zero_release_v, the release_NAME
    codes and, for the pull-in, lock_at_s, as the settling and whole-loop decks
    echo them. Time zero of both runs is the release. The pull-in figure
    compares vctrl 1 ns before each reference edge from the release to lock, as
    a share of the frequency step (the filter's charge level at the release less
    the transistor run's vctrl at lock). The step figure compares the phase
    error after the step, and model_error_pct is the worse of the two (the step
    figure alone when pullin is false).
    """
    if not MODEL.exists():
        raise BenchError(f"no {MODEL.relative_to(ROOT)}; run make all")
    release = state["release_at_s"]
    step_at, until = step_time - release, stop - release
    code, text, error = run_tool(MEASURE, "errors", folder / "loop.txt", "--vdd", vdd,
                                 "--reference-hz", REFERENCE_HZ, "--origin", release)
    if code:
        raise BenchError(f"transistor phase error trace: {error}")
    (folder / "transistor_trace.txt").write_text(text)
    code, text, error = run_tool(MEASURE, "samples", folder / "loop.txt", "--vdd", vdd,
                                 "--origin", release, "--before", SAMPLE_LEAD)
    if code:
        raise BenchError(f"transistor vctrl trace: {error}")
    (folder / "transistor_vctrl.txt").write_text(text)

    trace, vctrl_trace = folder / "model_trace.txt", folder / "model_vctrl.txt"
    code, text, error = run_tool(MODEL, "step", table_path, "--ratio", RATIO,
                                 "--coarse", int(state["release_coarse"]), "--band", int(state["release_band"]),
                                 "--icp-sel", int(state["release_icp_sel"]),
                                 "--vctrl", f"{state['vctrl_release_v']:.6f}",
                                 "--plate", f"{state['zero_release_v']:.6f}", "--step-s", f"{STEP_SIZE:g}",
                                 "--step-at-s", f"{step_at:.9g}", "--stop-s", f"{until:.9g}", "--trace", trace,
                                 "--vctrl-trace", vctrl_trace, "--before-s", f"{SAMPLE_LEAD:g}")
    (folder / "model_step.log").write_text(text + error)
    if code:
        raise BenchError(f"reif_model step failed: {error}")

    found = {}
    if pullin:
        code, text, error = run_tool(MEASURE, "pullin", folder / "transistor_vctrl.txt", vctrl_trace,
                                     "--until", state["lock_at_s"] - release, "--period", PERIOD,
                                     "--release-v", f"{release_level(state, table_path):.6f}")
        if code:
            raise BenchError(f"model comparison on the pull-in: {error}")
        found |= comparison_figures(text, PULLIN_FIGURES)

    # The last transistor cycle needs room for its partner edge.
    code, text, error = run_tool(MEASURE, "compare", folder / "transistor_trace.txt", trace,
                                 "--step", STEP_SIZE, "--step-at", step_at, "--until", until - PERIOD,
                                 "--period", PERIOD)
    if code:
        raise BenchError(f"model comparison on the step: {error}")
    found |= comparison_figures(text, STEP_FIGURES)
    found["model_error_pct"] = max(found.get("model_error_pullin_pct", 0.0), found["model_error_step_pct"])
    return found


def comparison_figures(text, names):
    """Named figures of reif_measure pullin or compare; an unparsed line or a missing figure fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"reif_measure: unparsed line '{line.strip()}'")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"reif_measure: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"reif_measure printed no {' '.join(missing)}")
    return {name: found[name] for name in names}


def lock_and_end_figures(state):
    """Lock time after reset and after the release, and the logic's codes and levels at the end of the run."""
    figures = {}
    if state["lock_seen"] == 1:
        figures["lock_asserted_us"] = state["lock_at_s"] * 1e6
        figures["lock_after_release_us"] = (state["lock_at_s"] - state["release_at_s"]) * 1e6
    for name in ("coarse", "band", "icp_sel", "n", "pre", "pump_en", "div_rstb", "lock", "cal_fail"):
        figures[f"{name}_end"] = int(state[f"final_{name}"])
    return figures


def logic_state(state, presets, stop):
    """Release and lock figures, and the reasons the logic's state fails the run."""
    release = state["release_at_s"]
    if not 0 < release <= LATEST_RELEASE:
        raise BenchError(f"the logic released at {release * 1e6:.3f} us, not by {LATEST_RELEASE * 1e6:.2f} us")
    figures = {"release_us": release * 1e6, "vctrl_release_v": state["vctrl_release_v"]}
    figures |= lock_and_end_figures(state)

    failures = []
    if state["lock_seen"] != 1:
        failures.append("lock never asserted")
    elif state["final_lock"] != 1:
        failures.append("lock fell before the end of the run")
    elif stop - state["lock_at_s"] < LOCK_HELD_CYCLES * PERIOD:
        failures.append(f"lock asserted less than {LOCK_HELD_CYCLES} reference cycles before the end of the run")
    if state["final_cal_fail"] != 0:
        failures.append("cal_fail is set")
    released = {"n": RATIO, "pre": 0, "pump_en": 1, "div_rstb": 1, "bias_en": 1, "ldo_en": 1}
    failures += [f"the logic ends with {name} = {int(state[f'final_{name}'])}, not {value}"
                 for name, value in released.items() if state[f"final_{name}"] != value]
    for name in ("coarse", "icp_sel"):
        if state[f"final_{name}"] != presets[f"preset_{name}"]:
            failures.append(f"the logic ends on {name} {int(state[f'final_{name}'])}, not the preset's")
    return figures, failures


def run_loop(arguments, table_path, presets, step_time=STEP_TIME, stop=STOP_TIME):
    """Detector and pump runs, whole-loop run with the logic and model comparison at one corner.

    arguments needs header, netlist, dir and vdd; presets holds the four
    PRESET_NAMES as reif_model startup prints them, and table_path the corner's
    model table, which gives vmid and the model. Prints name = number lines and
    returns 0, or raises BenchError.
    """
    if table_path is None:
        raise BenchError("no model table given, so no vmid and no model comparison")
    presets = {name: (float if name.endswith("_v") else int)(presets[name]) for name in PRESET_NAMES}
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if not MEASURE.exists():
        subprocess.run(["make", "-s", "-C", str(ROOT), "build/reif_measure"], check=True, stdout=sys.stderr)
    if not LOGIC_OBJECT.exists():
        raise BenchError(f"no {LOGIC_OBJECT.relative_to(ROOT)}; run make all")
    for name in PRESET_NAMES:
        print(f"{name} = {presets[name]:.4f}" if name.endswith("_v") else f"{name} = {presets[name]}")

    # detector and pump at the preset
    started = time.monotonic()
    for name, value in detector_and_pump(arguments, folder, presets).items():
        print(f"{name} = {value:.3f}")
    print(f"block_minutes = {(time.monotonic() - started) / 60:.2f}")
    sys.stdout.flush()

    # whole loop from vmid, the logic in manual mode on the presets
    vmid = window_vmid(table_path, arguments.vdd)
    print(f"vmid_v = {vmid:.4f}")
    started = time.monotonic()
    body = run_ngspice(folder, "loop", loop_deck(arguments, presets, step_time, stop, vmid))
    print(f"loop_minutes = {(time.monotonic() - started) / 60:.2f}")
    state = logic_figures(body, arguments.vdd) | release_figures(body)
    figures, failures = logic_state(state, presets, stop)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    code, text, error = run_tool(MEASURE, "loop", folder / "loop.txt", "--ratio", RATIO, "--vdd", arguments.vdd,
                                 "--cycles", SETTLED_CYCLES)
    if code not in (0, 3):
        raise BenchError(f"loop measurement: {error}")
    sys.stdout.write(text)
    sys.stdout.flush()
    if code:
        failures.append(f"{error.removeprefix('no lock figure: ')}; no lock figure")
    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)

    # model against transistors
    # The step comes 1.73 us after the release here, before lock, so the
    # step alone is compared.
    for name, value in model_comparison(arguments.vdd, folder, table_path, state, step_time, stop,
                                        pullin=False).items():
        print(f"{name} = {value:.0f}" if name.endswith("cycles") else f"{name} = {value:.3f}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="REIF whole-loop bench at one corner from given presets")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--coarse", type=int, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--sel", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--table", help="model table of the corner, for the model comparison")
    parser.add_argument("--step-us", type=float, default=STEP_TIME * 1e6)
    parser.add_argument("--stop-us", type=float, default=STOP_TIME * 1e6)
    options = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    if not options.vdd > 0:
        parser.error("--vdd (or SIGNOFF_VDD) is needed")

    # Outside sign-off the runs get the settings of sign-off's own .spiceinit.
    if "SPICE_USERINIT_DIR" not in os.environ:
        Path(options.dir).mkdir(parents=True, exist_ok=True)
        (Path(options.dir) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(Path(options.dir).resolve())

    arguments = SimpleNamespace(header=options.header, netlist=options.netlist, dir=options.dir, vdd=options.vdd)
    presets = {"preset_coarse": options.coarse, "preset_band": options.band, "preset_icp_sel": options.sel,
               "preset_vctrl_v": options.vctrl}
    try:
        return run_loop(arguments, options.table, presets, options.step_us * 1e-6, options.stop_us * 1e-6)
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
