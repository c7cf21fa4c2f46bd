#!/usr/bin/env python3
# Mismatch histogram of the output common-mode error
import argparse
import glob
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^cm_err_mv\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    pass


def read_sample(path):
    """Return the cm_err_mv figure that one cm_mc run printed in its log."""
    if not os.path.isfile(path):
        raise SampleError(f"no log {path}")
    values = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise SampleError(f"{path}: unreadable figure '{match.group(1)}'")
    if len(values) != 1:
        raise SampleError(f"{path}: {len(values)} cm_err_mv lines, expected one")
    if not np.isfinite(values[0]):
        raise SampleError(f"{path}: cm_err_mv is not finite")
    return values[0]


def read_samples(folder):
    """Return the figures of every sample folder of a cm_mc run, in sample order."""
    logs = glob.glob(os.path.join(folder, "*_sample_*", "run.log"))
    if not logs:
        raise SampleError(f"no sample runs under {folder}")
    logs.sort(key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    return np.array([read_sample(path) for path in logs])


def main():
    parser = argparse.ArgumentParser(description="Plot the cm_mc bench's output common-mode error over mismatch.")
    parser.add_argument("folder", help="the cm_mc folder of a signoff sim run with samples")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="tt, extracted", help="run named in the title")
    args = parser.parse_args()

    # Read every sample
    print(f"reading samples under {args.folder}")
    try:
        errors = read_samples(args.folder)
    except SampleError as error:
        sys.exit(f"plot_cm_mc: {error}")
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1)) if errors.size > 1 else 0.0
    print(f"{errors.size} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV")

    # Draw the histogram against the limit
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(errors, bins=np.arange(-20, 21, 1.0), color="tab:blue", edgecolor="white")
    for limit in (-20, 20):
        axis.axvline(limit, color="tab:red", linestyle="--")
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(bound, color="grey", linestyle=":")
    axis.set_xlabel("output CM - VREFCM (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"cm_mc bench, {errors.size} samples, {args.label}: 3 sigma {3 * sigma:.1f} mV")
    axis.set_xlim(-22, 22)
    axis.grid(True, alpha=0.3)
    figure.text(0.99, 0.005, "drawn by scripts/plot_cm_mc.py", ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
