#!/usr/bin/env python3
# Wake bench figures
import math
import os
import sys

import numpy as np

COLUMNS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "idd", "v(en)")

# Windows and bands, in seconds and volts
STEP_AT = 2.0e-6
CM_BAND = 10e-3
CM_FINAL = (19e-6, 20e-6)
SETTLE_FRACTION = 1e-3
MIN_STEP = 0.1
DIFF_FINAL = (4e-6, 5e-6)
DIFF_BEFORE = (1.5e-6, 2.0e-6)
IDD_WINDOW = (5e-6, 20e-6)


class FigureError(Exception):
    pass


def read_waveforms(path, names=COLUMNS, scale="time"):
    """Return the scale and the named columns of a wrdata file.

    The deck writes it with wr_singlescale and wr_vecnames set, so the first
    line names the columns and the first column is the scale (time or frequency).
    """
    if not os.path.isfile(path):
        raise FigureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"unreadable waveform line in {path}: {error}")
    if not header or header[0] != scale:
        raise FigureError(f"{path} does not start with a {scale} column")
    missing = [name for name in names if name not in header]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise FigureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{path} has its {scale} running backwards")
    return time, {name: data[:, header.index(name)] for name in names}


def window_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def last_exit(time, values, target, band, start):
    """Time after which values stay within target +- band, from start on.

    Returns start when the waveform never leaves the band after start.
    The crossing back into the band is interpolated between samples.
    """
    after = time >= start
    error = np.abs(values - target)
    outside = np.nonzero(after & (error > band))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        raise FigureError("the waveform is still outside its band at the end of the run")
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - band) / (e0 - e1) * (t1 - t0))


def first_rise(time, values):
    """Time at which values first cross half of their final value upwards, interpolated."""
    half = 0.5 * values[-1]
    above = np.nonzero(values > half)[0]
    if values[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise FigureError("EN does not rise during the run")
    index = above[0]
    v0, v1 = values[index - 1], values[index]
    return float(time[index - 1] + (half - v0) / (v1 - v0) * (time[index] - time[index - 1]))


def wake_figures(time, columns):
    outp, outn = columns["v(outp)"], columns["v(outn)"]
    common = 0.5 * (outp + outn)
    differential = outp - outn
    pins = columns["v(inp)"] - columns["v(inn)"]

    # Find when the common mode settles, counted from EN's rise
    t_en = first_rise(time, columns["v(en)"])
    cm_final = window_mean(time, common, *CM_FINAL)
    t_cm = last_exit(time, common, cm_final, CM_BAND, t_en) - t_en

    # Find when the step settles to a fraction of its own size
    diff_final = window_mean(time, differential, *DIFF_FINAL)
    diff_before = window_mean(time, differential, *DIFF_BEFORE)
    out_step = diff_final - diff_before
    if abs(out_step) < MIN_STEP:
        raise FigureError(f"the output stepped by {out_step:g} V, too little to time")
    band = SETTLE_FRACTION * abs(out_step)
    t_settle = last_exit(time, differential, diff_final, band, STEP_AT) - STEP_AT

    # Compare output and pin steps
    pins_before = window_mean(time, pins, *DIFF_BEFORE)
    pins_after = window_mean(time, pins, *DIFF_FINAL)
    if abs(pins_after - pins_before) < 1e-6:
        raise FigureError("the input pins did not step")
    gain = out_step / (pins_after - pins_before)

    idd = window_mean(time, columns["idd"], *IDD_WINDOW)
    return {
        "t_cm_us": t_cm * 1e6,
        "t_settle_us": t_settle * 1e6,
        "gain": gain,
        "idd_ua": idd * 1e6,
        "vod_step_v": out_step,
        "vod_rest_mv": diff_before * 1e3,
    }


def print_figures(argv, bench, names, measure):
    """Read a bench's waveform file, print its figures and return the exit status.

    The file is the first argument, or BENCH.dat in the run folder that signoff
    gives in SIGNOFF_DIR.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, f"{bench}.dat")
    print(f"reading {path}", file=sys.stderr)
    try:
        time, columns = read_waveforms(path, names)
        figures = measure(time, columns)
    except FigureError as error:
        print(f"{bench}_figures: {error}", file=sys.stderr)
        return 1
    return emit(figures, f"{bench}_figures")


def emit(figures, source):
    """Print each figure as name = number, or none and exit status 1 if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{source}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return print_figures(argv, "wake", COLUMNS, wake_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
