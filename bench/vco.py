#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py   vco bench: bands, supply step and ring start-up
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import vco_measure as measure  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
COARSE_CODES = (0, 1, 3)        # code 2 enables segment 3 alone, a copy of segment 2
BANDS = 32
TARGET_HZ = 600e6
HOLD_HZ = 500e6                 # the covered span must hold this
RATIO = 12

# range margins: the fastest code the search can choose at vhi, the slowest
# code at vlo
SEARCH_FASTEST = (3, 2)
SLOWEST = (0, 31)
RANGE_TOP_HZ = 600e6
RANGE_BOTTOM_HZ = 400e6

# operating point of the supply step, from the logic's start-up in the model
MODEL = ROOT / "build" / "reif_model"
STARTUP_NAMES = ("preset_coarse", "preset_band", "preset_vctrl_v", "cal_fail")

# band sweep: one transient per coarse code and window end, the bank stepped
# through every code; each code is measured over DWELL_PERIODS of its period
# at vlo, interpolated over the bank from a probe of bands 0 and 31, after
# SWITCH_PERIODS. The first period after a switch runs up to 2.9% long (band
# 16 at vlo, ss, -40 C), so it is skipped.
SWEEP_SETTLE = 14e-9            # regulator settled to 0.05% at ss, -40 C
SWITCH_PERIODS = 1.1
DWELL_PERIODS = 3.2
MAX_STEP = {0: 40e-12, 1: 30e-12, 3: 20e-12}
EDGE = 50e-12
SWEEP_PERIODS = 2

# period probe: a case that shows too few edges in PROBE_RUN is run again for
# PROBE_PERIODS and a margin of the period it showed (band 31 of coarse 0 is
# 114 MHz at ss, -40 C)
PROBE_RUN = 28e-9
PROBE_FROM = 10e-9              # regulator settled to 0.05% at ss, -40 C
PROBE_PERIODS = 2

# supply step at the 600 MHz point
STEP_AT = 40e-9
STEP_SIZE = 0.09
STEP_EDGE = 1e-9
STEP_AFTER = 200e-9
STEP_PERIODS = 4

# start-up: each run is judged from START_BY (RAMP_BY from a ramp) to its end,
# over the longer of START_WINDOW and START_PERIODS of band 31 at vlo
START_BAND = 31
START_BY = {0: 45e-9, 1: 35e-9, 3: 25e-9}
RAMP_BY = 125e-9
START_WINDOW = 25e-9
START_PERIODS = 4.5
RAMP_AT = 5e-9
KICK = 1e-3
# A static state set at the rail itself left the operating point unsolved at
# ff, so its high nets start a little under it.
STATIC_HIGH = 0.8
QUADRATURE_TOLERANCE = 5.0      # degrees, ring nets and buffer outputs

# A start is judged at the buffer outputs, which must reach both levels in
# every period, because the buffers switch at the crossing of a and c. The
# ring's own swing is only printed. At fs, 1.89 V, 125 C (coarse 0, band 31,
# vlo) the extracted ring's nets swing 82% of vreg before the resize of
# e75396d and 86% after, turning above ground, with the outputs rail to rail.
OUTPUTS = ["out0", "out1", "out2", "out3"]
OUTPUT_LOW = 0.1                # of vdd, the highest low level allowed
OUTPUT_HIGH = 0.9               # of vdd, the lowest high level allowed

LOGIC_OHMS = 1e3                # output resistance of a logic driver
HOLD_OHMS = 1e3                 # filter node held through the source and C1
HOLD_FARADS = 50e-12
SIGNALS = ["a", "b", "c", "d", "vreg", "vctrl", "iring"]
START_SIGNALS = SIGNALS + OUTPUTS
PASS_CURRENT = "@m.xldo.xm8.msky130_fd_pr__pfet_01v8_lvt[id]"


def vector(signal):
    return PASS_CURRENT if signal == "iring" else f"v({signal})"


def parse_arguments():
    parser = argparse.ArgumentParser(description="REIF vco bench at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--coarse", type=int, nargs="*", default=list(COARSE_CODES))
    arguments = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    if not arguments.vdd > 0:
        parser.error("--vdd (or SIGNOFF_VDD) is needed")
    return arguments


def fail(message):
    print(f"vco bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" + OPTRAN + "\n")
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


