#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py   output phase noise by source from the model
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path


def read_psd(path):
    names, rows = None, []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if line.startswith("# freq_hz"):
            names = line[1:].split()
            continue
        if not line.strip() or line.startswith("#"):
            continue
        if names is None:
            raise ValueError(f"{path}:{number}: data before the '# freq_hz ...' header")
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        row = [float(word) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not a finite number")
        rows.append(row)
    if names is None or len(rows) < 2:
        raise ValueError(f"{path}: no header or fewer than two rows")
    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
    if any(b <= a for a, b in zip(columns["freq_hz"], columns["freq_hz"][1:])):
        raise ValueError(f"{path}: frequencies are not ascending")
    return names, columns


def rms_ps(freq_hz, dbc, carrier_hz):
    # power law between samples, as the model integrates
    total = 0.0
    for k in range(1, len(freq_hz)):
        f1, f2 = freq_hz[k - 1], freq_hz[k]
        s1, s2 = 2 * 10 ** (dbc[k - 1] / 10), 2 * 10 ** (dbc[k] / 10)
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * carrier_hz) * 1e12


def main():
    parser = argparse.ArgumentParser(description="plot the model's output phase noise by source")
    parser.add_argument("psd", help="PSD file written by reif_model figures --psd")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--carrier-hz", type=float, default=600e6)
    parser.add_argument("--run", default="", help="second title line naming the run that made the tables")
    arguments = parser.parse_args()
    try:
        import matplotlib
    except ImportError:
        print("plot_noise: matplotlib is missing in python3 (Debian package python3-matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    try:
        names, columns = read_psd(arguments.psd)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    freq = columns["freq_hz"]
    figure, axes = plot.subplots(figsize=(7.5, 4.8))
    for name in names[1:]:
        label = f"{name}, {rms_ps(freq, columns[name], arguments.carrier_hz):.2f} ps"
        axes.semilogx(freq, columns[name], label=label, linewidth=2.2 if name == "total" else 1.4,
                      color="black" if name == "total" else None)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    title = (f"Phase noise at {arguments.carrier_hz / 1e6:.0f} MHz by source, {arguments.corner} "
             "(model estimate, 10 kHz to 25 MHz)")
    axes.set_title(title + (f"\n{arguments.run}" if arguments.run else ""), fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=9)
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
