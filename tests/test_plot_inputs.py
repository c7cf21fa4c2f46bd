# Inputs of the datasheet plots
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import plot_cm_mc  # noqa: E402
from wake_figures import FigureError, read_waveforms  # noqa: E402


def write_sample(folder, number, text):
    path = folder / f"tt_sample_{number}"
    path.mkdir()
    (path / "run.log").write_text(text)


def test_samples_read_in_sample_order(tmp_path):
    # Sample 10 sorts after sample 2 by number, not by name
    write_sample(tmp_path, 10, "noise\ncm_err_mv = -4.5\n")
    write_sample(tmp_path, 2, "cm_err_mv = 3.25\nvx_err_mv = 0.1\n")
    values = plot_cm_mc.read_samples(str(tmp_path))
    assert values.tolist() == [3.25, -4.5]


def test_sample_without_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "cm_err_mv = 1.0\n")
    write_sample(tmp_path, 2, "ngspice stopped\n")
    with pytest.raises(plot_cm_mc.SampleError):
        plot_cm_mc.read_samples(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "cm_err_mv = 1.0e\n")
    with pytest.raises(plot_cm_mc.SampleError):
        plot_cm_mc.read_samples(str(tmp_path))


def test_twice_printed_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "cm_err_mv = 1.0\ncm_err_mv = 2.0\n")
    with pytest.raises(plot_cm_mc.SampleError):
        plot_cm_mc.read_samples(str(tmp_path))


def test_no_samples_fails(tmp_path):
    with pytest.raises(plot_cm_mc.SampleError):
        plot_cm_mc.read_samples(str(tmp_path))


def test_loop_file_read_by_frequency(tmp_path):
    freq = np.logspace(3, 9, 25)
    path = tmp_path / "loop.dat"
    rows = "\n".join(f"{f:.6e} {60 - 20 * np.log10(f / 1e3):.6e} {-90.0:.6e}" for f in freq)
    path.write_text(" frequency loop_db loop_ph\n" + rows + "\n")
    scale, columns = read_waveforms(str(path), ("loop_db", "loop_ph"), scale="frequency")
    assert scale[0] == pytest.approx(1e3)
    assert columns["loop_db"][-1] == pytest.approx(-60, abs=1e-3)


def test_loop_file_with_time_scale_fails(tmp_path):
    path = tmp_path / "loop.dat"
    rows = "\n".join(f"{k * 1e-9:.6e} 1.0 2.0" for k in range(20))
    path.write_text(" time loop_db loop_ph\n" + rows + "\n")
    with pytest.raises(FigureError):
        read_waveforms(str(path), ("loop_db", "loop_ph"), scale="frequency")
