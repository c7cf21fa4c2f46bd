# Wake bench figures
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wake_figures as wf  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "wake_figures.py")


EN_HALF = 2.5e-9


def synthetic(tau=50e-9, gain=5.0, pin_step=0.1, cm_tau=0.2e-6, idd=180e-6, cm_bump=None, en_at=0.0):
    """Waveforms of an ideal first-order wake-up and step, with known figures."""
    time = np.linspace(0, 20e-6, 40001)
    step = np.clip((time - wf.STEP_AT) / 1e-12, 0, 1)
    pins = pin_step * step
    after = np.maximum(time - wf.STEP_AT, 0)
    differential = gain * pin_step * (1 - np.exp(-after / tau)) * step
    common = 0.8 + 0.1 * np.exp(-time / cm_tau)
    if cm_bump is not None:
        for at, height in cm_bump:
            common = common + height * np.exp(-(((time - at) / 20e-9) ** 2))
    columns = {
        "v(outp)": common + differential / 2,
        "v(outn)": common - differential / 2,
        "v(inp)": 0.6 + pins / 2,
        "v(inn)": 0.6 - pins / 2,
        "idd": np.full_like(time, idd),
        "v(en)": 1.8 * np.clip((time - en_at) / (2 * EN_HALF), 0, 1),
    }
    return time, columns


def write(path, time, columns, names=("time",) + wf.COLUMNS):
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_known_settling_and_gain():
    print("checking a first-order step with tau 50 ns")
    figures = wf.wake_figures(*synthetic())
    assert figures["t_settle_us"] == pytest.approx(50e-9 * math.log(0.5 / 0.5e-3) * 1e6, rel=0.01)
    assert figures["gain"] == pytest.approx(5.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(180.0, rel=1e-6)
    assert figures["t_cm_us"] == pytest.approx(0.2 * math.log(0.1 / 10e-3) - EN_HALF * 1e6, rel=1e-3)


def test_common_mode_counts_from_en():
    print("checking that EN rising 0.1 us later shortens t_cm by 0.1 us")
    early = wf.wake_figures(*synthetic())
    late = wf.wake_figures(*synthetic(en_at=0.1e-6))
    assert early["t_cm_us"] - late["t_cm_us"] == pytest.approx(0.1, rel=1e-3)


def test_excursion_before_en_is_not_counted():
    print("checking that a common-mode bump before EN rises is left out")
    time, columns = synthetic(cm_tau=1e-12, cm_bump=[(0.3e-6, 0.05)], en_at=0.5e-6)
    assert wf.wake_figures(time, columns)["t_cm_us"] == 0.0


def test_en_that_never_rises_fails():
    print("checking that a run where EN stays low gives no figures")
    time, columns = synthetic()
    columns["v(en)"] = np.zeros_like(time)
    with pytest.raises(wf.FigureError):
        wf.wake_figures(time, columns)


def test_range_one_step_settles_to_its_own_size():
    print("checking a range-1 step: gain 2.5 on a doubled pin step, 0.5 V at the output")
    figures = wf.wake_figures(*synthetic(gain=2.5, pin_step=0.2))
    assert figures["vod_step_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["gain"] == pytest.approx(2.5, rel=1e-3)
    assert figures["t_settle_us"] == pytest.approx(50e-9 * math.log(1e3) * 1e6, rel=0.01)


def test_offset_at_rest_is_reported():
    print("checking that 2 mV of differential output before the step is reported")
    time, columns = synthetic()
    columns["v(outp)"] = columns["v(outp)"] + 1e-3
    columns["v(outn)"] = columns["v(outn)"] - 1e-3
    figures = wf.wake_figures(time, columns)
    assert figures["vod_rest_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["gain"] == pytest.approx(5.0, rel=1e-3)


def test_missing_output_step_fails():
    print("checking that an output that does not step gives no settling time")
    with pytest.raises(wf.FigureError):
        wf.wake_figures(*synthetic(gain=0.0))


def test_slower_step_settles_later_and_sign_is_kept():
    print("checking that a doubled tau doubles the settling time and a swapped output flips the gain")
    fast = wf.wake_figures(*synthetic(tau=50e-9))
    slow = wf.wake_figures(*synthetic(tau=100e-9))
    assert slow["t_settle_us"] == pytest.approx(2 * fast["t_settle_us"], rel=0.02)
    time, columns = synthetic()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    assert wf.wake_figures(time, columns)["gain"] == pytest.approx(-5.0, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(6e-6, 0.03), (12e-6, 0.015)], [(6e-6, 0.015), (12e-6, 0.03)]])
def test_last_excursion_wins_in_either_order(bumps):
    print(f"checking common-mode excursions {bumps}")
    figures = wf.wake_figures(*synthetic(cm_bump=bumps))
    assert 12.0 < figures["t_cm_us"] < 12.1


def test_never_leaving_the_band_gives_zero():
    print("checking a common mode that never leaves its band")
    time, columns = synthetic()
    differential = columns["v(outp)"] - columns["v(outn)"]
    columns["v(outp)"] = 0.8 + differential / 2
    columns["v(outn)"] = 0.8 - differential / 2
    assert wf.wake_figures(time, columns)["t_cm_us"] == 0.0


def test_script_prints_figures(tmp_path):
    print("running the script on a written waveform file")
    write(tmp_path / "wake.dat", *synthetic())
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(names["gain"]) == pytest.approx(5.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_missing_column_fails(tmp_path):
    time, columns = synthetic()
    write(tmp_path / "wake.dat", time, columns, names=("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"))
    with pytest.raises(wf.FigureError):
        wf.read_waveforms(str(tmp_path / "wake.dat"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wake.dat"
    write(path, *synthetic())
    with open(path, "a") as handle:
        handle.write("2.1e-05 0.8 0.8 nonsense 0.6 1e-4\n")
    with pytest.raises(wf.FigureError):
        wf.read_waveforms(str(path))


def test_short_run_fails():
    time, columns = synthetic()
    keep = time < 10e-6
    with pytest.raises(wf.FigureError):
        wf.wake_figures(time[keep], {name: value[keep] for name, value in columns.items()})


def test_unsettled_end_fails():
    time, columns = synthetic()
    columns["v(outp)"] = columns["v(outp)"] + 0.05 * (time > 19.999e-6)
    with pytest.raises(wf.FigureError):
        wf.wake_figures(time, columns)
