#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py   ring ISF and block noise tables for the jitter estimate
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

TARGET_HZ = 600e6
KICKS = 32
KICK_SPACING = 4            # ring cycles between kicks
KICK_WIDTH_S = 8e-12        # flat top plus one edge
KICK_C = 3.2e-15            # about 1% of the net's charge swing
SETTLE_S = 40e-9
STEPS_PER_CYCLE = 200
TRIM_PASSES = 3
TRIM_SLOPE = 1.8e9          # Hz/V, a middle Kvco; three passes converge from 1.2 to 2.5 GHz/V
VCTRL_LOW, VCTRL_HIGH = 0.6, 1.3
NOISE_PHASES = 16
MID_BAND = 16
NETS = 4
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class BenchError(Exception):
    pass


# ============================================================================
# Table file
# ============================================================================
def read_tables(path):
    params, blocks, open_name = {}, {}, None
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "param":
            if len(words) != 3:
                raise BenchError(f"{where}: param needs a name and one number")
            params[words[1]] = number_of(words[2], where)
            open_name = None
        elif words[0] == "table":
            if len(words) < 3:
                raise BenchError(f"{where}: table needs a name and columns")
            open_name = words[1]
            blocks[open_name] = {"columns": words[2:], "rows": []}
        else:
            if open_name is None:
                raise BenchError(f"{where}: row outside a table")
            block = blocks[open_name]
            if len(words) != len(block["columns"]):
                raise BenchError(f"{where}: row has {len(words)} values, table has {len(block['columns'])} columns")
            block["rows"].append([number_of(word, where) for word in words])
    return params, blocks


def number_of(word, where):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{where}: not a number: {word}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: not a finite number: {word}")
    return value


def format_table(name, columns, rows, comment=None):
    lines = [f"# {comment}"] if comment else []
    lines.append("table " + " ".join([name, *columns]))
    for row in rows:
        if len(row) != len(columns):
            raise BenchError(f"table {name}: row of {len(row)} values for {len(columns)} columns")
        lines.append(" ".join(f"{value:.6g}" for value in row))
    return "\n".join(lines) + "\n"


# ============================================================================
# Operating point from the band table
# ============================================================================
def column_of(block, name):
    if name not in block["columns"]:
        raise BenchError(f"band table has no column {name}")
    return block["columns"].index(name)


def pick_point(blocks, temp_c, vdd):
    """Code that puts 600 MHz nearest the window midpoint at temp_c, and a starting vctrl."""
    if "band" not in blocks:
        raise BenchError("no band table in the table file, and no --coarse --band --vctrl given")
    band = blocks["band"]
    k_temp, k_coarse, k_band = column_of(band, "temp_c"), column_of(band, "coarse"), column_of(band, "band")
    k_vctrl, k_freq = column_of(band, "vctrl_v"), column_of(band, "freq_hz")
    rows = [row for row in band["rows"] if abs(row[k_temp] - temp_c) < 1e-6]
    if not rows:
        raise BenchError(f"band table has no rows at {temp_c} C")
    vmid = 0.5 * vdd
    if "window" in blocks:
        window = blocks["window"]
        k_wtemp, k_wvdd, k_vmid = column_of(window, "temp_c"), column_of(window, "vdd_v"), column_of(window, "vmid_v")
        near = [row for row in window["rows"] if abs(row[k_wtemp] - temp_c) < 1e-6]
        if near:
            vmid = min(near, key=lambda row: abs(row[k_wvdd] - vdd))[k_vmid]
    best = None
    for coarse in sorted({int(row[k_coarse]) for row in rows}):
        # frequency at the midpoint for each band of this coarse setting
        bands = []
        for band_code in sorted({int(row[k_band]) for row in rows if int(row[k_coarse]) == coarse}):
            points = sorted((row[k_vctrl], row[k_freq]) for row in rows
                            if int(row[k_coarse]) == coarse and int(row[k_band]) == band_code)
            if len(points) < 2:
                continue
            volts, freqs = [v for v, _ in points], [f for _, f in points]
            slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
            if slope <= 0:
                raise BenchError(f"band table: frequency falls with vctrl at coarse {coarse} band {band_code}")
            bands.append((band_code, float(numpy.interp(vmid, volts, freqs)), slope))
        if not bands:
            continue
        # Log frequency is close to linear in the bank code. As the logic's
        # search does, the coarse code is the one nearest the target at the
        # bank's mid-code, and the bank code then comes nearest.
        codes = numpy.arange(bands[0][0], bands[-1][0] + 1)
        logs = numpy.interp(codes, [b for b, _, _ in bands], [math.log(f) for _, f, _ in bands])
        middle = abs(float(numpy.interp(MID_BAND, codes, logs)) - math.log(TARGET_HZ))
        index = int(numpy.argmin(numpy.abs(logs - math.log(TARGET_HZ))))
        choice = int(codes[index])
        slope = min(bands, key=lambda entry: abs(entry[0] - choice))[2]
        miss = abs(logs[index] - math.log(TARGET_HZ))
        vctrl = vmid + (TARGET_HZ - math.exp(logs[index])) / slope
        if best is None or middle < best[0]:
            best = (middle, coarse, choice, vctrl, miss)
    if best is None:
        raise BenchError(f"band table has no code with two vctrl points at {temp_c} C")
    if best[4] > math.log(1.25):
        raise BenchError(f"no code in the band table comes within 25% of {TARGET_HZ / 1e6:.0f} MHz at {temp_c} C")
    return best[1], best[2], min(max(best[3], VCTRL_LOW), VCTRL_HIGH)


