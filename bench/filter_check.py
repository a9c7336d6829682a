#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter_check.py   built filter through the loop model at tt
# ----------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import tables  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "reif_lpf_ac.spice"
TABLE = ROOT / "tests" / "cases" / "tables_tt.txt"
MODEL = ROOT / "build" / "reif_model"
MODEL_TARGET = "build/reif_model"
CORNER = "tt"
NAME = "filter_bandwidth"

# The committed row comes from the same block at the same corner, and a clean
# cell gives it again within 0.02% in R, C1 and C2. The model's 3 dB point is
# bisected to 0.5% at worst, so 5% is ten times that, yet a quarter of the
# committed table's margin to the bandwidth row's lower limit at tt.
TOLERANCE = 0.05

FILTER_COLUMNS = ["temp_c", "r_ohm", "c1_f", "c2_f"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BANDWIDTH = re.compile(rf"^bandwidth_mhz = ({NUMBER})$")
PEAKING = re.compile(rf"^peaking_db_(n\d+(?:_from_cold|_from_hot)?) = ({NUMBER})$")


class CheckError(Exception):
    pass


# ============================================================================
# Filter rows
# ============================================================================
def built_rows(text):
    """(temp_c, r_ohm, c1_f, c2_f) at each temperature of the block run's ROW filter lines."""
    try:
        records = tables.records(text, "filter", 4)
    except tables.BenchError as error:
        raise CheckError(f"block run: {error}") from None
    if not records:
        raise CheckError("block run: no ROW filter lines")
    points = {}
    for temp, freq, g, b in records:
        points.setdefault(temp, []).append((freq, g, b))
    rows = []
    for temp in sorted(points):
        pair = sorted(points[temp])
        if len(pair) != 2:
            raise CheckError(f"block run: {len(pair)} frequencies at {temp:g} C, two expected")
        try:
            rows.append((temp, *tables.filter_elements(pair)))
        except tables.BenchError as error:
            raise CheckError(f"block run at {temp:g} C: {error}") from None
    return rows


def table_rows(text):
    """Rows of the filter table of a loop model table file."""
    rows, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("table", "param"):
            if inside:
                break
            if words[:2] == ["table", "filter"]:
                if words[2:] != FILTER_COLUMNS:
                    raise CheckError(f"table line {number}: filter columns are {' '.join(words[2:])}")
                inside = True
            continue
        if inside:
            try:
                row = tuple(float(word) for word in words)
            except ValueError:
                raise CheckError(f"table line {number}: not a number") from None
            if len(row) != len(FILTER_COLUMNS) or not all(math.isfinite(value) for value in row):
                raise CheckError(f"table line {number}: filter row of {len(row)} values")
            rows.append(row)
    if not rows:
        raise CheckError("the table has no filter rows")
    return rows


def with_filter(text, rows):
    """The table with its filter rows replaced by rows, at the same temperatures."""
    committed = [row[0] for row in table_rows(text)]
    if sorted(committed) != [row[0] for row in rows]:
        raise CheckError(f"the table's filter rows are at {' '.join(f'{t:g}' for t in committed)} C, "
                         f"the block run's at {' '.join(f'{row[0]:g}' for row in rows)} C")
    out, inside = [], False
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in ("table", "param"):
            inside = words[:2] == ["table", "filter"]
            out.append(line)
            if inside:
                out += [" ".join(f"{value:.6g}" for value in row) for row in rows]
            continue
        if inside and words:
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# ============================================================================
# Model figures
# ============================================================================
def model_points(text):
    """{point: (bandwidth_mhz, peaking_db)} of reif_model figures output.

    Each bandwidth_mhz line is named by the peaking line that follows it: n8
    to n12 at the corner temperature, n8_from_cold and so on at the far end of
    a ramp.
    """
    lines = [line.strip() for line in text.splitlines()]
    points = {}
    for k, line in enumerate(lines):
        if not line.startswith("bandwidth_mhz"):
            continue
        found = BANDWIDTH.match(line)
        named = PEAKING.match(lines[k + 1]) if k + 1 < len(lines) else None
        if not found or not named:
            raise CheckError(f"model output: {line!r} is not a number followed by its peaking line")
        name = named.group(1)
        if name in points:
            raise CheckError(f"model output: two bandwidths at {name}")
        points[name] = (float(found.group(1)), float(named.group(2)))
    if not points:
        raise CheckError("model output: no bandwidth_mhz")
    return points


def worst_difference(committed, built):
    """(point, share) of the largest relative bandwidth difference; both must hold the same points."""
    if set(committed) != set(built):
        missing = sorted(set(committed) ^ set(built))
        raise CheckError(f"the two model runs differ in their points: {' '.join(missing)}")
    worst = None
    for name in sorted(committed):
        table_mhz, built_mhz = committed[name][0], built[name][0]
        if not table_mhz > 0:
            raise CheckError(f"committed table: bandwidth {table_mhz} MHz at {name}")
        share = abs(built_mhz - table_mhz) / table_mhz
        if worst is None or share > worst[1]:
            worst = (name, share)
    return worst


# ============================================================================
# Runs
# ============================================================================
def block_run(folder):
    """Log of the filter's block run at tt."""
    done = subprocess.run([str(ROOT / "bench" / "blockrun"), str(DECK), CORNER, str(folder)],
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = Path(folder) / "run.log"
    if done.returncode != 0 or not log.exists():
        raise CheckError(f"block run failed (exit code {done.returncode}): {done.stderr.strip()[-200:]}")
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?mi)^.*\berror\b.*$", text)
    if trouble:
        raise CheckError(f"block run: {trouble.group(0).strip()}")
    return text


def start_model(table, log):
    stream = open(log, "w")
    return subprocess.Popen([str(MODEL), "figures", str(table)], stdout=stream, stderr=subprocess.STDOUT), stream


def finish_model(run, what):
    process, stream = run
    code = process.wait()
    stream.close()
    text = Path(stream.name).read_text(errors="replace")
    if code != 0:
        last = (text.strip().splitlines() or ["no output"])[-1]
        raise CheckError(f"reif_model figures on {what} failed (exit code {code}): {last}")
    return model_points(text)


def describe(rows, committed):
    by_temp = {row[0]: row for row in committed}
    for temp, r, c1, c2 in rows:
        _, r0, c10, c20 = by_temp[temp]
        print(f"filter at {temp:g} C: R {r:.1f} Ohm ({r0:.1f} in the table), C1 {c1 * 1e12:.3f} pF ({c10 * 1e12:.3f}), "
              f"C2 {c2 * 1e12:.4f} pF ({c20 * 1e12:.4f})")


def spread(points):
    bandwidths = [value[0] for value in points.values()]
    return f"{min(bandwidths):.3f} to {max(bandwidths):.3f} MHz, peaking {max(v[1] for v in points.values()):.3f} dB"


def check(folder, table):
    table_text = Path(table).read_text()
    committed_rows = table_rows(table_text)
    rows = built_rows(block_run(folder / "block"))
    describe(rows, committed_rows)
    built_table = folder / "tables_built.txt"
    built_table.write_text(with_filter(table_text, rows))

    # The built table's noise tables still hold the committed filter, so its
    # jitter figures are not read.
    if MODEL_TARGET:
        done = subprocess.run(["make", "-s", MODEL_TARGET], cwd=ROOT, stdout=subprocess.DEVNULL,
                              stderr=subprocess.PIPE, text=True)
        if done.returncode != 0:
            raise CheckError(f"make {MODEL_TARGET} failed: {done.stderr.strip()[-200:]}")
    if not MODEL.exists():
        raise CheckError(f"no {MODEL}")
    runs = [start_model(table, folder / "model_table.log"), start_model(built_table, folder / "model_built.log")]
    results, errors = [], []
    for run, what in zip(runs, ("the committed table", "the built filter")):
        try:
            results.append(finish_model(run, what))
        except CheckError as error:
            errors.append(str(error))
    if errors:
        raise CheckError("; ".join(errors))
    committed, built = results
    print(f"bandwidth with the table's filter: {spread(committed)}")
    print(f"bandwidth with the built filter:   {spread(built)}")
    name, share = worst_difference(committed, built)
    detail = (f"{built[name][0]:.3f} against {committed[name][0]:.3f} MHz at {name}, {100 * share:.1f}%, "
              f"tolerance {100 * TOLERANCE:g}%")
    if share > TOLERANCE:
        print(f"FAIL {NAME}: the built filter moves the bandwidth, {detail}")
        return 1
    print(f"pass {NAME}: {detail}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="reif_lpf block run at tt fed into the loop model on the committed "
                                                 "tt table, against the table's own filter rows")
    parser.add_argument("--table", default=str(TABLE), help="committed table (default: tests/cases/tables_tt.txt)")
    parser.add_argument("--dir", help="run folder (default: a temporary one)")
    options = parser.parse_args(argv)
    try:
        if options.dir:
            folder = Path(options.dir).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            return check(folder, Path(options.table).resolve())
        with tempfile.TemporaryDirectory() as folder:
            return check(Path(folder), Path(options.table).resolve())
    except (CheckError, OSError) as error:
        print(f"FAIL {NAME}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
