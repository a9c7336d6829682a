#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py   lock transient plot from a loop bench run
# ----------------------------------------------------------------------------
import argparse
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT = Path(__file__).resolve().parent.parent


def read_columns(path, names):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    index = [header.index(name) for name in ["time", *names]]
    rows = [line.split() for line in lines[1:] if line.strip()]
    return [[float(row[k]) for row in rows] for k in index]


def main():
    parser = argparse.ArgumentParser(description="plot vctrl and phase error of a loop run")
    parser.add_argument("waves", help="loop.txt written by the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="Lock transient, whole loop on transistors, tt")
    arguments = parser.parse_args()

    time, vctrl = read_columns(arguments.waves, ["vctrl"])
    done = subprocess.run([str(ROOT / "build" / "reif_measure"), "errors", arguments.waves, "--vdd", str(arguments.vdd),
                           "--reference-hz", "50e6"], capture_output=True, text=True, check=True)
    edges, errors = [], []
    for line in done.stdout.split("\n")[1:]:
        if line.strip():
            edge, error = map(float, line.split())
            edges.append(edge * 1e6)
            errors.append(error * 1e12)

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot([t * 1e6 for t in time[::20]], vctrl[::20], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(arguments.title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(edges, errors, ".", markersize=3)
    bottom.set_yscale("symlog", linthresh=10)
    bottom.axhline(100, color="grey", linewidth=0.6, linestyle="--")
    bottom.axhline(-100, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("t_fb - t_ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    main()
