#!/usr/bin/env python3
# Mode-change bench figures
import sys

import numpy as np

from wake_figures import FigureError, last_exit, print_figures, window_mean

COLUMNS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(en)")

# Windows and bands, in seconds and volts
STEP_AT = 5.0e-6
CM_BAND = 10e-3
FINAL = (6.5e-6, 7.0e-6)
BEFORE = (4.5e-6, 5.0e-6)


def last_rise(time, values):
    """Time of the last upward crossing of the middle of the signal's range.

    The crossing is interpolated between samples.
    """
    middle = 0.5 * (np.min(values) + np.max(values))
    if np.max(values) - np.min(values) < 0.1:
        raise FigureError("EN never changes")
    above = values > middle
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise FigureError("EN never rises")
    k = rises[-1]
    t0, t1 = time[k], time[k + 1]
    v0, v1 = values[k], values[k + 1]
    return float(t0 + (middle - v0) / (v1 - v0) * (t1 - t0))


def modes_figures(time, columns):
    outp, outn = columns["v(outp)"], columns["v(outn)"]
    common = 0.5 * (outp + outn)
    differential = outp - outn
    pins = columns["v(inp)"] - columns["v(inn)"]

    # Time the common mode from the last wake-up
    t_wake = last_rise(time, columns["v(en)"])
    if t_wake >= STEP_AT:
        raise FigureError(f"the last rising EN at {t_wake:g} s comes after the step")
    cm_final = window_mean(time, common, *FINAL)
    t_cm = last_exit(time, common, cm_final, CM_BAND, t_wake) - t_wake

    # Compare output and pin steps after the second wake-up
    pins_step = window_mean(time, pins, *FINAL) - window_mean(time, pins, *BEFORE)
    if abs(pins_step) < 1e-6:
        raise FigureError("the input pins did not step")
    out_before = window_mean(time, differential, *BEFORE)
    out_step = window_mean(time, differential, *FINAL) - out_before
    return {
        "t_cm_us": t_cm * 1e6,
        "gain": out_step / pins_step,
        "t_wake_us": t_wake * 1e6,
        "vod_step_v": out_step,
        "vod_rest_mv": out_before * 1e3,
    }


def main(argv):
    return print_figures(argv, "modes", COLUMNS, modes_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