def values_of(text, prefix):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == prefix:
            rows[words[1]] = [float(word) for word in words[2:]]
    return rows


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# 10 pS from every node lets the operating point converge with the divider's
# dynamic nodes and the disabled ring segments floating. It was raised from
# 1 pS while the window was still in these decks and the ring nets were held
# by .ic (doc/failures.rst section 1); it has not been tried at 1 pS since.
OPTIONS = ".options method=trap rshunt=1e11"

# The ring's starting state. Held by .ic, the ring nets left the operating point
# unsolved at ff, 1.89 V, -40 C in a start case from a static state (coarse 0,
# band 31, vctrl at vlo): every stepping method failed, and ngspice's last
# resort, a transient from which it takes the operating point, ran on for
# hours with the ring free to oscillate in it (its default is 10 us in 100 ns
# steps), and it did not keep the .ic state. Held through a 1 Ohm switch that
# opens at 1 ps, every start case there solved at once. The switch also holds
# the nets in that last resort, which is cut to 1 us in 100 ps steps (the held
# filter node settles in 50 ns), so a deck that needs it still ends, from the
# state it asked for.
OPTRAN = "optran 1 1 1 100p 1u 0"


def circuit(arguments, title, supply="{vdd}", ldo_enable="{vdd}", bands=None, code=None):
    """The bench circuit. With code (coarse, band) every logic input is tied to
    vdd or ground through the logic's own output resistance, so it follows a
    supply step as the logic would."""
    lines = [
        f"* {title}",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        OPTIONS,
        ".param vset=0.9 coarse=3 band=0 ka=0 kb=0 kc=0 kd=0 ea=0 eb=0",
        "",
        "* supplies and controls",
        f"vdd      vdd      0 {supply}",
    ]
    if code is not None:
        coarse, band = code
        levels = {"bias_en": 1, "ldo_en": 1, "pre0": 0, "pre1": 0, "div_rstb": 1}
        levels |= {f"n{bit}": RATIO >> bit & 1 for bit in range(4)}
        levels |= {f"coarse{bit}": coarse >> bit & 1 for bit in range(2)}
        levels |= {f"band{bit}": band >> bit & 1 for bit in range(5)}
        return "\n".join(lines + [f"r{name:<8} {name:<8} {'vdd' if high else '0'} {LOGIC_OHMS:g}"
                                   for name, high in levels.items()] + circuit_body())
    lines += [
        "vbias_en bias_en  0 {vdd}",
        f"vldo_en  ldo_en   0 {ldo_enable}",
        "vpre0    pre0     0 0",
        "vpre1    pre1     0 0",
        "vrstb    div_rstb 0 {vdd}",
    ]
    lines += [f"vn{bit}      n{bit}       0 {'{vdd}' if RATIO >> bit & 1 else 0}" for bit in range(4)]
    lines += [
        "vc0      coarse0  0 {vdd*(coarse-2*floor(coarse/2))}",
        "vc1      coarse1  0 {vdd*floor(coarse/2)}",
    ]
    for bit in range(5):
        if bands is None:
            lines.append(f"vb{bit}      band{bit}    0 {{vdd*(floor(band/{1 << bit})-2*floor(band/{2 << bit}))}}")
        else:
            lines.append(f"vb{bit}      band{bit}    0 pwl({bands[bit]})")
    return "\n".join(lines + circuit_body())


