# Model fits and figures
import math
import os

import numpy as np

from wake_figures import FigureError, last_exit, window_mean


def read_columns(path, scale, names, complex_values=False):
    """Return the scale and the named columns of a wrdata file.

    The decks set wr_singlescale and wr_vecnames, so the first line names the
    columns. An AC file gives each vector two columns under the same name, real
    then imaginary, and complex_values joins them.
    """
    if not os.path.isfile(path):
        raise FigureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().lower().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"unreadable line in {path}: {error}")
    names = [name.lower() for name in names]
    if not header or header[0] != scale:
        raise FigureError(f"{path} does not start with a {scale} column")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise FigureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} holds a value that is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise FigureError(f"{path} lacks {name}")
        index = header.index(name)
        if complex_values:
            if index + 1 >= len(header) or header[index + 1] != name:
                raise FigureError(f"{path} has no imaginary column for {name}")
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index]
    return data[:, 0], columns


# Capacitances and the OTA's small-signal figures
# Every AC run holds the summing nodes, outputs and pins with sources, drives one
# pair of them with +-0.5 (or both outputs with 1), and reads the sources' currents.
# ngspice counts a source's current positive from the node into its + terminal.


def capacitance_at(freq, admittance, at):
    """Capacitance from the imaginary part of an admittance at frequency at."""
    if not freq[0] <= at <= freq[-1]:
        raise FigureError(f"{at:g} Hz lies outside the sweep")
    omega = 2 * math.pi * freq
    return float(np.interp(math.log(at), np.log(freq), admittance.imag / omega))


def fit_second_pole(freq, transconductance, band):
    """Pole of a transconductance that falls as 1/(1 + j f/f_p2), from its phase in band."""
    low, high = band
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise FigureError(f"fewer than three points between {low:g} and {high:g} Hz")
    lag = np.tan(-np.angle(transconductance[inside]))
    if np.any(lag <= 0):
        raise FigureError("the transconductance leads in phase where a lag was expected")
    f = freq[inside]
    return float(np.sum(f * f) / np.sum(f * lag))


def ota_fit(freq, summing_run, output_run, common_run, pin_run, vx_run, at=100e3, pole_band=(1e6, 30e6)):
    """Capacitive loop and OTA parameters from the three AC runs.

    summing_run drives SUMP and SUMN, output_run drives OUTP and OUTN in
    antiphase, common_run drives both outputs together, pin_run drives INP and INN,
    vx_run drives VX. The CM transconductance is read with the outputs driven, and its
    pole from the sinks' transconductance with VX driven, where the held outputs draw
    no capacitive current of their own. Each maps a source
    name (vsump, vsumn, voutp, voutn, vinp, vinn) to its complex current.
    """
    omega = 2 * math.pi * freq
    c_in = capacitance_at(freq, summing_run["vinn"] - summing_run["vinp"], at)
    feedback = output_run["vsump"] - output_run["vsumn"]
    c_fb = capacitance_at(freq, feedback, at)
    c_pin = capacitance_at(freq, pin_run["vinn"] - pin_run["vinp"], at)
    c_node = capacitance_at(freq, summing_run["vsumn"] - summing_run["vsump"], at)
    output = output_run["voutn"] - output_run["voutp"]
    c_total = capacitance_at(freq, output, at)
    r_out = 1 / output.real[0]
    transconductance = summing_run["voutn"] - summing_run["voutp"] + feedback
    gm = float(transconductance.real[0])
    if gm <= 0:
        raise FigureError("the outputs move with the summing nodes, so the OTA's sense is wrong")
    f_p2 = fit_second_pole(freq, transconductance, pole_band)
    common = -(common_run["voutp"] + common_run["voutn"]) / 2 - 1 / r_out
    gm_cm = float(common.real[0])
    if gm_cm <= 0:
        raise FigureError("the outputs' common mode draws no current as it rises, so the CM loop's sense is wrong")
    sinks = -(vx_run["voutp"] + vx_run["voutn"]) / 2
    f_cm = half_point(freq, sinks.real / sinks.real[0])
    f_cm_measured = f_cm is not None
    if not f_cm_measured:
        f_cm = float(freq[-1])
    return {
        "c_in": c_in,
        "c_fb": c_fb,
        "c_sum": c_node - c_in - c_fb,
        "c_pin": c_pin - c_in,
        "c_out": c_total - c_fb,
        "gm": gm,
        "r_out": float(r_out),
        "f_p2": f_p2,
        "gm_cm": gm_cm,
        "f_cm": f_cm,
        "f_cm_measured": f_cm_measured,
    }