# ============================================================================
# Waveform measurements
# ============================================================================
def crossings(time_s, volts, level):
    """Rising crossings of level, linearly interpolated."""
    time_s, volts = numpy.asarray(time_s), numpy.asarray(volts)
    below = volts[:-1] < level
    index = numpy.nonzero(below & (volts[1:] >= level))[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def kick_response(reference, kicked, kick_times, kick_c, settle_cycles=2):
    """Phase shift per coulomb of each kick, and the kick's phase in the cycle.

    reference and kicked are rising crossing times of the kicked net in the
    unkicked and kicked runs. Phase is positive ahead, so an earlier edge after
    a kick is a positive shift. The phase origin is the net's rising crossing.
    """
    reference, kicked = numpy.asarray(reference), numpy.asarray(kicked)
    kick_times = numpy.asarray(kick_times)
    if len(reference) < 8 or len(reference) != len(kicked):
        raise BenchError(f"kicked run has {len(kicked)} edges, unkicked run {len(reference)}")
    period = float(numpy.median(numpy.diff(reference)))
    lag = kicked - reference
    if numpy.max(numpy.abs(lag)) > 0.25 * period:
        raise BenchError("kicked and unkicked edges do not pair (a kick slipped a cycle)")
    if kick_times[0] < reference[1] or kick_times[-1] > reference[-1] - (settle_cycles + 1) * period:
        raise BenchError("kicks fall outside the edges of the unkicked run")

    def settled_lag(start, stop):
        chosen = (reference > start + settle_cycles * period) & (reference < stop)
        if not numpy.any(chosen):
            raise BenchError("no settled edge between two kicks; the kicks are too close")
        return float(numpy.mean(lag[chosen]))

    bounds = [*kick_times, reference[-1] + period]
    before = settled_lag(reference[0] - period, kick_times[0]) if kick_times[0] > reference[0] + (settle_cycles + 1) * period \
        else float(lag[0])
    phases, shifts = [], []
    for k, kick in enumerate(kick_times):
        after = settled_lag(kick, bounds[k + 1])
        edge = reference[numpy.searchsorted(reference, kick) - 1]
        local = reference[numpy.searchsorted(reference, kick)] - edge
        phases.append(2 * math.pi * ((kick - edge) / local % 1.0))
        shifts.append(-2 * math.pi * (after - before) / period / kick_c)
        before = after
    return numpy.array(phases), numpy.array(shifts), period


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series; returns (dc, [(cos, sin), ...])."""
    phases, values = numpy.asarray(phases), numpy.asarray(values)
    if len(phases) < 2 * harmonics + 2:
        raise BenchError(f"{len(phases)} samples cannot fit {harmonics} harmonics")
    columns = [numpy.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [numpy.cos(n * phases), numpy.sin(n * phases)]
    solution = numpy.linalg.lstsq(numpy.stack(columns, axis=1), values, rcond=None)[0]
    return solution[0], [(solution[2 * n - 1], solution[2 * n]) for n in range(1, harmonics + 1)]


def fourier_eval(fit, phases):
    dc, pairs = fit
    phases = numpy.asarray(phases, dtype=float)
    out = numpy.full_like(phases, dc)
    for n, (a, b) in enumerate(pairs, 1):
        out += a * numpy.cos(n * phases) + b * numpy.sin(n * phases)
    return out


def fourier_rms(fit):
    dc, pairs = fit
    return math.sqrt(dc * dc + 0.5 * sum(a * a + b * b for a, b in pairs))


def white_flicker_fit(freq_hz, psd):
    """Fit psd = white + flicker / f, each term non-negative, in relative error."""
    freq_hz, psd = numpy.asarray(freq_hz, dtype=float), numpy.asarray(psd, dtype=float)
    if len(freq_hz) < 3 or numpy.any(psd <= 0) or numpy.any(freq_hz <= 0) or not numpy.all(numpy.isfinite(psd)):
        raise BenchError("noise spectrum is empty, short, or not positive")
    basis = numpy.stack([1 / psd, 1 / (freq_hz * psd)], axis=1)
    white, flicker = numpy.linalg.lstsq(basis, numpy.ones_like(psd), rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(numpy.sum(1 / (freq_hz * psd)) / numpy.sum(1 / (freq_hz * psd) ** 2))
    elif flicker < 0:
        white, flicker = float(numpy.sum(1 / psd) / numpy.sum(1 / psd ** 2)), 0.0
    model = white + flicker / freq_hz
    return float(white), float(flicker), float(numpy.max(numpy.abs(numpy.log(model / psd))))


CONTRIBUTION_PART = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")


def read_raw(path):
    """Vectors of an ASCII rawfile with real values."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        start = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
        stop = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
        names = [line.split()[1] for line in lines[start + 1:stop]]
        tokens = " ".join(lines[stop + 1:]).split()
        width = len(names) + 1
        if not names or len(tokens) % width:
            raise ValueError
        values = numpy.array([float(token) for k, token in enumerate(tokens) if k % width], dtype=float)
    except (StopIteration, IndexError, ValueError):
        raise BenchError(f"{path.name} is not a readable ASCII rawfile") from None
    return names, values.reshape(-1, len(names))


def share_of(names, data, instance):
    """Output noise power of every device under instance, against the total.

    A device's total is the vector without a part suffix (.id, .1overf and so
    on); the totals of all devices must add up to onoise_spectrum.
    """
    totals = [k for k, name in enumerate(names)
              if name.startswith("onoise") and name != "onoise_spectrum" and not CONTRIBUTION_PART.search(name)]
    if "onoise_spectrum" not in names or not totals:
        raise BenchError("noise rawfile has no device contributions")
    whole = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(data[:, k] ** 2 for k in totals)
    if numpy.max(numpy.abs(summed / whole - 1)) > 0.02:
        raise BenchError("device contributions do not add up to the output noise")
    part = sum((data[:, k] ** 2 for k in totals if f".{instance}." in names[k]), numpy.zeros(len(whole)))
    return data[:, 0], whole, part


# ============================================================================
# Decks
# ============================================================================
def code_sources(coarse, band, level):
    lines = [f"vband{k} band{k} 0 {level if band >> k & 1 else 0}" for k in range(5)]
    lines += [f"vcoarse{k} coarse{k} 0 {level if coarse >> k & 1 else 0}" for k in range(2)]
    return "\n".join(lines)


def isf_deck(env, point, files):
    coarse, band, vctrl = point
    period = 1 / TARGET_HZ
    first = SETTLE_S + 0.3 * period
    tmax = period / STEPS_PER_CYCLE
    amplitude = KICK_C / KICK_WIDTH_S
    edge = 2e-12
    return f"""* ring ISF by charge kicks into net a, unkicked and kicked runs
.include {env['header']}
.include {env['netlist']}

* supplies and held controls
vdd   vdd   0 {env['vdd']}
ven   en    0 {env['vdd']}
vctl  vctrl 0 {vctrl:.6f}
{code_sources(coarse, band, env['vdd'])}

* bias, regulator, ring and its buffers as in reif_core; vring reads the ring's current
xbias vdd 0 en nbias pbias ncp reif_bias
xldo  vdd 0 nbias en vctrl vreg reif_ldo
vring vreg vring 0
xosc  vring 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc
xbuf0 vdd vring 0 a c out0 tap0 reif_buf
xbuf1 vdd vring 0 b d out1 tap1 reif_buf
xbuf2 vdd vring 0 c a out2 tap2 reif_buf
xbuf3 vdd vring 0 d b out3 tap3 reif_buf
cout0 out0 0 150f
cout1 out1 0 150f
cout2 out2 0 150f
cout3 out3 0 150f
cwvreg vreg 0 30f

* Every tap carries a copy of the divider's clock input, so the ring stays
* periodic at its own frequency and every kick sees the same cycle.
{tap_loads()}

* kick, off until the period is known
ikick 0 a pulse(0 0 {first:.6e} {edge:.1e} {edge:.1e} {KICK_WIDTH_S - edge:.1e} {period:.6e})

* 1 mV between b and d starts the ring
.ic v(vreg)={vctrl:.4f} v(a)={vctrl:.4f} v(c)=0 v(b)={vctrl / 2 + 0.001:.4f} v(d)={vctrl / 2:.4f}

.control
set num_threads=1
option reltol=1e-4

* vctrl trim toward the target, a fixed-slope step a pass
set vc = "{vctrl:.6f}"
repeat {TRIM_PASSES}
  alter vctl dc = $vc
  tran 1p {SETTLE_S:.6e} 0 {tmax:.6e}
  meas tran tedge1 when v(a)=0.4 rise=8
  meas tran tedge2 when v(a)=0.4 rise=22
  let cycle = (tedge2 - tedge1) / 14
  let next = $vc + ({TARGET_HZ:.6e} - 1 / cycle) / {TRIM_SLOPE:.6e}
  if next > {VCTRL_HIGH}
    let next = {VCTRL_HIGH}
  end
  if next < {VCTRL_LOW}
    let next = {VCTRL_LOW}
  end
  set simulated = "$vc"
  set vc = "$&next"
end
alter vctl dc = $simulated

* kicks at 1/{KICKS} of a cycle further each time
let spacing = cycle * ({KICK_SPACING} + 1 / {KICKS})
let stop = {first:.6e} + ({KICKS} * spacing) + cycle
* shell variables, because vectors stay behind in the plot of the first run
set spacing = "$&spacing"
set stop = "$&stop"
alter @ikick[pulse] = [ 0 0 {first:.6e} {edge:.1e} {edge:.1e} {KICK_WIDTH_S - edge:.1e} $spacing ]
tran 1p $stop 0 {tmax:.6e}
wrdata {files['reference']} v(a) v(b) v(c) v(d) v(vreg) i(vring)
alter @ikick[pulse] = [ 0 {amplitude:.6e} {first:.6e} {edge:.1e} {edge:.1e} {KICK_WIDTH_S - edge:.1e} $spacing ]
tran 1p $stop 0 {tmax:.6e}
wrdata {files['kicked']} v(a)
echo "kick_spacing_s $spacing vctrl_v $simulated" > {files['spacing']}
quit 0
.endc
.end
"""


def tap_loads():
    lines = []
    for k in range(4):
        lines += [f"xtapn{k} 0 tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xtapp{k} vdd tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                  f"cwtap{k} tap{k} 0 5f"]
    return "\n".join(lines)


def noise_deck(env, point, bias_points, ring_current, files):
    coarse, band, vctrl = point
    first = bias_points[0]
    load = first["vreg"] / ring_current
    runs = []
    plot = 0

    def noise(output, source, sweep, target, raw=None):
        nonlocal plot
        plot += 2
        runs.append(f"noise v({output}) {source} {sweep}" + (" 1" if raw else ""))
        runs.append(f"wrdata {target} noise{plot - 1}.onoise_spectrum")
        if raw:
            runs.extend([f"setplot noise{plot - 1}", f"write {raw}"])

    sweep = "dec 5 1k 100meg"
    fine = "dec 10 1k 100meg"

    # ring net a at each bias point
    for k, bias in enumerate(bias_points):
        for net in ("a", "b", "c", "d", "vreg"):
            runs.append(f"alter vhold{net} dc = {bias[net]:.6f}")
        noise("sensea", "vholda", sweep, files["ring"].format(k))

    # pump, both paths on, every select code
    for sel in range(16):
        for bit in range(4):
            runs.append(f"alter vsel{bit} dc = {env['vdd'] if sel >> bit & 1 else 0}")
        noise("sensepump", "vholdpump", "dec 5 1k 10g", files["pump"].format(sel))

    # regulator with vctrl held, and the filter
    noise("vregl", "vctrll", fine, files["regulator"], files["regulator_raw"])
    noise("vfilter", "ifilter", fine, files["filter"])
    runs.append(f"ac {fine}")
    runs.append(f"wrdata {files['impedance']} v(vfilter)")
    runs.append(f"wrdata {files['regulation']} v(vregl)")
    control = "\n".join(runs)

    return f"""* device noise of the ring at bias points, pump, regulator and filter
.include {env['header']}
.include {env['netlist']}

vdd  vdd 0 {env['vdd']}
ven  en  0 {env['vdd']}
vdis dis 0 0
xbias vdd 0 en nbias pbias ncp reif_bias

* ring with every net held; sensea reads the current into net a (1 V/A)
{code_sources(coarse, band, env['vdd'])}
xosc  vregh 0 ah bh ch dh band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc
vholdvreg vregh 0 dc {first['vreg']:.6f}
vholda ah 0 dc {first['a']:.6f} ac 1
vholdb bh 0 dc {first['b']:.6f}
vholdc ch 0 dc {first['c']:.6f}
vholdd dh 0 dc {first['d']:.6f}
hsensea sensea 0 vholda 1

* pump with up and down both on, output held at vctrl
xcp vdd 0 ncp pbias vdd 0 vdd 0 en sel0 sel1 sel2 sel3 pumpout reif_cp
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vholdpump pumpout 0 dc {vctrl:.6f} ac 1
hsensepump sensepump 0 vholdpump 1

* regulator, vctrl held, loaded to the ring's average current
xldo vdd 0 nbias en vctrll vregl reif_ldo
vctrll vctrll 0 dc {vctrl:.6f} ac 1
rload vregl 0 {load:.6g} noisy=0

* filter driven by a current; the high resistor only sets its DC level
xlpf vfilter 0 reif_lpf
ifilter 0 vfilter dc 0 ac 1
rfilter vfilter vfix 1e12 noisy=0
vfix vfix 0 dc {vctrl:.6f}

.control
set num_threads=1
* KLU cannot run .noise, so Sparse is asked for whatever the header sets
option sparse
set filetype=ascii
{control}
quit 0
.endc
.end
"""


def run_spice(rundir, name, deck, limit_s):
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / f"{name}.spice").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(rundir))
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=rundir, env=environment,
                              capture_output=True, text=True, timeout=limit_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} run exceeded {limit_s} s") from None
    (rundir / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} run failed (exit {done.returncode}), see {rundir / (name + '.log')}")
    for line in (done.stdout + done.stderr).split("\n"):
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name} run: {line.strip()}")
    return time.time() - started


