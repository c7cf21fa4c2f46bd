#!/usr/bin/env python3
# Tester-mode bench figures
import sys

import numpy as np

from wake_figures import FigureError, print_figures

COLUMNS = (
    "v(outp)", "v(outn)", "v(ctrk)", "v(cfire)", "v(cq)", "v(done)", "v(pass)", "v(inj)", "v(inj2)", "v(range)",
    "v(xdut.xcmp.platep)", "v(xdut.xcmp.platen)", "v(xdut.xcmp.q)", "v(xdut.xcmp.qb)",
    "v(xdut.xcmp.arm)", "v(xdut.xcmp.armb)",
)

# Comparisons after the full injection, in the sequencer's order
COMPARISONS = ("cq_thdl", "cq_thcl", "cq_thch", "cq_thdh")
COMMON_MODE = (1, 2)


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def single_rise(time, values, level, name):
    rises = crossings(time, values, level, rising=True)
    if rises.size != 1:
        raise FigureError(f"{name} rose {rises.size} times, where one rise was expected")
    return rises[0]


def firings_between(fires, start, stop):
    return fires[(fires > start) & (fires < stop)]


def selftest_figures(time, columns):
    supply = float(np.max(columns["v(cfire)"]))
    if supply < 1.0:
        raise FigureError("CFIRE never rose, so the supply level is unknown")
    half = supply / 2

    # Read the range from the RANGE pin, which the bench holds for the whole run
    range_pin = columns["v(range)"]
    bank = bool(np.all(range_pin > half))
    if not bank and not np.all(range_pin < half):
        raise FigureError("RANGE changed within the run")

    # Find the injections and the firings after each
    # Range 1 fires once on C_T alone, then four times after INJ2. INJ2 never moves in range 0.
    injected = single_rise(time, columns["v(inj)"], half, "INJ")
    fires = crossings(time, columns["v(cfire)"], half, rising=True)
    falls = crossings(time, columns["v(cfire)"], half, rising=False)
    figures = {}
    if bank:
        full = single_rise(time, columns["v(inj2)"], half, "INJ2")
        if full < injected:
            raise FigureError("INJ2 rose before INJ")
        first = firings_between(fires, injected, full)
        if first.size != 1:
            raise FigureError(f"CFIRE rose {first.size} times between INJ and INJ2, where one was expected")
        # CFIRE falls at the clock edge that raises INJ2
        first_end = falls[falls > first[0]]
        if first_end.size == 0:
            raise FigureError("CFIRE never fell after the first firing")
        figures["vod1_v"] = value_at(time, columns["v(outp)"] - columns["v(outn)"], first[0])
        figures["cq1_thdl"] = float(value_at(time, columns["v(cq)"], first_end[0] - 1e-9) > half)
    else:
        if np.any(columns["v(inj2)"] > half):
            raise FigureError("INJ2 rose in range 0")
        full = injected
    fires = fires[fires > full]
    if fires.size != len(COMPARISONS):
        raise FigureError(f"CFIRE rose {fires.size} times after the full injection, where {len(COMPARISONS)} were expected")
    ends = falls[falls > fires[0]]
    if ends.size != len(COMPARISONS):
        raise FigureError(f"CFIRE fell {ends.size} times after the first firing, where {len(COMPARISONS)} were expected")
    track_ends = crossings(time, columns["v(ctrk)"], half, rising=False)
    track_ends = track_ends[(track_ends > full) & (track_ends < fires[0])]
    if track_ends.size != 1:
        raise FigureError(f"CTRK fell {track_ends.size} times between the full injection and its first firing")
    track_end = track_ends[0]

    # Plate errors as the first tracking after the full injection ends
    outp, outn = columns["v(outp)"], columns["v(outn)"]
    platep, platen = columns["v(xdut.xcmp.platep)"], columns["v(xdut.xcmp.platen)"]
    track_p = value_at(time, platep - outp, track_end)
    track_n = value_at(time, platen - outn, track_end)

    # Output as the first differential and common-mode comparisons fire
    differential = value_at(time, outp - outn, fires[0])
    common = value_at(time, 0.5 * (outp + outn), fires[COMMON_MODE[0]])

    # P plate against OUTP as each common-mode comparison fires
    hold = max(abs(value_at(time, platep - outp, fires[index])) for index in COMMON_MODE)

    # Answers as each firing cycle ends
    # CQ is taken 1 ns ahead of the CFIRE fall, as the sequencer reads it at that clock edge.
    answers = {name: float(value_at(time, columns["v(cq)"], end - 1e-9) > half) for name, end in zip(COMPARISONS, ends)}

    # Latch states before the first comparison
    latch = value_at(time, columns["v(xdut.xcmp.q)"] - columns["v(xdut.xcmp.qb)"], injected)
    arm = value_at(time, columns["v(xdut.xcmp.armb)"] - columns["v(xdut.xcmp.arm)"], injected)

    # Find DONE rising after it was low
    done = columns["v(done)"]
    low = np.nonzero(done < half)[0]
    if low.size == 0:
        raise FigureError("DONE was never low")
    rises = crossings(time[low[0]:], done[low[0]:], half, rising=True)
    if rises.size != 1:
        raise FigureError(f"DONE rose {rises.size} times after it was low, where one rise was expected")

    return {
        "t_done_us": rises[0] * 1e6,
        "vod_v": differential,
        "vcm_v": common,
        **figures,
        **answers,
        "track_err_p_mv": track_p * 1e3,
        "track_err_n_mv": track_n * 1e3,
        "hold_err_mv": hold * 1e3,
        "latch_split_v": latch,
        "arm_split_v": arm,
    }


def main(argv):
    return print_figures(argv, "selftest", COLUMNS, selftest_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
