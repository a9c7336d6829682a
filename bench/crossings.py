#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   crossing runs: filter, vco bench and summary
# ----------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_FINITE = r"[-+]?(?:nan|inf(?:inity)?)"
VALUE = rf"(?:{NUMBER}|{NOT_FINITE})"

# meas and print output: name = value, then at=, from=, to=, targ= or trig=
ASSIGNED = re.compile(rf"^\s*([A-Za-z_][\w.\[\]()#@:]*)\s*=\s*({VALUE})"
                      rf"((?:\s+(?:at|from|to|targ|trig)=\s*{VALUE})*)\s*$", re.I)

# echoed rows: a tag in capitals, then names and numbers
TAGGED = re.compile(r"^[A-Z][A-Z_]+$")
WORD = re.compile(r"^[A-Za-z_][\w.]*$")
NUMBER_ONLY = re.compile(rf"^{NUMBER}$")
NOT_FINITE_ONLY = re.compile(rf"^{NOT_FINITE}$", re.I)

# ngspice words for a run that went wrong; a failed meas keeps its old value,
# so it counts as trouble too
TROUBLE = re.compile(r"\berror\b|failed|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"no such vector|is not available", re.I)
# ngspice tries dynamic or true gmin stepping, then source stepping, for an
# operating point; a method that fails is only a warning when a later one in
# the same log completes.
STEPPING_FAILED = re.compile(r"^\s*Warning: (?:Dynamic gmin|True gmin|gmin|source) stepping failed\s*$", re.I)
STEPPING_DONE = re.compile(r"^\s*Note: (?:Dynamic gmin|True gmin|gmin|source) stepping completed\s*$", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\w+)\s|\.?meas\w*\s+\w+\s+(\w+)\s.*failed!)", re.I)

# reif_div_count looks for one output edge past the last that it counts; that
# meas failing is the divider working, and the deck prints spurious 0 for it.
EXPECTED_FAILURES = {"reif_div_count": {"extra"}}

# The vco bench's own lines start with "# " and name a phase error in every
# start case, so they are read for figures but not for trouble. Its ngspice
# logs stay in their own files and a failed run exits non-zero.
BENCH_COMMENTS = {"vco"}

# the vco bench's notes on figures it could not give
BENCH_NOTE = re.compile(r"^vco bench: ")


class CrossingError(Exception):
    pass


# ============================================================================
# Figures of one log
# ============================================================================
def is_number(word):
    return bool(NUMBER_ONLY.match(word))


def is_value(word):
    return is_number(word) or bool(NOT_FINITE_ONLY.match(word))


def figure_line(line):
    """The figure that a log line carries, normalised, or None.

    Figures are meas and print results (name = value), rows echoed under a tag
    in capitals (RESULT 1 2 3), and rows of names and values in turn after an
    optional tag (loop r 800 ugf_mhz 33.1), which need two pairs at least.
    """
    found = ASSIGNED.match(line)
    if found:
        return f"{found.group(1)} = {found.group(2)}"
    words = line.split()
    if len(words) >= 2 and TAGGED.match(words[0]):
        rest = words[1:]
        if any(is_value(word) for word in rest) and all(is_value(word) or WORD.match(word) for word in rest):
            return " ".join(words)
        return None
    pairs = words[len(words) % 2:]
    if len(pairs) >= 4 and all(WORD.match(word) for word in words[:len(words) % 2]):
        if all(WORD.match(word) for word in pairs[0::2]) and all(is_value(word) for word in pairs[1::2]):
            return " ".join(words)
    return None


def table_rows(names, line):
    """Figures of one row of a printed vector table (Index, then a value for each name), or None."""
    words = line.split()
    if len(words) != len(names) + 1 or not words[0].isdigit() or not all(is_value(word) for word in words[1:]):
        return None
    return [f"{name}[{words[0]}] = {value}" for name, value in zip(names, words[1:])]


