# Datasheet results table
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import results_table as rt  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "results_table.py")
LIMITS = """
[[spec]]
name = "gain"
figure = "wake.gain"
min = 4.9
max = 5.05
about = "Closed-loop gain (transistors)"

[[spec]]
name = "cm_error"
figure = "cm_mc.cm_err_mv"
min = -20
max = 20
unit = "mV"
samples = 30
statistic = "3sigma"
about = "Output CM error"
"""


def write_config(tmp_path, extra=""):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "top.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n{extra}')
    return str(config)


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def test_values_land_in_their_corner_columns(tmp_path):
    rows = rt.load_rows(write_config(tmp_path))
    values = rt.load_values(write_values(tmp_path, [
        "gain,ss_hot,4.91,,schematic",
        "gain,tt,4.99,,schematic",
        'cm_error,"tt, 3sigma of 30 samples",8.5,mV,schematic',
        'cm_error,"tt, 3sigma of 30 samples",-9.5,mV,schematic',
        "gain,ff_hot vrefcm=0.835,4.95,,schematic",
        "gain,ff_hot vrefcm=0.765,4.93,,schematic",
    ]))
    lines = rt.table(rows, values).splitlines()
    gain = lines[2].split("|")
    assert gain[4].strip() == "4.99"
    assert gain[5].strip() == ""
    assert gain[6].strip() == "4.91"
    assert gain[7].strip() == "4.93 to 4.95"
    assert "(transistors)" not in gain[1]
    cm = lines[3].split("|")
    assert cm[4].strip() == "-9.5 to 8.5"
    assert "3sigma, 30 samples" in cm[1]


def test_row_without_values_reads_not_measured(tmp_path):
    rows = rt.load_rows(write_config(tmp_path))
    lines = rt.table(rows, {}).splitlines()
    assert "not measured" in lines[2]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rt.TableError):
        rt.load_values(write_values(tmp_path, ["gain,tt,4.9x,,schematic"]))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(rt.TableError):
        rt.load_values(str(tmp_path / "none.csv"))


def test_unknown_bench_fails(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "odd"\nfigure = "mystery.x"\nmax = 1\n')
    with pytest.raises(rt.TableError):
        rt.table(rt.load_rows(config), {})


def test_markers_must_appear_once(tmp_path):
    with pytest.raises(rt.TableError):
        rt.replace_between_markers("no markers here", "table")
    text = f"head\n{rt.BEGIN}\nold\n{rt.END}\ntail\n"
    assert rt.replace_between_markers(text, "new") == f"head\n{rt.BEGIN}\nnew\n{rt.END}\ntail\n"


def test_script_splits_the_rows_by_range(tmp_path):
    print("a range-1 gain row beside the range-0 rows, written into both tables")
    extra = '[[spec]]\nname = "gain_range1"\nfigure = "wake.gain"\nmin = 2.45\nmax = 2.525\nat = {range = 1}\n'
    document = tmp_path / "sheet.md"
    document.write_text(f"{rt.BEGIN}\n{rt.END}\nmiddle\n{rt.RANGE_BEGIN}\n{rt.RANGE_END}\n")
    values = write_values(tmp_path, ["gain,tt,4.99,,schematic", "gain_range1,tt range=1,2.497,,schematic"])
    result = subprocess.run(
        [sys.executable, SCRIPT, "--config", write_config(tmp_path, extra), "--values", values, "--document", str(document)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    first, second = document.read_text().split("middle")
    assert "4.99" in first and "2.497" not in first
    assert "2.497" in second and "4.99" not in second


def test_a_range_bench_puts_its_rows_in_range_1():
    print("a row on the range-1 wake bench, then one on the plain wake bench")
    assert rt.sensor_range({"name": "gain_range1", "figure": "wake_range1.gain"}) == 1
    assert rt.sensor_range({"name": "gain", "figure": "wake.gain"}) == 0


def test_a_row_in_both_ranges_is_refused():
    print("a row whose runs set range 0 and 1 at once")
    with pytest.raises(rt.TableError):
        rt.sensor_range({"name": "both", "at": {"range": [0, 1]}})


def test_script_refuses_a_document_without_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("nothing to replace\n")
    values = write_values(tmp_path, ["gain,tt,4.99,,schematic"])
    result = subprocess.run(
        [sys.executable, SCRIPT, "--config", write_config(tmp_path), "--values", values, "--document", str(document)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert document.read_text() == "nothing to replace\n"
