#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# split.py   settling run on a ring stand-in, ten transistor cycles
# ----------------------------------------------------------------------------
import math
import re
import sys
import time
from pathlib import Path

import loop

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "reif_core.spice"
MEASURE = ROOT / "build" / "reif_measure"
MODEL = ROOT / "build" / "reif_model"
LOGIC_OBJECT = ROOT / "build" / "cosim" / "reif_ctrl_cosim.so"

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PERIOD          = loop.PERIOD
RATIO           = loop.RATIO
FIRST_EDGE      = loop.FIRST_EDGE
STANDIN         = "reif_ring_div_fit"
FIT_TOLERANCE   = 0.01           # stand-in against the band table

# settling run
# The step comes two lock windows (64 cycles each) after the model's lock time
# for the corner's table, midway between reference edges, so a transistor lock
# one window behind the model's still comes before it. The run then goes on for
# the whole loop's 4.86 us from step to stop. In the settling run from reset at
# tt the mean phase error of the last 20 cycles and of the 20 before read -8.79
# and -8.22 ps.
LOCK_MARGIN     = 2 * 64 * PERIOD
STEP_TO_STOP    = loop.STOP_TIME - loop.STEP_TIME
SETTLED_CYCLES  = loop.SETTLED_CYCLES
SETTLING_STEP   = 200e-12        # no ring nets, so the cap follows the reference

# The settling run keeps ngspice's trtol of 1, so the pump pulses set their
# own steps. In settling runs at tt with the whole loop's trtol of 15 the
# steps followed the cap alone, and the mean lock error went +50.7, -9.4,
# +3.1 and -3.2 ps at caps of 200, 100, 50 and 25 ps; with 1 the 200 and
# 100 ps caps gave -3.02 and -3.04 ps.
SETTLING_OPTIONS = ".options method=trap rshunt=1e12 trtol=1"

# divider start run
START_RATIOS    = (8, 12)
START_CLOCK     = 1e-9
START_CYCLES    = 3              # tap edges before the release

# transistor runs
RUN_CYCLES      = 10
PHASE_OFFSET    = 100e-12
RING_START      = 3              # reference cycles before the release
TRANSISTOR_STEP = loop.MAX_STEP
TRIM_RUNS       = 5               # a reading scatters by about 4e-4, near the tolerance

# The free-running ring's frequency is taken from 40 ns to the release. In
# alignment runs at ff (extracted ring) it still moved by about 1e-4 over
# 25 ns there after the kick, so the trim stops within 3e-4, a drift of 6 ps
# a reference cycle.
FREE_FROM       = 40e-9
TRIM_TOLERANCE  = 3e-4

# out0's periods on the 33 ps grid scatter by about 0.8% from cycle to cycle
# (alignment run at tt, b3bcb28), so 30 ns of them read the ring to about 4e-4,
# and a secant over a smaller change once fell at tt.
TRIM_RESOLUTION = 1e-3

# The first two cycles after the release carry the pump enable's kick on
# vctrl (0.8 mV in the lock run at tt, which moved the divided edge by 40 ps),
# so spur and power are taken over the last 8 of the 10.
SPUR_CYCLES     = 8

LOCK_FIGURES = ("lock_error_ps", "mean_error_last_ps", "mean_error_before_ps")
SPUR_FIGURES = ("output_edges", "expected_edges", "output_mhz", "spur_dbc", "power_mw")


class BenchError(Exception):
    pass


# ============================================================================
# Band table
# ============================================================================
def read_table(path):
    """Blocks of a model table file as lists of dicts, and its params."""
    blocks, params, columns, name = {}, {}, None, None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"table: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "param":
            if len(words) != 3:
                raise BenchError(f"{path}:{number}: garbled param line")
            params[words[1]] = float(words[2])
        elif words[0] == "table":
            name, columns = words[1], words[2:]
            blocks[name] = []
        elif columns is None:
            raise BenchError(f"{path}:{number}: row before any table line")
        else:
            if len(words) != len(columns):
                raise BenchError(f"{path}:{number}: {len(words)} values for {len(columns)} columns")
            try:
                blocks[name].append(dict(zip(columns, map(float, words))))
            except ValueError:
                raise BenchError(f"{path}:{number}: value that is not a number") from None
    return blocks, params