def figures(text):
    """Every figure line of an ngspice log; a value that is not finite is garbled."""
    found, names = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["Index"] and len(words) >= 2:
            names = words[1:]
            continue
        if names is not None:
            if set(line.strip()) == {"-"}:
                continue
            rows = table_rows(names, line)
            if rows is None:
                names = None
            else:
                lines = rows
        if names is None:
            figure = figure_line(line)
            if figure is None:
                continue
            lines = [figure]
        for figure in lines:
            bad = [word for word in figure.replace("=", " ").split() if NOT_FINITE_ONLY.match(word)]
            if bad:
                raise CrossingError(f"line {number} is garbled ({bad[0]}): {line.strip()}")
        found += lines
    return found


def trouble(text, expected=(), comments=False):
    """Lines that mean the run went wrong, less the failed meas named in expected,
    a stepping method that a later one made good and, with comments, a bench's
    own lines that start with "# "."""
    problems = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if not TROUBLE.search(line) or comments and line.startswith("# "):
            continue
        if STEPPING_FAILED.match(line) and any(STEPPING_DONE.match(later) for later in lines[number + 1:]):
            continue
        failed = FAILED_MEASURE.search(line)
        if failed and (failed.group(1) or failed.group(2)).lower() in expected:
            continue
        problems.append(line.strip())
    return problems


# ============================================================================
# Runs
# ============================================================================
def judge(folder):
    """Figures of one run folder (run.log and status); raises CrossingError if it failed."""
    folder = Path(folder)
    log, status = folder / "run.log", folder / "status"
    if not status.exists():
        raise CrossingError("no status, the run did not finish")
    code = status.read_text().strip()
    if code != "0":
        raise CrossingError(f"crashed, exit status {code or 'missing'}")
    if not log.exists():
        raise CrossingError("no run.log")
    text = log.read_text(errors="replace")
    problems = trouble(text, EXPECTED_FAILURES.get(folder.name, set()), folder.name in BENCH_COMMENTS)
    if problems:
        raise CrossingError(f"{len(problems)} trouble lines, first: {problems[0]}")
    found = figures(text)
    if not found:
        raise CrossingError("printed no figures")
    return found


def run_time(folder):
    path = Path(folder) / "seconds"
    if not path.exists():
        return ""
    try:
        return f", {float(path.read_text()):.1f} s"
    except ValueError:
        return ", run time unreadable"


def collect(folders, out):
    """Summary of every run folder (CORNER/DECK); the number of failed runs."""
    lines = ["# crossing runs, figures as each run printed them (bench/crossings.py collect)", ""]
    failed = 0
    for folder in folders:
        folder = Path(folder)
        name = f"{folder.name} at {folder.parent.name}"
        try:
            found = judge(folder)
        except CrossingError as error:
            failed += 1
            lines += [f"== {name}: FAILED{run_time(folder)}, {error}", ""]
            continue
        notes = [f"note: {line.strip()}" for line in (folder / "run.log").read_text(errors="replace").splitlines()
                 if BENCH_NOTE.match(line)]
        lines += [f"== {name}: ok, {len(found)} figures{run_time(folder)}", *found, *notes, ""]
    lines.append(f"crossings: {len(folders) - failed} runs ok, {failed} failed")
    Path(out).write_text("\n".join(lines) + "\n")
    return failed


# ============================================================================
# Filter: the block-run static deck of bench/tables.py
# ============================================================================
def filter_corners(r, c1, c2):
    """Zero of R with C1 and pole of R with C1 and C2 in series, in Hz."""
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise CrossingError(f"filter elements must be positive (R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g})")
    return 1 / (2 * math.pi * r * c1), (c1 + c2) / (2 * math.pi * r * c1 * c2)


