# Mode-change bench figures
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import modes_figures as mf  # noqa: E402
from wake_figures import FigureError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "modes_figures.py")
EN_EDGES = ((5e-9, 1), (0.41e-6, 0), (0.61e-6, 1), (2.51e-6, 0), (3.51e-6, 1))


def synthetic(cm_tau=0.2e-6, gain=5.0, pin_step=-0.1, tau=50e-9, cm_bump=(), en_edges=EN_EDGES):
    """Waveforms with EN edges, a common mode settling after the last wake-up, and a step."""
    time = np.linspace(0, 7e-6, 14001)
    en = np.zeros_like(time)
    for at, level in en_edges:
        en = np.where(time >= at, 1.8 * level, en)
    t_wake = en_edges[-1][0]
    common = 0.8 + 0.1 * np.exp(-np.maximum(time - t_wake, 0) / cm_tau)
    for at, height in cm_bump:
        common = common + height * np.exp(-(((time - at) / 20e-9) ** 2))
    step = (time >= mf.STEP_AT).astype(float)
    pins = pin_step * step
    after = np.maximum(time - mf.STEP_AT, 0)
    differential = gain * pin_step * (1 - np.exp(-after / tau)) * step
    columns = {
        "v(outp)": common + differential / 2,
        "v(outn)": common - differential / 2,
        "v(inp)": 0.6 + pins / 2,
        "v(inn)": 0.6 - pins / 2,
        "v(en)": en,
    }
    return time, columns


def write(path, time, columns, names=("time",) + mf.COLUMNS):
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_known_wake_and_gain():
    print("checking a common mode with tau 0.2 us from the last rising EN and a step of gain 5")
    figures = mf.modes_figures(*synthetic())
    assert figures["t_wake_us"] == pytest.approx(3.51, abs=1e-3)
    assert figures["t_cm_us"] == pytest.approx(0.2 * math.log(0.1 / 10e-3), rel=0.01)
    assert figures["gain"] == pytest.approx(5.0, rel=1e-3)


def test_range_one_window_and_offset_at_rest():
    print("checking a second window at gain 2.5 on a doubled pin step, with 3 mV left at rest")
    time, columns = synthetic(gain=2.5, pin_step=-0.2)
    columns["v(outp)"] = columns["v(outp)"] + 1.5e-3
    columns["v(outn)"] = columns["v(outn)"] - 1.5e-3
    figures = mf.modes_figures(time, columns)
    assert figures["gain"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vod_step_v"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["vod_rest_mv"] == pytest.approx(3.0, rel=1e-3)


def test_doubled_tau_and_swapped_outputs():
    print("checking that a doubled tau doubles the time and swapped outputs flip the gain")
    fast = mf.modes_figures(*synthetic(cm_tau=0.2e-6))
    slow = mf.modes_figures(*synthetic(cm_tau=0.4e-6))
    assert slow["t_cm_us"] == pytest.approx(2 * fast["t_cm_us"], rel=0.02)
    time, columns = synthetic()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    assert mf.modes_figures(time, columns)["gain"] == pytest.approx(-5.0, rel=1e-3)


def test_rising_edge_not_falling():
    print("checking that the last rising EN is taken, not the last falling one")
    time, columns = synthetic()
    assert mf.last_rise(time, columns["v(en)"]) == pytest.approx(3.51e-6, abs=1e-9)
    assert mf.last_rise(time, 1.8 - columns["v(en)"]) == pytest.approx(2.51e-6, abs=1e-9)


def test_excursion_before_the_wake_is_ignored():
    print("checking that a common-mode excursion while asleep does not count")
    figures = mf.modes_figures(*synthetic(cm_bump=[(3.0e-6, 0.05)]))
    assert figures["t_cm_us"] == pytest.approx(0.2 * math.log(0.1 / 10e-3), rel=0.01)


@pytest.mark.parametrize("bumps", [[(4.0e-6, 0.03), (4.6e-6, 0.015)], [(4.0e-6, 0.015), (4.6e-6, 0.03)]])
def test_last_excursion_wins_in_either_order(bumps):
    print(f"checking common-mode excursions {bumps}")
    figures = mf.modes_figures(*synthetic(cm_bump=bumps))
    assert 4.6 - 3.51 < figures["t_cm_us"] < 4.7 - 3.51


def test_script_prints_figures(tmp_path):
    print("running the script on a written waveform file")
    write(tmp_path / "modes.dat", *synthetic())
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(names["gain"]) == pytest.approx(5.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_missing_en_column_fails(tmp_path):
    time, columns = synthetic()
    write(tmp_path / "modes.dat", time, columns, names=("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "modes.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "modes.dat"
    write(path, *synthetic())
    with open(path, "a") as handle:
        handle.write("7.1e-06 0.8 0.8 nonsense 0.6 1.8\n")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_en_that_never_rises_fails():
    time, columns = synthetic()
    columns["v(en)"] = np.zeros_like(time)
    with pytest.raises(FigureError):
        mf.modes_figures(time, columns)


def test_wake_after_the_step_fails():
    time, columns = synthetic(en_edges=((5e-9, 1), (5.5e-6, 0), (5.6e-6, 1)))
    with pytest.raises(FigureError):
        mf.modes_figures(time, columns)


def test_pins_without_step_fail():
    time, columns = synthetic(pin_step=0.0)
    with pytest.raises(FigureError):
        mf.modes_figures(time, columns)
