# Tester-mode bench figures
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import selftest_figures as sf  # noqa: E402
from wake_figures import FigureError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "selftest_figures.py")
SUPPLY = 1.8
CYCLE = 50e-9


def pulse(time, start, stop):
    """Logic level high from start to stop, with 1 ns edges."""
    rise = np.clip((time - start) / 1e-9, 0, 1)
    fall = np.clip((time - stop) / 1e-9, 0, 1)
    return SUPPLY * (rise - fall)


def synthetic(plate_error=(2e-3, -3e-3), hold_errors=(1e-3, 4e-3), latch=1.0, done_at=None, first_done=True,
              answers=(0, 1, 0, 1), bank=False, first_step=0.5, first_answer=1):
    """A tester-mode run with the sequencer's timing and known plate and latch figures.

    Range 1 (bank) injects C_T alone, fires once, then injects C_T2 at count 41 and runs the
    range-0 sequence from there, 24 counts later than in range 0.
    """
    time = np.linspace(0, 4.1e-6, 41001)
    start = 0.126e-6
    count = lambda n: start + n * CYCLE  # noqa: E731
    shift = 24 if bank else 0
    inject = count(17)
    full = count(17 + shift)
    track_end = count(39 + shift)
    fires = [count(40 + shift + 4 * index) for index in range(4)]
    if done_at is None:
        done_at = 4.0e-6 if bank else 2.8e-6

    ctrk = pulse(time, count(2), count(4)) + pulse(time, inject, count(39))
    cfire = pulse(time, count(5), count(6))
    if bank:
        ctrk += pulse(time, full, track_end)
        cfire += pulse(time, count(40), count(41))
    for index in range(1, 4):
        ctrk += pulse(time, count(37 + shift + 4 * index), count(39 + shift + 4 * index))
    for moment in fires:
        cfire += pulse(time, moment, moment + CYCLE)

    ramp = lambda moment: np.clip((time - moment) / 100e-9, 0, 1)  # noqa: E731
    if bank:
        differential = first_step * ramp(inject) + (1.0 - first_step) * ramp(full)
    else:
        differential = ramp(inject)
    outp = 0.8 + 0.5 * differential
    outn = 0.8 - 0.5 * differential
    platep = outp + plate_error[0]
    platen = outn + plate_error[1]
    for index, error in zip(sf.COMMON_MODE, hold_errors):
        near = np.abs(time - fires[index]) < 10e-9
        platep = np.where(near, outp + error, platep)

    done = pulse(time, done_at, 10e-6)
    if first_done:
        done = np.where(time < 5e-9, SUPPLY, done)
    q = np.full_like(time, SUPPLY * (0.5 + latch / 2))
    qb = np.full_like(time, SUPPLY * (0.5 - latch / 2))
    cq = q.copy()
    moments = ([count(40)] if bank else []) + fires
    for moment, answer in zip(moments, ([first_answer] if bank else []) + list(answers)):
        cq = np.where(time > moment + 2e-9, SUPPLY * answer, cq)
    columns = {
        "v(outp)": outp, "v(outn)": outn, "v(ctrk)": ctrk, "v(cfire)": cfire,
        "v(cq)": cq, "v(done)": done, "v(pass)": done,
        "v(inj)": pulse(time, inject, 10e-6),
        "v(inj2)": pulse(time, full, 10e-6) if bank else np.zeros_like(time),
        "v(range)": np.full_like(time, SUPPLY if bank else 0.0),
        "v(xdut.xcmp.platep)": platep, "v(xdut.xcmp.platen)": platen,
        "v(xdut.xcmp.q)": q, "v(xdut.xcmp.qb)": qb,
        "v(xdut.xcmp.arm)": np.zeros_like(time), "v(xdut.xcmp.armb)": np.full_like(time, SUPPLY),
    }
    return time, columns


