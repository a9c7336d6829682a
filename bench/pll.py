#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py   model and loop benches at one corner
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "reif_model"
RATIO = 12
PRESETS = ("preset_coarse", "preset_band", "preset_icp_sel", "preset_vctrl_v")

# The whole loop took 34.6, 29.8 and 42.8 minutes at tt, ss and ff in the CI
# run of 7caae8c for 7 us started at the lock point. From reset with the
# product's waits a run must go through the search, the gain counts and the
# pull-in, 41.2 us to lock at tt and 48.7 us with the step response, which at
# those rates would take 3.5 to 5 hours, far beyond the 30 minutes a corner.
# The two-run split stands in for it at every corner, and REIF_LOOP_RUN=whole
# or split overrides the choice.
SPLIT_CORNERS = ("tt", "ss", "ff")
LOOP_RUNS = ("whole", "split")


class BenchError(Exception):
    pass


def run(words, what, capture=False):
    sys.stdout.flush()
    done = subprocess.run([str(word) for word in words], cwd=ROOT, text=True,
                          stdout=subprocess.PIPE if capture else None)
    if done.returncode:
        raise BenchError(f"{what} failed (exit code {done.returncode})")
    return done.stdout


def model_tool():
    if not MODEL.exists():
        run(["make", "-s", "build/reif_model"], "building the loop model")
    return MODEL


def model_bench(folder):
    table = folder / "tables.txt"
    run([sys.executable, "bench/tables.py", "--out", table], "bench/tables.py")
    if not (ROOT / "bench" / "jitter.py").exists():
        raise BenchError("bench/jitter.py is missing, so there is no jitter table")
    run([sys.executable, "bench/jitter.py", "--table", table], "bench/jitter.py")
    run([model_tool(), "figures", table, "--psd", folder / "psd.txt"], "reif_model figures")


def corner_presets(folder, need_lock_time):
    """Corner band table, the presets that reif_ctrl chose in the model's start-up run and its lock time.

    The lock time (None when need_lock_time is false) places the split's step.
    """
    table = folder / "tables_corner.txt"
    run([sys.executable, "bench/tables.py", "--corner-temp-only", "--out", table], "bench/tables.py")
    text = run([model_tool(), "startup", table, "--ratio", RATIO], "reif_model startup", capture=True)
    sys.stderr.write(text)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [name for name in PRESETS + ("lock_time_us",) * need_lock_time if name not in found]
    if missing:
        raise BenchError(f"reif_model startup printed no {' '.join(missing)}")
    lock_time_s = None
    if need_lock_time:
        try:
            lock_time_s = float(found["lock_time_us"]) * 1e-6
        except ValueError:
            raise BenchError(f"reif_model startup: lock_time_us = {found['lock_time_us']} is not a number") from None
    sys.path.insert(0, str(ROOT / "bench"))
    arguments = SimpleNamespace(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                dir=str(folder), vdd=float(os.environ["SIGNOFF_VDD"]))
    return table, arguments, {name: found[name] for name in PRESETS}, lock_time_s


def loop_run():
    """Corner and run for the loop mode; with no corner named the whole loop runs."""
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed corner"
    chosen = os.environ.get("REIF_LOOP_RUN") or ("split" if corner in SPLIT_CORNERS else "whole")
    if chosen not in LOOP_RUNS:
        raise BenchError(f"REIF_LOOP_RUN is {chosen}, not one of {' '.join(LOOP_RUNS)}")
    return corner, chosen


def loop_bench(folder):
    corner, chosen = loop_run()
    table, arguments, presets, lock_time_s = corner_presets(folder, chosen == "split")
    sys.stdout.flush()
    if chosen == "whole":
        print(f"# whole loop on transistors at {corner}")
        import loop
        try:
            return loop.run_loop(arguments, table, presets)
        except loop.BenchError as error:
            raise BenchError(f"loop bench: {error}") from None

    print(f"# two-run split at {corner}: settling run from reset on a ring stand-in, then transistor cycles")
    import split
    for name in PRESETS:
        print(f"{name} = {presets[name]}")
    try:
        return split.run_split(arguments, table, presets, lock_time_s)
    except split.BenchError as error:
        raise BenchError(f"split bench: {error}") from None


def main():
    modes = {"model": model_bench, "loop": loop_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print("usage: pll.py model|loop", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        print(f"pll: {' '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        status = modes[sys.argv[1]](folder)
    except BenchError as error:
        print(f"pll: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