def bank_fit(freq, feedback, c_total, band=(5e6, 50e6)):
    """C_F, C_B and the bank switch's resistance from the feedback admittance in range 1.

    The bank is C_B behind the switch's R, beside C_F, so the admittance less
    j w (C_F + C_B) is D = w^2 R C_B^2 / (1 + j w R C_B). Then 1/D has the real part
    1/(w^2 R C_B^2) and the imaginary part 1/(w C_B), read as medians over the band,
    where the switch's pole lies.
    """
    low, high = band
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise FigureError(f"fewer than three points between {low:g} and {high:g} Hz")
    omega = 2 * math.pi * freq[inside]
    bank = feedback[inside] - 1j * omega * c_total
    if np.any(np.abs(bank) <= 1e-6 * np.abs(feedback[inside])):
        raise FigureError("the feedback admittance is a plain capacitance, with no bank behind a switch")
    inverse = 1 / bank
    c_bank = float(np.median(1 / (omega * inverse.imag)))
    r_bank = float(np.median(1 / (omega**2 * c_bank**2 * inverse.real)))
    if not (0 < c_bank < c_total and r_bank > 0):
        raise FigureError(f"the feedback admittance gives C_B = {c_bank:g} F and R = {r_bank:g} Ohm, not a bank behind a switch")
    return {"c_fb": c_total - c_bank, "c_bank": c_bank, "r_bank": r_bank}


def half_point(freq, ratio):
    """First frequency where a falling ratio reaches one half, interpolated in log f.

    Returns None when the ratio stays above half to the end of the sweep.
    """
    below = np.nonzero(ratio <= 0.5)[0]
    if below.size == 0:
        return None
    if below[0] == 0:
        raise FigureError("the ratio is below half at the start of the sweep")
    k = below[0]
    r0, r1 = ratio[k - 1], ratio[k]
    share = (r0 - 0.5) / (r0 - r1)
    return float(math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))))


# Output swing from the DC output characteristic
# A slow ramp forces OUTP while the gates sit at VREFCM, OUTN is held at VREFCM and
# VX at VB, and reads the current that the output draws. Its conductance ratio to the
# mid-scale value is r(V) = (i(V) - i(vrefcm))/((V - vrefcm)*di/dV). The model writes
# r on each side as 1 + exp((x - x_bend)/soft_bend) + exp((x - x_edge)/soft_edge), x
# being the distance from VREFCM: a bend of the cascodes' output resistance, then the
# triode edge. Both terms are fitted to log(r - 1) where r lies between 1.03 and 30,
# starting from the bend through r = 1.05 and 1.3 and the edge through r = 2 and 4.
# The terms' share at VREFCM must stay small, and the bench raises r_out by it.

MID_BAND = 0.1
RATIO_FROM = 0.05
FIT_RANGE = (1.03, 30.0)
RATIOS = (1.05, 1.3, 2.0, 4.0)
STEPS = 200
SHARE_LIMIT = 0.05


