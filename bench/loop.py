#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   loop bench: preset runs, whole-loop transient, figures
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "reif_core.spice"
MEASURE = ROOT / "build" / "reif_measure"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REFERENCE_HZ = 50e6
RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
MID_BAND = 18                  # upper bits 100, lower bits at mid-code
CROSSOVER_HZ = 2.55e6
UNIT_IR_AT_1V8 = 0.016         # Iunit times the filter resistor, ratiometric
WINDOW = (8 / 17, 1 / 2, 9 / 17)  # vlo, vmid, vhi as shares of vdd, the ladder's taps

STEP_TIME = 1.0e-6             # reference phase step
STEP_SIZE = 1.0e-9
STOP_TIME = 4.0e-6
FIRST_EDGE = 10e-9
REFERENCE_EDGE = 300e-12       # 0 to 100 %
FEEDBACK_EDGE = 50e-12
SOURCE_OHMS = 50
MAX_STEP = 1 / TARGET_HZ / 50
SETTLED_CYCLES = 20

BAND_RUN = 60e-9               # ring settles, then five periods are timed
BAND_DELAY = 15e-9
BAND_PERIODS = 5
SEARCH_ROUNDS = 4              # trials of the three upper bank bits, and one spare


def parse_arguments():
    parser = argparse.ArgumentParser(description="REIF loop bench at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--presets-only", action="store_true")
    parser.add_argument("--stop-us", type=float, default=STOP_TIME * 1e6, help="shorter runs while designing")
    arguments = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    if not arguments.vdd > 0:
        parser.error("--vdd (or SIGNOFF_VDD) is needed")
    return arguments


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    trouble = re.findall(r"(?m)^.*(?:\berror\b|Timestep too small|simulation\(s\) aborted).*$", body, re.I)
    if done.returncode != 0 or trouble:
        fail(f"ngspice failed in {log}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    return body


def measure(*words):
    done = subprocess.run([str(MEASURE), *map(str, words)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr.strip()


def values_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------
# 1 pS from every node to ground lets the operating point converge with the
# divider's dynamic nodes and the ring's disabled segments floating. trtol=15 cuts
# rejected steps at the edges, where the 33 ps cap already holds the step; device
# bypass is left off, because it moved the lock error by 50 ps.
OPTIONS = ".options method=trap rshunt=1e12 trtol=15"


def preamble(arguments, title):
    return "\n".join([
        f"* {title}",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        f'.include "{CORE}"',
        OPTIONS,
        "",
    ])


def core_instance(ref_node="ref"):
    return (f"xcore vdd 0 {ref_node} out0 out1 out2 out3 divout vctrl hi lo\n"
            "+ bias_en ldo_en pump_en pre0 pre1 sel0 sel1 sel2 sel3 coarse0 coarse1\n"
            "+ band0 band1 band2 band3 band4 n0 n1 n2 n3 div_rstb reif_core\n")


def controls(vdd, levels):
    return "".join(f"v{name} {name} 0 dc {vdd if high else 0}\n" for name, high in levels.items())


def code_levels(coarse=0, band=0, sel=0, ratio=RATIO, pump=False):
    levels = {"bias_en": 1, "ldo_en": 1, "pump_en": int(pump), "pre0": 0, "pre1": 0}
    levels |= {f"sel{bit}": sel >> bit & 1 for bit in range(4)}
    levels |= {"coarse0": coarse & 1, "coarse1": coarse >> 1 & 1}
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(5)}
    levels |= {f"n{bit}": ratio >> bit & 1 for bit in range(4)}
    return levels


def loads():
    return "".join(f"cload{k} out{k} 0 150f\n" for k in range(4)) + "clogic divout 0 10f\n"


RING_KICK = ".ic v(xcore.a)={va} v(xcore.c)=0 v(xcore.b)={vh} v(xcore.d)={vh}\n"


# ----------------------------------------------------------------------------
# Band runs: ring, regulator, buffers and divider with the filter node held
# ----------------------------------------------------------------------------
def band_deck(arguments, title, points):
    vdd = arguments.vdd
    lines = [preamble(arguments, title), "vdd vdd 0 {vdd}", "vref ref 0 dc 0", "vhold vctrl 0 dc {vset}",
             ".param vset=%g" % (0.5 * vdd), core_instance(), controls(vdd, code_levels() | {"div_rstb": 1}), loads(),
             RING_KICK.format(va=0.5 * vdd, vh=0.25 * vdd), ".control"]
    for index, (coarse, band, vctrl) in enumerate(points):
        levels = code_levels(coarse, band)
        for name in [f"coarse{bit}" for bit in range(2)] + [f"band{bit}" for bit in range(5)]:
            lines.append(f"alter v{name} dc = {vdd if levels[name] else 0}")
        lines.append(f"alter vhold dc = {vctrl:.6f}")
        lines.append(f"tran 10p {BAND_RUN:g} 0 25p")
        lines.append(f"meas tran period{index} trig v(out0) val={vdd / 2:g} rise=2 td={BAND_DELAY:g} "
                     f"targ v(out0) val={vdd / 2:g} rise={2 + BAND_PERIODS} td={BAND_DELAY:g}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_table(arguments, folder, name, points):
    text = run_ngspice(folder, name, band_deck(arguments, f"REIF band runs {name}", points))
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period(\d+)\s*=\s*(\S+)", text)}
    rows = []
    for index, (coarse, band, vctrl) in enumerate(points):
        if index not in found or not found[index] > 0:
            fail(f"band run {index} (coarse {coarse}, band {band}, vctrl {vctrl:.3f}) gave no period; see {folder / name}.log")
        rows.append(f"{coarse} {band} {vctrl:.6f} {BAND_PERIODS / found[index]:.6e}")
    return rows


# ----------------------------------------------------------------------------
# Detector and pump runs
# ----------------------------------------------------------------------------
def detector_deck(arguments):
    period = 1 / REFERENCE_HZ
    vdd = arguments.vdd
    return "\n".join([
        "* REIF detector run: coincident edges, the reset pulse is the up width",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        OPTIONS,
        "vdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} 5n {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {period / 2:g} {period:g})",
        f"rref refsrc ref {SOURCE_OHMS}",
        "* feedback edge placed at the reference edge's midpoint",
        f"vfb fb 0 pulse(0 {{vdd}} {5e-9 + (REFERENCE_EDGE - FEEDBACK_EDGE) / 2:g} {FEEDBACK_EDGE:g} {FEEDBACK_EDGE:g} "
        f"{period / 2:g} {period:g})",
        "xpfd vdd 0 ref fb up upb dn dnb reif_pfd",
        "cup up 0 5f",
        "cdn dn 0 5f",
        ".control",
        f"tran 2p {2 * period + 5e-9:g}",
        f"meas tran reset_width trig v(up) val={vdd / 2:g} rise=2 targ v(up) val={vdd / 2:g} fall=2",
        f"meas tran reset_width_dn trig v(dn) val={vdd / 2:g} rise=2 targ v(dn) val={vdd / 2:g} fall=2",
        ".endc",
        ".end",
        "",
    ])


def pump_deck(arguments, sel, vctrl):
    vdd = arguments.vdd
    return "\n".join([
        "* REIF pump run: up and down current into a held filter node",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        OPTIONS,
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd nbias pbias ncp reif_bias",
        "xcp vdd 0 ncp pbias pup pupb pdn pdnb vdd psel0 psel1 psel2 psel3 out reif_cp",
        f"vout out 0 dc {vctrl:.6f}",
        "vpup pup 0 dc {vdd}", "vpupb pupb 0 dc 0", "vpdn pdn 0 dc 0", "vpdnb pdnb 0 dc {vdd}",
        *[f"vpsel{bit} psel{bit} 0 dc {vdd if sel >> bit & 1 else 0}" for bit in range(4)],
        ".control",
        "op",
        "let icp_up = i(vout)",
        "print icp_up",
        "alter vpup dc = 0",
        f"alter vpupb dc = {vdd}",
        f"alter vpdn dc = {vdd}",
        "alter vpdnb dc = 0",
        "op",
        "let icp_dn = -i(vout)",
        "print icp_dn",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------
def reference_pwl(vdd, stop):
    period = 1 / REFERENCE_HZ
    points, edge, k = ["0 0"], REFERENCE_EDGE, 0
    while True:
        rise = FIRST_EDGE + k * period + (STEP_SIZE if FIRST_EDGE + k * period >= STEP_TIME else 0)
        if rise > stop + period:
            break
        fall = rise + period / 2
        points += [f"{rise - edge / 2:.12g} 0", f"{rise + edge / 2:.12g} {vdd:g}",
                   f"{fall - edge / 2:.12g} {vdd:g}", f"{fall + edge / 2:.12g} 0"]
        k += 1
    return "vrefsrc refsrc 0 pwl(\n" + "\n".join(f"+ {point}" for point in points) + ")\n"


def loop_deck(arguments, preset, release):
    vdd = arguments.vdd
    stop = arguments.stop_us * 1e-6
    levels = code_levels(preset["coarse"], preset["band"], preset["sel"], pump=True)
    vctrl = preset["vctrl"]
    return "\n".join([
        preamble(arguments, "REIF whole loop, transistors, reference phase step"),
        "vdd vdd 0 {vdd}",
        reference_pwl(vdd, stop),
        f"rref refsrc ref {SOURCE_OHMS}",
        core_instance(),
        controls(vdd, {name: high for name, high in levels.items() if name != "pump_en"}),
        "* divider released and pump enabled together, as the sequencer does",
        f"vdiv_rstb div_rstb 0 pwl(0 0 {release:.12g} 0 {release + 100e-12:.12g} {vdd:g})",
        f"vpump_en pump_en 0 pwl(0 0 {release:.12g} 0 {release + 100e-12:.12g} {vdd:g})",
        loads(),
        f".ic v(vctrl)={vctrl:.6f} v(xcore.xlpf.zero)={vctrl:.6f}",
        RING_KICK.format(va=vctrl, vh=vctrl / 2),
        ".save v(ref) v(divout) v(out0) v(out1) v(out2) v(out3) v(vctrl) v(xcore.vreg) i(vdd)",
        ".control",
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
        ".endc",
        ".end",
        "",
    ])


def main():
    arguments = parse_arguments()
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if not MEASURE.exists():
        subprocess.run(["make", "-s", "-C", str(ROOT), "build/reif_measure"], check=True, stdout=sys.stderr)
    vdd = arguments.vdd
    vlo, vmid, vhi = (share * vdd for share in WINDOW)
    started = time.monotonic()

    # coarse choice at mid-code, then the bank bits one trial a run
    rows = band_table(arguments, folder, "band_coarse", [(coarse, MID_BAND, vmid) for coarse in (0, 1, 3)])
    table = folder / "band_search.txt"
    for trial in range(SEARCH_ROUNDS + 1):
        table.write_text("\n".join(rows) + "\n")
        code, text, error = measure("search", table, "--target", TARGET_HZ, "--mid-band", MID_BAND)
        if code:
            fail(f"band search: {error}")
        found = values_of(text)
        if "coarse" in found:
            break
        if trial == SEARCH_ROUNDS:
            fail("band search asked for more trials than the logic makes")
        rows += band_table(arguments, folder, f"band_trial{trial}",
                           [(int(found["need_coarse"]), int(found["need_band"]), vmid)])
    coarse, searched = int(found["coarse"]), int(found["band"])

    # neighbours at the window ends, as tracking would settle
    bands = [band for band in range(searched - 2, searched + 3) if 0 <= band <= 31]
    ends = [(coarse, band, vctrl) for band in bands for vctrl in (vlo, vhi)]
    table = folder / "band_ends.txt"
    table.write_text("\n".join(band_table(arguments, folder, "band_ends", ends)) + "\n")
    code, text, error = measure("preset", table, "--coarse", coarse, "--target", TARGET_HZ, "--vlo", vlo, "--vhi", vhi,
                                "--ratio", RATIO, "--unit-ir", UNIT_IR_AT_1V8 * vdd / 1.8, "--crossover", CROSSOVER_HZ)
    if code:
        fail(f"preset: {error}")
    preset = values_of(text)
    preset = {"coarse": coarse, "band": int(preset["band"]), "vctrl": preset["vctrl"], "sel": int(preset["icp_sel"]),
              "kvco": preset["kvco_mhz_per_v"], "in_window": int(preset["in_window"])}
    for name in ("coarse", "band", "sel"):
        print(f"preset_{name} = {preset[name]}")
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {preset['kvco']:.1f}")
    if not preset["in_window"]:
        print(f"loop bench: 600 MHz needs vctrl {preset['vctrl']:.3f} V, outside the window", file=sys.stderr)

    # detector reset pulse and pump current
    found = {}
    for name, deck in (("detector", detector_deck(arguments)), ("pump", pump_deck(arguments, preset["sel"], preset["vctrl"]))):
        text = run_ngspice(folder, name, deck)
        found |= {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text)
                  if re.fullmatch(r"[-+0-9.eE]+", value)}
    for name in ("reset_width", "reset_width_dn", "icp_up", "icp_dn"):
        if name not in found:
            fail(f"detector and pump runs gave no {name}; see {folder}")
    # both outputs are high for the shorter pulse, which is the reset time
    print(f"pfd_up_pulse_ps = {found['reset_width'] * 1e12:.1f}")
    print(f"pfd_dn_pulse_ps = {found['reset_width_dn'] * 1e12:.1f}")
    print(f"pfd_reset_ps = {min(found['reset_width'], found['reset_width_dn']) * 1e12:.1f}")
    print(f"icp_up_ua = {found['icp_up'] * 1e6:.3f}")
    print(f"icp_dn_ua = {found['icp_dn'] * 1e6:.3f}")
    print(f"preset_minutes = {(time.monotonic() - started) / 60:.2f}")
    if arguments.presets_only:
        return

    # whole loop from the presets
    started = time.monotonic()
    release = FIRST_EDGE + 4 / REFERENCE_HZ - RATIO / TARGET_HZ
    run_ngspice(folder, "loop", loop_deck(arguments, preset, release))
    print(f"loop_minutes = {(time.monotonic() - started) / 60:.2f}")
    code, text, error = measure("loop", folder / "loop.txt", "--ratio", RATIO, "--vdd", vdd, "--cycles", SETTLED_CYCLES)
    if code == 3:
        print(f"loop bench: {error.removeprefix('no lock figure: ')}; no lock figure", file=sys.stderr)
    elif code:
        fail(f"loop measurement: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
