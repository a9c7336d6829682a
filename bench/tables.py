#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py   block runs at one corner, loop model tables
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
CORE = ROOT / "spice" / "reif_core.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
END_TEMPS      = (-40.0, 125.0)
COARSE_CODES   = (0, 1, 3)        # coarse 2 enables the same segments as 1
BAND_CODES     = (0, 16, 31)
WINDOW_MARGIN  = 0.030            # band and pump rows reach this far past vlo and vhi
SUPPLY_STEP    = 0.090
REFERENCE_HZ   = 50e6
PERIOD         = 1 / REFERENCE_HZ
TARGET_HZ      = 600e6

# band runs: one staircase of vctrl levels a transient
LEVEL_SETTLE   = 20e-9            # the regulator's slow tail is within 0.3 mV by then at tt
LEVEL_MEASURE  = {0: 16e-9, 1: 10e-9, 3: 10e-9}   # by coarse code, two periods of its slowest band
BAND_MAX_STEP  = 1 / TARGET_HZ / 50
VREG_DRIFT     = 1e-3             # largest vreg move inside a measured level

# bank runs: every code in one transient a coarse code, at the corner's own temperature
# The first whole period after a switch ran up to 0.7% long and the next one
# within 0.02% (tt, 27 C, coarse 0), so BANK_SKIP leaves out the first. After
# vctrl stepped from vlo to vhi, vreg still moved 2.3 mV over the first code
# 20 ns later (ss, 125 C, coarse 3), where the band runs needed 40 ns.
BANK_CODES     = 32
BANK_SKIP      = 1.5              # periods after a switch, see below
BANK_SETTLE    = 60e-9            # at each end's first code, see below
BANK_PERIODS   = 2                # whole periods measured a code
BANK_MARGIN    = 1.1              # on the period predicted from the band rows
BANK_EDGE      = 50e-12           # band bit edges

# window ramps: slow only where a comparator trips
TRIP_SPAN      = 0.012            # slow part of the ramp, each side of a tap
RAMP_SLOW      = 2e-3 / 1e-6      # V/s
RAMP_FAST      = 20e-3 / 1e-6
RAMP_START     = 5e-6

# detector and pump runs
REFERENCE_EDGE = 300e-12          # 0 to 100 %
FEEDBACK_EDGE  = 100e-12          # the divider's output into its 10 fF load
SOURCE_OHMS    = 50
FIRST_EDGE     = 3e-9
HOLD_F         = 1e-12
HOLD_OHMS      = 10e6
PUMP_SELS      = tuple(range(16))

# regulator loads, spread geometrically over the ring's current
LDO_LOADS      = 5
LDO_SPAN       = (0.8, 1.25)

# divider run
DIVIDER_RATIO  = 12
DIVIDER_CYCLES = 40               # ring cycles after the release
RELEASE        = 2e-9

TABLE_COLUMNS = {
    "band":    "temp_c coarse band vctrl_v freq_hz vreg_v iring_a",
    "bank":    "temp_c coarse band vctrl_v freq_hz vreg_v iring_a",
    "pump":    "temp_c sel vctrl_v up_a dn_a",
    "offset":  "temp_c sel vctrl_v charge_c leak_a",
    "pfd":     "temp_c reset_s",
    "filter":  "temp_c r_ohm c1_f c2_f",
    "ldo":     "temp_c iload_a pole_hz offset_v rejection_db",
    "window":  "temp_c vdd_v vlo_v vmid_v vhi_v hyst_v vlo_tap_v vhi_tap_v hi_hyst_v lo_hyst_v",
    "divider": "temp_c delay_s",
}


class BenchError(Exception):
    pass


# ============================================================================
# Measurements
# ============================================================================
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{path}: repeated column name")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise BenchError(f"{path}: scale does not increase")
    return columns


def column(waves, name):
    for key in waves:
        if key.lower() == name.lower():
            return waves[key]
    raise BenchError(f"no column {name} (have {' '.join(waves)})")


