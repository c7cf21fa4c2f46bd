#!/usr/bin/env python3
# Model bench
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock

import model_decks as md
import model_figures as mf
import model_swing as ms
from wake_figures import FigureError, emit

OSDI = os.path.join(md.ROOT, "build", "model", "harcap.osdi")

# Characterisation
SLEW_UP = (0.2e-6, 0.3e-6)
SLEW_DOWN = (0.5e-6, 0.6e-6)
SWING_NAMES = ("v_high", "v_low", "v_soft_high", "v_soft_low", "v_bend_high", "v_bend_low", "v_bend_soft_high", "v_bend_soft_low")
SWING_MARGIN = 0.02
SWING_STEP = 2.5e-3
SWING_RATE = 2e3
SWING_HOLD = 1e-6
SWING_POINTS = 4000

# Limits of a sensible fit, as (low, high) in the parameters' own units
SENSIBLE = {
    "c_in": (1.5e-12, 6e-12),
    "c_fb": (0.3e-12, 1.2e-12),
    "c_bank": (0.3e-12, 1.2e-12),
    "r_bank": (100.0, 100e3),
    "c_sum": (0.0, 3e-12),
    "c_pin": (0.0, 1e-12),
    "c_out": (0.0, 6e-12),
    "gm": (0.1e-3, 10e-3),
    "r_out": (10e3, 1e10),
    "f_p2": (5e6, 20e9),
    "i_max": (2e-6, 500e-6),
    "v_soft_high": (0.1e-3, 0.3),
    "v_soft_low": (0.1e-3, 0.3),
    "v_bend_soft_high": (1e-3, 1.0),
    "v_bend_soft_low": (1e-3, 1.0),
    "gm_cm": (1e-6, 10e-3),
    "f_cm": (1e6, 1e11),
}

