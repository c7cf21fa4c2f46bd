#!/usr/bin/env python3
# Model bench
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock

import numpy as np

import model_figures as mf
from wake_figures import FigureError, emit

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OSDI = os.path.join(ROOT, "build", "model", "harcap.osdi")
TB = os.path.join(ROOT, "tb")

# Stimulus
STEP_AT = 2.0e-6
STEP_PINS = 0.1
SETTLE_BEFORE = (1.5e-6, 2.0e-6)
SETTLE_FINAL = (3.5e-6, 4.0e-6)
SINE_FREQUENCY = 50e3
SINE_VPP = 1.6
SINE_AT = 2.0e-6
THD_CIRCUIT_DELAY = 2.0e-6
DIVIDER = 3.0 / 7.0

# Characterisation
SLEW_STEP = 0.4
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

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters|"
                   r"measure .* failed|doAnalyses: ", re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def fill(text, **values):
    """Replace each <name> in a deck template."""
    for name, value in values.items():
        text = text.replace(f"<{name}>", str(value))
    if leftover := re.findall(r"<[a-z_]+>", text):
        raise BenchError(f"deck template leaves {', '.join(sorted(set(leftover)))}")
    return text


def top_level():
    """The analog top level without its includes, since the cells come from the netlist."""
    with open(os.path.join(ROOT, "ip", "harcap.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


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


# Transistor decks

# AC runs of the characterising deck: what each drives, and the parameters it sets
AC_RUNS = (
    ("drive the summing nodes", "ac_sum.dat", ()),
    ("drive the outputs apart", "ac_out.dat", (("sum_dm", 0), ("out_dm", 1))),
    ("drive the outputs together", "ac_cm.dat", (("out_dm", 0), ("out_cm", 1))),
    ("drive the pins apart", "ac_pin.dat", (("out_cm", 0), ("pin_dm", 1))),
    ("drive VX", "ac_vx.dat", (("pin_dm", 0), ("vx_drive", 1), ("lvx", "1e-15"))),
)
AC_CURRENTS = "i(VSUMP) i(VSUMN) i(VOUTP) i(VOUTN) i(VINP) i(VINN)"


def ac_runs():
    """Control lines of the characterising deck's AC runs, one block a drive."""
    blocks = []
    for label, output, changes in AC_RUNS:
        lines = [f"* {label}"]
        lines += [f"alterparam {name}={value}" for name, value in changes]
        if changes:
            lines.append("reset")
        lines += [f"save {AC_CURRENTS}", "ac dec 20 1k 1g", f"wrdata {output} {AC_CURRENTS}", ""]
        blocks.append("\n".join(lines))
    return "\n".join(blocks).rstrip("\n") + "\n"


CHARACTERISE = """harcap amplifier held at its reset point, for the model's fit
.include "<header>"
.include "<netlist>"
.include "<tb>/references.inc"
.include "<tb>/released_blocks.inc"
.param sum_dm=1 out_dm=0 out_cm=0 pin_dm=0 vx_drive=0 lvx=1e12

XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn harcap_amp

* summing nodes, outputs and pins held at their reset levels
VSUMP sump 0 dc {vrefcm} ac {sum_dm/2} PWL(0 {vrefcm} 20n {vrefcm} 21n {vrefcm+<slew>/2} 300n {vrefcm+<slew>/2} 301n {vrefcm-<slew>/2})
VSUMN sumn 0 dc {vrefcm} ac {-sum_dm/2} PWL(0 {vrefcm} 20n {vrefcm} 21n {vrefcm-<slew>/2} 300n {vrefcm-<slew>/2} 301n {vrefcm+<slew>/2})
VOUTP outp 0 dc {vrefcm} ac {out_dm/2+out_cm}
VOUTN outn 0 dc {vrefcm} ac {-out_dm/2+out_cm}
VINP inp 0 dc {vcmi} ac {pin_dm/2}
VINN inn 0 dc {vcmi} ac {-pin_dm/2}

* VX at VB for the operating point, free above a few hertz unless driven
BVX vx_dc 0 V = v(vb)
VVX vx_ac vx_dc dc 0 ac {vx_drive}
LVX vx vx_ac {lvx}

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

<ac_runs>
* step the gates apart and back, VX free again
alterparam vx_drive=0
alterparam lvx=1e12
reset
save i(VOUTP) i(VOUTN)
tran 0.5n 600n 0 1n
let iside = (i(VOUTN) - i(VOUTP))/2
wrdata slew.dat iside
.endc
.end
"""

SWING = """harcap amplifier output characteristic
.include "<header>"
.include "<netlist>"
.include "<tb>/references.inc"

XREP vdd 0 ibias vrefcm vbn vbp vcp vcn vb harcap_replica
XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn harcap_amp

* gates and OUTN at VREFCM, VX at VB, OUTP ramped down, up and back
VSUMP sump 0 {vrefcm}
VSUMN sumn 0 {vrefcm}
VOUTP outp 0 PWL(<ramp>)
VOUTN outn 0 {vrefcm}
VINP inp 0 {vcmi}
VINN inn 0 {vcmi}
BVX vx 0 V = v(vb)

.options reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) i(VOUTP)
tran <tmax> <stop> 0 <tmax>
let idraw = -i(VOUTP)
wrdata swing.dat v(outp) idraw
.endc
.end
"""

SENSOR = """* sensor: excitation, 3 pF in series, 1 pF to VSS per side
VEXP exp_s 0 <excitation>
REXP exp_s exp 1k
VEXN exn_s 0 <excitation_n>
REXN exn_s exn 1k
CSERP exp inp 3p
CPINP inp 0 1p
CSERN exn inn 3p
CPINN inn 0 1p

* output loads
COUTP outp 0 2p
COUTN outn 0 2p
"""

CIRCUIT = """<title>
.include "<header>"
.include "<netlist>"
<top>
.include "<tb>/references.inc"
.param rdrive=1k
* control edges as harcap_seq makes them: PD at the first clock edge, RSTX 15 cycles later, RST one cycle after
.param tpd=25n trstx=775n trst=825n tedge=1n

<sensor>
* control nets from logic cells
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
RPD pd_s pd {rdrive}
VRSTX rstx_s 0 PWL(0 {vdd} {trstx} {vdd} {trstx+tedge} 0)
RRSTX rstx_s rstx {rdrive}
VRST rst_s 0 PWL(0 {vdd} {trst} {vdd} {trst+tedge} 0)
RRST rst_s rst {rdrive}
VLOW low_s 0 0
RINJ low_s inj {rdrive}
RCTRK low_s ctrk {rdrive}
RCSEL0 low_s csel0 {rdrive}
RCSEL1 low_s csel1 {rdrive}
RCFIRE low_s cfire {rdrive}

XDUT vdd 0 inp inn outp outn ibias vrefcm vcmi vtl vth
+ thdlp thdln thdhp thdhn thcl thch
+ pd rst rstx inj ctrk csel0 csel1 cfire cq harcap

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) v(outn)
tran 1n <stop> 0 <tmax>
wrdata <data> v(outp) v(outn)
.endc
.end
"""

MODEL = """<title>
.param vdd=<vdd> vrefcm=<vrefcm> vcmi=<vcmi> rref=100

* references through their source resistance
VREFCM vrefcm_s 0 {vrefcm}
RREFCM vrefcm_s vrefcm {rref}
VCMI vcmi_s 0 {vcmi}
RCMI vcmi_s vcmi {rref}

<sensor>
* the model and its pins' reference, open as after the reset
NAMP inp inn outp outn vrefcm harcap_fit
RPINP inp vcmi 1e12
RPINN inn vcmi 1e12
.model harcap_fit harcap_model <parameters>

.options reltol=1e-5
.control
pre_osdi <osdi>
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) v(outn)
tran 1n <stop> 0 <tmax>
wrdata <data> v(outp) v(outn)
.endc
.end
"""


def sensor(kind, amplitude=None):
    """Sensor and loads for a differential step, or a sine of the given amplitude a side."""
    if kind == "step":
        level = STEP_PINS / DIVIDER / 2
        shape = "PWL(0 0 {at} 0 {edge} {level})"
        at, edge = STEP_AT, STEP_AT + 5e-9
        positive = shape.format(at=at, edge=edge, level=level)
        negative = shape.format(at=at, edge=edge, level=-level)
    else:
        positive = f"SIN(0 {amplitude:.6g} {SINE_FREQUENCY:g} {SINE_AT:g})"
        negative = f"SIN(0 {-amplitude:.6g} {SINE_FREQUENCY:g} {SINE_AT:g})"
    return fill(SENSOR, excitation=positive, excitation_n=negative)


def circuit_deck(header, netlist, kind, stop, data, amplitude=None):
    title = "harcap after a reset, 0.5 V differential step" if kind == "step" else "harcap after a reset, 1.6 Vpp sine at 50 kHz"
    return fill(CIRCUIT, title=title, header=header, netlist=netlist, top=top_level(), tb=TB, sensor=sensor(kind, amplitude),
                stop=f"{stop:g}", tmax="2n" if kind == "step" else "5n", data=data)


def model_deck(parameters, vdd, references, kind, stop, data, amplitude=None):
    title = "harcap model, 0.5 V differential step" if kind == "step" else "harcap model, 1.6 Vpp sine at 50 kHz"
    cards = " ".join(f"{name}={value:.8g}" for name, value in parameters.items() if name not in ("r_out_measured", "f_cm_measured"))
    return fill(MODEL, title=title, vdd=vdd, vrefcm=references["vrefcm"], vcmi=references["vcmi"], sensor=sensor(kind, amplitude), parameters=cards, osdi=OSDI,
                stop=f"{stop:g}", tmax="2n" if kind == "step" else "5n", data=data)


def check_sensible(parameters, vrefcm, vdd):
    for name, (low, high) in SENSIBLE.items():
        value = parameters[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise BenchError(f"fitted {name} = {value:g} lies outside {low:g} to {high:g}")
    if not (0 < parameters["v_low"] < vrefcm - 0.1 and vrefcm + 0.1 < parameters["v_high"] < vdd):
        raise BenchError(f"fitted swing {parameters['v_low']:g} to {parameters['v_high']:g} V does not hold VREFCM")
    if not 3 < parameters["c_in"] / parameters["c_fb"] < 7:
        raise BenchError(f"fitted C_I/C_F of {parameters['c_in'] / parameters['c_fb']:g} is far from 5")


def read_references():
    """VREFCM and VCMI as the bench references set them."""
    with open(os.path.join(TB, "references.inc")) as handle:
        text = handle.read()
    found = {}
    for name in ("vrefcm", "vcmi"):
        match = re.search(rf"\b{name}=([0-9.]+)", text)
        if not match:
            raise BenchError(f"tb/references.inc sets no {name}")
        found[name] = float(match[1])
    return found


def fit(folder, header, netlist, vrefcm, vdd):
    """Run the amplifier's characterisation and return the model's parameters."""
    progress("characterising the amplifier (five AC runs and a step)")
    run_deck(folder, "characterise", fill(CHARACTERISE, header=header, netlist=netlist, tb=TB, slew=SLEW_STEP, ac_runs=ac_runs()),
             ["ac_sum.dat", "ac_out.dat", "ac_cm.dat", "ac_pin.dat", "ac_vx.dat", "slew.dat"])
    names = ["i(vsump)", "i(vsumn)", "i(voutp)", "i(voutn)", "i(vinp)", "i(vinn)"]
    runs = {}
    for run in ("sum", "out", "cm", "pin", "vx"):
        freq, columns = mf.read_columns(os.path.join(folder, f"ac_{run}.dat"), "frequency", names, complex_values=True)
        runs[run] = {name[2:-1]: values for name, values in columns.items()}
    parameters = mf.ota_fit(freq, runs["sum"], runs["out"], runs["cm"], runs["pin"], runs["vx"])
    if not parameters["f_cm_measured"]:
        progress(f"the sinks' transconductance stays above half up to {parameters['f_cm']:g} Hz, "
                 "so the model's CM pole is put there and not printed")
    time, columns = mf.read_columns(os.path.join(folder, "slew.dat"), "time", ["iside"])
    parameters["i_max"] = mf.slew_fit(time, columns["iside"], SLEW_UP, SLEW_DOWN)

    # A DC sweep of the output needs gmin stepping at nearly every point at some corners and
    # takes up to ten minutes, so the characteristic comes from a slow ramp instead.
    progress("ramping the output through its characteristic")
    turns = mf.ramp_turns(vrefcm, SWING_MARGIN, vdd - SWING_MARGIN, SWING_RATE, SWING_HOLD)
    ramp = " ".join(f"{at:.9g} {level:.6g}" for at, level in turns)
    stop = turns[-1][0]
    run_deck(folder, "swing", fill(SWING, header=header, netlist=netlist, tb=TB, ramp=ramp, stop=f"{stop:.9g}",
                                   tmax=f"{stop / SWING_POINTS:.4g}"), ["swing.dat"])
    time, columns = mf.read_columns(os.path.join(folder, "swing.dat"), "time", ["v(outp)", "idraw"])
    level, current = mf.ramp_characteristic(time, columns["v(outp)"], columns["idraw"], turns, SWING_STEP)
    swing = mf.swing_fit(level, current, vrefcm)
    for name in SWING_NAMES:
        parameters[name] = swing[name]

    # The swing terms add a little conductance at VREFCM, so r_out is raised to keep the measured one there.
    parameters["r_out_measured"] = parameters["r_out"]
    parameters["r_out"] *= 1 + swing["share"]
    return parameters


def step_figures(folder, data):
    time, columns = mf.read_columns(os.path.join(folder, data), "time", ["v(outp)", "v(outn)"])
    differential = columns["v(outp)"] - columns["v(outn)"]
    return mf.settle_time(time, differential, STEP_AT, SETTLE_BEFORE, SETTLE_FINAL)


def sine_amplitude(step):
    """Excitation a side for SINE_VPP at the output, from the model's step for STEP_PINS."""
    excitation_step = 2 * STEP_PINS / DIVIDER / 2
    return SINE_VPP / 2 / (step / excitation_step) / 2


def sine_figures(folder, data, start, periods):
    time, columns = mf.read_columns(os.path.join(folder, data), "time", ["v(outp)", "v(outn)"])
    differential = columns["v(outp)"] - columns["v(outn)"]
    return mf.thd(time, differential, start, start + periods / SINE_FREQUENCY, SINE_FREQUENCY)


def bench(folder, header, netlist, vdd):
    references = read_references()
    parameters = fit(folder, header, netlist, references["vrefcm"], vdd)
    check_sensible(parameters, references["vrefcm"], vdd)
    progress("fitted " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items() if name != "f_cm_measured"))

    progress("stepping the transistors")
    stop = SETTLE_FINAL[1]
    run_deck(folder, "circuit_step", circuit_deck(header, netlist, "step", stop, "circuit_step.dat"), ["circuit_step.dat"])
    t_circuit, step_circuit = step_figures(folder, "circuit_step.dat")

    progress("stepping the model")
    run_deck(folder, "model_step", model_deck(parameters, vdd, references, "step", stop, "model_step.dat"), ["model_step.dat"])
    t_model, step_model = step_figures(folder, "model_step.dat")

    progress("driving the model with the sine")
    start, periods = SINE_AT + 1 / SINE_FREQUENCY, 3
    stop = start + periods / SINE_FREQUENCY
    amplitude = sine_amplitude(step_model)
    run_deck(folder, "model_sine", model_deck(parameters, vdd, references, "sine", stop, "model_sine.dat", amplitude),
             ["model_sine.dat"])
    thd_dbc, vpp = sine_figures(folder, "model_sine.dat", start, periods)

    figures = {
        "settle_err_pct": 100 * (t_model - t_circuit) / t_circuit,
        "t_settle_model_us": t_model * 1e6,
        "t_settle_circuit_us": t_circuit * 1e6,
        "step_model_v": step_model,
        "step_circuit_v": step_circuit,
        "thd_dbc": thd_dbc,
        "thd_vpp": vpp,
        "cap_gain": parameters["c_in"] / parameters["c_fb"],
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
    if parameters["f_cm_measured"]:
        figures["f_cm_mhz"] = parameters["f_cm"] * 1e-6
    return figures, parameters


def thd_comparison(folder, header, netlist, vdd):
    """One transistor-level period of the sine beside the model's, at this corner."""
    references = read_references()
    parameters = fit(folder, header, netlist, references["vrefcm"], vdd)
    check_sensible(parameters, references["vrefcm"], vdd)
    period = 1 / SINE_FREQUENCY
    start = SINE_AT + THD_CIRCUIT_DELAY

    progress("stepping the model for its gain")
    run_deck(folder, "model_step", model_deck(parameters, vdd, references, "step", SETTLE_FINAL[1], "model_step.dat"),
             ["model_step.dat"])
    _, step_model = step_figures(folder, "model_step.dat")
    amplitude = sine_amplitude(step_model)

    progress("driving the transistors with the sine (one period)")
    run_deck(folder, "circuit_sine", circuit_deck(header, netlist, "sine", start + period, "circuit_sine.dat", amplitude),
             ["circuit_sine.dat"])
    thd_circuit, vpp_circuit = sine_figures(folder, "circuit_sine.dat", start, 1)

    progress("driving the model with the sine")
    later, periods = SINE_AT + period, 3
    run_deck(folder, "model_sine", model_deck(parameters, vdd, references, "sine", later + periods * period, "model_sine.dat",
                                              amplitude), ["model_sine.dat"])
    thd_model, vpp_model = sine_figures(folder, "model_sine.dat", start, 1)
    thd_model_periods, _ = sine_figures(folder, "model_sine.dat", later, periods)
    return {
        "thd_circuit_dbc": thd_circuit,
        "thd_model_dbc": thd_model,
        "thd_model_3_periods_dbc": thd_model_periods,
        "vpp_circuit": vpp_circuit,
        "vpp_model": vpp_model,
    }


def thd_table(logs):
    """The THD comparison as markdown, from the logs of make thd."""
    rows = []
    for path in logs:
        with open(path) as handle:
            found = [line for line in handle if line.startswith("model_thd ")]
        if len(found) != 1:
            raise BenchError(f"{path} holds {len(found)} result lines of model_thd")
        corner, _, values = found[0].partition(": ")
        figures = dict(item.split("=") for item in values.strip().split(", "))
        missing = {"thd_circuit_dbc", "thd_model_dbc", "thd_model_3_periods_dbc", "vpp_circuit", "vpp_model"} - set(figures)
        if missing:
            raise BenchError(f"{path} lacks {', '.join(sorted(missing))}")
        rows.append((corner.split()[1], {name: float(value) for name, value in figures.items()}))
    lines = [
        "# Distortion of the model against the transistors",
        "",
        "Generated by `make thd` (scripts/model_bench.py --table); do not edit.",
        "",
        "Each corner runs `signoff sim model/thd.toml model_thd --corner CORNER`. The model is fitted at that corner",
        "as in the model bench. The transistor run is harcap after a reset, with harcap_amp and harcap_replica",
        "extracted from their layout (capacitance only) and the other blocks as schematics, driven through the",
        f"sensor with a 50 kHz sine for 1.6 Vpp differential output from {SINE_AT * 1e6:g} us. One period from",
        f"{(SINE_AT + THD_CIRCUIT_DELAY) * 1e6:g} us is taken from the transistors and from the model, and the model",
        "also gives three periods after its first. THD sums the second to the ninth harmonic of the differential output.",
        "",
        "| Corner | THD transistors (dBc) | THD model, same period (dBc) | THD model, three periods (dBc) | Vpp transistors | Vpp model |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figures in rows:
        lines.append(f"| {corner} | {figures['thd_circuit_dbc']:.1f} | {figures['thd_model_dbc']:.1f} | "
                     f"{figures['thd_model_3_periods_dbc']:.1f} | {figures['vpp_circuit']:.3f} | {figures['vpp_model']:.3f} |")
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff sim or signoff run")
    return value


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model and compare its step with the transistors'")
    parser.add_argument("--thd", action="store_true", help="compare one transistor-level period of the sine instead")
    parser.add_argument("--table", nargs="+", metavar="LOG", help="write the THD comparison of these make thd logs")
    arguments = parser.parse_args(argv[1:])
    if arguments.table:
        try:
            sys.stdout.write(thd_table(arguments.table))
        except (BenchError, OSError, ValueError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    started = clock.monotonic()
    try:
        if not os.path.isfile(OSDI):
            raise BenchError(f"no compiled model at {OSDI}; run make model")
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")
        if arguments.thd:
            figures = thd_comparison(folder, header, netlist, vdd)
        else:
            figures, _ = bench(folder, header, netlist, vdd)
    except (BenchError, FigureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    status = emit(figures, "model")
    if status == 0:
        progress(f"done in {clock.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