def crossings(times, values, level, rising=True, start=None, stop=None):
    """Interpolated times where values cross level in one direction."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            at = times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
            if (start is None or at >= start) and (stop is None or at <= stop):
                found.append(at)
    return found


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"time {at:.4g} s outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def mean_over(times, values, start, stop):
    """Time average by the trapezoid rule, the end points interpolated."""
    if not stop > start:
        raise BenchError("empty averaging interval")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def integral(times, values, start, stop):
    return mean_over(times, values, start, stop) * (stop - start)


def vreg_drift(times, vreg, edges):
    """vreg over the second half of the whole periods minus the first half (one period: minus the one before)."""
    if len(edges) == 2:
        return (mean_over(times, vreg, edges[0], edges[1])
                - mean_over(times, vreg, max(times[0], 2 * edges[0] - edges[1]), edges[0]))
    middle = edges[(len(edges) - 1) // 2]
    return mean_over(times, vreg, middle, edges[-1]) - mean_over(times, vreg, edges[0], middle)


def ring_level(times, out, vreg, iring, start, stop, threshold):
    """Frequency, vreg and ring current over the whole periods in [start, stop].

    vreg must move less than VREG_DRIFT within the periods, or the level had
    not settled.
    """
    edges = crossings(times, out, threshold, True, start, stop)
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} rising edges between {start:.4g} and {stop:.4g} s, 2 needed")
    drift = vreg_drift(times, vreg, edges)
    if abs(drift) > VREG_DRIFT:
        raise BenchError(f"vreg moved {1e3 * drift:.2f} mV within the level at {start:.4g} s, so it had not settled")
    freq = (len(edges) - 1) / (edges[-1] - edges[0])
    return freq, mean_over(times, vreg, edges[0], edges[-1]), mean_over(times, iring, edges[0], edges[-1])


def level_timing(times, out, vreg, threshold, begin, settle, window):
    """Settling time and measuring window that a level needs.

    The window must hold two rising edges (else 2.5 of the periods seen in the
    whole level), and vreg must stay within VREG_DRIFT over it (else the
    settling time doubles).
    """
    edges = crossings(times, out, threshold, True, begin, begin + settle + window)
    measured = [t for t in edges if t >= begin + settle]
    if len(measured) < 2:
        if len(edges) < 2:
            raise BenchError(f"fewer than two rising edges in the whole level at {begin:.4g} s")
        return settle, max(window, 2.5 * max(b - a for a, b in zip(edges, edges[1:])))
    if abs(vreg_drift(times, vreg, measured)) > VREG_DRIFT:
        return 2 * settle, window
    return settle, window


def trip_points(times, vin, out, threshold, ramp_top):
    """vin where out crosses threshold, on the rising ramp (before ramp_top) and the falling one."""
    rises = crossings(times, out, threshold, True)
    falls = crossings(times, out, threshold, False)
    up = [t for t in rises + falls if t < ramp_top]
    down = [t for t in rises + falls if t > ramp_top]
    if len(up) != 1 or len(down) != 1:
        raise BenchError(f"comparator switched {len(up)} times on the rising ramp and {len(down)} times on the "
                         "falling ramp, once each expected")
    return value_at(times, vin, up[0]), value_at(times, vin, down[0])


def window_trips(times, vctrl, hi, lo, threshold, ramp_top):
    """Trip points of both comparators from one ramp up and down.

    hi asserts on the rising ramp and releases on the falling one; lo asserts
    on the falling ramp and releases on the rising one.
    """
    if not (hi[0] < threshold and lo[0] > threshold):
        raise BenchError("ramp must start with hi low and lo high, below the window")
    hi_assert, hi_release = trip_points(times, vctrl, hi, threshold, ramp_top)
    lo_release, lo_assert = trip_points(times, vctrl, lo, threshold, ramp_top)
    if value_at(times, hi, ramp_top) < threshold or value_at(times, lo, ramp_top) > threshold:
        raise BenchError("at the top of the ramp hi must be high and lo low")
    hi_hyst, lo_hyst = hi_assert - hi_release, lo_release - lo_assert
    if hi_hyst < 0 or lo_hyst < 0:
        raise BenchError(f"negative hysteresis (hi {hi_hyst:.4g} V, lo {lo_hyst:.4g} V)")
    if not lo_assert < hi_assert:
        raise BenchError("lo trips above hi")
    return {"vlo": lo_assert, "vhi": hi_assert, "hi_hyst": hi_hyst, "lo_hyst": lo_hyst}


def overlap_width(times, first, second, threshold, start, stop):
    """Length of the first interval in [start, stop] where both signals are above threshold."""
    both = [min(a, b) for a, b in zip(first, second)]
    rises = crossings(times, both, threshold, True, start, stop)
    if not rises:
        raise BenchError(f"the two outputs are never high together between {start:.4g} and {stop:.4g} s")
    falls = crossings(times, both, threshold, False, rises[0], stop)
    if not falls:
        raise BenchError("the overlap does not end before the end of the window")
    return falls[0] - rises[0]


def held_charge(times, vout, start, stop, hold_f, hold_ohms, vset):
    """Charge delivered into a node held by hold_f, fed from vset through hold_ohms."""
    change = value_at(times, vout, stop) - value_at(times, vout, start)
    fed = integral(times, [(vset - v) / hold_ohms for v in vout], start, stop)
    return hold_f * change - fed


def edge_delay(times, clock, out, threshold):
    """Mean delay from the latest clock edge (either direction) to each rising out edge.

    The first out edge is skipped, since the divider leaves reset on it.
    """
    clock_edges = sorted(crossings(times, clock, threshold, True) + crossings(times, clock, threshold, False))
    out_edges = crossings(times, out, threshold, True)
    if len(out_edges) < 3:
        raise BenchError(f"{len(out_edges)} rising output edges, 3 or more needed")
    delays = []
    for edge in out_edges[1:]:
        before = [t for t in clock_edges if t < edge]
        if not before:
            raise BenchError("an output edge has no clock edge before it")
        delays.append(edge - before[-1])
    if max(delays) - min(delays) > 0.1 * max(delays) + 5e-12:
        raise BenchError(f"divider delay moves from {min(delays):.4g} to {max(delays):.4g} s between edges")
    return sum(delays) / len(delays)


def cutoff(freqs, gain):
    """First frequency where gain falls to its lowest-frequency value over root 2, log interpolated."""
    if len(freqs) < 2 or freqs[0] <= 0:
        raise BenchError("cutoff needs a sweep from a positive frequency")
    target = gain[0] / math.sqrt(2)
    for k in range(1, len(freqs)):
        if gain[k] <= target:
            a, b = math.log(gain[k - 1] / target), math.log(gain[k] / target)
            share = a / (a - b)
            return math.exp(math.log(freqs[k - 1]) + share * math.log(freqs[k] / freqs[k - 1]))
    raise BenchError(f"gain never falls 3 dB below its value at {freqs[0]:.3g} Hz")


def filter_elements(points):
    """R, C1 and C2 of C2 across (R in series with C1), from the admittance at two frequencies.

    points: [(freq, G, B), (freq, G, B)] with the lower frequency first.
    With a = R C1, G = w^2 a C1 / (1 + w^2 a^2) and B = w C2 + w C1 / (1 + w^2 a^2).
    """
    (f1, g1, b1), (f2, g2, b2) = points
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    if not (0 < f1 < f2 and g1 > 0 and g2 > g1):
        raise BenchError("filter admittance does not rise with frequency as R and C1 give")
    square = (g2 / w2 ** 2 - g1 / w1 ** 2) / (g1 - g2)
    if not square > 0:
        raise BenchError("filter admittance gives no real R C1 time constant")
    a = math.sqrt(square)
    c1 = g1 * (1 + (w1 * a) ** 2) / (w1 ** 2 * a)
    r = a / c1
    c2 = (b1 - w1 * c1 / (1 + (w1 * a) ** 2)) / w1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"filter fit gave R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def filter_admittance(r, c1, c2, freq):
    w = 2 * math.pi * freq
    y = 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
    return y.real, y.imag


# ============================================================================
# Netlist pieces
# ============================================================================
def subckt_ports(text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def place(ports, name, cell, nodes, optional=()):
    """Instance line with nodes given by port name; optional ports may be absent from the cell."""
    if cell not in ports:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    missing = [port for port in ports[cell] if port not in nodes]
    unknown = [port for port in nodes if port not in ports[cell] and port not in optional]
    if missing or unknown:
        raise BenchError(f"{cell} has ports {' '.join(ports[cell])}; "
                         f"missing {' '.join(missing) or 'none'}, unknown {' '.join(unknown) or 'none'}")
    return f"{name} {' '.join(nodes[port] for port in ports[cell])} {cell}"


def band_core(text):
    """reif_core with a current sense in the regulated supply (ring and buffer first stages) and no blocks
    beside the ring path.

    The detector, pump, filter and window sit on nets that the band runs hold
    (vctrl) or leave static, and the divider hangs on a buffer tap behind the
    buffer's own output stage. Dropping them leaves the ring's load as it is
    and saves two thirds of the run.
    """
    joined = re.sub(r"\n\+", " ", text)
    lines, found = [], set()
    inside = False
    for line in joined.splitlines():
        line = line.split("$", 1)[0].rstrip()
        words = line.split()
        if words[:2] == [".subckt", "reif_core"]:
            inside = True
            lines.append(line.replace("reif_core", "reif_core_band", 1))
            continue
        if words[:1] == [".ends"] and inside:
            lines.append("vring vreg vreg_ring 0")
            lines.append(".ends reif_core_band")
            inside = False
            continue
        if not inside:
            continue
        cell = words[-1] if words and words[0][:1].lower() == "x" else None
        if cell in ("reif_pfd", "reif_cp", "reif_lpf", "reif_window", "reif_div"):
            found.add(cell)
            continue
        if cell == "reif_osc":
            if words[1] != "vreg":
                raise BenchError("reif_osc in reif_core is not supplied from vreg")
            words[1] = "vreg_ring"
            line = " ".join(words)
            found.add(cell)
        if cell == "reif_buf":
            if words[2] != "vreg":
                raise BenchError("reif_buf in reif_core has no first stage on vreg")
            words[2] = "vreg_ring"
            line = " ".join(words)
        lines.append(line)
    if "reif_osc" not in found or "reif_ldo" not in joined:
        raise BenchError("reif_core has no reif_osc or reif_ldo")
    return "\n".join(lines) + "\n"


def bits(prefix, value, count, vdd):
    return {f"{prefix}{k}": vdd if value >> k & 1 else 0.0 for k in range(count)}


class Bench:
    def __init__(self, header, netlist, folder, vdd, corner_temp):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd, self.corner_temp = vdd, corner_temp
        text = Path(netlist).read_text(errors="replace")
        self.ports = subckt_ports(text)
        self.ports.update(subckt_ports(CORE.read_text()))
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def preamble(self, title, temp, options="method=trap rshunt=1e12"):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f".temp {temp:g}", f".options {options}", ""])

    def run(self, name, text, outputs):
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
        body = log.read_text(errors="replace")
        trouble = re.findall(r"(?m)^.*(?:\berror\b|Timestep too small|simulation\(s\) aborted|"
                             r"no such vector|singular matrix).*$", body, re.I)
        if done.returncode != 0 or trouble:
            raise BenchError(f"ngspice failed in {log}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
        for output in outputs:
            if not (self.folder / output).exists():
                raise BenchError(f"{name} run wrote no {output}; see {log}")
        return body

    def waves(self, name):
        return read_waves(self.folder / name)


# ============================================================================
# Static runs: window taps, filter admittance, pump currents
# ============================================================================
FILTER_FREQS = (20e3, 5e6)


def records(text, kind, width):
    """Rows of numbers echoed by a control block as lines 'ROW kind v1 v2 ...'."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["ROW", kind]:
            continue
        if len(words) != 2 + width:
            raise BenchError(f"{kind} record has {len(words) - 2} values, {width} expected: {line.strip()}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"{kind} record is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{kind} record is not finite: {line.strip()}")
        rows.append(values)
    return rows


def static_deck(bench, temp):
    vdd = bench.vdd
    lines = [bench.preamble(f"REIF window taps and filter at {temp:g} C", temp)]

    # window taps at three supplies, each with its own bias
    for k, shift in enumerate((-SUPPLY_STEP, 0.0, SUPPLY_STEP)):
        supply = vdd + shift
        lines += [f"vdd{k} vdd{k} 0 {supply:.6f}",
                  place(bench.ports, f"xbias{k}", "reif_bias",
                        {"vdd": f"vdd{k}", "vss": "0", "en": f"vdd{k}", "nbias": f"nbias{k}", "pbias": f"pbias{k}",
                         "ncp": f"ncp{k}"}),
                  f"vwin{k} win{k} 0 {supply / 2:.6f}",
                  place(bench.ports, f"xwin{k}", "reif_window",
                        {"vdd": f"vdd{k}", "vss": "0", "nbias": f"nbias{k}", "vctrl": f"win{k}", "pre0": "0",
                         "pre1": "0", "hi": f"hi{k}", "lo": f"lo{k}"})]

    # filter admittance
    lines += [f"vf filt 0 {vdd / 2:.6f} ac 1", place(bench.ports, "xlpf", "reif_lpf", {"vctrl": "filt", "vss": "0"})]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for k in range(3):
        lines += [f"let tap{j} = v(xwin{k}.{tap})" for j, tap in enumerate(("vlo", "vmid", "vhi"))]
        lines.append(f"echo ROW taps {k} $&tap0 $&tap1 $&tap2")
    for k, freq in enumerate(FILTER_FREQS):
        lines += [f"ac lin 1 {freq:g} {freq:g}", "let g = -real(i(vf))", "let b = -imag(i(vf))",
                  f"wrdata filter{k}.txt g b"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def static_runs(bench, temp, tag):
    text = bench.run(f"static{tag}", static_deck(bench, temp), ["filter0.txt", "filter1.txt"])
    taps = records(text, "taps", 4)
    if [int(row[0]) for row in taps] != [0, 1, 2]:
        raise BenchError("window taps: one record for each of three supplies expected")
    windows = []
    for (_, vlo, vmid, vhi), shift in zip(taps, (-SUPPLY_STEP, 0.0, SUPPLY_STEP)):
        if not 0 < vlo < vmid < vhi < bench.vdd + shift:
            raise BenchError(f"window taps out of order at vdd {bench.vdd + shift:.3f} V: {vlo} {vmid} {vhi}")
        windows.append({"vdd": bench.vdd + shift, "vlo_tap": vlo, "vmid": vmid, "vhi_tap": vhi})
    return windows


def filter_row(bench, temp):
    points = []
    for k, freq in enumerate(FILTER_FREQS):
        waves = bench.waves(f"filter{k}.txt")
        points.append((freq, column(waves, "g")[0], column(waves, "b")[0]))
    return (temp, *filter_elements(points))


def pump_deck(bench, temp, levels):
    vdd = bench.vdd
    lines = [bench.preamble(f"REIF pump currents at {temp:g} C", temp),
             f"vdd vdd 0 {vdd:.6f}",
             place(bench.ports, "xbias", "reif_bias",
                   {"vdd": "vdd", "vss": "0", "en": "vdd", "nbias": "nbias", "pbias": "pbias", "ncp": "ncp"}),
             "* one pump sources and one sinks, both into the held node",
             f"vout outs 0 {levels[0]:.6f}", "vmup outs outup 0", "vmdn outs outdn 0"]
    for name, up in (("up", True), ("dn", False)):
        steering = {"up": "vdd" if up else "0", "upb": "0" if up else "vdd",
                    "dn": "0" if up else "vdd", "dnb": "vdd" if up else "0"}
        lines.append(place(bench.ports, f"xcp{name}", "reif_cp",
                           {"vdd": "vdd", "vss": "0", "ncp": "ncp", "pbias": "pbias", **steering, "en": "vdd",
                            **{f"sel{k}": f"sel{k}" for k in range(4)}, "out": f"out{name}"}))
    lines += [f"vsel{k} sel{k} 0 0" for k in range(4)]
    lines += [".control"]
    for sel in PUMP_SELS:
        for name, level in bits("sel", sel, 4, vdd).items():
            lines.append(f"alter v{name} dc = {level:g}")
        for vctrl in levels:
            lines += [f"alter vout dc = {vctrl:.6f}", "op", "let up_a = -i(vmup)", "let dn_a = i(vmdn)",
                      f"echo ROW pump {sel} {vctrl:.6f} $&up_a $&dn_a"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_rows(bench, temp, levels, tag):
    text = bench.run(f"pump{tag}", pump_deck(bench, temp, levels), [])
    found = records(text, "pump", 4)
    if len(found) != len(PUMP_SELS) * len(levels):
        raise BenchError(f"pump runs gave {len(found)} records, {len(PUMP_SELS) * len(levels)} expected")
    for sel, vctrl, up, down in found:
        if not (up > 0 and down > 0):
            raise BenchError(f"pump at sel {sel:g}, vctrl {vctrl:.3f} V gives up {up:.3g} A, down {down:.3g} A")
    return [(temp, int(sel), vctrl, up, down) for sel, vctrl, up, down in found]


# ============================================================================
# Window trip points
# ============================================================================
def ramp_points(vlo, vhi):
    """vctrl up through both taps and back, slow within TRIP_SPAN of each tap."""
    marks = [vlo - 2 * TRIP_SPAN, vlo - TRIP_SPAN, vlo + TRIP_SPAN, vhi - TRIP_SPAN, vhi + TRIP_SPAN,
             vhi + 2 * TRIP_SPAN]
    slow = [False, True, False, True, False]
    points, now = [(0.0, marks[0]), (RAMP_START, marks[0])], RAMP_START
    for k in range(5):
        now += (marks[k + 1] - marks[k]) / (RAMP_SLOW if slow[k] else RAMP_FAST)
        points.append((now, marks[k + 1]))
    top = now
    for k in reversed(range(5)):
        now += (marks[k + 1] - marks[k]) / (RAMP_SLOW if slow[k] else RAMP_FAST)
        points.append((now, marks[k]))
    return points, top


def window_deck(bench, temp, windows):
    lines = [bench.preamble(f"REIF window trip points at {temp:g} C", temp)]
    tops, stop = [], 0.0
    for k, window in enumerate(windows):
        points, top = ramp_points(window["vlo_tap"], window["vhi_tap"])
        tops.append(top)
        stop = max(stop, points[-1][0])
        supply = window["vdd"]
        lines += [f"vdd{k} vdd{k} 0 {supply:.6f}",
                  place(bench.ports, f"xbias{k}", "reif_bias",
                        {"vdd": f"vdd{k}", "vss": "0", "en": f"vdd{k}", "nbias": f"nbias{k}", "pbias": f"pbias{k}",
                         "ncp": f"ncp{k}"}),
                  f"vramp{k} ramp{k} 0 pwl(" + " ".join(f"{t:.9g} {v:.6f}" for t, v in points) + ")",
                  place(bench.ports, f"xwin{k}", "reif_window",
                        {"vdd": f"vdd{k}", "vss": "0", "nbias": f"nbias{k}", "vctrl": f"ramp{k}", "pre0": "0",
                         "pre1": "0", "hi": f"hi{k}", "lo": f"lo{k}"}),
                  f"chi{k} hi{k} 0 5f", f"clo{k} lo{k} 0 5f"]
    saves = " ".join(f"v(ramp{k}) v(hi{k}) v(lo{k})" for k in range(len(windows)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 20n {stop:.9g} 0 20n",
              f"wrdata window.txt {saves}", ".endc", ".end", ""]
    return "\n".join(lines), tops


def window_rows(bench, temp, windows, tag):
    text, tops = window_deck(bench, temp, windows)
    bench.run(f"window{tag}", text, ["window.txt"])
    waves = bench.waves("window.txt")
    times = list(waves.values())[0]
    rows = []
    for k, (window, top) in enumerate(zip(windows, tops)):
        trips = window_trips(times, column(waves, f"v(ramp{k})"), column(waves, f"v(hi{k})"),
                             column(waves, f"v(lo{k})"), window["vdd"] / 2, top)
        for name, tap in (("vlo", window["vlo_tap"]), ("vhi", window["vhi_tap"])):
            if abs(trips[name] - tap) > TRIP_SPAN:
                raise BenchError(f"{name} trips {1e3 * (trips[name] - tap):.1f} mV from its tap, outside the slow ramp")
        rows.append((temp, window["vdd"], trips["vlo"], window["vmid"], trips["vhi"],
                     (trips["hi_hyst"] + trips["lo_hyst"]) / 2, window["vlo_tap"], window["vhi_tap"],
                     trips["hi_hyst"], trips["lo_hyst"]))
    return rows


# ============================================================================
# Band runs: regulator, ring and buffers with vctrl held
# ============================================================================
def level_starts(settles, windows):
    starts, now = [], 0.0
    for settle, window in zip(settles, windows):
        starts.append(now)
        now += settle + window
    return starts, now


def ring_circuit(bench, temp, title, vctrl_points, sources, saves=()):
    """Deck lines up to the control block: reif_core with only the ring path, vctrl from a PWL.

    sources gives each control input a DC level or a PWL; the ring nets start
    in quadrature at the first vctrl level.
    """
    vdd = bench.vdd
    core = bench.folder / "core_band.spice"
    core.write_text(band_core(CORE.read_text()))
    nodes = {port: port for port in bench.ports["reif_core"]}
    nodes |= {"vdd": "vdd", "vss": "0", "ref": "0"}
    start = vctrl_points[0][1]
    return [bench.preamble(title, temp, "method=trap rshunt=1e12 trtol=15"),
            f'.include "{core.name}"',
            f"vdd vdd 0 {vdd:.6f}",
            "vctrl vctrl 0 pwl(" + " ".join(f"{t:.9g} {v:.6f}" for t, v in vctrl_points) + ")",
            place(bench.ports, "xcore", "reif_core", nodes).replace(" reif_core", " reif_core_band"),
            *[f"v{name} {name} 0 {source}" for name, source in sources.items()],
            *[f"cload{k} out{k} 0 150f" for k in range(4)], "cdiv divout 0 10f",
            f".ic v(xcore.a)={start:.4f} v(xcore.c)=0 v(xcore.b)={start / 2:.4f} "
            f"v(xcore.d)={start / 2 + 1e-3:.4f}",
            " ".join([".save v(out0) v(xcore.vreg) i(v.xcore.vring)", *saves]),
            ".control", "set wr_singlescale", "set wr_vecnames"]


def ring_controls(vdd, coarse, band):
    controls = {"bias_en": vdd, "ldo_en": vdd, "pump_en": 0, "pre0": 0, "pre1": 0, "div_rstb": vdd}
    controls |= bits("sel", 0, 4, vdd) | bits("coarse", coarse, 2, vdd) | bits("band", band, 5, vdd)
    return controls | bits("n", DIVIDER_RATIO, 4, vdd)


def band_deck(bench, temp, levels, settles, windows, codes):
    vdd = bench.vdd
    starts, stop = level_starts(settles, windows)
    points = []
    for k, (begin, level) in enumerate(zip(starts, levels)):
        points += [(begin + (100e-12 if k else 0.0), level), (starts[k + 1] if k + 1 < len(starts) else stop, level)]
    sources = {name: f"{level:g}" for name, level in ring_controls(vdd, 0, 0).items()}
    lines = ring_circuit(bench, temp, f"REIF band runs at {temp:g} C", points, sources)
    for coarse, band in codes:
        for name, level in (bits("coarse", coarse, 2, vdd) | bits("band", band, 5, vdd)).items():
            lines.append(f"alter v{name} dc = {level:g}")
        lines += [f"tran 10p {stop:.9g} 0 {BAND_MAX_STEP:.4g}",
                  "let vreg = v(xcore.vreg)", "let iring = i(v.xcore.vring)",
                  f"wrdata band_{coarse}_{band}.txt v(out0) vreg iring", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_rows(bench, temp, levels, tag):
    """One process for each coarse code; a code whose levels are too short is run once more with longer ones."""
    rows = []
    for coarse in COARSE_CODES:
        codes = [(coarse, band) for band in BAND_CODES]
        settles = [LEVEL_SETTLE] * len(levels)
        windows = [LEVEL_MEASURE[coarse]] * len(levels)
        for attempt in range(2):
            bench.run(f"band{tag}_{coarse}", band_deck(bench, temp, levels, settles, windows, codes),
                      [f"band_{coarse}_{band}.txt" for band in BAND_CODES])
            starts, _ = level_starts(settles, windows)
            waves = {band: bench.waves(f"band_{coarse}_{band}.txt") for band in BAND_CODES}
            needed = list(zip(settles, windows))
            for band in BAND_CODES:
                times = list(waves[band].values())[0]
                for k, begin in enumerate(starts):
                    found = level_timing(times, column(waves[band], "v(out0)"), column(waves[band], "vreg"),
                                         bench.vdd / 2, begin, settles[k], windows[k])
                    needed[k] = (max(needed[k][0], found[0]), max(needed[k][1], found[1]))
            if needed == list(zip(settles, windows)) or attempt:
                break
            settles, windows = [pair[0] for pair in needed], [pair[1] for pair in needed]
            print(f"tables: coarse {coarse} at {temp:g} C again, levels settle "
                  f"{' '.join(f'{1e9 * t:.0f}' for t in settles)} ns and measure "
                  f"{' '.join(f'{1e9 * t:.0f}' for t in windows)} ns", file=sys.stderr)
        for band in BAND_CODES:
            times = list(waves[band].values())[0]
            for begin, settle, window, level in zip(starts, settles, windows, levels):
                try:
                    freq, vreg, iring = ring_level(times, column(waves[band], "v(out0)"), column(waves[band], "vreg"),
                                                   column(waves[band], "iring"), begin + settle,
                                                   begin + settle + window, bench.vdd / 2)
                except BenchError as error:
                    raise BenchError(f"band run at {temp:g} C, coarse {coarse}, band {band}, "
                                     f"vctrl {level:.4f}: {error}") from None
                rows.append((temp, coarse, band, level, freq, vreg, iring))
    return rows


# ============================================================================
# Bank runs: every code at both window ends
# ============================================================================
def lagrange(xs, ys, at):
    """Quadratic through three points, or a line through two."""
    if len(xs) == 2:
        return ys[0] + (ys[1] - ys[0]) * (at - xs[0]) / (xs[1] - xs[0])
    value = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (at - xs[j]) / (xs[i] - xs[j])
        value += term
    return value


def predicted_period(band, coarse, code, vctrl):
    """Ring period at a code and vctrl from one temperature's band rows.

    The period is linear in vctrl between levels (extrapolated from the end
    ones), and a quadratic in code through the three band codes nearest it.
    """
    codes = sorted({row[2] for row in band if row[1] == coarse})
    if len(codes) < 2:
        raise BenchError(f"band rows at coarse {coarse} hold {len(codes)} band codes, 2 or more needed")
    codes = sorted(sorted(codes, key=lambda c: (abs(c - code), c))[:3])
    periods = []
    for band_code in codes:
        points = sorted((row[3], 1 / row[4]) for row in band if row[1] == coarse and row[2] == band_code)
        if len(points) < 2:
            raise BenchError(f"band rows at coarse {coarse}, band {band_code} hold fewer than two levels")
        k = next((k for k in range(1, len(points) - 1) if vctrl < points[k][0]), len(points) - 1)
        periods.append(lagrange([points[k - 1][0], points[k][0]], [points[k - 1][1], points[k][1]], vctrl))
    period = lagrange(codes, periods, code)
    if not period > 0:
        raise BenchError(f"band rows give no period at coarse {coarse}, band {code}, vctrl {vctrl:.4f} V")
    return period


def bank_schedule(periods):
    """Codes 0 to 31 at vlo, then vctrl at vhi and codes 31 to 0, from each code's predicted period.

    periods[end][code] is in seconds, end 0 at vlo and 1 at vhi. Returns the
    steps (end, code, switch, measure_start, measure_stop) and the stop time.
    The first code at each end settles for BANK_SETTLE, every later one skips
    BANK_SKIP periods, and each is measured over BANK_PERIODS + 1 periods, so
    that BANK_PERIODS whole ones fall inside at any phase.
    """
    order = [(0, code) for code in range(BANK_CODES)] + [(1, code) for code in reversed(range(BANK_CODES))]
    steps, now = [], 0.0
    for k, (end, code) in enumerate(order):
        cycle = BANK_MARGIN * periods[end][code]
        settle = BANK_SETTLE if k == 0 or order[k - 1][0] != end else BANK_EDGE + BANK_SKIP * cycle
        begin = now + settle
        stop = begin + (BANK_PERIODS + 1) * cycle
        steps.append((end, code, now, begin, stop))
        now = stop
    return steps, now


def bank_sources(steps, ends, vdd):
    """vctrl points and band bit PWL sources of a bank schedule."""
    change = next(switch for end, _, switch, _, _ in steps if end == 1)
    vctrl = [(0.0, ends[0]), (change, ends[0]), (change + 100e-12, ends[1]), (steps[-1][4], ends[1])]
    sources = {}
    for bit in range(5):
        level = (steps[0][1] >> bit & 1) * vdd
        points = [(0.0, level)]
        for _, code, switch, _, _ in steps[1:]:
            wanted = (code >> bit & 1) * vdd
            if wanted != level:
                points += [(switch, level), (switch + BANK_EDGE, wanted)]
                level = wanted
        sources[f"band{bit}"] = "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"
    return vctrl, sources


def bank_deck(bench, temp, coarse, ends, steps):
    vdd = bench.vdd
    vctrl, bands = bank_sources(steps, ends, vdd)
    sources = {name: f"{level:g}" for name, level in ring_controls(vdd, coarse, 0).items()} | bands
    lines = ring_circuit(bench, temp, f"REIF bank run at {temp:g} C, coarse {coarse}", vctrl, sources,
                         ("v(xcore.a)", "v(xcore.c)"))
    # Two time points 1e-14 s apart at a band switch printed as one with the
    # default eight digits, so the scale is written with twelve.
    lines += ["set numdgt=12", f"tran 10p {steps[-1][4]:.9g} 0 {BAND_MAX_STEP:.4g}",
              "let ring = v(xcore.a) - v(xcore.c)", "let vreg = v(xcore.vreg)", "let iring = i(v.xcore.vring)",
              f"wrdata bank_{coarse}.txt ring vreg iring", ".endc", ".end", ""]
    return "\n".join(lines)


def bank_level(times, out, vreg, iring, start, stop, threshold):
    edges = crossings(times, out, threshold, True, start, stop)
    if len(edges) < BANK_PERIODS + 1:
        raise BenchError(f"{len(edges)} rising edges between {start:.4g} and {stop:.4g} s, "
                         f"{BANK_PERIODS + 1} needed")
    return ring_level(times, out, vreg, iring, start, stop, threshold)


def bank_rows(bench, temp, band, ends, tag):
    """Every bank code at coarse 0, 1 and 3 with vctrl held at ends (vlo, vhi), one run a coarse code.

    Periods are taken where a - c rises through zero. The buffer output
    crosses mid-rail within one 33 ps time step, and its interpolated edges
    moved a code's frequency by up to 1% over two periods (tt, 27 C).
    """
    rows = []
    for coarse in COARSE_CODES:
        periods = [[predicted_period(band, coarse, code, level) for code in range(BANK_CODES)] for level in ends]
        steps, _ = bank_schedule(periods)
        bench.run(f"bank{tag}_{coarse}", bank_deck(bench, temp, coarse, ends, steps), [f"bank_{coarse}.txt"])
        waves = bench.waves(f"bank_{coarse}.txt")
        times = list(waves.values())[0]
        found = {}
        for end, code, _, begin, stop in steps:
            try:
                found[(end, code)] = bank_level(times, column(waves, "ring"), column(waves, "vreg"),
                                                column(waves, "iring"), begin, stop, 0.0)
            except BenchError as error:
                raise BenchError(f"bank run at {temp:g} C, coarse {coarse}, band {code}, "
                                 f"{('vlo', 'vhi')[end]} {ends[end]:.4f} V: {error}") from None
        rows += [(temp, coarse, code, ends[end], *found[(end, code)])
                 for end in (0, 1) for code in range(BANK_CODES)]
    return rows


# ============================================================================
# Regulator: pole, offset and supply rejection at several loads
# ============================================================================
LDO_LOW_HZ = 1e3


def rejection_db(supply_gain):
    """DC supply rejection in dB, positive when vreg moves less than vdd."""
    if not supply_gain > 0:
        raise BenchError("regulator supply gain is not positive")
    return -20 * math.log10(supply_gain)


def ldo_loads(band):
    currents = [row[6] for row in band]
    low, high = min(currents) * LDO_SPAN[0], max(currents) * LDO_SPAN[1]
    if not low > 0:
        raise BenchError("band runs gave no ring current")
    return [low * (high / low) ** (k / (LDO_LOADS - 1)) for k in range(LDO_LOADS)]


def ldo_deck(bench, temp, vctrl, loads):
    vdd = bench.vdd
    lines = [bench.preamble(f"REIF regulator runs at {temp:g} C", temp),
             f"vdd vdd 0 {vdd:.6f} ac 0",
             place(bench.ports, "xbias", "reif_bias",
                   {"vdd": "vdd", "vss": "0", "en": "vdd", "nbias": "nbias", "pbias": "pbias", "ncp": "ncp"}),
             f"vc vctrl 0 {vctrl:.6f} ac 1",
             place(bench.ports, "xldo", "reif_ldo",
                   {"vdd": "vdd", "vss": "0", "nbias": "nbias", "en": "vdd", "vctrl": "vctrl", "vreg": "vreg"}),
             f"rload vreg 0 {vctrl / loads[0]:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, load in enumerate(loads):
        lines += [f"alter rload = {vctrl / load:.6g}", "op", "let offset = v(vreg) - v(vctrl)",
                  "let iload = v(vreg) / " + f"{vctrl / load:.6g}", f"wrdata ldo_op{k}.txt offset iload",
                  "alter @vdd[acmag] = 0", "alter @vc[acmag] = 1", f"ac dec 20 {LDO_LOW_HZ:g} 3g",
                  "let gain = mag(v(vreg))", f"wrdata ldo_ac{k}.txt gain",
                  "alter @vc[acmag] = 0", "alter @vdd[acmag] = 1", f"ac lin 1 {LDO_LOW_HZ:g} {LDO_LOW_HZ:g}",
                  "let supply = mag(v(vreg))", f"wrdata ldo_psr{k}.txt supply"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ldo_rows(bench, temp, vctrl, loads, tag):
    outputs = [f"ldo_{kind}{k}.txt" for k in range(len(loads)) for kind in ("op", "ac", "psr")]
    bench.run(f"ldo{tag}", ldo_deck(bench, temp, vctrl, loads), outputs)
    rows = []
    for k in range(len(loads)):
        op = bench.waves(f"ldo_op{k}.txt")
        ac = bench.waves(f"ldo_ac{k}.txt")
        supply = column(bench.waves(f"ldo_psr{k}.txt"), "supply")[0]
        pole = cutoff(list(ac.values())[0], column(ac, "gain"))
        rows.append((temp, column(op, "iload")[0], pole, column(op, "offset")[0], rejection_db(supply)))
    return rows


# ============================================================================
# Detector and pump at zero phase error
# ============================================================================
def offset_deck(bench, temp, cases):
    vdd = bench.vdd
    ref_start = FIRST_EDGE - REFERENCE_EDGE / 2
    fb_start = FIRST_EDGE - FEEDBACK_EDGE / 2
    stop = FIRST_EDGE + 1.75 * PERIOD + 0.5e-9
    lines = [bench.preamble(f"REIF detector and pump at coincident edges, {temp:g} C", temp,
                            "method=trap rshunt=1e12 reltol=1e-4 trtol=1"),
             f"vdd vdd 0 {vdd:.6f}",
             place(bench.ports, "xbias", "reif_bias",
                   {"vdd": "vdd", "vss": "0", "en": "vdd", "nbias": "nbias", "pbias": "pbias", "ncp": "ncp"}),
             f"vrefsrc refsrc 0 pulse(0 {vdd:.6f} {ref_start:.6g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
             f"{PERIOD / 2 - REFERENCE_EDGE:.6g} {PERIOD:.6g})",
             f"rref refsrc ref {SOURCE_OHMS}",
             f"vfbsrc fbsrc 0 pulse(0 {vdd:.6f} {fb_start:.6g} {FEEDBACK_EDGE:g} {FEEDBACK_EDGE:g} "
             f"{PERIOD / 2 - FEEDBACK_EDGE:.6g} {PERIOD:.6g})",
             f"rfb fbsrc fb {SOURCE_OHMS}",
             place(bench.ports, "xpfd", "reif_pfd",
                   {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "rstb": "vdd", "up": "up", "upb": "upb",
                    "dn": "dn", "dnb": "dnb"}, optional=("rstb",)),
             place(bench.ports, "xcp", "reif_cp",
                   {"vdd": "vdd", "vss": "0", "ncp": "ncp", "pbias": "pbias", "up": "up", "upb": "upb", "dn": "dn",
                    "dnb": "dnb", "en": "vdd", **{f"sel{k}": f"sel{k}" for k in range(4)}, "out": "out"}),
             "* the filter node is held by a capacitor fed through a large resistor, so the",
             "* charge of one cycle shows as a voltage change",
             f"chold out 0 {HOLD_F:g}",
             f"rhold out hold {HOLD_OHMS:g}",
             f"vhold hold 0 {bench.vdd / 2:.6f}",
             *[f"vsel{k} sel{k} 0 0" for k in range(4)],
             ".save v(out) v(up) v(dn)",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (sel, vctrl) in enumerate(cases):
        for name, level in bits("sel", sel, 4, vdd).items():
            lines.append(f"alter v{name} dc = {level:g}")
        lines += [f"alter vhold dc = {vctrl:.6f}", f"tran 10p {stop:.6g} 0 1n",
                  f"wrdata offset{index}.txt v(out) v(up) v(dn)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_rows(bench, temp, levels, tag):
    cases = [(sel, vctrl) for sel in PUMP_SELS for vctrl in levels]
    bench.run(f"offset{tag}", offset_deck(bench, temp, cases), [f"offset{k}.txt" for k in range(len(cases))])
    rows, resets = [], []
    start = FIRST_EDGE + 0.75 * PERIOD
    stop = start + PERIOD
    # Mean current between the rising and the falling reference edge: leakage, and any slow tail of the
    # edge's charge (at ss and -40 C the tail carries more than the whole cycle's net charge).
    quiet = (FIRST_EDGE + PERIOD + 3e-9, FIRST_EDGE + 1.5 * PERIOD - 1e-9)
    for index, (sel, vctrl) in enumerate(cases):
        waves = bench.waves(f"offset{index}.txt")
        times = list(waves.values())[0]
        charge = held_charge(times, column(waves, "v(out)"), start, stop, HOLD_F, HOLD_OHMS, vctrl)
        leak = held_charge(times, column(waves, "v(out)"), *quiet, HOLD_F, HOLD_OHMS, vctrl) / (quiet[1] - quiet[0])
        rows.append((temp, sel, vctrl, charge, leak))
        resets.append(overlap_width(times, column(waves, "v(up)"), column(waves, "v(dn)"), bench.vdd / 2,
                                    start, stop))
    return rows, (temp, sum(resets) / len(resets))


# ============================================================================
# Divider: tap edge to output edge
# ============================================================================
def divider_deck(bench, temp, vring):
    vdd = bench.vdd
    cycle = 1 / TARGET_HZ
    edge = cycle / 4
    stop = RELEASE + DIVIDER_CYCLES * cycle
    lines = [bench.preamble(f"REIF divider delay at {temp:g} C", temp, "method=trap rshunt=1e12"),
             f"vdd vdd 0 {vdd:.6f}",
             "* ring-shaped complementary phases through the ring's own output resistance",
             f"vpsrc psrc 0 pulse(0 {vring:.4f} 0 {edge:.6g} {edge:.6g} {cycle / 2 - edge:.6g} {cycle:.6g})",
             f"vnsrc nsrc 0 pulse({vring:.4f} 0 0 {edge:.6g} {edge:.6g} {cycle / 2 - edge:.6g} {cycle:.6g})",
             "rp psrc inp 1k", "rn nsrc inn 1k",
             f"vring vring 0 {vring:.4f}",
             place(bench.ports, "xbuf", "reif_buf",
                   {"vdd": "vdd", "vreg": "vring", "vss": "0", "inp": "inp", "inn": "inn", "out": "out", "tap": "tap"}),
             "cout out 0 150f", "ctap tap 0 5f",
             place(bench.ports, "xdiv", "reif_div",
                   {"vdd": "vdd", "vss": "0", "clk": "tap", **{f"n{k}": f"n{k}" for k in range(4)}, "rstb": "rstb",
                    "out": "divout"}),
             *[f"vn{k} n{k} 0 {level:g}" for k, level in enumerate(bits("n", DIVIDER_RATIO, 4, vdd).values())],
             f"vrstb rstb 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 100e-12:.6g} {vdd:.6f})",
             "cdivout divout 0 10f",
             place(bench.ports, "xpfd", "reif_pfd",
                   {"vdd": "vdd", "vss": "0", "ref": "0", "fb": "divout", "rstb": "vdd", "up": "up", "upb": "upb",
                    "dn": "dn", "dnb": "dnb"}, optional=("rstb",)),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {stop:.6g} 0 {cycle / 50:.4g}",
             "wrdata divider.txt v(tap) v(divout)", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_row(bench, temp, vring, tag):
    bench.run(f"divider{tag}", divider_deck(bench, temp, vring), ["divider.txt"])
    waves = bench.waves("divider.txt")
    times = list(waves.values())[0]
    return (temp, edge_delay(times, column(waves, "v(tap)"), column(waves, "v(divout)"), bench.vdd / 2))


# ============================================================================
# Table file
# ============================================================================
def format_table(name, rows):
    lines = [f"table {name} {TABLE_COLUMNS[name]}"]
    width = len(TABLE_COLUMNS[name].split())
    for row in rows:
        if len(row) != width:
            raise BenchError(f"table {name}: row of {len(row)} values for {width} columns")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"table {name}: row {row} is not finite")
        lines.append(" ".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row))
    return "\n".join(lines)


def write_table(path, command, corner, temps, vdd, corner_temp, tables):
    text = [f"# generated by {command}",
            f"# corner {corner}, temperatures {' '.join(f'{t:g}' for t in temps)} C, schematic block runs",
            "# window: vlo_v and vhi_v are where lo and hi assert, hyst_v the mean of both comparators' hysteresis,",
            "# vlo_tap_v and vhi_tap_v the ladder taps that the presets drive; offset charge is positive into vctrl",
            "# and includes leak_a, the pump's current into vctrl between edges, over the whole cycle"]
    if tables["bank"]:
        text += ["# bank: every band code at the corner's own temperature, vctrl held at the window's vlo_v and vhi_v"]
    text += [f"param corner_temp_c {corner_temp:g}", f"param vdd_v {vdd:g}"]
    for name in TABLE_COLUMNS:
        if name == "bank" and not tables[name]:
            continue
        text += ["", format_table(name, tables[name])]
    Path(path).write_text("\n".join(text) + "\n")


# ============================================================================
# Corner
# ============================================================================
def band_levels(window):
    return [window["vlo_tap"] - WINDOW_MARGIN, window["vmid"], window["vhi_tap"] + WINDOW_MARGIN]


def corner_tables(bench, temps, log, bank):
    """Every table at each temperature; the bank rows, when bank is set, at the corner's own only.

    Returns the tables and the bank runs' time in seconds.
    """
    tables = {name: [] for name in TABLE_COLUMNS}
    bank_seconds = 0.0
    for temp in temps:
        tag = f"_{temp:g}".replace("-", "m")
        started = time.monotonic()
        windows = static_runs(bench, temp, tag)
        nominal = windows[1]
        levels = band_levels(nominal)
        ends = [nominal["vlo_tap"], nominal["vhi_tap"]]
        tables["pump"] += pump_rows(bench, temp, [levels[0], *ends, levels[-1]], tag)
        tables["filter"].append(filter_row(bench, temp))
        tables["window"] += window_rows(bench, temp, windows, tag)
        log(f"{temp:g} C static and window runs", started)

        started = time.monotonic()
        offset, reset = offset_rows(bench, temp, ends, tag)
        tables["offset"] += offset
        tables["pfd"].append(reset)
        tables["divider"].append(divider_row(bench, temp, nominal["vmid"], tag))
        log(f"{temp:g} C detector, pump and divider runs", started)

        started = time.monotonic()
        band = band_rows(bench, temp, levels, tag)
        tables["band"] += band
        tables["ldo"] += ldo_rows(bench, temp, nominal["vmid"], ldo_loads(band), tag)
        log(f"{temp:g} C band and regulator runs", started)

        # Tracking steps the bank when vctrl reaches a trip level, so the bank
        # rows hold vctrl there, not at the ladder taps.
        if bank and temp == bench.corner_temp:
            started = time.monotonic()
            trips = next(row for row in tables["window"] if row[0] == temp and row[1] == nominal["vdd"])
            tables["bank"] += bank_rows(bench, temp, band, (trips[2], trips[4]), tag)
            bank_seconds = time.monotonic() - started
            log(f"{temp:g} C bank runs", started)
    return tables, bank_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="REIF block runs at one corner, written as loop model tables")
    parser.add_argument("--out", help="table file (default: SIGNOFF_DIR/tables.txt)")
    parser.add_argument("--rundir", help="run folder (default: SIGNOFF_DIR/tables)")
    parser.add_argument("--corner-temp-only", action="store_true",
                        help="only the corner's own temperature and no bank rows, for the loop bench")
    parser.add_argument("--bank", action="store_true", help="bank rows with --corner-temp-only too")
    options = parser.parse_args(argv)
    environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in
                   ("header", "netlist", "dir", "corner", "vdd", "temp")}
    missing = [f"SIGNOFF_{name.upper()}" for name, value in environment.items() if not value]
    if missing:
        print(f"tables: {' '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        vdd, corner_temp = float(environment["vdd"]), float(environment["temp"])
    except ValueError:
        print("tables: SIGNOFF_VDD and SIGNOFF_TEMP must be numbers", file=sys.stderr)
        return 1
    out = Path(options.out or Path(environment["dir"]) / "tables.txt")
    folder = Path(options.rundir or Path(environment["dir"]) / "tables")
    temps = [corner_temp] if options.corner_temp_only else sorted({corner_temp, *END_TEMPS})
    command = "python3 bench/tables.py" + (" --corner-temp-only" if options.corner_temp_only else "")
    command += " --bank" if options.bank else ""
    bank = options.bank or not options.corner_temp_only

    started = time.monotonic()

    def log(what, since):
        print(f"tables: {what} took {time.monotonic() - since:.1f} s", file=sys.stderr)

    try:
        bench = Bench(environment["header"], environment["netlist"], folder, vdd, corner_temp)
        tables, bank_seconds = corner_tables(bench, temps, log, bank)
        write_table(out, command, environment["corner"], temps, vdd, corner_temp, tables)
    except (BenchError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables_minutes = {(time.monotonic() - started) / 60:.2f}")
    if bank:
        print(f"bank_minutes = {bank_seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