# In range 0 the parked bank is output load, which c_out holds, and the model's bank is empty.
IDLE_BANK = {"c_bank": 0.0, "r_bank": 10e3}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters|"
                   r"measure .* failed|doAnalyses: ", re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_deck(folder, name, text, outputs):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    started = clock.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {reason}; see {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{name} wrote no {output}; see {log}")
    progress(f"{name} ran in {clock.monotonic() - started:.0f} s")
    return text


def check_sensible(parameters, vrefcm, vdd):
    for name, (low, high) in SENSIBLE.items():
        if name in ("c_bank", "r_bank") and not parameters["range"]:
            continue
        value = parameters[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise BenchError(f"fitted {name} = {value:g} lies outside {low:g} to {high:g}")
    if not (0 < parameters["v_low"] < vrefcm - 0.1 and vrefcm + 0.1 < parameters["v_high"] < vdd):
        raise BenchError(f"fitted swing {parameters['v_low']:g} to {parameters['v_high']:g} V does not hold VREFCM")
    expected = 5 / (1 + parameters["range"])
    if not 0.4 < cap_gain(parameters) / expected < 1.6:
        raise BenchError(f"fitted C_I/C_F of {cap_gain(parameters):g} is far from {expected:g}")


def cap_gain(parameters):
    """C_I over all the feedback capacitance that the range switches in."""
    return parameters["c_in"] / (parameters["c_fb"] + parameters["range"] * parameters["c_bank"])


def fit(folder, header, netlist, range_, vrefcm, vdd):
    """Run the amplifier's characterisation and return the model's parameters."""
    progress("characterising the amplifier (five AC runs and a step)")
    run_deck(folder, "characterise", md.characterise_deck(header, netlist, range_), md.AC_OUTPUTS + ["slew.dat"])
    names = ["i(vsump)", "i(vsumn)", "i(voutp)", "i(voutn)", "i(vinp)", "i(vinn)"]
    runs = {}
    for run in ("sum", "out", "cm", "pin", "vx"):
        freq, columns = mf.read_columns(os.path.join(folder, f"ac_{run}.dat"), "frequency", names, complex_values=True)
        runs[run] = {name[2:-1]: values for name, values in columns.items()}
    parameters = mf.ota_fit(freq, runs["sum"], runs["out"], runs["cm"], runs["pin"], runs["vx"])
    if not parameters["f_cm_measured"]:
        progress(f"the sinks' transconductance stays above half up to {parameters['f_cm']:g} Hz, "
                 "so the model's CM pole is put there and not printed")

    # split the feedback capacitance into C_F and the bank behind its switch
    parameters["range"] = range_
    if range_:
        feedback = runs["out"]["vsump"] - runs["out"]["vsumn"]
        parameters |= mf.bank_fit(freq, feedback, parameters["c_fb"])
    else:
        parameters |= IDLE_BANK
    time, columns = mf.read_columns(os.path.join(folder, "slew.dat"), "time", ["iside"])
    parameters["i_max"] = mf.slew_fit(time, columns["iside"], SLEW_UP, SLEW_DOWN)

    # A DC sweep of the output needs gmin stepping at nearly every point at some corners and
    # takes up to ten minutes, so the characteristic comes from a slow ramp instead.
    progress("ramping the output through its characteristic")
    turns = ms.ramp_turns(vrefcm, SWING_MARGIN, vdd - SWING_MARGIN, SWING_RATE, SWING_HOLD)
    run_deck(folder, "swing", md.swing_deck(header, netlist, range_, turns, SWING_POINTS), ["swing.dat"])
    time, columns = mf.read_columns(os.path.join(folder, "swing.dat"), "time", ["v(outp)", "idraw"])
    level, current = ms.ramp_characteristic(time, columns["v(outp)"], columns["idraw"], turns, SWING_STEP)
    swing = ms.swing_fit(level, current, vrefcm)
    for name in SWING_NAMES:
        parameters[name] = swing[name]

    # The swing terms add a little conductance at VREFCM, so r_out is raised to keep the measured one there.
    parameters["r_out_measured"] = parameters["r_out"]
    parameters["r_out"] *= 1 + swing["share"]
    check_sensible(parameters, vrefcm, vdd)
    progress("fitted " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items() if name != "f_cm_measured"))
    return parameters


def step_figures(folder, data):
    time, columns = mf.read_columns(os.path.join(folder, data), "time", ["v(outp)", "v(outn)"])
    differential = columns["v(outp)"] - columns["v(outn)"]
    return mf.settle_time(time, differential, md.STEP_AT, md.SETTLE_BEFORE, md.SETTLE_FINAL)


def sine_amplitude(step, range_):
    """Excitation a side for SINE_VPP at the output, from the model's step."""
    excitation_step = md.STEP_PINS * (1 + range_) / md.DIVIDER
    return md.SINE_VPP / 2 / (step / excitation_step) / 2


def sine_figures(folder, data, start, periods):
    time, columns = mf.read_columns(os.path.join(folder, data), "time", ["v(outp)", "v(outn)"])
    differential = columns["v(outp)"] - columns["v(outn)"]
    return mf.thd(time, differential, start, start + periods / md.SINE_FREQUENCY, md.SINE_FREQUENCY)


def bench(folder, header, netlist, range_, vdd):
    references = md.read_references()
    parameters = fit(folder, header, netlist, range_, references["vrefcm"], vdd)

    progress("stepping the transistors")
    stop = md.SETTLE_FINAL[1]
    run_deck(folder, "circuit_step", md.circuit_deck(header, netlist, range_, "step", stop, "circuit_step.dat"),
             ["circuit_step.dat"])
    t_circuit, step_circuit = step_figures(folder, "circuit_step.dat")

    progress("stepping the model")
    run_deck(folder, "model_step", md.model_deck(parameters, vdd, references, range_, "step", stop, "model_step.dat", OSDI),
             ["model_step.dat"])
    t_model, step_model = step_figures(folder, "model_step.dat")

    progress("driving the model with the sine")
    start, periods = md.SINE_AT + 1 / md.SINE_FREQUENCY, 3
    stop = start + periods / md.SINE_FREQUENCY
    amplitude = sine_amplitude(step_model, range_)
    run_deck(folder, "model_sine", md.model_deck(parameters, vdd, references, range_, "sine", stop, "model_sine.dat", OSDI,
                                                 amplitude), ["model_sine.dat"])
    thd_dbc, vpp = sine_figures(folder, "model_sine.dat", start, periods)

    figures = {
        "settle_err_pct": 100 * (t_model - t_circuit) / t_circuit,
        "t_settle_model_us": t_model * 1e6,
        "t_settle_circuit_us": t_circuit * 1e6,
        "step_model_v": step_model,
        "step_circuit_v": step_circuit,
        "thd_dbc": thd_dbc,
        "thd_vpp": vpp,
        "cap_gain": cap_gain(parameters),
        "c_in_pf": parameters["c_in"] * 1e12,
        "c_fb_pf": parameters["c_fb"] * 1e12,
        "c_sum_pf": parameters["c_sum"] * 1e12,
        "c_out_pf": parameters["c_out"] * 1e12,
        "c_pin_pf": parameters["c_pin"] * 1e12,
        "gm_ms": parameters["gm"] * 1e3,
        "r_out_mohm": parameters["r_out_measured"] * 1e-6,
        "a0_db": 20 * math.log10(parameters["gm"] * parameters["r_out_measured"]),
        "f_p2_mhz": parameters["f_p2"] * 1e-6,
        "i_max_ua": parameters["i_max"] * 1e6,
        "v_high": parameters["v_high"],
        "v_low": parameters["v_low"],
        "v_soft_high_mv": parameters["v_soft_high"] * 1e3,
        "v_soft_low_mv": parameters["v_soft_low"] * 1e3,
        "v_bend_high": parameters["v_bend_high"],
        "v_bend_low": parameters["v_bend_low"],
        "v_bend_soft_high_mv": parameters["v_bend_soft_high"] * 1e3,
        "v_bend_soft_low_mv": parameters["v_bend_soft_low"] * 1e3,
        "gm_cm_ms": parameters["gm_cm"] * 1e3,
    }
    if range_:
        figures["c_bank_pf"] = parameters["c_bank"] * 1e12
        figures["r_bank_kohm"] = parameters["r_bank"] * 1e-3
    if parameters["f_cm_measured"]:
        figures["f_cm_mhz"] = parameters["f_cm"] * 1e-6
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff sim or signoff run")
    return value


def sensor_range(given=None):
    """The range given on the command line, or else as signoff's parameter, 0 when neither sets one."""
    value = given if given is not None else os.environ.get("SIGNOFF_RANGE", "0")
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE is {value!r}, not 0 or 1")
    if number not in (0, 1):
        raise BenchError(f"SIGNOFF_RANGE is {value!r}, not 0 or 1")
    return int(number)


def signoff_setting(given_range=None):
    """Folder, header, netlist, range and supply of this run, as signoff sets them."""
    if not os.path.isfile(OSDI):
        raise BenchError(f"no compiled model at {OSDI}; run make model")
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    range_ = sensor_range(given_range)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, range {range_}, in {folder}")
    return folder, header, netlist, range_, vdd


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model and compare its step with the transistors'")
    parser.add_argument("--range", help="sensor range, 0 or 1, in place of signoff's parameter")
    arguments = parser.parse_args(argv[1:])
    started = clock.monotonic()
    try:
        figures = bench(*signoff_setting(arguments.range))
    except (BenchError, FigureError, md.DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    status = emit(figures, "model")
    if status == 0:
        progress(f"done in {clock.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
