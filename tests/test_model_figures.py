# Model fits and figures
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_bench as mb  # noqa: E402
import model_figures as mf  # noqa: E402
import model_swing as ms  # noqa: E402
from wake_figures import FigureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
SOURCES = ("vsump", "vsumn", "voutp", "voutn", "vinp", "vinn")
KNOWN = {
    "c_in": 3.1e-12, "c_fb": 0.62e-12, "c_sum": 1.2e-12, "c_pin": 0.27e-12, "c_out": 1.3e-12,
    "gm": 0.8e-3, "r_out": 4e6, "f_p2": 70e6, "gm_cm": 0.3e-3, "f_cm": 150e6,
}


def ac_runs(p=KNOWN):
    """Source currents of the four AC runs for an OTA with known parameters."""
    freq = np.logspace(3, 9, 121)
    jw = 2j * math.pi * freq
    gm = p["gm"] / (1 + 1j * freq / p["f_p2"])
    zero = np.zeros_like(jw)
    node = jw * (p["c_in"] + p["c_fb"] + p["c_sum"])
    output = 1 / p["r_out"] + jw * (p["c_fb"] + p["c_out"])
    common = p["gm_cm"] / (1 + 1j * freq / p["f_cm"]) + 1 / p["r_out"] + jw * 0.5e-12
    pins = jw * (p["c_in"] + p["c_pin"])
    summing = {"vsump": -node / 2, "vsumn": node / 2, "voutp": -gm / 2 + jw * p["c_fb"] / 2,
               "voutn": gm / 2 - jw * p["c_fb"] / 2, "vinp": -jw * p["c_in"] / 2, "vinn": jw * p["c_in"] / 2}
    outputs = {"vsump": jw * p["c_fb"] / 2, "vsumn": -jw * p["c_fb"] / 2, "voutp": -output / 2, "voutn": output / 2,
               "vinp": zero, "vinn": zero}
    commons = {name: zero for name in SOURCES} | {"voutp": -common, "voutn": -common}
    pin = {name: zero for name in SOURCES} | {"vinp": -pins / 2, "vinn": pins / 2}
    sinks = 0.6e-3 / (1 + 1j * freq / p["f_cm"]) - jw * 0.9e-12
    vx = {name: zero for name in SOURCES} | {"voutp": -sinks, "voutn": -sinks}
    return freq, summing, outputs, commons, pin, vx


