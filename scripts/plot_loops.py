#!/usr/bin/env python3
# Loop gain plot
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake_figures import FigureError, read_waveforms  # noqa: E402

COLUMNS = ("loop_db", "loop_ph")


def main():
    parser = argparse.ArgumentParser(description="Plot the differential and common-mode loop gains.")
    parser.add_argument("dm", help="loop.dat of a dm_loop run")
    parser.add_argument("cm", help="loop.dat of a cm_loop run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="tt, extracted", help="run named in the title")
    args = parser.parse_args()

    # Read both loops
    loops = {}
    for name, path in (("differential", args.dm), ("common mode", args.cm)):
        print(f"reading {path}")
        try:
            loops[name] = read_waveforms(path, COLUMNS, scale="frequency")
        except FigureError as error:
            sys.exit(f"plot_loops: {error}")

    # Draw magnitude and phase
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for (name, (freq, columns)), color in zip(loops.items(), ("tab:red", "tab:blue")):
        upper.semilogx(freq, columns["loop_db"], color=color, label=name)
        lower.semilogx(freq, columns["loop_ph"], color=color, label=name)
    upper.axhline(0, color="grey", linestyle=":")
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"dm_loop and cm_loop benches, {args.label}")
    upper.legend(loc="lower left")
    lower.axhline(-180, color="grey", linestyle=":")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    figure.text(0.99, 0.005, "drawn by scripts/plot_loops.py", ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
