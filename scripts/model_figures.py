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
