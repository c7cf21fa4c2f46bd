#!/usr/bin/env python3
# Tester-mode bench plot
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wake_figures  # noqa: E402

LOGIC = ("v(inj)", "v(inj2)", "v(ctrk)", "v(cfire)", "v(cq)", "v(done)", "v(pass)")


def main():
    parser = argparse.ArgumentParser(description="Plot the outputs and the comparator's lines of a tester-mode run.")
    parser.add_argument("waveforms", help="selftest.dat of one run of the selftest bench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="selftest bench, tt", help="run named in the title")
    args = parser.parse_args()

    # Read the run
    print(f"reading {args.waveforms}")
    names = ("v(outp)", "v(outn)") + LOGIC
    try:
        time, columns = wake_figures.read_waveforms(args.waveforms, names)
    except wake_figures.FigureError as error:
        print(f"plot_selftest: {error}", file=sys.stderr)
        return 1
    micro = time * 1e6
    supply = max(columns["v(cfire)"].max(), 1.0)

    # Draw the outputs above the logic lines
    figure, (upper, lower) = plt.subplots(
        2, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [1, 1.4]}
    )
    upper.plot(micro, columns["v(outp)"], color="tab:red", label="OUTP")
    upper.plot(micro, columns["v(outn)"], color="tab:blue", label="OUTN")
    upper.set_ylabel("output (V)")
    upper.legend(loc="center left", fontsize=8)
    upper.set_title(f"{args.label}\nevery analog leaf extracted", fontsize=10)
    for index, name in enumerate(LOGIC):
        offset = 1.5 * (len(LOGIC) - 1 - index)
        lower.plot(micro, offset + columns[name] / supply, color="black", linewidth=0.9)
        lower.text(-0.02, offset + 0.5, name[2:-1].upper(), ha="right", va="center", fontsize=8,
                   transform=lower.get_yaxis_transform())
    lower.set_yticks([])
    lower.set_xlabel("time after EN (us)")
    lower.set_xlim(0, micro[-1])
    for axis in (upper, lower):
        axis.grid(True, axis="x", alpha=0.3)
    figure.text(0.99, 0.005, "drawn by scripts/plot_selftest.py", ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