def write_header(corner, folder):
    """header.spice of bench/header at corner in folder; its path, temperature and supply."""
    header = Path(folder) / "header.spice"
    done = subprocess.run([str(ROOT / "bench" / "header"), corner], capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"bench/header {corner}: {done.stderr.strip()}")
    header.write_text(done.stdout)
    settings = dict(re.findall(r"(?m)^\.(temp|param vdd=)\s*(\S+)$", done.stdout))
    try:
        temp, vdd = float(settings["temp"]), float(settings["param vdd="])
    except (KeyError, ValueError):
        raise CrossingError(f"bench/header {corner} gave no .temp or vdd") from None
    return header, temp, vdd


def write_cells(folder, ring=None):
    """cells.spice in folder: every cell of spice/, with ring in place of the
    schematic reif_osc when it is given."""
    cells = [path for path in sorted((ROOT / "spice").glob("reif_*.spice")) if path.name != "reif_core.spice"]
    if ring is not None:
        ring = Path(ring)
        if not ring.is_file():
            raise CrossingError(f"no extracted ring at {ring} (make layout extract)")
        if not re.search(r"(?mi)^\.subckt\s+reif_osc\s", ring.read_text(errors="replace")):
            raise CrossingError(f"{ring} holds no reif_osc")
        cells = [ring if path.name == "reif_osc.spice" else path for path in cells]
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    return netlist


def filter_run(corner, folder):
    """R, C1 and C2 of reif_lpf from its admittance at two frequencies, as the loop tables measure it."""
    import tables

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, temp, vdd = write_header(corner, folder)
    netlist = write_cells(folder)

    try:
        bench = tables.Bench(header, netlist, folder, vdd, temp)
        tables.static_runs(bench, temp, "")
        _, r, c1, c2 = tables.filter_row(bench, temp)
    except tables.BenchError as error:
        raise CrossingError(str(error)) from None
    zero, pole = filter_corners(r, c1, c2)
    return {"temp_c": temp, "vdd_v": vdd, "r_ohm": r, "c1_f": c1, "c2_f": c2, "zero_hz": zero, "pole_hz": pole}


# ============================================================================
# vco bench on the extracted ring
# ============================================================================
EXTRACTED_RING = ROOT / "build" / "layout" / "reif_osc.spice"


def vco_run(corner, folder, ring=EXTRACTED_RING, coarse=None):
    """The vco bench at corner on the extracted ring and the other cells'
    schematics; its exit status."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, temp, vdd = write_header(corner, folder)
    netlist = write_cells(folder, ring)
    command = [sys.executable, str(ROOT / "bench" / "vco.py"), "--header", str(header), "--netlist", str(netlist),
               "--dir", str(folder / "vco"), "--vdd", f"{vdd:g}", "--corner", corner, "--temp", f"{temp:g}"]
    if coarse:
        command += ["--coarse", *[str(code) for code in coarse]]
    print("# " + " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="REIF crossing runs")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("filter", help="reif_lpf elements at one corner")
    run.add_argument("corner")
    run.add_argument("folder")
    bench = commands.add_parser("vco", help="vco bench on the extracted ring at one corner")
    bench.add_argument("corner")
    bench.add_argument("folder")
    bench.add_argument("--ring", default=str(EXTRACTED_RING))
    bench.add_argument("--coarse", type=int, nargs="*")
    summary = commands.add_parser("collect", help="figures of every run folder into one summary")
    summary.add_argument("--out", required=True)
    summary.add_argument("folders", nargs="+")
    options = parser.parse_args(argv)

    if options.command == "filter":
        try:
            values = filter_run(options.corner, options.folder)
        except (CrossingError, OSError) as error:
            print(f"crossings: filter at {options.corner}: {error}", file=sys.stderr)
            return 1
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        return 0

    if options.command == "vco":
        try:
            return vco_run(options.corner, options.folder, options.ring, options.coarse)
        except (CrossingError, OSError) as error:
            print(f"crossings: vco at {options.corner}: {error}", file=sys.stderr)
            return 1

    failed = collect(options.folders, options.out)
    print(Path(options.out).read_text().splitlines()[-1])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
