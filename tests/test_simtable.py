"""Tests of tools/simtable.py: known tables, the sweep limit in either order, bad records."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import simtable  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def test_spice_numbers():
    assert simtable.spice_number("0.1n") == pytest.approx(1e-10)
    assert simtable.spice_number("50m") == pytest.approx(0.05)
    assert simtable.spice_number("2meg") == pytest.approx(2e6)
    assert simtable.spice_number("0.0") == 0.0
    with pytest.raises(simtable.TableError):
        simtable.spice_number("0.1nH")


def test_table_known(tmp_path):
    path = values_file(tmp_path, [
        "s21,tt,14.38,dB,schematic", "mu,tt,1.0075,,schematic",
        "s21,ff_cold,16.7,dB,schematic", "mu,ff_cold,1.0096,,schematic"])
    text = simtable.table(simtable.read_values([path]), ["s21", "mu"])
    lines = text.splitlines()
    assert lines[0] == "| where | s21 (dB) | mu |"
    assert lines[2] == "| tt | 14.38 | 1.008 |"
    assert lines[3] == "| ff_cold | 16.7 | 1.01 |"


def test_table_missing_figure_fails(tmp_path):
    path = values_file(tmp_path, ["s21,tt,14.38,dB,schematic", "mu,ff_cold,1.0096,,schematic"])
    with pytest.raises(simtable.TableError):
        simtable.table(simtable.read_values([path]), ["s21", "mu"])


SWEEP = ["mu,tt lgnd=0.0 rgnd=0.05,1.0075,,schematic",
         "mu,tt lgnd=0.1n rgnd=0.05,1.0060,,schematic",
         "mu,tt lgnd=0.2n rgnd=0.05,0.98,,schematic",
         "mu,tt lgnd=0.3n rgnd=0.05,1.02,,schematic",
         "mu,ff_cold lgnd=0.0 rgnd=0.05,1.0096,,schematic",
         "mu,ff_cold lgnd=0.1n rgnd=0.05,0.5,,schematic"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_holding_either_order(tmp_path, order):
    path = values_file(tmp_path, SWEEP[::order])
    records = [r for r in simtable.read_values([path]) if not r[1].startswith("ff_cold")]
    result = simtable.largest_holding(records, "mu", "lgnd", 1.0, ["0", "0.1n", "0.2n", "0.3n"])
    # 0.3n holds again but lies beyond the first miss: the limit is the last value before it.
    assert result["tt"] == ("0.1n", "0.2n")
    ff_cold = [r for r in simtable.read_values([path]) if r[1].startswith("ff_cold")]
    assert simtable.largest_holding(ff_cold, "mu", "lgnd", 1.0, ["0", "0.1n"]) == {"ff_cold": ("0.0", "0.1n")}


def test_sweep_with_a_missing_value_fails(tmp_path):
    path = values_file(tmp_path, SWEEP)
    with pytest.raises(simtable.TableError):
        simtable.largest_holding(simtable.read_values([path]), "mu", "lgnd", 1.0, ["0", "0.1n", "0.2n", "0.3n"])


def test_largest_holding_none_and_all(tmp_path):
    path = values_file(tmp_path, ["mu,tt lgnd=0.0,0.9,,schematic", "mu,ss lgnd=0.0,1.1,,schematic"])
    result = simtable.largest_holding(simtable.read_values([path]), "mu", "lgnd", 1.0, ["0"])
    assert result == {"tt": (None, "0.0"), "ss": ("0.0", None)}


@pytest.mark.parametrize("lines", [
    ["mu,tt lgnd=0.0,1.0,,schematic,extra"],
    ["mu,tt lgnd=0.0,nan,,schematic"],
    ["mu,tt lgnd=0.0,one,,schematic"],
    [],
])
def test_garbled_records_fail(tmp_path, lines):
    path = values_file(tmp_path, lines)
    assert simtable.main(["simtable.py", "mu", path]) == 1


def test_wrong_header_and_missing_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nmu,tt,1.0\n")
    assert simtable.main(["simtable.py", "mu", str(path)]) == 1
    assert simtable.main(["simtable.py", "mu", str(tmp_path / "none.csv")]) == 1


def test_sweep_without_the_parameter_fails(tmp_path):
    path = values_file(tmp_path, ["mu,tt,1.0,,schematic"])
    assert simtable.main(["simtable.py", "--largest", "mu", "lgnd", "1", "0", path]) == 1