def load_columns(path, count):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 2 * count or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path.name} is short or garbled")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def load_complex(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != 3 or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path.name} is short or garbled")
    return data[:, 0], data[:, 1], data[:, 2]


# ============================================================================
# Bench
# ============================================================================
def measure(env, point, rundir, temp_c):
    files = {"reference": "isf_reference.txt", "kicked": "isf_kicked.txt", "spacing": "isf_spacing.txt"}
    minutes = {"isf": run_spice(rundir, "isf", isf_deck(env, point, files), 1200)}

    # kick response
    time_b, (va, vb, vc, vd, vreg, supply) = load_columns(rundir / files["reference"], 6)
    time_c, (va_kicked,) = load_columns(rundir / files["kicked"], 1)
    steady = time_b > SETTLE_S
    level = 0.5 * (va[steady].max() + va[steady].min())
    reference, kicked = crossings(time_b, va, level), crossings(time_c, va_kicked, level)
    words = (rundir / files["spacing"]).read_text().split() if (rundir / files["spacing"]).exists() else []
    if len(words) != 4 or words[0] != "kick_spacing_s" or words[2] != "vctrl_v":
        raise BenchError(f"{files['spacing']} is missing or garbled")
    spacing, vctrl = float(words[1]), float(words[3])
    point = (point[0], point[1], vctrl)
    first = SETTLE_S + 0.3 / TARGET_HZ
    kick_times = first + spacing * numpy.arange(KICKS) + 0.5 * KICK_WIDTH_S
    phases, shifts, period = kick_response(reference, kicked, kick_times, KICK_C)
    if abs(period * TARGET_HZ - 1) > 0.02:
        raise BenchError(f"ring runs at {1e-6 / period:.1f} MHz after the vctrl trim, not {TARGET_HZ / 1e6:.0f} MHz "
                         f"(vctrl {vctrl:.3f} V); choose another code")
    fit = fourier_fit(phases, shifts, 6)

    # Net capacitance from the step a kick leaves on net a. By then earlier
    # kicks have moved the kicked run, so it is compared with the unkicked run
    # shifted by the lag of the last edge before the kick.
    starts = kick_times - 0.5 * KICK_WIDTH_S
    ends = starts + KICK_WIDTH_S + 2e-12
    lags = (kicked - reference)[numpy.searchsorted(reference, starts) - 1]
    steps = (numpy.interp(ends, time_c, va_kicked) - numpy.interp(ends - lags, time_b, va)) \
        - (numpy.interp(starts, time_c, va_kicked) - numpy.interp(starts - lags, time_b, va))
    net_cap = KICK_C / float(numpy.median(steps))
    swing = float(va[steady].max() - va[steady].min())
    charge = net_cap * swing
    ring_current = float(numpy.mean(supply[steady]))

    # bias points through one cycle after the settle
    origin = reference[numpy.searchsorted(reference, SETTLE_S)]
    bias_phases = 2 * math.pi * numpy.arange(NOISE_PHASES) / NOISE_PHASES
    bias_times = origin + bias_phases / (2 * math.pi) * period
    bias_points = [{net: float(numpy.interp(t, time_b, wave))
                    for net, wave in zip(("a", "b", "c", "d", "vreg"), (va, vb, vc, vd, vreg))} for t in bias_times]

    # device noise
    noise_files = {"ring": "noise_ring_{}.txt", "pump": "noise_pump_{}.txt", "regulator": "noise_regulator.txt",
                   "filter": "noise_filter.txt", "impedance": "filter_impedance.txt",
                   "regulation": "regulator_transfer.txt", "regulator_raw": "noise_regulator.raw"}
    minutes["noise"] = run_spice(rundir, "noise", noise_deck(env, point, bias_points, ring_current, noise_files), 900)

    ring_rows = []
    for k, bias_phase in enumerate(bias_phases):
        freq, (density,) = load_columns(rundir / noise_files["ring"].format(k), 1)
        white, flicker, _ = white_flicker_fit(freq, density ** 2)
        ring_rows.append([temp_c, bias_phase, white, flicker])
    pump_rows = []
    for sel in range(16):
        freq, (density,) = load_columns(rundir / noise_files["pump"].format(sel), 1)
        pump_rows += [[temp_c, sel, f, d * d] for f, d in zip(freq, density)]
    freq, whole, bias = share_of(*read_raw(rundir / noise_files["regulator_raw"]), "xbias")
    regulator_rows = [[temp_c, f, w, b] for f, w, b in zip(freq, whole, bias)]
    freq, (filtered,) = load_columns(rundir / noise_files["filter"], 1)
    freq_z, z_re, z_im = load_complex(rundir / noise_files["impedance"])
    if len(freq_z) != len(freq) or numpy.max(numpy.abs(freq_z / freq - 1)) > 1e-6:
        raise BenchError("filter noise and impedance sweeps differ")
    filter_rows = [[temp_c, f, d * d, re, im] for f, d, re, im in zip(freq, filtered, z_re, z_im)]
    freq_h, h_re, h_im = load_complex(rundir / noise_files["regulation"])
    regulation = numpy.hypot(h_re, h_im)
    below = numpy.nonzero(regulation < regulation[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise BenchError("regulator transfer has no -3 dB point below 100 MHz")
    k = int(below[0])
    share = (regulation[k - 1] - regulation[0] / math.sqrt(2)) / (regulation[k - 1] - regulation[k])
    pole = float(freq_h[k - 1] * (freq_h[k] / freq_h[k - 1]) ** share)
    boltzmann = 1.380649e-23
    thermal = numpy.median(filtered ** 2 / (4 * boltzmann * (temp_c + 273.15) * z_re))

    isf_rows = [[temp_c, p, s] for p, s in sorted(zip(phases, shifts))]
    fitted = fourier_eval(fit, bias_phases)
    gamma = numpy.array(shifts) * charge
    summary = {
        "freq": 1 / period, "net_cap": net_cap, "swing": swing, "charge": charge, "ring_current": ring_current,
        "gamma_rms": fourier_rms(fit) * charge, "gamma_dc": fit[0] * charge, "thermal": thermal,
        "gamma_spread": float(numpy.std(gamma)), "minutes": minutes, "pole": pole,
    }
    text = [f"# jitter sources at {temp_c:g} C, coarse {point[0]} band {point[1]} vctrl {point[2]:.4f} V "
            "(bench/jitter.py, schematic, estimate)",
            f"param isf_temp_c      {temp_c:.6g}",
            f"param isf_coarse      {point[0]}",
            f"param isf_band        {point[1]}",
            f"param isf_vctrl_v     {point[2]:.6g}",
            f"param isf_freq_hz     {1 / period:.6g}",
            f"param isf_kick_c      {KICK_C:.6g}",
            f"param isf_net_cap_f   {net_cap:.6g}",
            f"param isf_qmax_c      {charge:.6g}",
            f"param isf_gamma_rms   {summary['gamma_rms']:.6g}",
            f"param isf_gamma_dc    {summary['gamma_dc']:.6g}",
            f"param isf_nets        {NETS}",
            f"param noise_ring_current_a {ring_current:.6g}",
            f"param noise_filter_thermal_ratio {thermal:.6g}",
            f"param noise_regulator_pole_hz {pole:.6g}",
            f"param noise_regulator_load_a {ring_current:.6g}",
            ""]
    text.append(format_table("isf_kick", ["temp_c", "phase_rad", "dphi_per_c"], isf_rows,
                             "phase shift per coulomb into net a, phase 0 at its rising mid-swing crossing"))
    text.append(format_table("isf", ["temp_c", "phase_rad", "dphi_per_c"],
                             [[temp_c, p, h] for p, h in zip(bias_phases, fitted)],
                             "Fourier fit of isf_kick (6 harmonics) at the noise bias points"))
    text.append(format_table("noise_ring", ["temp_c", "phase_rad", "white_a2_per_hz", "flicker_a2"], ring_rows,
                             "short-circuit noise current into net a with every net held at the bias point"))
    text.append(format_table("noise_pump", ["temp_c", "sel", "freq_hz", "a2_per_hz"], pump_rows,
                             "pump output noise current, up and down paths both on"))
    text.append(format_table("noise_filter", ["temp_c", "freq_hz", "voc_v2_per_hz", "z_re_ohm", "z_im_ohm"],
                             filter_rows, "open-circuit noise and impedance of reif_lpf at vctrl"))
    text.append(format_table("noise_regulator", ["temp_c", "freq_hz", "vreg_v2_per_hz", "bias_v2_per_hz"], regulator_rows,
                             "regulator output noise, vctrl held, loaded to the ring's current; the part from reif_bias"))
    return "\n".join(text), summary


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    env = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{names[key]} {env[key]} is not a file")
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    return env


def main():
    parser = argparse.ArgumentParser(description="append the ring ISF and block noise tables for the jitter estimate")
    parser.add_argument("--table", required=True, help="table file to append to")
    parser.add_argument("--rundir", help="run folder (default: $SIGNOFF_DIR/jitter)")
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    arguments = parser.parse_args()
    try:
        env = environment()
        table = Path(arguments.table)
        params, blocks = read_tables(table) if table.exists() else ({}, {})
        if any(name.startswith(("isf", "noise")) for name in [*params, *blocks]):
            raise BenchError(f"{table} already holds jitter tables")
        given = [arguments.coarse, arguments.band, arguments.vctrl]
        if all(value is not None for value in given):
            point = (arguments.coarse, arguments.band, arguments.vctrl)
        elif any(value is not None for value in given):
            raise BenchError("give --coarse, --band and --vctrl together")
        else:
            point = pick_point(blocks, env["temp"], env["vdd"])
        if arguments.rundir:
            rundir = Path(arguments.rundir)
        elif os.environ.get("SIGNOFF_DIR"):
            rundir = Path(os.environ["SIGNOFF_DIR"]) / "jitter"
        else:
            raise BenchError("no --rundir and no SIGNOFF_DIR")
        rundir.mkdir(parents=True, exist_ok=True)
        env["header"] = str(Path(env["header"]).resolve())
        env["netlist"] = str(Path(env["netlist"]).resolve())
        text, summary = measure(env, point, rundir.resolve(), env["temp"])
    except (BenchError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    with table.open("a") as stream:
        stream.write("\n" + text)
    print(f"jitter: ring {summary['freq'] / 1e6:.1f} MHz, net {summary['net_cap'] * 1e15:.0f} fF, "
          f"swing {summary['swing']:.3f} V, Gamma_rms {summary['gamma_rms']:.3f}, Gamma_dc {summary['gamma_dc']:.4f}, "
          f"filter noise / 4kTRe(Z) {summary['thermal']:.3f}, runs "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in summary["minutes"].items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