def circuit_body():
    lines = [
        "",
        "* filter node held through a source resistance and C1",
        "vhold    held     0 {vset}",
        f"rhold    held     vctrl {HOLD_OHMS:g}",
        f"chold    vctrl    0 {HOLD_FARADS:g}",
        "",
        "* bias, regulator, ring; the window is left out (see window_levels)",
        "xbias    vdd 0 bias_en nbias pbias ncp reif_bias",
        "xldo     vdd 0 nbias ldo_en vctrl vreg reif_ldo",
        "xosc     vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc",
        "",
        "* buffers, divider on tap 0, tap dummies",
        "xbuf0    vdd vreg 0 a c out0 tap0 reif_buf",
        "xbuf1    vdd vreg 0 b d out1 tap1 reif_buf",
        "xbuf2    vdd vreg 0 c a out2 tap2 reif_buf",
        "xbuf3    vdd vreg 0 d b out3 tap3 reif_buf",
        "xdiv     vdd 0 tap0 n0 n1 n2 n3 div_rstb divout reif_div",
    ]
    for tap in (1, 2, 3):
        lines += [
            f"xdummy{tap}n 0 tap{tap} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"xdummy{tap}p vdd tap{tap} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        ]
    lines += [f"cw_tap{tap}  tap{tap}   0 5f" for tap in range(4)]
    lines += ["cw_vreg  vreg     0 30f", "cw_div   divout   0 10f", "cdivload divout   0 10f"]
    lines += [f"cload{k}   out{k}     0 150f" for k in range(4)]
    lines += [
        "",
        "* ring state at the operating point: each net held through 1 Ohm until 1 ps",
        ".model ring_hold sw vt=0.5 vh=0 ron=1 roff=1e12",
        "vrelease release  0 pwl(0 1 1p 0)",
        "vha      ha       0 {ka*vset+ea}",
        "vhb      hb       0 {kb*vset+eb}",
        "vhc      hc       0 {kc*vset}",
        "vhd      hd       0 {kd*vset}",
        "sha      a ha release 0 ring_hold",
        "shb      b hb release 0 ring_hold",
        "shc      c hc release 0 ring_hold",
        "shd      d hd release 0 ring_hold",
        ".save " + " ".join(vector(name) for name in START_SIGNALS),
        "",
    ]
    return lines