def swing_fit(level, current, vrefcm):
    order = np.argsort(level)
    level, current = level[order], current[order]
    middle = np.abs(level - vrefcm) < MID_BAND
    if np.count_nonzero(middle) < 5:
        raise FigureError(f"fewer than five points of the sweep lie within {MID_BAND} V of VREFCM")
    slope, intercept = np.polyfit(level[middle], current[middle], 1)
    if slope <= 0:
        raise FigureError("the output gives more current as it rises, so the sense is wrong")
    rest = slope * vrefcm + intercept

    # Take the ratio on each side
    curves = {}
    for side, sign in (("high", 1), ("low", -1)):
        away = sign * (level - vrefcm) > RATIO_FROM
        if np.count_nonzero(away) < 5:
            raise FigureError(f"the sweep never leaves VREFCM by {RATIO_FROM} V on the {side} side")
        distance = sign * (level[away] - vrefcm)
        ratio = (current[away] - rest) / ((level[away] - vrefcm) * slope)
        keep = np.argsort(distance)
        curves[side] = (distance[keep], ratio[keep])

    # Fit both sides
    terms = {side: two_exponentials(*curves[side], side) for side in curves}
    share = sum(math.exp(-place / soft) for pair in terms.values() for place, soft in pair)
    if share > SHARE_LIMIT:
        raise FigureError(f"the swing terms give {share:.3f} of the conductance at VREFCM")

    figures = {"conductance": float(slope), "share": share}
    for side, sign in (("high", 1), ("low", -1)):
        bend, edge = terms[side]
        figures[f"v_{side}"] = vrefcm + sign * edge[0]
        figures[f"v_soft_{side}"] = edge[1]
        figures[f"v_bend_{side}"] = vrefcm + sign * bend[0]
        figures[f"v_bend_soft_{side}"] = bend[1]
    return figures


def ramp_turns(rest, low, high, rate, hold):
    """(time, level) corners of a ramp from rest down to low, up to high and back to rest."""
    turns = [(0.0, rest), (hold, rest)]
    for level in (low, high, rest):
        turns.append((turns[-1][0] + abs(level - turns[-1][1]) / rate, level))
    return turns


def ramp_characteristic(time, level, current, turns, step):
    """Current against level, each level's current the mean of its rising and falling pass.

    The passes run at the same rate, so the current that charges the output's
    capacitance cancels in the mean.
    """
    if len(turns) != 5:
        raise FigureError("the ramp needs a hold, a fall, a rise and a fall")
    (_, rest), (start, _), (bottom_at, low), (top_at, high), (end, _) = turns
    if time[-1] < end * (1 - 1e-9):
        raise FigureError(f"the ramp run stops at {time[-1]:g} s, before its end at {end:g} s")

    def pass_between(begin, finish):
        inside = (time >= begin) & (time <= finish)
        if np.count_nonzero(inside) < 10:
            raise FigureError(f"fewer than ten points between {begin:g} and {finish:g} s")
        order = np.argsort(level[inside])
        return level[inside][order], current[inside][order]

    rising = pass_between(bottom_at, top_at)
    falling_low = pass_between(start, bottom_at)
    falling_high = pass_between(top_at, end)
    grid = np.arange(low + step, high - step / 2, step)
    falling = np.where(grid < rest, np.interp(grid, *falling_low), np.interp(grid, *falling_high))
    return grid, (np.interp(grid, *rising) + falling) / 2


def exponential_through(x0, y0, x1, y1, what):
    """Place and softness of exp((x - place)/soft) through two points."""
    if not (y0 > 0 and y1 > y0 and x1 > x0):
        raise FigureError(f"the {what} does not grow away from VREFCM")
    soft = (x1 - x0) / math.log(y1 / y0)
    return x0 - soft * math.log(y0), soft


