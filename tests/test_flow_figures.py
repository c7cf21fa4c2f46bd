# Sequencer flow figures
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow_figures as ff  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run_script(route, timing, power):
    command = [sys.executable, SCRIPT, "--route", case(route), "--timing"]
    command += [case(name) for name in timing] + ["--power"] + [case(name) for name in power]
    return subprocess.run(command, capture_output=True, text=True)


def test_known_figures():
    print("checking violations, the worst slacks and the largest current asleep")
    figures, notes = ff.flow_figures(case("route.json"),
                                     [case("timing_slow.rpt"), case("timing_fast.rpt")],
                                     [case("power_fast_hot.rpt"), case("power_typical.rpt")])
    # 2 DRC + 1 antenna net + 3 antenna pins + 1 slew + 2 capacitance
    assert figures["violations"] == 9
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    # 5.4 uW at 1.80 V beats 3.9 uW at 1.95 V
    assert figures["sleep_ua"] == pytest.approx(3.0, rel=1e-6)
    assert len(notes) == 4


def test_worst_in_either_order():
    print("checking that the worst corner wins whichever comes first")
    timing = [case("timing_slow.rpt"), case("timing_fast.rpt")]
    power = [case("power_fast_hot.rpt"), case("power_typical.rpt")]
    forward, _ = ff.flow_figures(case("route.json"), timing, power)
    backward, _ = ff.flow_figures(case("route.json"), timing[::-1], power[::-1])
    assert forward == backward


def test_supply_from_library_name():
    print("checking the supply read from library names")
    assert ff.library_volts("sky130_fd_sc_hd__ff_100C_1v95") == pytest.approx(1.95)
    assert ff.library_volts("sky130_fd_sc_hd__ss_n40C_1v60") == pytest.approx(1.60)
    with pytest.raises(ff.FigureError):
        ff.library_volts("sky130_fd_sc_hd__typical")


def test_script_prints_figures():
    print("checking the script's printed figures")
    result = run_script("route.json", ["timing_fast.rpt", "timing_slow.rpt"],
                        ["power_typical.rpt", "power_fast_hot.rpt"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "violations = 9" in lines
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = -0.0500" in lines
    assert "sleep_ua = 3.0000" in lines


@pytest.mark.parametrize("route, timing, power", [
    ("missing.json", ["timing_slow.rpt"], ["power_typical.rpt"]),
    ("route_missing_antenna.json", ["timing_slow.rpt"], ["power_typical.rpt"]),
    ("route.json", ["timing_garbled.rpt"], ["power_typical.rpt"]),
    ("route.json", ["timing_truncated.rpt"], ["power_typical.rpt"]),
    ("route.json", ["missing.rpt"], ["power_typical.rpt"]),
    ("route.json", ["timing_slow.rpt"], ["power_no_supply.rpt"]),
    ("route.json", ["timing_slow.rpt"], ["timing_fast.rpt"]),
])
def test_bad_input_fails(route, timing, power):
    print(f"checking that {route}, {timing} and {power} fail without a figure")
    result = run_script(route, timing, power)
    assert result.returncode != 0
    assert " = " not in result.stdout
