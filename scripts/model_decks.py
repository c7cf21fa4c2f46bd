# Model bench decks
import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
TB = os.path.join(ROOT, "tb")

# Stimulus
# The pins' step gives a 0.5 V differential output step in either range.
STEP_AT = 2.0e-6
STEP_PINS = 0.1
SETTLE_BEFORE = (1.5e-6, 2.0e-6)
SETTLE_FINAL = (3.5e-6, 4.0e-6)
SINE_FREQUENCY = 50e3
SINE_VPP = 1.6
SINE_AT = 2.0e-6
DIVIDER = 3.0 / 7.0

# Characterisation
SLEW_STEP = 0.4


class DeckError(Exception):
    pass


def fill(text, **values):
    """Replace each <name> in a deck template."""
    for name, value in values.items():
        text = text.replace(f"<{name}>", str(value))
    if leftover := re.findall(r"<[a-z_]+>", text):
        raise DeckError(f"deck template leaves {', '.join(sorted(set(leftover)))}")
    return text


def top_level():
    """The analog top level without its includes, since the cells come from the netlist."""
    with open(os.path.join(ROOT, "ip", "harcap.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def read_references():
    """VREFCM and VCMI as the bench references set them."""
    with open(os.path.join(TB, "references.inc")) as handle:
        text = handle.read()
    found = {}
    for name in ("vrefcm", "vcmi"):
        match = re.search(rf"\b{name}=([0-9.]+)", text)
        if not match:
            raise DeckError(f"tb/references.inc sets no {name}")
        found[name] = float(match[1])
    return found


# AC runs of the characterising deck: what each drives, and the parameters it sets
AC_RUNS = (
    ("drive the summing nodes", "ac_sum.dat", ()),
    ("drive the outputs apart", "ac_out.dat", (("sum_dm", 0), ("out_dm", 1))),
    ("drive the outputs together", "ac_cm.dat", (("out_dm", 0), ("out_cm", 1))),
    ("drive the pins apart", "ac_pin.dat", (("out_cm", 0), ("pin_dm", 1))),
    ("drive VX", "ac_vx.dat", (("pin_dm", 0), ("vx_drive", 1), ("lvx", "1e-15"))),
)
AC_CURRENTS = "i(VSUMP) i(VSUMN) i(VOUTP) i(VOUTN) i(VINP) i(VINN)"
AC_OUTPUTS = [output for _, output, _ in AC_RUNS]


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
.param range=<range>
.param sum_dm=1 out_dm=0 out_cm=0 pin_dm=0 vx_drive=0 lvx=1e12

XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp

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

XREP vdd 0 ibias vrefcm vbn vbp vcp vcn vb 0 harcap_replica
XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp

* gates and OUTN at VREFCM, VX at VB, OUTP ramped down, up and back
VSUMP sump 0 {vrefcm}
VSUMN sumn 0 {vrefcm}
VOUTP outp 0 PWL(<ramp>)
VOUTN outn 0 {vrefcm}
VINP inp 0 {vcmi}
VINN inn 0 {vcmi}
BVX vx 0 V = v(vb)

* bank behind its switch or parked, test capacitors at rest
RBKP bankp <bank_p> 10k
RBKN bankn <bank_n> 10k
RBOTP botp vth 1k
RBOTN botn vtl 1k
RBOT2P bot2p vth 1k
RBOT2N bot2n vtl 1k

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

# the transient and its output, shared by the transistor and model decks
STEP_RUN = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) v(outn)
tran 1n <stop> 0 <tmax>
wrdata <data> v(outp) v(outn)
.endc
.end
"""

CIRCUIT = """<title>
.include "<header>"
.include "<netlist>"
<top>
.include "<tb>/references.inc"
.param range=<range>
.param rdrive=1k
* control edges as harcap_seq makes them: PD and BOOST at the first clock edge, BOOST 3 cycles later,
* RSTX 7 cycles after PD, RST one cycle after RSTX
.param tpd=25n tboost=175n trstx=375n trst=425n tedge=1n

<sensor>
* control nets from logic cells
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
RPD pd_s pd {rdrive}
VBOOST boost_s 0 PWL(0 0 {tpd} 0 {tpd+tedge} {vdd} {tboost} {vdd} {tboost+tedge} 0)
RBOOST boost_s boost {rdrive}
VRSTX rstx_s 0 PWL(0 {vdd} {trstx} {vdd} {trstx+tedge} 0)
RRSTX rstx_s rstx {rdrive}
VRST rst_s 0 PWL(0 {vdd} {trst} {vdd} {trst+tedge} 0)
RRST rst_s rst {rdrive}
VBANK bank_s 0 {range*vdd}
RBANK bank_s bank {rdrive}
VLOW low_s 0 0
RINJ low_s inj {rdrive}
RINJ2 low_s inj2 {rdrive}
RCTRK low_s ctrk {rdrive}
RCSEL0 low_s csel0 {rdrive}
RCSEL1 low_s csel1 {rdrive}
RCFIRE low_s cfire {rdrive}

XDUT vdd 0 inp inn outp outn ibias vrefcm vcmi vtl vth
+ thdlp thdln thdhp thdhn thcl thch
+ pd rst rstx inj ctrk csel0 csel1 cfire cq bank inj2 boost harcap

.options reltol=1e-4
.control
""" + STEP_RUN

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
""" + STEP_RUN


def characterise_deck(header, netlist, range_):
    return fill(CHARACTERISE, header=header, netlist=netlist, tb=TB, range=range_, slew=SLEW_STEP, ac_runs=ac_runs())


def swing_deck(header, netlist, range_, turns, points):
    ramp = " ".join(f"{at:.9g} {level:.6g}" for at, level in turns)
    stop = turns[-1][0]
    bank_p, bank_n = ("sump", "sumn") if range_ else ("vrefcm", "vrefcm")
    return fill(SWING, header=header, netlist=netlist, tb=TB, ramp=ramp, stop=f"{stop:.9g}", tmax=f"{stop / points:.4g}",
                bank_p=bank_p, bank_n=bank_n)


def sensor(kind, range_, amplitude=None):
    """Sensor and loads for a differential step, or a sine of the given amplitude a side."""
    if kind == "step":
        level = STEP_PINS * (1 + range_) / DIVIDER / 2
        shape = "PWL(0 0 {at} 0 {edge} {level})"
        at, edge = STEP_AT, STEP_AT + 5e-9
        positive = shape.format(at=at, edge=edge, level=level)
        negative = shape.format(at=at, edge=edge, level=-level)
    else:
        positive = f"SIN(0 {amplitude:.6g} {SINE_FREQUENCY:g} {SINE_AT:g})"
        negative = f"SIN(0 {-amplitude:.6g} {SINE_FREQUENCY:g} {SINE_AT:g})"
    return fill(SENSOR, excitation=positive, excitation_n=negative)


def circuit_deck(header, netlist, range_, kind, stop, data, amplitude=None):
    title = "harcap after a reset, 0.5 V differential step" if kind == "step" else "harcap after a reset, 1.6 Vpp sine at 50 kHz"
    return fill(CIRCUIT, title=title, header=header, netlist=netlist, top=top_level(), tb=TB, range=range_,
                sensor=sensor(kind, range_, amplitude), stop=f"{stop:g}", tmax="2n" if kind == "step" else "5n", data=data)


def model_deck(parameters, vdd, references, range_, kind, stop, data, osdi, amplitude=None):
    title = "harcap model, 0.5 V differential step" if kind == "step" else "harcap model, 1.6 Vpp sine at 50 kHz"
    cards = " ".join(f"{name}={value:.8g}" for name, value in parameters.items() if name not in ("r_out_measured", "f_cm_measured"))
    return fill(MODEL, title=title, vdd=vdd, vrefcm=references["vrefcm"], vcmi=references["vcmi"],
                sensor=sensor(kind, range_, amplitude), parameters=cards, osdi=osdi, stop=f"{stop:g}",
                tmax="2n" if kind == "step" else "5n", data=data)