def test_ota_fit_recovers_known_parameters():
    print("fitting AC runs made from known capacitances, gm, r_out and poles")
    found = mf.ota_fit(*ac_runs())
    for name in ("c_in", "c_fb", "c_sum", "c_pin", "c_out", "gm", "r_out", "f_p2", "gm_cm"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    assert found["f_cm"] == pytest.approx(KNOWN["f_cm"], rel=0.02)


def test_ota_fit_follows_a_doubled_gm_and_rejects_a_swapped_sense():
    print("doubling gm, then swapping the outputs of the summing-node run")
    found = mf.ota_fit(*ac_runs(KNOWN | {"gm": 1.6e-3}))
    assert found["gm"] == pytest.approx(1.6e-3, rel=1e-3)
    freq, summing, outputs, commons, pins, vx = ac_runs()
    summing["voutp"], summing["voutn"] = summing["voutn"], summing["voutp"]
    with pytest.raises(FigureError):
        mf.ota_fit(freq, summing, outputs, commons, pins, vx)


def swing_sweep(p, vrefcm=0.8, conductance=0.25e-6, rest=-2e-6):
    """DC output characteristic whose conductance follows the model's four exponentials."""
    level = np.linspace(0.02, 1.78, 881)
    share = np.exp((level - p["v_high"]) / p["v_soft_high"]) + np.exp((p["v_low"] - level) / p["v_soft_low"])
    share += np.exp((level - p["v_bend_high"]) / p["v_bend_soft_high"]) + np.exp((p["v_bend_low"] - level) / p["v_bend_soft_low"])
    return level, rest + (level - vrefcm) * (1 + share) * conductance


SWING = {"v_high": 1.58, "v_low": 0.18, "v_soft_high": 0.03, "v_soft_low": 0.033,
         "v_bend_high": 2.1, "v_bend_low": -0.9, "v_bend_soft_high": 0.2, "v_bend_soft_low": 0.25}


def model_ratio(p, level):
    """1 + the model's four swing terms."""
    return (1 + np.exp((level - p["v_high"]) / p["v_soft_high"]) + np.exp((p["v_low"] - level) / p["v_soft_low"])
            + np.exp((level - p["v_bend_high"]) / p["v_bend_soft_high"]) + np.exp((p["v_bend_low"] - level) / p["v_bend_soft_low"]))


def test_swing_fit_recovers_edges_and_the_characteristic():
    print("fitting a DC output characteristic made from known triode edges and bends")
    found = ms.swing_fit(*swing_sweep(SWING), 0.8)
    for name in ("v_high", "v_low"):
        assert found[name] == pytest.approx(SWING[name], abs=0.005), name
    for name in ("v_soft_high", "v_soft_low"):
        assert found[name] == pytest.approx(SWING[name], rel=0.05), name
    level = np.array([0.15, 0.2, 0.3, 0.4, 1.2, 1.4, 1.5, 1.6])
    assert model_ratio(found, level) == pytest.approx(model_ratio(SWING, level), rel=0.03)


@pytest.mark.parametrize("first, second", [(0.025, 0.05), (0.05, 0.025)])
def test_swing_fit_keeps_each_side_its_own_softness(first, second):
    print(f"high side softness {first} V, low side {second} V")
    found = ms.swing_fit(*swing_sweep(SWING | {"v_soft_high": first, "v_soft_low": second}), 0.8)
    assert found["v_soft_high"] == pytest.approx(first, rel=0.03)
    assert found["v_soft_low"] == pytest.approx(second, rel=0.03)


def test_swing_fit_rejects_a_reversed_current_and_a_short_sweep():
    print("a sweep with the wrong sense, then one that stops before the triode edge")
    level, current = swing_sweep(SWING)
    with pytest.raises(FigureError):
        ms.swing_fit(level, -current, 0.8)
    inside = (level > 0.3) & (level < 1.4)
    with pytest.raises(FigureError):
        ms.swing_fit(level[inside], current[inside], 0.8)


def test_slew_fit_takes_the_mean_plateau_and_checks_its_sense():
    print("plateaus of +33 uA and -29 uA after a step up and down")
    time = np.linspace(0, 600e-9, 1201)
    current = np.where(time < 20e-9, 0, np.where(time < 300e-9, 33e-6, -29e-6))
    assert mf.slew_fit(time, current, (0.2e-6, 0.3e-6), (0.5e-6, 0.6e-6)) == pytest.approx(31e-6, rel=1e-6)
    with pytest.raises(FigureError):
        mf.slew_fit(time, -current, (0.2e-6, 0.3e-6), (0.5e-6, 0.6e-6))


def first_order_step(tau, height=0.5):
    time = np.linspace(0, 4e-6, 8001)
    after = np.maximum(time - 2e-6, 0)
    return time, height * (1 - np.exp(-after / tau))


@pytest.mark.parametrize("height", [0.5, -0.5])
def test_settle_time_of_a_first_order_step(height):
    print(f"first-order step of {height} V with tau 30 ns, then 60 ns")
    fast, step = mf.settle_time(*first_order_step(30e-9, height), 2e-6, (1.5e-6, 2e-6), (3.5e-6, 4e-6))
    slow, _ = mf.settle_time(*first_order_step(60e-9, height), 2e-6, (1.5e-6, 2e-6), (3.5e-6, 4e-6))
    assert fast == pytest.approx(30e-9 * math.log(1000), rel=0.01)
    assert slow == pytest.approx(2 * fast, rel=0.01)
    assert step == pytest.approx(height, rel=1e-4)


def test_settle_time_needs_a_step():
    print("a flat output")
    time, _ = first_order_step(30e-9)
    with pytest.raises(FigureError):
        mf.settle_time(time, np.zeros_like(time), 2e-6, (1.5e-6, 2e-6), (3.5e-6, 4e-6))


def test_thd_of_known_harmonics():
    print("a 50 kHz sine of 0.8 V with 1% third and 0.5% second harmonic, sampled unevenly")
    time = np.sort(np.concatenate([np.linspace(0, 80e-6, 30001), np.random.default_rng(1).uniform(0, 80e-6, 5000)]))
    phase = 2 * math.pi * 50e3 * (time - 2e-6)
    signal = 0.8 * np.sin(phase) + 0.008 * np.sin(3 * phase + 0.3) + 0.004 * np.cos(2 * phase)
    thd, vpp = mf.thd(time, signal, 20e-6, 80e-6, 50e3)
    assert thd == pytest.approx(10 * math.log10(1e-4 + 0.25e-4), abs=0.05)
    assert vpp == pytest.approx(1.6, rel=1e-3)
    louder, _ = mf.thd(time, 0.8 * np.sin(phase) + 0.016 * np.sin(3 * phase), 20e-6, 80e-6, 50e3)
    assert louder == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_thd_needs_whole_periods_inside_the_run():
    print("a window of 2.5 periods, then one past the end of the run")
    time = np.linspace(0, 80e-6, 8001)
    signal = np.sin(2 * math.pi * 50e3 * time)
    with pytest.raises(FigureError):
        mf.thd(time, signal, 20e-6, 70e-6, 50e3)
    with pytest.raises(FigureError):
        mf.thd(time, signal, 40e-6, 100e-6, 50e3)


def test_read_columns_joins_real_and_imaginary_parts():
    print("reading the pins run of an AC file that ngspice wrote")
    freq, columns = mf.read_columns(os.path.join(CASES, "model_ac_pins.dat"), "frequency", ["i(VINP)", "i(vinn)"], True)
    assert freq[0] == pytest.approx(1e3)
    assert columns["i(vinn)"][0] == pytest.approx(5.000077630263e-13 + 1.055522808024e-08j)
    assert columns["i(vinp)"][0].imag < 0 < columns["i(vinn)"][0].imag


@pytest.mark.parametrize("case, names", [
    ("model_ac_garbled.dat", ["i(vinp)"]),
    ("model_ac_no_imaginary.dat", ["i(vinn)"]),
    ("model_ac_pins.dat", ["i(vcm)"]),
    ("missing.dat", ["i(vinp)"]),
])
def test_read_columns_rejects_bad_files(case, names):
    print(f"reading {case} for {names}")
    with pytest.raises(FigureError):
        mf.read_columns(os.path.join(CASES, case), "frequency", names, True)


def test_bench_rejects_a_fit_outside_its_bounds():
    print("a fit with C_F doubled, then one with the swing limits swapped")
    good = KNOWN | SWING | {"i_max": 31e-6, "range": 0} | mb.IDLE_BANK
    mb.check_sensible(good, 0.8, 1.8)
    with pytest.raises(mb.BenchError):
        mb.check_sensible(good | {"c_fb": 1.24e-12}, 0.8, 1.8)
    with pytest.raises(mb.BenchError):
        mb.check_sensible(good | {"v_high": 0.18, "v_low": 1.58}, 0.8, 1.8)


def test_bench_judges_the_gain_against_the_range():
    print("a range-1 fit with the bank, the same read as range 0, one of gain 1.6 in range 0, then range 1 with no bank")
    ranged = KNOWN | SWING | {"i_max": 31e-6, "range": 1, "c_bank": 0.6e-12, "r_bank": 9e3}
    mb.check_sensible(ranged, 0.8, 1.8)
    assert mb.cap_gain(ranged) == pytest.approx(3.1 / 1.22)
    mb.check_sensible(ranged | {"range": 0}, 0.8, 1.8)
    with pytest.raises(mb.BenchError):
        mb.check_sensible(ranged | {"range": 0, "c_in": 1.6e-12, "c_fb": 1.0e-12}, 0.8, 1.8)
    with pytest.raises(mb.BenchError):
        mb.check_sensible(ranged | {"c_bank": 0.0}, 0.8, 1.8)


def feedback_admittance(freq, c_fb, c_bank, r_bank):
    jw = 2j * math.pi * freq
    return jw * c_fb + jw * c_bank / (1 + jw * r_bank * c_bank)


def test_bank_fit_recovers_the_bank_behind_its_switch():
    print("C_F 0.62 pF beside 0.58 pF behind 11 kOhm, and the switch's value halved")
    freq = np.logspace(3, 9, 121)
    for r_bank in (11e3, 5.5e3):
        feedback = feedback_admittance(freq, 0.62e-12, 0.58e-12, r_bank)
        c_total = mf.capacitance_at(freq, feedback, 100e3)
        found = mf.bank_fit(freq, feedback, c_total)
        assert found["c_fb"] == pytest.approx(0.62e-12, rel=1e-3)
        assert found["c_bank"] == pytest.approx(0.58e-12, rel=1e-3)
        assert found["r_bank"] == pytest.approx(r_bank, rel=1e-2)


def test_bank_fit_rejects_a_missing_bank():
    print("a plain C_F with no bank behind a switch")
    freq = np.logspace(3, 9, 121)
    feedback = 2j * math.pi * freq * 1.2e-12
    with pytest.raises(FigureError):
        mf.bank_fit(freq, feedback, 1.2e-12)


def test_bench_fails_outside_signoff(monkeypatch, tmp_path):
    print("running the bench with no signoff environment")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(mb, "OSDI", str(tmp_path / "harcap.osdi"))
    (tmp_path / "harcap.osdi").write_text("")
    assert mb.main(["model_bench.py"]) == 1


def test_ramp_characteristic_cancels_the_charging_current():
    print("a ramp over a 0.25 uS output with 3 pF, at 2 kV/s")
    turns = ms.ramp_turns(0.8, 0.02, 1.78, 2e3, 1e-6)
    assert [level for _, level in turns] == [0.8, 0.8, 0.02, 1.78, 0.8]
    assert turns[-1][0] == pytest.approx(1e-6 + (0.78 + 1.76 + 0.98) / 2e3)
    time = np.linspace(0, turns[-1][0], 20001)
    level = np.interp(time, *zip(*turns))
    slope = np.gradient(level, time)
    current = (level - 0.8) * 0.25e-6 + 3e-12 * slope
    grid, mean = ms.ramp_characteristic(time, level, current, turns, 2.5e-3)
    clear = np.abs(grid - 0.8) > 0.01
    assert mean[clear] == pytest.approx((grid[clear] - 0.8) * 0.25e-6, abs=2e-12)
    with pytest.raises(FigureError):
        ms.ramp_characteristic(time[: len(time) // 2], level[: len(time) // 2], current[: len(time) // 2], turns, 2.5e-3)


def test_a_cm_pole_beyond_the_sweep_is_flagged_not_measured():
    print("a sink pole at 5 GHz, above the 1 GHz sweep")
    found = mf.ota_fit(*ac_runs(KNOWN | {"f_cm": 5e9}))
    assert found["f_cm_measured"] is False
    assert found["f_cm"] == pytest.approx(1e9)
    assert mf.ota_fit(*ac_runs())["f_cm_measured"] is True
