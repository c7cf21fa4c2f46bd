# Corner crossing tables
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import corner_table as ct  # noqa: E402
import signoff_runs as sr  # noqa: E402

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "dc_gain"
figure = "ota_ac.a0_db"
min = 60
unit = "dB"

[[spec]]
name = "idd"
figure = "ota_ac.idd_ua"
max = 400
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "cm_error"
figure = "cm_mc.cm_err_mv"
min = -20
max = 20
unit = "mV"
samples = 30
statistic = "3sigma"
"""

CROSSINGS = """
include = "limits.toml"

[library]
cells = ["harcap_amp"]

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 125

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "cm_error_mean"
figure = "cm_mc.cm_err_mv"
unit = "mV"
samples = 30
statistic = "mean"
stretch = true
"""

FINAL = "Not a sign-off. Schematic of harcap_amp; runs in build/x/spec"


def crossing_log(corner, gain, missed=False):
    status = "missed" if missed else "met"
    return "\n".join([
        f"ota_ac {corner}: cm_dc_mv=-0.2, idd_ua=226.86, a0_db={gain}",
        f"cm_mc {corner}: cm_err_mv=-0.2061, vx_err_mv=0.0021",
        f"row dc_gain, {status} on the schematic: {gain} dB (at least 60) at {corner}",
        f"row idd, met on the schematic: 226.86 uA (at most 400) at {corner}",
        FINAL,
    ]) + "\n"


def mismatch_log(corner):
    return "\n".join([
        f"cm_mc {corner} mismatch: cm_err_mv=-9.5..-1.2(sigma 2.1)",
        f"row cm_error, met on the schematic: -10.4 mV (at least -20, at most 20) at {corner}, 3sigma of 30 samples; 2 values from -10.4 to 2.2",
        f"row cm_error_mean, measured on the schematic: -4.1 mV (no limit) at {corner}, mean of 30 samples",
        FINAL,
    ]) + "\n"


def write_runs(folder, logs, statuses):
    for label, text in logs.items():
        (folder / f"{label}.log").write_text(text)
        (folder / f"{label}.rc").write_text(f"{statuses.get(label, 0)}\n")
        (folder / f"{label}.cmd").write_text(f"signoff sim crossings.toml --corner {label}\n")


def write_values(folder, corner, rows):
    spec = folder / f"mismatch_{corner}" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},\"{where}\",{value},mV,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    runs = tmp_path / "runs"
    runs.mkdir()
    return tmp_path, runs


def good_runs(runs, missed_gain=False, upper_first=True):
    write_runs(runs, {
        "crossing_hot": crossing_log("hot", 70.388),
        "crossing_cold": crossing_log("cold", 55.5 if missed_gain else 66.1, missed=missed_gain),
        "mismatch_cold": mismatch_log("cold"),
    }, {"crossing_cold": 1 if missed_gain else 0})
    bounds = [("cm_error", "cold, 3sigma of 30 samples", 2.2), ("cm_error", "cold, 3sigma of 30 samples", -10.4)]
    write_values(runs, "cold", (bounds if upper_first else bounds[::-1]) + [("cm_error_mean", "cold, mean of 30 samples", -4.1)])


def page(root, runs):
    crossings = {"folder": str(runs), "corners": ["hot", "cold"], "benches": ["ota_ac", "cm_mc"]}
    mismatch = {"folder": str(runs), "corners": ["cold"], "benches": ["cm_mc"], "samples": 30}
    return ct.write_document("crossings.toml", crossings, mismatch, "make crossings", "Nothing missed.", root=str(root))


def test_figures_of_one_run():
    print("parse one crossing's output")
    result = sr.parse_sim(crossing_log("hot", 70.388), "hot", ["ota_ac", "cm_mc"])
    assert result["figures"]["ota_ac"] == {"cm_dc_mv": -0.2, "idd_ua": 226.86, "a0_db": 70.388}
    assert result["figures"]["cm_mc"]["vx_err_mv"] == 0.0021
    assert result["rows"]["dc_gain"]["status"] == "met"
    assert result["rows"]["dc_gain"]["schematic"]
    assert result["view"] == "Schematic of harcap_amp"


def test_shortened_line_keeps_its_shown_figures():
    print("a summary line that signoff cut after two figures, then one cut inside a figure")
    assert sr.parse_figures("a_v=1.5, b_na=0.0095 and 2 more") == {"a_v": 1.5, "b_na": 0.0095}
    assert sr.parse_figures("a_v=1.5, b_na= and 2 more") is None


def test_verdict_gives_a_figure_that_the_line_left_out():
    print("a row's verdict line read for its figure, then one that names none")
    assert ct.verdict_value({"text": "0.49704 V (at least 0.49, at most 0.51) at sf_cold range=1"}) == 0.49704
    assert ct.verdict_value({"text": "-5.1 mV (at least -6) at tt"}) == -5.1
    assert ct.verdict_value({"text": "no value: the run failed"}) is None


def test_spread_of_samples():
    print("parse a mismatch summary")
    result = sr.parse_sim(mismatch_log("cold"), "cold", ["cm_mc"])
    assert result["figures"]["cm_mc"]["cm_err_mv"] == (-9.5, -1.2, 2.1)
    assert result["rows"]["cm_error_mean"]["status"] == "measured"


def test_page_with_known_figures(project):
    print("write the page from two crossings and one mismatch corner")
    root, runs = project
    good_runs(runs)
    text, misses, failures = page(root, runs)
    assert misses == [] and failures == []
    assert "| a0_db | dc_gain | at least 60 | 70.388 | 66.1 |" in text
    assert "| idd_ua | idd | at most 400, at tt only | 226.86 | 226.86 |" in text
    assert "| cm_mc.cm_err_mv | cold | 30 | -4.1 | 3 sigma about the mean | -10.4 to 2.2 | at least -20, at most 20 mV | met |" in text
    assert "cm_error_mean |" not in text
    assert "| cold | ss | 1.98 | -40 | res high, cap high |" in text
    assert "signed off at tt. " in text and "the mismatch rows at cold. " in text
    assert "View: schematic." in text
    assert "signoff sim crossings.toml --corner crossing_cold" in text


def test_statistic_bounds_in_either_order(project):
    print("mismatch bounds read in both orders")
    root, runs = project
    good_runs(runs, upper_first=False)
    text, _, _ = page(root, runs)
    assert "| -10.4 to 2.2 |" in text


def test_missed_row_heads_the_page(project):
    print("a missed row is bold and listed")
    root, runs = project
    good_runs(runs, missed_gain=True)
    text, misses, _ = page(root, runs)
    assert misses == ["dc_gain (ota_ac.a0_db) at cold: 55.5 dB (at least 60)"]
    assert "| **55.5** (missed) |" in text
    assert "These binding rows are missed:" in text


def test_figure_not_printed_is_no_zero(project):
    print("a figure printed as none is reported, not zero")
    root, runs = project
    good_runs(runs)
    log = runs / "crossing_hot.log"
    log.write_text(log.read_text().replace("a0_db=70.388", "a0_db=none").replace("row dc_gain, met", "row dc_gain, not measured"))
    (runs / "crossing_hot.rc").write_text("1\n")
    text, _, failures = page(root, runs)
    assert failures == ["ota_ac at hot: a0_db was not printed"]
    assert "| a0_db | dc_gain | at least 60 | not printed |" in text


def test_failed_run_is_reported(project):
    print("a bench whose run failed is reported with its fault")
    root, runs = project
    good_runs(runs)
    log = runs / "crossing_cold.log"
    text = log.read_text().replace("cm_mc cold: cm_err_mv=-0.2061, vx_err_mv=0.0021", "cm_mc cold: measure t_rst failed; see run.log")
    log.write_text(text)
    (runs / "crossing_cold.rc").write_text("1\n")
    page_text, _, failures = page(root, runs)
    assert failures == ["cm_mc at cold: the run failed (measure t_rst failed; see run.log)"]
    assert "run failed" in page_text


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(FINAL + "\n", ""),
    lambda text: text.replace("a0_db=70.388", "a0_db=70.3.88"),
    lambda text: text + "Traceback (most recent call last):\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ota_ac")) + "\n",
    lambda text: text.replace("ota_ac hot:", "ota_ac tt:"),
    lambda text: "",
])
def test_garbled_output_fails(project, damage):
    print("garbled output must fail")
    root, runs = project
    good_runs(runs)
    log = runs / "crossing_hot.log"
    log.write_text(damage(log.read_text()))
    with pytest.raises(ct.RunError):
        page(root, runs)


@pytest.mark.parametrize("status", ["124", "2", "", "x", "0"])
def test_bad_exit_status_fails(project, status):
    print(f"exit status {status!r} must fail")
    root, runs = project
    good_runs(runs, missed_gain=True)
    (runs / "crossing_cold.rc").write_text(status)
    with pytest.raises(ct.RunError):
        page(root, runs)


def test_missing_run_fails(project):
    print("a missing run must fail")
    root, runs = project
    good_runs(runs)
    (runs / "crossing_hot.log").unlink()
    with pytest.raises(ct.RunError):
        page(root, runs)


@pytest.mark.parametrize("rows", [
    [("cm_error", "cold, 3sigma of 30 samples", 2.2), ("cm_error", "cold, 3sigma of 30 samples", -10.4)],
    [("cm_error", "cold, 3sigma of 12 samples", 2.2), ("cm_error", "cold, 3sigma of 12 samples", -10.4),
     ("cm_error_mean", "cold, mean of 12 samples", -4.1)],
    [("cm_error", "cold, 3sigma of 30 samples", "nan"), ("cm_error_mean", "cold, mean of 30 samples", -4.1)],
    [("cm_error", "cold, 3sigma of 30 samples", "garbled"), ("cm_error_mean", "cold, mean of 30 samples", -4.1)],
])
def test_bad_mismatch_values_fail(project, rows):
    print("missing, short or garbled mismatch values must fail")
    root, runs = project
    good_runs(runs)
    (runs / "mismatch_cold" / "spec" / "values.csv").unlink()
    (runs / "mismatch_cold" / "spec").rmdir()
    (runs / "mismatch_cold").rmdir()
    write_values(runs, "cold", rows)
    with pytest.raises(ct.RunError):
        page(root, runs)


def test_command_line_writes_nothing_on_failure(project, monkeypatch):
    print("the script exits non-zero and leaves no page for a broken run")
    root, runs = project
    good_runs(runs)
    (runs / "crossing_hot.rc").write_text("124\n")
    (root / "analysis.md").write_text("Nothing missed.\n")
    out = root / "corners.md"
    monkeypatch.chdir(root)
    monkeypatch.setattr(sys, "argv", [
        "corner_table.py", "--config", "crossings.toml", "--runs", "runs", "--crossings", "hot,cold",
        "--benches", "ota_ac,cm_mc", "--mismatch", "cold", "--mismatch-benches", "cm_mc", "--samples", "30",
        "--analysis", "analysis.md", "--command", "make crossings", "--out", str(out)])
    assert ct.main() == 2
    assert not out.exists()


VARIANT_ROWS = {
    "pass": {"name": "pass", "figure": "ota_ac.a0_db", "min": 60},
    "pass_shifted": {"name": "pass_shifted", "figure": "ota_ac.a0_db", "max": 0, "at": {"ref": [0.7, 0.9]}},
}


def test_variant_runs_kept_apart():
    print("parse a run that repeats a bench with a row's parameters")
    text = crossing_log("hot", 70.4).replace(
        "cm_mc hot:", "ota_ac hot ref=0.9: cm_dc_mv=0.1, idd_ua=1, a0_db=-3\n"
        "ota_ac hot ref=0.7: cm_dc_mv=0.1, idd_ua=1, a0_db=-5\ncm_mc hot:")
    result = sr.parse_sim(text, "hot", ["ota_ac", "cm_mc"])
    assert result["figures"]["ota_ac"]["a0_db"] == 70.4
    assert sorted(v["figures"]["a0_db"] for v in result["variants"].values()) == [-5, -3]
    assert ct.variant_value(result, "ota_ac", "a0_db", VARIANT_ROWS["pass_shifted"], "hot") == [-3, -5]


def test_variant_without_its_run_fails():
    result = sr.parse_sim(crossing_log("hot", 70.4), "hot", ["ota_ac", "cm_mc"])
    with pytest.raises(ct.RunError):
        ct.variant_value(result, "ota_ac", "a0_db", VARIANT_ROWS["pass_shifted"], "hot")


def test_variant_printed_twice_fails():
    line = "ota_ac hot ref=0.9: a0_db=-3\n"
    text = crossing_log("hot", 70.4).replace("cm_mc hot:", line + line + "cm_mc hot:")
    with pytest.raises(ct.RunError):
        sr.parse_sim(text, "hot", ["ota_ac", "cm_mc"])