def two_exponentials(distance, scaled, side):
    """Bend and edge, each (place, softness), with 1 + both terms fitted to r."""
    inside = (scaled >= FIT_RANGE[0]) & (scaled <= FIT_RANGE[1])
    if np.count_nonzero(inside) < 8:
        raise FigureError(f"fewer than eight points of the {side} side lie where r is {FIT_RANGE[0]:g} to {FIT_RANGE[1]:g}")
    x, target = distance[inside], np.log(scaled[inside] - 1)

    def residual(unknown):
        bend_place, bend_soft, edge_place, edge_soft = unknown[0], math.exp(unknown[1]), unknown[2], math.exp(unknown[3])
        return np.logaddexp((x - bend_place) / bend_soft, (x - edge_place) / edge_soft) - target

    # Start from each term alone
    points = [crossing(distance, scaled, value, side) for value in RATIOS]
    bend = exponential_through(points[0], RATIOS[0] - 1, points[1], RATIOS[1] - 1, f"{side} side's bend")
    edge = exponential_through(points[2], RATIOS[2] - 1, points[3], RATIOS[3] - 1, f"{side} side's triode edge")
    unknown = np.array([bend[0], math.log(bend[1]), edge[0], math.log(edge[1])])

    # Refine by damped Gauss-Newton steps
    error = residual(unknown)
    damping = 1e-3
    for _ in range(STEPS):
        jacobian = np.empty((len(x), 4))
        for k in range(4):
            nudge = np.zeros(4)
            nudge[k] = 1e-7
            jacobian[:, k] = (residual(unknown + nudge) - error) / 1e-7
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = unknown + step
        trial_error = residual(trial)
        if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            gain = error @ error - trial_error @ trial_error
            unknown, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
            if gain < 1e-14:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    rms = math.sqrt(error @ error / len(x))
    if rms > 0.3:
        raise FigureError(f"the {side} side's swing terms miss log(r - 1) by {rms:.2f} rms")
    return (unknown[0], math.exp(unknown[1])), (unknown[2], math.exp(unknown[3]))


def crossing(level, ratio, value, side):
    """Level where the ratio first rises through value, moving away from VREFCM."""
    above = np.nonzero(ratio >= value)[0]
    if above.size == 0:
        raise FigureError(f"the {side} side's conductance never grows {value:g} times within the sweep")
    k = above[0]
    if k == 0:
        raise FigureError(f"the {side} side's conductance is {value:g} times its mid-scale value at once")
    share = (value - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
    return float(level[k - 1] + share * (level[k] - level[k - 1]))


def slew_fit(time, current, up, down):
    """Largest differential output current from the plateaus of a step up and down."""
    high = window_mean(time, current, *up)
    low = window_mean(time, current, *down)
    if not high > 0 > low:
        raise FigureError(f"the output current plateaus {high:g} A and {low:g} A do not follow the step")
    return (high - low) / 2


def settle_time(time, differential, step_at, before, final, share=1e-3):
    """Time from step_at until the waveform stays within share of its step of its final value.

    Returns the time and the step.
    """
    start = window_mean(time, differential, *before)
    end = window_mean(time, differential, *final)
    step = end - start
    if abs(step) < 1e-6:
        raise FigureError("the output did not step")
    settled = last_exit(time, differential, end, share * abs(step), step_at)
    return settled - step_at, step


def thd(time, signal, start, stop, frequency, harmonics=9, points_per_period=1024):
    """Total harmonic distortion in dBc and the fundamental's peak-to-peak amplitude.

    The window must hold a whole number of periods, and is resampled evenly before
    the FFT.
    """
    periods = (stop - start) * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > 1e-6:
        raise FigureError(f"the window of {periods:g} periods is not a whole number of them")
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run")
    total = count * points_per_period
    grid = start + np.arange(total) / (points_per_period * frequency)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / total * 2
    if harmonics * count >= len(spectrum):
        raise FigureError("too few points for the harmonics asked")
    fundamental = abs(spectrum[count])
    if fundamental <= 0:
        raise FigureError("the signal has no fundamental")
    power = sum(abs(spectrum[h * count]) ** 2 for h in range(2, harmonics + 1))
    if power <= 0:
        raise FigureError("the harmonics are exactly zero")
    return 10 * math.log10(power / fundamental**2), 2 * fundamental