def quadratic(xs, ys):
    """Least-squares a + b (x - centre) + c (x - centre)^2 through three points or more."""
    if len(xs) < 3:
        raise BenchError("a quadratic needs three points")
    centre = sum(xs) / len(xs)
    sums = [sum((x - centre) ** k for x in xs) for k in range(5)]
    rhs = [sum(y * (x - centre) ** k for x, y in zip(xs, ys)) for k in range(3)]
    matrix = [[sums[i + j] for j in range(3)] + [rhs[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        if matrix[column][column] == 0:
            raise BenchError("band table points do not span a quadratic")
        for row in range(3):
            if row != column:
                share = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
    return centre, [matrix[k][3] / matrix[k][k] for k in range(3)]


def ring_fits(table_path):
    """Frequency and ring current against vreg for each coarse and band code of the table.

    Frequency is a quadratic in vreg, continued by its end slopes, as in the
    loop model; current is piecewise linear in vreg.
    """
    blocks, params = read_table(table_path)
    if "band" not in blocks or not blocks["band"]:
        raise BenchError(f"{table_path} has no band table")
    temp = params.get("corner_temp_c")
    rows = [row for row in blocks["band"] if temp is None or abs(row["temp_c"] - temp) <= 0.5]
    fits = {}
    for coarse in sorted({int(row["coarse"]) for row in rows}):
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((row["vreg_v"], row["freq_hz"], row["iring_a"]) for row in rows
                            if row["coarse"] == coarse and row["band"] == band)
            if len(points) < 3:
                raise BenchError(f"band table: {len(points)} points at coarse {coarse}, band {band}")
            vreg = [point[0] for point in points]
            centre, terms = quadratic(vreg, [point[1] for point in points])
            fits[coarse, band] = {"vreg": vreg, "freq": [point[1] for point in points],
                                  "iring": [point[2] for point in points], "centre": centre, "terms": terms}
    if 1 not in {coarse for coarse, _ in fits}:
        raise BenchError("band table has no coarse code 1")
    return fits


def fit_hz(fit, vreg):
    low, high = fit["vreg"][0], fit["vreg"][-1]
    held = min(max(vreg, low), high)
    a, b, c = fit["terms"]
    x = held - fit["centre"]
    return a + b * x + c * x * x + (b + 2 * c * x) * (vreg - held)


def lagrange(codes, values, at):
    total = 0.0
    for i, (code, value) in enumerate(zip(codes, values)):
        weight = 1.0
        for j, other in enumerate(codes):
            if j != i:
                weight *= (at - other) / (code - other)
        total += weight * value
    return total


def electrical(coarse, fits):
    coarse = 1 if coarse == 2 else coarse
    if coarse not in {code for code, _ in fits}:
        raise BenchError(f"band table has no coarse code {coarse}")
    return coarse


def band_codes(fits, coarse):
    return sorted(band for code, band in fits if code == coarse)


def nearest_codes(codes, band):
    count = min(3, len(codes))
    first = 0
    while first + count < len(codes) and abs(codes[first + count] - band) < abs(codes[first] - band):
        first += 1
    return codes[first:first + count]


def ring_hz(fits, coarse, band, vreg):
    """The stand-in's frequency, as the model takes it from the table."""
    coarse = electrical(coarse, fits)
    codes = nearest_codes(band_codes(fits, coarse), band)
    frequencies = [fit_hz(fits[coarse, code], vreg) for code in codes]
    if min(frequencies) <= 0:
        return 0.0
    period = lagrange(codes, [1 / value for value in frequencies], band)
    return 1 / period if period > 0 else 0.0


# ============================================================================
# Stand-in for ring, buffers and divider
# ============================================================================
def bit(node, vdd):
    return f"(v({node}, vss) > {vdd / 2:g})"


def table_nodes(fits, vdd):
    """Nodes hz (ring frequency) and currentmA (ring current) from the band table at the codes and vreg."""
    band = " + ".join(f"{1 << k} * {bit(f'band{k}', vdd)}" for k in range(5))
    lines = [f"bcode code vss v = {band}", "rcode code vss 1meg"]
    ring_nodes = {}
    for coarse in sorted({code for code, _ in fits}):
        codes = band_codes(fits, coarse)
        if len(codes) != 3:
            raise BenchError(f"the stand-in takes three band codes, the table has {len(codes)} at coarse {coarse}")

        # frequency at each band code against vreg
        for code in codes:
            fit = fits[coarse, code]
            a, b, c = fit["terms"]
            held = f"min(max(v(vreg, vss), {fit['vreg'][0]:.8g}), {fit['vreg'][-1]:.8g})"
            x = f"({held} - {fit['centre']:.8g})"
            lines.append(f"bf{coarse}_{code} f{coarse}_{code} vss v = max({a:.8g} + {b:.8g} * {x} + {c:.8g} * {x} * {x}"
                         f" + ({b:.8g} + {2 * c:.8g} * {x}) * (v(vreg, vss) - {held}), 1)")
            lines.append(f"rf{coarse}_{code} f{coarse}_{code} vss 1meg")

        # period by Lagrange over the band codes
        terms = []
        for i, code in enumerate(codes):
            weight = " * ".join(f"(v(code, vss) - {other}) / {code - other}" for j, other in enumerate(codes) if j != i)
            terms.append(f"{weight} / v(f{coarse}_{code}, vss)")
        floor = " * ".join(f"(v(f{coarse}_{code}, vss) > 1.5)" for code in codes)
        lines.append(f"bp{coarse} p{coarse} vss v = {floor} * max({' + '.join(terms)}, 0) * 1e9")
        lines.append(f"rp{coarse} p{coarse} vss 1meg")

        # ring current, linear in vreg and band
        currents = []
        for code in codes:
            fit = fits[coarse, code]
            v, i = fit["vreg"], fit["iring"]
            pieces = []
            for k in range(len(v) - 1):
                slope = (i[k + 1] - i[k]) / (v[k + 1] - v[k])
                pieces.append(f"{i[k]:.8g} + {slope:.8g} * (v(vreg, vss) - {v[k]:.8g})")
            expression = pieces[-1]
            for k in range(len(pieces) - 2, -1, -1):
                expression = f"(v(vreg, vss) < {v[k + 1]:.8g} ? {pieces[k]} : {expression})"
            lines.append(f"bi{coarse}_{code} i{coarse}_{code} vss v = max({expression}, 0) * 1e3")
            lines.append(f"ri{coarse}_{code} i{coarse}_{code} vss 1meg")
            currents.append(f"i{coarse}_{code}")
        low, middle, high = codes
        lines.append(f"bc{coarse} c{coarse} vss v = (v(code, vss) < {middle} ? "
                     f"v({currents[0]}, vss) + (v({currents[1]}, vss) - v({currents[0]}, vss)) * (v(code, vss) - {low}) / {middle - low} : "
                     f"v({currents[1]}, vss) + (v({currents[2]}, vss) - v({currents[1]}, vss)) * (v(code, vss) - {middle}) / {high - middle})")
        lines.append(f"rc{coarse} c{coarse} vss 1meg")
        ring_nodes[coarse] = (f"p{coarse}", f"c{coarse}")

    # coarse 2 enables the same segments as 1
    def by_coarse(kind):
        node = {code: ring_nodes[electrical(code, fits)][kind] for code in range(4)}
        high, low = bit("coarse1", vdd), bit("coarse0", vdd)
        return (f"({high} ? ({low} ? v({node[3]}, vss) : v({node[2]}, vss)) : "
                f"({low} ? v({node[1]}, vss) : v({node[0]}, vss)))")

    return lines + [
        "* period in ns, current in mA",
        f"bperiod period vss v = {by_coarse(0)}",
        "rperiod period vss 1meg",
        "bhz hz vss v = v(period, vss) > 1e-3 ? 1e9 / v(period, vss) : 0",
        "rhz hz vss 1meg",
        f"bcurrent currentmA vss v = {by_coarse(1)}",
        "rcurrent currentmA vss 1meg"]


def ring_div_standin(fits, vdd, delay, lead, edge, name=STANDIN):
    """Ring, buffers and divider as one divided phase, from the band table and the divider runs.

    delay is the table's tap-to-output delay, lead the count of ring edges
    after the release beyond N that the transistor divider waits for its first
    output edge, and edge the output's 10 to 90 % rise.
    """
    if not delay > 0 or not edge > 0:
        raise BenchError(f"divider delay {delay:g} s and edge {edge:g} s must be positive")
    if lead != int(lead):
        raise BenchError(f"divider lead of {lead} ring edges is not a count")
    ratio = " + ".join(f"{1 << k} * {bit(f'n{k}', vdd)}" for k in range(4))
    reset = f"6.2831853 * {0.5 - lead:g} / v(ratio, vss)"
    ramp = edge / 0.8
    lines = [f".subckt {name} vdd vss vreg band0 band1 band2 band3 band4 coarse0 coarse1 n0 n1 n2 n3 div_rstb divout",
             *table_nodes(fits, vdd),
             "",
             "* divided frequency in rad/s",
             f"bratio ratio vss v = max({ratio}, 1)",
             "rratio ratio vss 1meg",
             "bw w vss v = 6.2831853 * v(hz, vss) / v(ratio, vss)",
             "rw w vss 1meg",
             "* run follows div_rstb's own ramp, which a trapezoidal step integrates exactly, so",
             "* the phase starts at the ramp's midpoint wherever the time points fall",
             f"brun run vss v = min(max(v(div_rstb, vss) / {vdd:g}, 0), 1)",
             "rrun run vss 1meg",
             "",
             "* divided phase",
             "* In reset the states are pulled to the phase from which the first divided",
             "* edge comes N + lead - 1/2 ring periods after the release, the ring's own",
             "* phase at the release being taken as half a period from its next edge.",
             f"bx0 x0 vss v = cos({reset})",
             f"by0 y0 vss v = sin({reset})",
             "rx0 x0 vss 1meg",
             "ry0 y0 vss 1meg",
             "bx vss x i = v(run, vss) * (-v(w, vss) * v(y, vss) + 1e8 * (1 - v(x, vss)^2 - v(y, vss)^2) * v(x, vss))"
             " + (1 - v(run, vss)) * 1e9 * (v(x0, vss) - v(x, vss))",
             "by vss y i = v(run, vss) * ( v(w, vss) * v(x, vss) + 1e8 * (1 - v(x, vss)^2 - v(y, vss)^2) * v(y, vss))"
             " + (1 - v(run, vss)) * 1e9 * (v(y0, vss) - v(y, vss))",
             "cx x vss 1",
             "cy y vss 1",
             "",
             "* output, the divider delay as a phase lag at the present frequency",
             f"bdelayed delayed vss v = v(y, vss) * cos(v(w, vss) * {delay:.6g}) - v(x, vss) * sin(v(w, vss) * {delay:.6g})",
             "rdelayed delayed vss 1meg",
             "* arm rises in the low half cycle after the release, so the high half that",
             "* the reset phase starts in gives no edge, as the divider's own first-edge mask",
             "barm vss arm i = 2e9 * (v(run, vss) * (0.5 - 0.5 * tanh(20 * (v(delayed, vss) + 0.5))) * (1 - v(arm, vss))"
             " - (1 - v(run, vss)) * v(arm, vss))",
             "carm arm vss 1",
             "rarm arm vss 1e12",
             "* A linear ramp is crossed exactly between time points that both lie on it,",
             "* which a curved edge at the settling run's step cap is not.",
             f"bout divout vss v = v(vdd, vss) * v(arm, vss) * min(max(0.5 + v(delayed, vss) / (max(v(w, vss), 1e6) * {ramp:.6g}), 0), 1)",
             "",
             "* ring current from vreg",
             "bload vreg vss i = 1e-3 * v(currentmA, vss)",
             f".ends {name}",
             ""]
    return "\n".join(lines)


def divider_delay(table_path):
    blocks, params = read_table(table_path)
    rows = blocks.get("divider", [])
    temp = params.get("corner_temp_c")
    rows = [row for row in rows if temp is None or abs(row["temp_c"] - temp) <= 0.5]
    if len(rows) != 1:
        raise BenchError(f"{table_path}: {len(rows)} divider rows at the corner temperature, 1 needed")
    return rows[0]["delay_s"]


STANDIN_CELLS = {"reif_osc": 1, "reif_buf": 4, "reif_div": 1}
TAP_NETS = {f"tap{k}" for k in range(4)}
RING_NETS = {"a", "b", "c", "d"}


def core_variant(text, name, standin=None, pump_probe=False):
    """reif_core under another name, with ring, buffers, divider and taps replaced by standin, or the pump
    current probed."""
    joined = re.sub(r"\n\+", " ", text)
    lines, dropped, probed, inside = [], {}, False, False
    for line in joined.splitlines():
        line = line.split("$", 1)[0].rstrip()
        words = line.split()
        if words[:2] == [".subckt", "reif_core"]:
            inside = True
            lines.append(line.replace("reif_core", name, 1))
            continue
        if words[:1] == [".ends"] and inside:
            if standin:
                lines.append(f"xring vdd vss vreg band0 band1 band2 band3 band4 coarse0 coarse1 n0 n1 n2 n3 div_rstb divout "
                             f"{standin}")
            if pump_probe:
                lines.append("vpump pump vctrl 0")
            lines.append(f".ends {name}")
            inside = False
            continue
        if not inside:
            continue
        kind = words[0][:1].lower() if words else ""
        cell = words[-1] if kind == "x" else None
        nets = {word for word in words[1:] if "=" not in word}
        if standin and (cell in STANDIN_CELLS or (kind in ("x", "c") and nets & TAP_NETS)):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        if standin and kind and kind != "*" and nets & (RING_NETS | TAP_NETS):
            raise BenchError(f"reif_core line '{line}' is left on a ring or tap net")
        if cell == "reif_cp" and pump_probe:
            if words[-2] != "vctrl":
                raise BenchError("reif_cp in reif_core does not drive vctrl")
            words[-2] = "pump"
            probed = True
        lines.append(" ".join(words))
    if standin:
        missing = [f"{count} {cell}" for cell, count in STANDIN_CELLS.items() if dropped.get(cell) != count]
        if missing:
            raise BenchError(f"reif_core does not hold exactly {', '.join(missing)}")
    if pump_probe and not probed:
        raise BenchError("reif_core has no reif_cp")
    return "\n".join(lines) + "\n"


def fit_check_deck(fits, vdd, delay, lead, edge, points, step, settle=5e-9, periods=4):
    """The stand-in alone at N = RATIO, one run for each table point at its codes and vreg."""
    lines = ["* REIF ring and divider stand-in at the band table's points",
             ring_div_standin(fits, vdd, delay, lead, edge),
             f"vdd vdd 0 {vdd:g}",
             "vreg vreg 0 dc 0.9",
             *[f"v{node} {node} 0 dc 0" for node in ("band0", "band1", "band2", "band3", "band4", "coarse0", "coarse1")],
             *[f"vn{k} n{k} 0 dc {vdd if RATIO >> k & 1 else 0:g}" for k in range(4)],
             f"vrstb div_rstb 0 pwl(0 0 {settle:g} 0 {settle + 100e-12:g} {vdd:g})",
             f"xring vdd 0 vreg band0 band1 band2 band3 band4 coarse0 coarse1 n0 n1 n2 n3 div_rstb divout {STANDIN}",
             ".control", "set num_threads=1"]
    for k, (coarse, band, vreg) in enumerate(points):
        window = (periods + 2) * RATIO / ring_hz(fits, coarse, band, vreg)
        lines += [f"alter vreg dc = {vreg:.6f}"]
        lines += [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0:g}" for bit in range(5)]
        lines += [f"alter vcoarse{bit} dc = {vdd if coarse >> bit & 1 else 0:g}" for bit in range(2)]
        lines += [f"tran {step:.4g} {settle + window:g} 0 {step:.4g}",
                  f"meas tran first when v(divout)={vdd / 2:g} rise=1",
                  f"meas tran last when v(divout)={vdd / 2:g} rise={periods + 1}",
                  f"let hz = {periods * RATIO} / (last - first)",
                  f"echo \"point{k}_hz = $&hz\"",
                  "let current = -i(vreg)[0]",
                  f"echo \"point{k}_iring = $&current\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_check(fits, vdd, delay, lead, edge, folder, table_rows, step):
    """Worst frequency and current error of the stand-in at the table's own points, in %."""
    points = [(int(row["coarse"]), int(row["band"]), row["vreg_v"]) for row in table_rows]
    body = run_ngspice(folder, "fit_check", fit_check_deck(fits, vdd, delay, lead, edge, points, step))
    found = dict(re.findall(r"(?m)^(point\d+_\w+) = (\S+)$", body))
    worst_hz = worst_current = 0.0
    for k, row in enumerate(table_rows):
        try:
            hz, current = float(found[f"point{k}_hz"]), float(found[f"point{k}_iring"])
        except (KeyError, ValueError):
            raise BenchError(f"fit check gave no figures for table point {k}; see {folder}/fit_check.log") from None
        worst_hz = max(worst_hz, abs(hz / row["freq_hz"] - 1))
        worst_current = max(worst_current, abs(current / row["iring_a"] - 1))
    return worst_hz * 100, worst_current * 100


# ============================================================================
# Runs
# ============================================================================
def run_ngspice(folder, name, text):
    try:
        return loop.run_ngspice(Path(folder), name, text)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None


def values_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


# ----------------------------------------------------------------------------
# Divider start on transistors
# ----------------------------------------------------------------------------
def divider_start_deck(arguments, ratios=START_RATIOS):
    """reif_div at each ratio on one tap clock at the target frequency, released midway between tap edges."""
    vdd = arguments.vdd
    clock = 1 / loop.TARGET_HZ
    release = START_CLOCK + loop.CLOCK_EDGE / 2 + (START_CYCLES + 0.5) * clock
    stop = release + (max(ratios) + 2.5) * clock * 2
    lines = [loop.preamble(arguments, "REIF divider start: first output edge after the release", core=False),
             f"vdd vdd 0 {vdd:g}",
             f"vclksrc clksrc 0 pulse(0 {vdd:g} {START_CLOCK:g} {loop.CLOCK_EDGE:g} {loop.CLOCK_EDGE:g} "
             f"{clock / 2 - loop.CLOCK_EDGE:.12g} {clock:.12g})",
             f"rclk clksrc clk {loop.SOURCE_OHMS}",
             "ctap clk 0 5f",
             f"vrstb rstb 0 pwl(0 0 {release - 50e-12:.12g} 0 {release + 50e-12:.12g} {vdd:g})"]
    for ratio in ratios:
        lines += [*[f"vn{ratio}_{k} n{ratio}_{k} 0 dc {vdd if ratio >> k & 1 else 0:g}" for k in range(4)],
                  f"xdiv{ratio} vdd 0 clk {' '.join(f'n{ratio}_{k}' for k in range(4))} rstb out{ratio} reif_div",
                  f"cwire{ratio} out{ratio} 0 10f",
                  f"clogic{ratio} out{ratio} 0 10f",
                  f"xpfd{ratio} vdd 0 0 out{ratio} vdd up{ratio} upb{ratio} dn{ratio} dnb{ratio} reif_pfd"]
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.6g} 0 10p",
              f"meas tran release when v(rstb)={vdd / 2:g} rise=1",
              'echo "release_s = $&release"']
    for ratio in ratios:
        lines += [f"meas tran first{ratio} when v(out{ratio})={vdd / 2:g} rise=1",
                  f"meas tran second{ratio} when v(out{ratio})={vdd / 2:g} rise=2",
                  f"meas tran low{ratio} when v(out{ratio})={0.1 * vdd:g} rise=2",
                  f"meas tran high{ratio} when v(out{ratio})={0.9 * vdd:g} rise=2",
                  f'echo "first{ratio}_s = $&first{ratio}"', f'echo "second{ratio}_s = $&second{ratio}"',
                  f'echo "low{ratio}_s = $&low{ratio}"', f'echo "high{ratio}_s = $&high{ratio}"']
    return "\n".join(lines + [".endc", ".end", ""])


def divider_start(body, ratios=START_RATIOS):
    """Ring edges from the release to the first output edge at each ratio, and the output's rise at RATIO.

    The release falls midway between tap edges, so the first output edge comes
    the count less half a tap period after it, plus the divider's own delay,
    which is below a tap period.
    """
    found = values_of(body)
    clock = 1 / loop.TARGET_HZ
    names = ["release_s"] + [f"{kind}{ratio}_s" for ratio in ratios for kind in ("first", "second", "low", "high")]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"divider start run printed no {' '.join(missing)}")
    counts = {}
    for ratio in ratios:
        divided = (found[f"second{ratio}_s"] - found[f"first{ratio}_s"]) / clock
        if abs(divided - ratio) > 0.05:
            raise BenchError(f"reif_div at N = {ratio} gave an output period of {divided:.3f} tap periods")
        counts[ratio] = math.floor((found[f"first{ratio}_s"] - found["release_s"]) / clock + 0.5)
    leads = {count - ratio for ratio, count in counts.items()}
    if len(leads) != 1:
        raise BenchError(f"reif_div waits for {counts} tap edges after the release, not N plus one lead")
    edge = found[f"high{RATIO}_s"] - found[f"low{RATIO}_s"]
    if not 0 < edge < clock / 2:
        raise BenchError(f"reif_div output rise of {edge * 1e12:.1f} ps")
    return {"lead": leads.pop(), "counts": counts, "edge_s": edge}


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def auto_bus(vdd):
    """Reset released on the second reference cycle, and an idle register bus, so the logic runs in auto mode."""
    reset = FIRST_EDGE + 0.75 * PERIOD
    lines = [f"vrst_n rst_n 0 pwl(0 0 {reset:.12g} 0 {reset + 100e-12:.12g} {vdd:g})"]
    lines += [f"vaddr{bit} addr{bit} 0 dc 0" for bit in range(3)]
    lines += [f"vwdata{bit} wdata{bit} 0 dc 0" for bit in range(8)]
    return lines + ["vwe we 0 dc 0"]


# midpoint of rst_n's rise
RESET_RELEASE = FIRST_EDGE + 0.75 * PERIOD + 50e-12


def settling_deck(arguments, core_file, step_time, stop, step_cap, logic_object=LOGIC_OBJECT):
    vdd = arguments.vdd
    return "\n".join([
        "* REIF settling run from reset, ring and divider stand-in, reif_ctrl in d_cosim, reference phase step",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        f'.include "{core_file}"',
        SETTLING_OPTIONS,
        "",
        f"vdd vdd 0 {vdd:g}",
        loop.reference_pwl(vdd, step_time, stop),
        f"rref refsrc ref {loop.SOURCE_OHMS}",
        loop.core_instance().replace(" reif_core", " reif_core_split"),
        loop.loads(),
        "",
        "* reset and an idle register bus, auto mode",
        *auto_bus(vdd),
        "",
        "* Every control, the enables and the window preset included, comes from the",
        "* logic with the product's waits, and no node is set, so the operating point",
        "* is taken with the logic in reset and its enables low.",
        *loop.logic_lines(vdd, logic_object),
        "",
        ".save v(ref) v(divout) v(vctrl) v(xcore.vreg) v(xcore.xlpf.zero) i(vdd) "
        + " ".join(f"v({node})" for node in loop.LOGIC_OUTPUTS[8:]),
        ".control",
        "set num_threads=1",
        f"tran {step_cap:.4g} {stop + 10e-9:.6g} 0 {step_cap:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(ref)",
        "let fb = v(divout)",
        "let isupply = -i(vdd)",
        "let vctrl = v(vctrl)",
        "let vreg = v(xcore.vreg)",
        "wrdata loop.txt ref fb isupply vctrl vreg",
        f"meas tran release_at when v(pump_en)={vdd / 2:g} rise=1",
        'echo "release_at_s = $&release_at"',
        f"meas tran vctrl_release find v(vctrl) when v(pump_en)={vdd / 2:g} rise=1",
        'echo "vctrl_release_v = $&vctrl_release"',
        *loop.release_readout(vdd),
        f"let lock_seen = vecmax(v(lock)) gt {vdd / 2:g}",
        'echo "lock_seen = $&lock_seen"',
        "if lock_seen",
        f"  meas tran lock_at when v(lock)={vdd / 2:g} rise=1",
        '  echo "lock_at_s = $&lock_at"',
        "end",
        *loop.code_readout(vdd),
        "let vctrl_end = vctrl[$&last]",
        "let zero_end = v(xcore.xlpf.zero)[$&last]",
        "let vreg_end = vreg[$&last]",
        'echo "vctrl_end_v = $&vctrl_end"',
        'echo "zero_end_v = $&zero_end"',
        'echo "vreg_end_v = $&vreg_end"',
        ".endc",
        ".end",
        ""])


END_VOLTAGES = ("vctrl_end_v", "zero_end_v", "vreg_end_v")


def step_placement(lock_time_s):
    """Step midway between reference edges, LOCK_MARGIN or more after the model's lock, and the stop."""
    if not lock_time_s > 0:
        raise BenchError(f"model lock time of {lock_time_s * 1e6:g} us")
    earliest = RESET_RELEASE + lock_time_s + LOCK_MARGIN
    cycle = math.ceil((earliest - FIRST_EDGE) / PERIOD - 0.5)
    step = FIRST_EDGE + (cycle + 0.5) * PERIOD
    return step, step + STEP_TO_STOP


def logic_state(state, step_time):
    """Release and lock figures of the settling run, and the reasons its logic state fails it."""
    release = state["release_at_s"]
    if not RESET_RELEASE < release < step_time:
        raise BenchError(f"the logic released at {release * 1e6:.3f} us, not between reset and the step at "
                         f"{step_time * 1e6:.3f} us")
    figures = {"release_us": release * 1e6, "vctrl_release_v": state["vctrl_release_v"],
               "zero_release_v": state["zero_release_v"], "step_us": step_time * 1e6}
    for name in loop.RELEASE_GROUPS:
        figures[f"{name}_release"] = int(state[f"release_{name}"])
    figures |= loop.lock_and_end_figures(state)

    failures = []
    if state["lock_seen"] != 1:
        failures.append("lock never asserted")
    elif state["lock_at_s"] >= step_time:
        failures.append(f"lock asserted at {state['lock_at_s'] * 1e6:.3f} us, after the step at "
                        f"{step_time * 1e6:.3f} us")
    elif state["final_lock"] != 1:
        failures.append("lock fell before the end of the run")
    if state["final_cal_fail"] != 0:
        failures.append("cal_fail is set")
    released = {"n": RATIO, "pre": 0, "pump_en": 1, "div_rstb": 1, "bias_en": 1, "ldo_en": 1}
    failures += [f"the logic ends with {name} = {int(state[f'final_{name}'])}, not {value}"
                 for name, value in released.items() if state[f"final_{name}"] != value]
    return figures, failures


def settling_figures(body, vdd):
    """Release, lock, final codes and end voltages that the settling deck echoes; a missing or garbled one fails."""
    try:
        found = loop.logic_figures(body, vdd)
    except loop.BenchError as error:
        raise BenchError(str(error).replace("whole-loop", "settling")) from None
    try:
        found |= loop.release_figures(body)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    for name in END_VOLTAGES:
        values = re.findall(rf"(?m)^{name} = (.*)$", body)
        if len(values) != 1:
            raise BenchError(f"settling log gives {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"settling log: {name} = {values[0].strip()} is not a number") from None
    return found


def lock_figures(text):
    """lock_error_ps and the mean errors of reif_measure loop --no-output."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"reif_measure loop: unparsed line '{line.strip()}'")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"reif_measure loop: {line.strip()} is not a number") from None
    missing = [name for name in LOCK_FIGURES if name not in found]
    if missing:
        raise BenchError(f"reif_measure loop printed no {' '.join(missing)}")
    return {name: found[name] for name in LOCK_FIGURES}


def spur_figures(code, text, error):
    """Spur, power and edge counts of reif_measure spur; exit code 3 is a wrong count."""
    if code == 3:
        raise BenchError(f"transistor lock run: {error}")
    if code:
        raise BenchError(f"reif_measure spur failed: {error}")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"reif_measure spur: unparsed line '{line.strip()}'")
        try:
            found[match.group(1)] = (int if match.group(1).endswith("_edges") else float)(match.group(2))
        except ValueError:
            raise BenchError(f"reif_measure spur: {line.strip()} is not a number") from None
    missing = [name for name in SPUR_FIGURES if name not in found]
    if missing:
        raise BenchError(f"reif_measure spur printed no {' '.join(missing)}")
    if found["output_edges"] != found["expected_edges"]:
        raise BenchError(f"reif_measure spur counted {found['output_edges']} output edges, "
                         f"not {found['expected_edges']}")
    return {name: found[name] for name in SPUR_FIGURES}


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------
# Nets b and d are left to the operating point. With all four ring nets set,
# every stepping method failed at ff, -40 C once the window carried its
# preset amplifier (c075bf6), and the transient operating point that followed
# left the ring static (split bench on b3bcb28). With a and c set alone the
# operating point converged at ff and tt and the ring ran from its first
# nanosecond.
RING_KICK = ".ic v(xcore.a)={va} v(xcore.c)=0\n"


def transistor_deck(arguments, core_file, state, release, reference, stop, pump=True):
    vdd = arguments.vdd
    levels = loop.code_levels(int(state["final_coarse"]), int(state["final_band"]), int(state["final_icp_sel"]),
                              int(state["final_n"]))
    ramp = f"pwl(0 0 {release:.12g} 0 {release + 100e-12:.12g} {vdd:g})"
    points = ["0 0"]
    half = loop.REFERENCE_EDGE / 2
    for rise in reference:
        points += [f"{rise - half:.12g} 0", f"{rise + half:.12g} {vdd:g}",
                   f"{rise + PERIOD / 2 - half:.12g} {vdd:g}", f"{rise + PERIOD / 2 + half:.12g} 0"]
    vctrl, zero, vreg = state["vctrl_end_v"], state["zero_end_v"], state["vreg_end_v"]
    return "\n".join([
        "* REIF ten reference cycles on transistors, started in lock",
        f'.include "{arguments.header}"',
        f'.include "{arguments.netlist}"',
        f'.include "{core_file}"',
        loop.OPTIONS,
        "",
        f"vdd vdd 0 {vdd:g}",
        "vrefsrc refsrc 0 pwl(\n" + "\n".join(f"+ {point}" for point in points) + ")",
        f"rref refsrc ref {loop.SOURCE_OHMS}",
        loop.core_instance().replace(" reif_core", " reif_core_probe"),
        loop.controls(vdd, levels),
        f"vdiv_rstb div_rstb 0 {ramp}",
        f"vpump_en pump_en 0 {ramp if pump else 0}",
        loop.loads(),
        f".ic v(vctrl)={vctrl:.6f} v(xcore.xlpf.zero)={zero:.6f} v(xcore.vreg)={vreg:.6f}",
        RING_KICK.format(va=vreg),
        ".save v(ref) v(divout) v(out0) v(vctrl) i(vdd) i(v.xcore.vpump)",
        ".control",
        "set num_threads=1",
        f"tran {TRANSISTOR_STEP:.4g} {stop:.6g} 0 {TRANSISTOR_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(ref)",
        "let fb = v(divout)",
        "let out = v(out0)",
        "let isupply = -i(vdd)",
        "let ipump = i(v.xcore.vpump)",
        "let vctrl = v(vctrl)",
        "wrdata cycles.txt ref fb out isupply ipump vctrl",
        ".endc",
        ".end",
        ""])


# ============================================================================
# Measurements
# ============================================================================
def read_waves(path, names):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path.name} has no column {' '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path.name}:{number}: {len(words)} values for {len(header)} columns")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError:
            raise BenchError(f"{path.name}:{number}: value that is not a number") from None
    if len(columns[header[0]]) < 2:
        raise BenchError(f"{path.name} has fewer than two rows")
    times = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path.name}: time does not rise")
    return times, columns


def rising_edges(times, values, level, hysteresis):
    """Rising crossings of level, each after the signal was below level - hysteresis."""
    edges, armed = [], False
    for k in range(1, len(times)):
        if values[k - 1] < level - hysteresis:
            armed = True
        if armed and values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
            armed = False
    return edges


def counts_between(edges, marks):
    """Edges in each interval [marks[k], marks[k+1])."""
    return [sum(1 for edge in edges if start <= edge < end) for start, end in zip(marks, marks[1:])]


def charge(times, current, start, end):
    """Trapezoidal integral of current over [start, end]."""
    if not (times[0] <= start < end <= times[-1]):
        raise BenchError("charge window outside the run")
    total = 0.0
    points = [(t, i) for t, i in zip(times, current) if start < t < end]
    at = lambda when: interpolate(times, current, when)
    points = [(start, at(start))] + points + [(end, at(end))]
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        total += 0.5 * (i0 + i1) * (t1 - t0)
    return total


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def correction_sign(error, pump_charge):
    """+1 when the pump's charge corrects the phase error (divided edge less reference edge).

    A late divided edge needs charge into vctrl, because the ring's frequency
    rises with vctrl; an early one needs charge out.
    """
    if error == 0 or pump_charge == 0:
        raise BenchError("no sign from a zero phase error or a zero charge")
    return 1 if (error > 0) == (pump_charge > 0) else -1


def cycle_figures(path, vdd, first_reference, cycles, ratio=RATIO):
    """Output edge counts, phase errors and pump charge over the cycles from first_reference."""
    times, columns = read_waves(path, ("ref", "fb", "out", "ipump"))
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = [edge for edge in rising_edges(times, columns["ref"], level, hysteresis)
                 if edge >= first_reference - PERIOD / 4]
    feedback = rising_edges(times, columns["fb"], level, hysteresis)
    output = rising_edges(times, columns["out"], level, hysteresis)
    if len(reference) < cycles + 1:
        raise BenchError(f"{len(reference)} reference edges from the first compared one, {cycles + 1} needed")
    reference = reference[:cycles + 1]
    divided = [edge for edge in feedback if edge >= reference[0] - PERIOD / 2][:cycles + 1]
    if len(divided) < cycles + 1:
        raise BenchError(f"{len(divided)} divided edges in {cycles} reference cycles")
    per_divided = counts_between(output, divided)
    per_reference = counts_between(output, reference)
    errors = [fb - ref for ref, fb in zip(reference, divided)]

    # first compare, from half a cycle before to half a cycle after
    first = min(reference[0], divided[0])
    return {
        "divided_count_min": min(per_divided),
        "divided_count_max": max(per_divided),
        "reference_count_min": min(per_reference),
        "reference_count_max": max(per_reference),
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "first_charge_fc": charge(times, columns["ipump"], first - PERIOD / 2, first + PERIOD / 2) * 1e15,
        "total_charge_fc": charge(times, columns["ipump"], first - PERIOD / 2, reference[-1] - PERIOD / 2) * 1e15,
    }


# ============================================================================
# Bench
# ============================================================================
def say(name, value, form=".3f"):
    print(f"{name} = {value:{form}}")


def run_split(arguments, table_path, presets, lock_time_s, step_cap=SETTLING_STEP):
    """Block runs, settling run, model comparison and transistor cycles at one corner.

    presets and lock_time_s are what reif_model startup prints for the corner's
    table. Prints name = number lines under a # line naming each run, and
    returns 0, or 1 when lock, the logic's state, the output count or a
    correction sign fails; raises BenchError when a run or a measurement cannot
    be made.
    """
    presets = {name: (float if name.endswith("_v") else int)(presets[name]) for name in loop.PRESET_NAMES}
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = arguments.vdd
    for path in (MEASURE, MODEL, LOGIC_OBJECT):
        if not path.exists():
            raise BenchError(f"no {path.relative_to(ROOT)}; run make all")
    failures = []

    # detector and pump at the preset
    started = time.monotonic()
    try:
        block_figures = loop.detector_and_pump(arguments, folder, presets)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    print("# detector and pump runs at the preset (transistors)")
    for name, value in block_figures.items():
        say(name, value)
    say("block_minutes", (time.monotonic() - started) / 60, ".2f")

    # stand-in fitted to the corner's tables and the divider's start
    start = divider_start(run_ngspice(folder, "divider_start", divider_start_deck(arguments)))
    print(f"# divider start (reif_div on transistors, tap clock at {loop.TARGET_HZ / 1e6:.0f} MHz, released midway"
          " between tap edges)")
    for ratio, count in start["counts"].items():
        say(f"divider_first_edge_n{ratio}", count, "d")
    say("divider_edge_ps", start["edge_s"] * 1e12, ".1f")
    fits = ring_fits(table_path)
    blocks, params = read_table(table_path)
    rows = [row for row in blocks["band"] if abs(row["temp_c"] - params["corner_temp_c"]) <= 0.5]
    delay = divider_delay(table_path)
    standin = ring_div_standin(fits, vdd, delay, start["lead"], start["edge_s"])
    hz_error, current_error = fit_check(fits, vdd, delay, start["lead"], start["edge_s"], folder, rows, step_cap)
    print(f"# {STANDIN} alone at the band table's {len(rows)} points, N = {RATIO} (behavioural)")
    say("fit_freq_error_pct", hz_error)
    say("fit_current_error_pct", current_error)
    say("divider_delay_ps", delay * 1e12, ".1f")
    if hz_error > FIT_TOLERANCE * 100:
        raise BenchError(f"the stand-in runs {hz_error:.2f} % off the band table")
    core_file = folder / "core_split.spice"
    core_file.write_text(core_variant(CORE.read_text(), "reif_core_split", standin=STANDIN) + standin)

    # settling run from reset
    step_time, stop = step_placement(lock_time_s)
    started = time.monotonic()
    run_ngspice(folder, "settling", settling_deck(arguments, core_file, step_time, stop, step_cap))
    minutes = (time.monotonic() - started) / 60
    state = settling_figures((folder / "settling.log").read_text(errors="replace"), vdd)
    figures, logic_failures = logic_state(state, step_time)
    failures += logic_failures
    code, text, error = loop.run_tool(MEASURE, "loop", folder / "loop.txt", "--ratio", RATIO, "--vdd", vdd,
                                      "--cycles", SETTLED_CYCLES, "--no-output")
    if code:
        raise BenchError(f"settling run measurement: {error}")
    lock = lock_figures(text)
    print(f"# settling run from reset: {STANDIN} for ring, buffers and divider, fitted at the corner; every other"
          f" block transistors, reif_ctrl in d_cosim in auto mode with the product's waits, step cap"
          f" {step_cap * 1e12:.0f} ps")
    say("settling_minutes", minutes, ".2f")
    say("model_lock_time_us", lock_time_s * 1e6, ".2f")
    for name, value in figures.items():
        say(name, value, ".4f" if isinstance(value, float) else "d")
    for name in LOCK_FIGURES:
        say(name, lock[name], ".2f")
    for name in END_VOLTAGES:
        say(name, state[name], ".4f")
    sys.stdout.flush()

    # model against the settling run
    if state["lock_seen"] != 1 or state["lock_at_s"] >= step_time:
        raise BenchError("no lock before the step, so no model comparison")
    print("# model against the settling run, pull-in from the release to lock and step response")
    try:
        compared = loop.model_comparison(vdd, folder, table_path, state, step_time, stop)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    for name, value in compared.items():
        say(name, value, ".0f" if name.endswith("cycles") else ".3f")
    sys.stdout.flush()
    if state["final_n"] != RATIO:
        raise BenchError(f"the logic holds N = {int(state['final_n'])}, so the transistor runs have no N = {RATIO}")

    # ten cycles on transistors
    started = time.monotonic()
    probe_file = folder / "core_probe.spice"
    probe_file.write_text(core_variant(CORE.read_text(), "reif_core_probe", pump_probe=True))
    transistor = transistor_runs(arguments, folder, probe_file, state, fits)
    code, text, error = loop.run_tool(MEASURE, "spur", folder / "cycles_lock.txt", "--ratio", RATIO, "--vdd", vdd,
                                      "--cycles", SPUR_CYCLES)
    output = spur_figures(code, text, error)
    print("# transistor runs: every block transistors (the ring as SIGNOFF_NETLIST gives it),"
          f" {RUN_CYCLES} reference cycles from the settling run's end state with vctrl trimmed to the ring's"
          f" {loop.TARGET_HZ / 1e6:.0f} MHz; spur and power over the lock run's last {SPUR_CYCLES}")
    say("transistor_minutes", (time.monotonic() - started) / 60, ".2f")
    for name, value in transistor.items():
        say(name, value, "d" if isinstance(value, int) else ".3f")
    for name in SPUR_FIGURES:
        say(name, output[name], "d" if isinstance(output[name], int) else ".4f" if name != "spur_dbc" else ".2f")
    for run in ("lock", "late", "early"):
        suffix = "" if run == "lock" else f"_{run}"
        if not transistor[f"divided_count{suffix}_min"] == transistor[f"divided_count{suffix}_max"] == RATIO:
            failures.append(f"the {run} run's divided cycles hold {transistor[f'divided_count{suffix}_min']} to "
                            f"{transistor[f'divided_count{suffix}_max']} output edges, not {RATIO}")
    for run in ("late", "early"):
        if transistor[f"correction_{run}_sign"] != 1:
            failures.append(f"the pump's first charge in the {run} run does not correct the phase error")
    for failure in failures:
        print(f"split bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def free_running_hz(path, vdd, start, end):
    """Output frequency from the rising edges of out between start and end."""
    times, columns = read_waves(path, ("out",))
    edges = [edge for edge in rising_edges(times, columns["out"], vdd / 2, 0.1 * vdd) if start <= edge <= end]
    if len(edges) <= RATIO:
        raise BenchError(f"{len(edges)} output edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                         f"{RATIO + 1} needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def trim_volts(fits, coarse, band, vreg, measured_hz, target_hz=loop.TARGET_HZ):
    """Shift of vctrl, and with it vreg, that brings the ring from measured_hz to target_hz, at the table's slope."""
    step = 1e-3
    slope = (ring_hz(fits, coarse, band, vreg + step) - ring_hz(fits, coarse, band, vreg - step)) / (2 * step)
    if not slope > 0:
        raise BenchError(f"the band table gives no rising frequency at coarse {coarse}, band {band}, {vreg:.4f} V")
    return (target_hz - measured_hz) / slope


def trim_start(measure, start, fits, coarse, band):
    """Shifts the start voltages together until measure(start) gives the target within TRIM_TOLERANCE.

    Returns the start and each run's (vctrl, frequency).
    """
    tried = []
    for attempt in range(TRIM_RUNS + 1):
        hz = measure(start)
        tried.append((start["vctrl_end_v"], hz))
        if abs(hz / loop.TARGET_HZ - 1) <= TRIM_TOLERANCE:
            return start, tried
        if attempt == TRIM_RUNS:
            break

        # The table's slope first, then the secant through the last two runs.
        # A change within TRIM_RESOLUTION takes the table's slope again.
        (v0, f0), (v1, f1) = tried[-2:] if len(tried) > 1 else (tried[0], tried[0])
        if len(tried) == 1 or abs(f1 - f0) <= TRIM_RESOLUTION * loop.TARGET_HZ:
            shift = trim_volts(fits, coarse, band, start["vreg_end_v"], hz)
        else:
            if not (f1 - f0) / (v1 - v0) > 0:
                runs = ", ".join(f"{volts:.6f} V {hz / 1e6:.3f} MHz" for volts, hz in tried)
                raise BenchError(f"the transistor ring's frequency does not rise with vctrl between trims ({runs})")
            shift = (loop.TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        start = {name: value + shift for name, value in start.items()}
    raise BenchError(f"the transistor ring runs at {tried[-1][1] / 1e6:.3f} MHz after {TRIM_RUNS} trims of vctrl")


def transistor_runs(arguments, folder, core_file, state, fits):
    """Alignment runs with no reference edge after the release, then the reference late and early by
    PHASE_OFFSET, and on time."""
    release = FIRST_EDGE + RING_START * PERIOD + 1e-9
    nominal = [FIRST_EDGE + k * PERIOD for k in range(RING_START + 1)]
    align_stop = release + 2 * PERIOD
    figures = {}

    # start frequency trimmed to the target
    # The stand-in interpolates between the table's band codes, so at the end
    # state the transistor ring can run some tenths of a percent off; the
    # cycles start in lock only once vctrl is moved to the transistors' own
    # lock point. The pump is enabled as in the later runs, because its
    # enable moves vctrl.
    def measure(start):
        run_ngspice(folder, "align", transistor_deck(arguments, core_file, dict(state, **start), release, nominal,
                                                     align_stop))
        return free_running_hz(folder / "cycles.txt", arguments.vdd, FREE_FROM, release)

    start, tried = trim_start(measure, {name: state[name] for name in END_VOLTAGES}, fits,
                              int(state["final_coarse"]), int(state["final_band"]))
    figures["free_untrimmed_mhz"] = tried[0][1] / 1e6
    figures["free_mhz"] = tried[-1][1] / 1e6
    figures["start_trim_mv"] = (start["vctrl_end_v"] - state["vctrl_end_v"]) * 1e3
    figures["start_trims"] = len(tried) - 1
    state = dict(state, **start)

    # first divided edge after the release
    times, columns = read_waves(folder / "cycles.txt", ("fb", "out"))
    feedback = [edge for edge in rising_edges(times, columns["fb"], arguments.vdd / 2, 0.1 * arguments.vdd)
                if edge > release]
    if not feedback:
        raise BenchError("no divided edge after the release in the alignment run")
    (folder / "align.txt").write_bytes((folder / "cycles.txt").read_bytes())
    first = feedback[0]

    for name, offset in (("late", PHASE_OFFSET), ("early", -PHASE_OFFSET), ("lock", 0.0)):
        compared = [first + offset + k * PERIOD for k in range(RUN_CYCLES + 2)]
        stop = compared[RUN_CYCLES] + PERIOD / 2 + 1e-9
        reference = nominal + compared
        run_ngspice(folder, f"cycles_{name}", transistor_deck(arguments, core_file, state, release, reference, stop))
        (folder / f"cycles_{name}.txt").write_bytes((folder / "cycles.txt").read_bytes())
        found = cycle_figures(folder / f"cycles_{name}.txt", arguments.vdd, first + offset, RUN_CYCLES)
        if name == "lock":
            for key in ("divided_count_min", "divided_count_max", "reference_count_min", "reference_count_max",
                        "first_error_ps", "last_error_ps"):
                figures[key] = found[key]
        else:
            figures[f"offset_{name}_ps"] = offset * 1e12
            figures[f"first_charge_{name}_fc"] = found["first_charge_fc"]
            figures[f"total_charge_{name}_fc"] = found["total_charge_fc"]
            error = found["first_error_ps"]
            if (error < 0) != (offset > 0) or abs(error) < PHASE_OFFSET * 1e12 / 2:
                raise BenchError(f"the {name} run's first phase error is {error:.1f} ps for a reference offset of "
                                 f"{offset * 1e12:.0f} ps")
            figures[f"first_error_{name}_ps"] = error
            figures[f"correction_{name}_sign"] = correction_sign(error, found["first_charge_fc"])
            figures[f"divided_count_{name}_min"] = found["divided_count_min"]
            figures[f"divided_count_{name}_max"] = found["divided_count_max"]
    return figures