def write(path, time, columns):
    names = ("time",) + sf.COLUMNS
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_known_figures():
    print("checking plate errors, latch states and the DONE time of a known run")
    figures = sf.selftest_figures(*synthetic())
    assert figures["t_done_us"] == pytest.approx(2.8005, abs=1e-3)
    assert figures["vod_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vcm_v"] == pytest.approx(0.8, abs=1e-6)
    assert [figures[name] for name in sf.COMPARISONS] == [0, 1, 0, 1]
    assert (figures["cq_thcl"], figures["cq_thdh"]) == (1, 1)
    assert figures["track_err_p_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["track_err_n_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["hold_err_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["latch_split_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["arm_split_v"] == pytest.approx(1.8, abs=1e-6)
    assert "vod1_v" not in figures and "cq1_thdl" not in figures


def test_known_figures_in_range_1():
    print("checking both steps, the answers and the DONE time of a known run in range 1")
    figures = sf.selftest_figures(*synthetic(bank=True, first_step=0.49))
    assert figures["t_done_us"] == pytest.approx(4.0005, abs=1e-3)
    assert figures["vod1_v"] == pytest.approx(0.49, abs=1e-6)
    assert figures["cq1_thdl"] == 1
    assert figures["vod_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vcm_v"] == pytest.approx(0.8, abs=1e-6)
    assert [figures[name] for name in sf.COMPARISONS] == [0, 1, 0, 1]
    assert figures["track_err_p_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["hold_err_mv"] == pytest.approx(4.0, abs=0.01)


def test_first_answer_in_range_1():
    print("checking a first step that reads above 0.95 V")
    figures = sf.selftest_figures(*synthetic(bank=True, first_step=0.98, first_answer=0))
    assert figures["vod1_v"] == pytest.approx(0.98, abs=1e-6)
    assert figures["cq1_thdl"] == 0


def test_range_1_without_inj2_fails():
    print("checking a range-1 run in which INJ2 never rose")
    time, columns = synthetic(bank=True)
    columns["v(inj2)"] = np.zeros_like(time)
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


def test_inj2_in_range_0_fails():
    print("checking a range-0 run in which INJ2 rose")
    time, columns = synthetic()
    columns["v(inj2)"] = pulse(time, 2.0e-6, 10e-6)
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


def test_range_1_without_first_firing_fails():
    print("checking a range-1 run with no firing between INJ and INJ2")
    time, columns = synthetic(bank=True)
    between = (time > 1.0e-6) & (time < 2.2e-6)
    columns["v(cfire)"] = np.where(between, 0.0, columns["v(cfire)"])
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


def test_range_that_moves_fails():
    print("checking a run whose RANGE pin moved")
    time, columns = synthetic(bank=True)
    columns["v(range)"] = np.where(time > 3e-6, 0.0, columns["v(range)"])
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


@pytest.mark.parametrize("hold_errors", [(1e-3, -6e-3), (-6e-3, 1e-3)])
def test_worst_hold_error_in_either_order(hold_errors):
    print(f"checking hold errors {hold_errors}")
    assert sf.selftest_figures(*synthetic(hold_errors=hold_errors))["hold_err_mv"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("answers", [(1, 0, 0, 1), (0, 0, 1, 1)])
def test_answers_keep_their_order(answers):
    print(f"checking comparator answers {answers}")
    figures = sf.selftest_figures(*synthetic(answers=answers))
    assert [figures[name] for name in sf.COMPARISONS] == list(answers)


def test_signs_follow_the_plates():
    print("checking that swapped plate errors and a flipped latch change sign")
    figures = sf.selftest_figures(*synthetic(plate_error=(-3e-3, 2e-3), latch=-1.0))
    assert figures["track_err_p_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["track_err_n_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["latch_split_v"] == pytest.approx(-1.8, abs=1e-6)
    time, columns = synthetic()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    assert sf.selftest_figures(time, columns)["vod_v"] == pytest.approx(-1.0, abs=1e-6)


def test_done_that_never_rises_fails():
    print("checking a run whose DONE stays low")
    with pytest.raises(FigureError):
        sf.selftest_figures(*synthetic(done_at=5e-6))


def test_done_high_from_the_start_fails():
    print("checking a DONE that is never low")
    time, columns = synthetic()
    columns["v(done)"] = np.full_like(time, SUPPLY)
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


def test_missing_firing_fails():
    print("checking a run with one firing missing")
    time, columns = synthetic()
    late = time > 2.7e-6
    columns["v(cfire)"] = np.where(late, 0.0, columns["v(cfire)"])
    with pytest.raises(FigureError):
        sf.selftest_figures(time, columns)


def test_script_on_files(tmp_path):
    print("checking the script on a good run in each range, a garbled, a short and a missing file")
    for bank, done in ((False, "2.80"), (True, "4.00")):
        path = tmp_path / f"range_{int(bank)}.dat"
        write(path, *synthetic(bank=bank))
        result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
        assert result.returncode == 0
        assert f"t_done_us = {done}" in result.stdout
        assert ("vod1_v = 0.5" in result.stdout) == bank
    good = tmp_path / "range_1.dat"

    short = tmp_path / "short.dat"
    header, *rows = good.read_text().splitlines()
    columns = header.split()
    keep = [index for index, name in enumerate(columns) if name != "v(inj2)"]
    short.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in [header] + rows[:2000]) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(short)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

    garbled = tmp_path / "garbled.dat"
    text = good.read_text().splitlines()
    text[100] = "0.5 not-a-number"
    garbled.write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(garbled)], capture_output=True, text=True)
    assert result.returncode != 0

    missing = tmp_path / "missing.dat"
    result = subprocess.run([sys.executable, SCRIPT, str(missing)], capture_output=True, text=True)
    assert result.returncode != 0