# The window is not in the ring's decks. With it there, ngspice found no
# operating point at ff, 1.89 V, -40 C in a start case (coarse 1, band 31, vctrl
# at vlo) and in the supply-step deck: every stepping method failed and the
# transient operating point ran on, because the window's reference core has a
# zero-current state beside its started one and each comparator, with its
# hysteresis, two states near its trip point. In these decks the preset is off
# and the comparators only watch vctrl, which is held through 1 kOhm and 50 pF,
# so the window adds no more than its input capacitance there. Its levels come
# from a deck of the bias and the window alone at the same corner, which
# converges at once.
def window_levels(arguments, folder):
    """vlo, vmid and vhi of the window at this corner."""
    lines = [
        "* REIF vco bench, window levels",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        OPTIONS,
        "vdd      vdd      0 {vdd}",
        "vbias_en bias_en  0 {vdd}",
        "vpre0    pre0     0 0",
        "vpre1    pre1     0 0",
        "vctrl    vctrl    0 {vdd/2}",
        "xbias    vdd 0 bias_en nbias pbias ncp reif_bias",
        "xwindow  vdd 0 nbias vctrl pre0 pre1 hi lo reif_window",
        ".control",
        "op",
        "let wlo = v(xwindow.vlo)",
        "let wmid = v(xwindow.vmid)",
        "let whi = v(xwindow.vhi)",
        "echo WINDOW levels $&wlo $&wmid $&whi",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    text = run_ngspice(folder, "window", "\n".join(lines))
    try:
        window = values_of(text, "WINDOW").get("levels", [])
    except ValueError:
        fail(f"window levels not read from {folder / 'window.log'}")
    if len(window) != 3 or not 0 < window[0] < window[1] < window[2] < arguments.vdd:
        fail(f"window levels {window} are not three levels in order under vdd")
    return window


def kick_lines(state):
    """alterparam lines for a ring state: running (quadrature kick), either
    static state with a millivolt on one net, or all low before a ramp."""
    shares, kicks = {
        "run": ((1, 0.5, 0, 0.5), (0, 0)),
        "static_ac": ((STATIC_HIGH, 0, STATIC_HIGH, 0), (KICK, 0)),
        "static_bd": ((0, STATIC_HIGH, 0, STATIC_HIGH), (0, KICK)),
        "ramp": ((0, 0, 0, 0), (KICK, 0)),
    }[state]
    lines = [f"alterparam k{net} = {share:g}" for net, share in zip("abcd", shares)]
    return lines + [f"alterparam e{net} = {kick:g}" for net, kick in zip("ab", kicks)]


def band_schedule(slowest):
    """Band bit PWL strings and each code's measuring window (start, stop);
    slowest gives the periods of bands 0 and 31 at vlo."""
    fast, slow = slowest
    cycles = [fast + (slow - fast) * code / (BANDS - 1) for code in range(BANDS)]
    starts = [SWEEP_SETTLE]
    for cycle in cycles:
        starts.append(starts[-1] + (SWITCH_PERIODS + DWELL_PERIODS) * cycle)
    bits = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for code in range(1, BANDS):
            wanted = code >> bit & 1
            if wanted != level:
                at = starts[code]
                points.append(f"{at - EDGE:.4e} {{vdd*{level}}} {at:.4e} {{vdd*{wanted}}}")
                level = wanted
        bits.append(" ".join(points))
    windows = [(starts[code] + SWITCH_PERIODS * cycles[code], starts[code + 1]) for code in range(BANDS)]
    return bits, windows


def wave_lines(name, signals=SIGNALS):
    return [f"wrdata {name} " + " ".join(vector(signal) for signal in signals), "destroy all"]


# ----------------------------------------------------------------------------
# Band sweeps
# ----------------------------------------------------------------------------
def probe(arguments, folder, window, coarse_codes):
    """The ring periods of bands 0 and 31 at vlo for each coarse code."""
    cases = [(coarse, band) for coarse in coarse_codes for band in (0, BANDS - 1)]
    edges = probe_run(arguments, folder, "probe", window, dict.fromkeys(cases, PROBE_RUN))

    longer = {}
    for case in cases:
        if len([moment for moment in edges[case] if moment >= PROBE_FROM]) <= PROBE_PERIODS:
            try:
                longer[case] = measure.run_for_periods(edges[case], PROBE_FROM, PROBE_PERIODS)
            except measure.MeasureError as error:
                fail(f"probe at coarse {case[0]}, band {case[1]}: {error}")
    if longer:
        edges |= probe_run(arguments, folder, "probe_slow", window, longer)

    periods = {}
    for coarse, band in cases:
        try:
            periods[(coarse, band)] = measure.period([moment for moment in edges[(coarse, band)]
                                                      if moment >= PROBE_FROM], PROBE_PERIODS)
        except measure.MeasureError as error:
            fail(f"probe at coarse {coarse}, band {band}: {error}")
    return {coarse: (periods[(coarse, 0)], periods[(coarse, BANDS - 1)]) for coarse in coarse_codes}


def probe_run(arguments, folder, name, window, runs):
    """One deck with a transient of the given length for each (coarse, band)
    at vlo; every rising edge of a - c."""
    lines = [circuit(arguments, "REIF vco bench, period probe"), ".control"]
    for (coarse, band), stop in runs.items():
        lines += [f"alterparam vset = {window[0]:.6f}", f"alterparam coarse = {coarse}", f"alterparam band = {band}",
                  *kick_lines("run"), "reset", f"tran 10p {stop:.4e} 0 {MAX_STEP[coarse]:g}",
                  *wave_lines(f"{name}_{coarse}_{band}.txt")]
    lines += ["quit", ".endc", ".end", ""]
    run_ngspice(folder, name, "\n".join(lines))
    edges = {}
    for coarse, band in runs:
        try:
            times, waves = measure.read_waves(folder / f"{name}_{coarse}_{band}.txt", SIGNALS)
            edges[(coarse, band)] = measure.crossings(times, measure.difference(waves["a"], waves["c"]), 0.0, True)
        except measure.MeasureError as error:
            fail(f"probe at coarse {coarse}, band {band}: {error}")
    return edges


def sweep(arguments, folder, window, coarse, slowest):
    bits, windows = band_schedule(slowest)
    stop = windows[-1][1]
    lines = [circuit(arguments, f"REIF vco bench, bands at coarse {coarse}", bands=bits), ".control"]
    for end, level in (("lo", window[0]), ("hi", window[2])):
        lines += [f"alterparam vset = {level:.6f}", f"alterparam coarse = {coarse}", *kick_lines("run"), "reset",
                  f"tran 10p {stop:.4e} 0 {MAX_STEP[coarse]:g}", *wave_lines(f"sweep_{coarse}_{end}.txt")]
    lines += ["quit", ".endc", ".end", ""]
    run_ngspice(folder, f"sweep_{coarse}", "\n".join(lines))
    rows = {}
    for end in ("lo", "hi"):
        times, waves = measure.read_waves(folder / f"sweep_{coarse}_{end}.txt", SIGNALS)
        ring = measure.difference(waves["a"], waves["c"])
        for code, (start, stop) in enumerate(windows):
            edges = measure.crossings(times, ring, 0.0, True, start, stop)
            try:
                cycle = measure.period(edges, SWEEP_PERIODS)
            except measure.MeasureError as error:
                fail(f"coarse {coarse} band {code} at v{end}: {error}")
            vreg = measure.average(times, waves["vreg"], edges[-SWEEP_PERIODS - 1], edges[-1])
            vctrl = measure.average(times, waves["vctrl"], edges[-SWEEP_PERIODS - 1], edges[-1])
            current = measure.average(times, waves["iring"], edges[-SWEEP_PERIODS - 1], edges[-1])
            rows[(code, end)] = (1 / cycle, vreg, vctrl, abs(current))
    return rows


# ----------------------------------------------------------------------------
# Supply step on the logic's code
# ----------------------------------------------------------------------------
def parse_startup(text):
    """Code, vctrl and cal_fail that reif_model startup printed."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [name for name in STARTUP_NAMES if name not in found]
    if missing:
        raise measure.MeasureError(f"reif_model startup printed no {' '.join(missing)}")
    try:
        coarse, band, cal_fail = (int(found[name]) for name in ("preset_coarse", "preset_band", "cal_fail"))
        vctrl = float(found["preset_vctrl_v"])
    except ValueError:
        raise measure.MeasureError("reif_model startup printed a preset that is not a number") from None
    if coarse not in COARSE_CODES or not 0 <= band < BANDS or not 0 < vctrl < 2 or cal_fail not in (0, 1):
        raise measure.MeasureError(f"reif_model startup chose coarse {coarse}, band {band}, "
                                   f"vctrl {vctrl:g} V, cal_fail {cal_fail}, out of range")
    return {"coarse": coarse, "band": band, "vctrl": vctrl, "cal_fail": cal_fail}


def logic_point(arguments, folder):
    """The code that reif_ctrl settles on for 600 MHz at this corner and
    temperature: the corner's tables at its own temperature, then the
    model's start-up at N = 12, as the loop bench takes its presets."""
    if not (arguments.corner and arguments.temp):
        raise measure.MeasureError("no corner or temperature (--corner, --temp or SIGNOFF_CORNER, SIGNOFF_TEMP)")
    environment = os.environ | {"SIGNOFF_HEADER": str(Path(arguments.header).resolve()),
                                "SIGNOFF_NETLIST": str(Path(arguments.netlist).resolve()),
                                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": arguments.corner,
                                "SIGNOFF_VDD": f"{arguments.vdd:g}", "SIGNOFF_TEMP": str(arguments.temp)}
    table = folder / "tables_corner.txt"
    started = time.time()
    with open(folder / "tables.log", "w") as log:
        done = subprocess.run([sys.executable, "bench/tables.py", "--corner-temp-only", "--out", str(table),
                               "--rundir", str(folder / "tables")], cwd=ROOT, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise measure.MeasureError(f"bench/tables.py failed (exit code {done.returncode}, see {folder / 'tables.log'})")
    print(f"# corner tables: {time.time() - started:.0f} s")

    if not MODEL.exists():
        subprocess.run(["make", "-s", "build/reif_model"], cwd=ROOT, stdout=subprocess.DEVNULL)
    try:
        done = subprocess.run([str(MODEL), "startup", str(table), "--ratio", str(RATIO)], cwd=ROOT,
                              capture_output=True, text=True)
    except OSError as error:
        raise measure.MeasureError(f"reif_model: {error}") from None
    (folder / "startup.txt").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise measure.MeasureError(f"reif_model startup failed (exit code {done.returncode})")
    return parse_startup(done.stdout)


def step_point(table, point):
    """vctrl of the step run on the logic's code and how it was found.

    The sweep's two window ends of that code are interpolated linearly to
    600 MHz. The model's preset is second choice, because the model's band
    table holds bank codes 0, 16 and 31 only. A code that does not reach
    600 MHz inside the window is run at the nearer window end."""
    code = (point["coarse"], point["band"])
    if code not in table:
        return point["vctrl"], "the model's preset, as the sweep did not run this coarse code"
    (f_lo, v_lo), (f_hi, v_hi) = table[code]
    if not f_hi > f_lo:
        raise measure.MeasureError(f"coarse {code[0]}, band {code[1]} falls with vctrl "
                                   f"({f_lo / 1e6:.1f} to {f_hi / 1e6:.1f} MHz)")
    if TARGET_HZ > f_hi:
        return v_hi, f"vhi, as the code reaches only {f_hi / 1e6:.1f} MHz there"
    if TARGET_HZ < f_lo:
        return v_lo, f"vlo, as the code runs at {f_lo / 1e6:.1f} MHz there"
    return v_lo + (TARGET_HZ - f_lo) / (f_hi - f_lo) * (v_hi - v_lo), "the sweep, 600 MHz between vlo and vhi"


def supply_step(arguments, folder, coarse, code, vset):
    vdd = arguments.vdd
    stop = STEP_AT + STEP_AFTER + 2e-9
    lines = [circuit(arguments, "REIF vco bench, supply steps", supply="pwl(0 {vdd} %g {vdd} %g {vdd+vstep})"
                     % (STEP_AT, STEP_AT + STEP_EDGE), code=(coarse, code))
             .replace(".param vset", ".param vstep=0 vset"), ".control"]
    for name, size in (("up", STEP_SIZE), ("down", -STEP_SIZE)):
        lines += [f"alterparam vset = {vset:.6f}", f"alterparam vstep = {size:g}", *kick_lines("run"), "reset",
                  f"tran 10p {stop:.4e} 0 {MAX_STEP[coarse]:g}", *wave_lines(f"step_{name}.txt")]
    lines += ["quit", ".endc", ".end", ""]
    run_ngspice(folder, "step", "\n".join(lines))
    worst = 0.0
    for name in ("up", "down"):
        times, waves = measure.read_waves(folder / f"step_{name}.txt", SIGNALS)
        ring = measure.difference(waves["a"], waves["c"])
        before = measure.crossings(times, ring, 0.0, True, STEP_AT - 10e-9, STEP_AT)
        after = measure.crossings(times, ring, 0.0, True, STEP_AT + STEP_AFTER - 8e-9, STEP_AT + STEP_AFTER + 2e-9)
        try:
            change = measure.frequency_change_pct(1 / measure.period(before, STEP_PERIODS),
                                                  1 / measure.period(after, STEP_PERIODS))
        except measure.MeasureError as error:
            fail(f"supply step {name}: {error}")
        held = measure.average(times, waves["vctrl"], STEP_AT, STEP_AT + STEP_AFTER) - vset
        print(f"# supply step {name}: frequency change {change:.3f} %, vctrl moved {1e3 * held:+.2f} mV")
        worst = max(worst, change)
    return worst


# ----------------------------------------------------------------------------
# Start-up from both static states and from a regulator ramp
# ----------------------------------------------------------------------------
def start_checks(arguments, folder, window, slowest):
    lines = [circuit(arguments, "REIF vco bench, start-up",
                     ldo_enable="pwl(0 {vdd*static} %g {vdd*static} %g {vdd})" % (RAMP_AT, RAMP_AT + 0.2e-9))
             .replace(".param vset", ".param static=1 vset"), ".control"]
    cases = []
    for coarse, (_, cycle) in slowest.items():
        for state in ("static_ac", "static_bd", "ramp"):
            start, stop = start_window(RAMP_BY if state == "ramp" else START_BY[coarse], cycle)
            name = f"start_{coarse}_{state}"
            lines += [f"alterparam vset = {window[0]:.6f}", f"alterparam coarse = {coarse}",
                      f"alterparam band = {START_BAND}", f"alterparam static = {0 if state == 'ramp' else 1}",
                      *kick_lines(state), "reset", f"tran 10p {stop:.4e} 0 {MAX_STEP[coarse]:g}",
                      *wave_lines(f"{name}.txt", START_SIGNALS)]
            cases.append((coarse, state, name, start, stop))
    lines += ["quit", ".endc", ".end", ""]
    run_ngspice(folder, "start", "\n".join(lines))
    failures = 0
    for coarse, state, name, start, stop in cases:
        times, waves = measure.read_waves(folder / f"{name}.txt", START_SIGNALS)
        try:
            error, frequency, swing, parted = quadrature(times, waves, start, stop)
            output_error, low, high = buffer_outputs(times, waves, arguments.vdd, start, stop)
            started = (error <= QUADRATURE_TOLERANCE and output_error <= QUADRATURE_TOLERANCE
                       and low <= OUTPUT_LOW and high >= OUTPUT_HIGH)
            verdict = "quadrature" if started else "NOT IN QUADRATURE"
            detail = (f"a and c apart by half of vreg at {1e9 * parted:.1f} ns, phase error {error:.1f} deg, "
                      f"a swing {100 * swing:.0f}% of vreg, {frequency / 1e6:.1f} MHz, outputs "
                      f"{100 * low:.1f}% to {100 * high:.1f}% of vdd, output phase error {output_error:.1f} deg")
        except measure.MeasureError as problem:
            verdict, detail = "NOT IN QUADRATURE", str(problem)
        failures += verdict != "quadrature"
        print(f"# start coarse {coarse} band {START_BAND} from {state}, judged {1e9 * start:.0f} to "
              f"{1e9 * stop:.1f} ns: {verdict} ({detail})")
    return failures


def buffer_outputs(times, waves, vdd, start, stop):
    """Phase error of out1, out2 and out3 behind out0 over [start, stop], and
    the highest low and lowest high level of any output period, over vdd."""
    edges = {name: measure.crossings(times, waves[name], vdd / 2, True, start, stop) for name in OUTPUTS}
    try:
        lags = measure.phases(edges["out0"], dict(zip("bcd", (edges[name] for name in OUTPUTS[1:]))))
    except measure.MeasureError as problem:
        raise measure.MeasureError(f"buffer outputs: {problem}") from None
    error = measure.quadrature_error(lags)

    low, high = -math.inf, math.inf
    for name in OUTPUTS:
        for first, second in zip(edges[name], edges[name][1:]):
            period = [value for moment, value in zip(times, waves[name]) if first <= moment <= second]
            low, high = max(low, min(period)), min(high, max(period))
    return error, low / vdd, high / vdd


def start_window(by, cycle):
    """Judged span of a start run: from by, the longer of START_WINDOW and
    START_PERIODS of the ring's period cycle."""
    # The end is the run's stop time as the deck and the wave file write it,
    # to five digits, so that the window never ends past the last sample.
    return by, float(f"{by + max(START_WINDOW, START_PERIODS * cycle):.4e}")


def quadrature(times, waves, start, stop):
    """Phase error, frequency and swing over [start, stop] of a start-up run,
    and the time a and c first stand half of vreg apart."""
    vreg = measure.average(times, waves["vreg"], start, stop)
    split = [abs(value) for value in measure.difference(waves["a"], waves["c"])]
    parted = next((moment for moment, value in zip(times, split) if value > vreg / 2), None)
    if parted is None:
        ends = [waves[net][-1] for net in "abcd"]
        raise measure.MeasureError(f"no start in {1e9 * stop:.1f} ns: a and c never stand half of vreg apart, "
                                   f"and a, b, c and d end between {min(ends):.3f} and {max(ends):.3f} V "
                                   f"with vreg/2 at {vreg / 2:.3f} V")
    half = {net: [value - vreg / 2 for value in waves[net]] for net in "abcd"}
    edges = {net: measure.crossings(times, half[net], 0.0, True, start, stop) for net in "abcd"}
    try:
        lags = measure.phases(edges["a"], {net: edges[net] for net in "bcd"})
        error = measure.quadrature_error(lags)
    except measure.MeasureError as problem:
        raise measure.MeasureError(f"{problem}, a and c apart by half of vreg at {1e9 * parted:.1f} ns") from None
    low = min(value for moment, value in zip(times, waves["a"]) if moment >= start)
    high = max(value for moment, value in zip(times, waves["a"]) if moment >= start)
    return error, 1 / measure.period(edges["a"]), (high - low) / vreg, parted


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def band_figures(table, coarse_codes):
    """fmin_mhz, fmax_mhz and band_overlap_pct from the band table, and a note
    for each figure that has no value."""
    figures, notes = {}, []
    bands = [(ends[0][0], ends[1][0]) for ends in table.values()]
    try:
        fmin, fmax = measure.covered_span(bands, HOLD_HZ)
        figures |= {"fmin_mhz": f"{fmin / 1e6:.2f}", "fmax_mhz": f"{fmax / 1e6:.2f}"}
    except measure.MeasureError as error:
        notes.append(f"fmin_mhz and fmax_mhz not measured: {error}")
    try:
        overlap = min(measure.least_overlap_pct([(table[(coarse, code)][0][0], table[(coarse, code)][1][0])
                                                 for code in range(BANDS)]) for coarse in coarse_codes)
        figures["band_overlap_pct"] = f"{overlap:.2f}"
    except measure.MeasureError as error:
        notes.append(f"band_overlap_pct not measured: {error}")
    return figures, notes


def margin_figures(table):
    """search_margin_pct and bottom_margin_pct from the band table, and a note
    for each figure that has no value."""
    figures, notes = {}, []
    for name, code, end, share in (("search_margin_pct", SEARCH_FASTEST, 1, lambda f: f / RANGE_TOP_HZ - 1),
                                   ("bottom_margin_pct", SLOWEST, 0, lambda f: 1 - f / RANGE_BOTTOM_HZ)):
        if code not in table:
            notes.append(f"{name} not measured: the sweep holds no coarse {code[0]}, band {code[1]}")
            continue
        frequency = table[code][end][0]
        if not (math.isfinite(frequency) and frequency > 0):
            notes.append(f"{name} not measured: coarse {code[0]}, band {code[1]} has no valid frequency")
            continue
        figures[name] = f"{100 * share(frequency):.2f}"
    return figures, notes


def note(message):
    print(f"vco bench: {message}", file=sys.stderr)


def main():
    arguments = parse_arguments()
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    table = {}
    window = window_levels(arguments, folder)
    slowest = probe(arguments, folder, window, arguments.coarse)
    for coarse in arguments.coarse:
        rows = sweep(arguments, folder, window, coarse, slowest[coarse])
        for code in range(BANDS):
            table[(coarse, code)] = tuple((rows[(code, end)][0], rows[(code, end)][2]) for end in ("lo", "hi"))
        print("# coarse band   f_vlo_MHz f_vhi_MHz   offset_vlo_mV offset_vhi_mV   iring_vlo_mA iring_vhi_mA")
        for code in range(BANDS):
            (f_lo, vreg_lo, vctrl_lo, i_lo), (f_hi, vreg_hi, vctrl_hi, i_hi) = rows[(code, "lo")], rows[(code, "hi")]
            print(f"#   {coarse}    {code:2d}     {f_lo / 1e6:7.1f}   {f_hi / 1e6:7.1f}        "
                  f"{1e3 * (vreg_lo - vctrl_lo):+6.1f}        {1e3 * (vreg_hi - vctrl_hi):+6.1f}"
                  f"         {1e3 * i_lo:6.3f}       {1e3 * i_hi:6.3f}")
    print(f"# window vlo {window[0]:.4f} V, vmid {window[1]:.4f} V, vhi {window[2]:.4f} V")

    figures, notes = band_figures(table, arguments.coarse)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for message in notes:
        note(message)

    figures, notes = margin_figures(table)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for message in notes:
        note(message)

    # supply step on the logic's code
    # With no code from the model supply_step_pct stays unprinted, so sign-off
    # finds the row not measured and fails it. The start checks still run.
    try:
        point = logic_point(arguments, folder)
        vset, source = step_point(table, point)
    except measure.MeasureError as error:
        note(f"supply_step not judged: {error}")
    else:
        print(f"# step code from reif_model startup: coarse {point['coarse']}, band {point['band']}, "
              f"preset vctrl {point['vctrl']:.4f} V, cal_fail {point['cal_fail']}")
        print(f"# step point: vctrl {vset:.4f} V from {source}")
        if point["cal_fail"]:
            note("reif_model startup ended with cal_fail set, supply step judged on its code all the same")
        print(f"supply_step_pct = {supply_step(arguments, folder, point['coarse'], point['band'], vset):.4f}")

    # start-up
    # A start that misses quadrature is reported, not a failed simulation, so
    # the exit status stays 0 and the band figures above are still judged.
    failures = start_checks(arguments, folder, window, slowest)
    print(f"start_failures = {failures}")
    if failures:
        note(f"{failures} start-up cases did not reach quadrature")
    print(f"# bench time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
