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


def write_config(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "s21"\nfigure = "sparams.s21_min_db"\nmin = 10\nunit = "dB"\n'
                                          '[[spec]]\nname = "nf"\nfigure = "noise.nf_max_db"\nmax = 5\nunit = "dB"\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                       '[[spec]]\nname = "mu_ground"\nfigure = "sparams.mu_min"\nmin = 1.001\n')
    return str(tmp_path / "own.toml")


def test_spec_rows_follow_the_include(tmp_path):
    assert [r["name"] for r in simtable.spec_rows(write_config(tmp_path))] == ["s21", "nf", "mu_ground"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_by_the_bound_in_either_order(order):
    records = [("s21", "tt", 14.5, "dB", "x"), ("s21", "ss_hot", 11.6, "dB", "x"),
               ("nf", "tt", 3.3, "dB", "x"), ("nf", "ss_hot", 4.2, "dB", "x")][::order]
    assert simtable.worst(records, "s21", {"min": 10}) == (11.6, "ss_hot")
    assert simtable.worst(records, "nf", {"max": 5}) == (4.2, "ss_hot")
    assert simtable.worst(records, "mu", {"min": 1}) is None


def test_results_table_known(tmp_path):
    rows = simtable.spec_rows(write_config(tmp_path))
    extracted = [("s21", "ss_hot", 11.6, "dB", "x"), ("nf", "ss_hot", 4.17, "dB", "x"),
                 ("mu_ground", "ss_hot_rlow lgnd=0.1n", 1.0061, "", "x")]
    schematic = [("s21", "ss_hot", 13.68, "dB", "x"), ("s21", "tt", 16.0, "dB", "x")]
    states = {"s21": "pass", "nf": "pass", "mu_ground": "pass"}
    lines = simtable.results_table(rows, extracted, schematic, states).splitlines()
    assert lines[2] == "| s21 | >= 10 dB | 13.68 dB (ss_hot) | 11.6 dB (ss_hot) | pass |"
    assert lines[3] == "| nf | <= 5 dB | not run | 4.17 dB (ss_hot) | pass |"
    assert lines[4] == "| mu_ground | >= 1.001 | not run | 1.006 (ss_hot_rlow lgnd=0.1n) | pass |"
    with pytest.raises(simtable.TableError):
        simtable.results_table(rows, extracted, schematic, {"s21": "pass"})


def test_report_without_spec_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"lock": {"items": []}}}')
    with pytest.raises(simtable.TableError):
        simtable.report_states(str(path))
    path.write_text("not json")
    with pytest.raises(simtable.TableError):
        simtable.report_states(str(path))


def test_report_states_with_stretch_notes(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"items": [{"name": "nf", "status": "pass", "text": ""}, '
                    '{"name": "s21", "status": "fail", "text": ""}, '
                    '{"name": "iip3", "status": "fail", "text": "", "pending": "not built"}], '
                    '"notes": ["stretch row nf_stretch, met on the schematic: 3.27 dB", '
                    '"stretch row iip3_stretch, missed on the schematic: -11.1 dBm"]}}}')
    assert simtable.report_states(str(path)) == {"nf": "met", "s21": "missed", "iip3": "open (pending)",
                                                 "nf_stretch": "met", "iip3_stretch": "missed"}


def test_corner_table_joins_settings_and_marks_misses(tmp_path):
    path = values_file(tmp_path, [
        "mu,tt,1.0075,,schematic", "mu_ground,tt lgnd=0.1n rgnd=0.05,1.0005,,schematic",
        "mu,ss_cold_rlow,1.01,,schematic", "mu_ground,ss_cold_rlow lgnd=0.1n rgnd=0.05,1.01,,schematic"])
    specs = {"mu": {"name": "mu", "min": 1.001}, "mu_ground": {"name": "mu_ground", "min": 1.001}}
    lines = simtable.table(simtable.read_values([path]), ["mu", "mu_ground"], by_corner=True,
                           specs=specs).splitlines()
    assert lines[2] == "| tt | 1.008 | 1 (misses) |"
    assert lines[3] == "| ss_cold_rlow | 1.01 | 1.01 |"


def test_corner_table_row_twice_at_a_corner_fails(tmp_path):
    path = values_file(tmp_path, ["mu,tt,1.0075,,schematic", "mu,tt lgnd=0.1n,1.0,,schematic"])
    with pytest.raises(simtable.TableError):
        simtable.table(simtable.read_values([path]), ["mu"], by_corner=True)


def test_results_table_row_without_extracted_record(tmp_path):
    rows = simtable.spec_rows(write_config(tmp_path))
    extracted = [("s21", "ss_hot", 11.6, "dB", "x"), ("mu_ground", "tt lgnd=0.1n", 1.0061, "", "x")]
    states = {"s21": "met", "nf": "met", "mu_ground": "met"}
    with pytest.raises(simtable.TableError):
        simtable.results_table(rows, extracted, [], states)
    states["nf"] = "open (pending)"
    lines = simtable.results_table(rows, extracted, [], states).splitlines()
    assert lines[3] == "| nf | <= 5 dB | not run | not run | open (pending) |"


# ---- mismatch spread ----

SPECS = {"s21": {"name": "s21", "figure": "sparams.s21_min_db", "min": 10, "unit": "dB"},
         "s21_mismatch": {"name": "s21_mismatch", "figure": "sparams.s21_min_db", "min": 10,
                          "unit": "dB", "samples": 10},
         "mu_ground": {"name": "mu_ground", "figure": "sparams.mu_min", "min": 1.001}}
SAMPLES = ["s21,tt,14.5,dB,schematic", "mu_ground,tt lgnd=0.1n rgnd=0.05,1.008,,schematic",
           "s21_mismatch,tt sample 1,14.0,dB,schematic", "s21_mismatch,tt sample 2,9.0,dB,schematic",
           "s21_mismatch,tt sample 4,16.0,dB,schematic", "s21_mismatch,tt sample 5,13.0,dB,schematic"]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_with_a_failed_run(tmp_path, order):
    records = simtable.read_values([values_file(tmp_path, SAMPLES[::order])])
    got = simtable.spread(records, "s21_mismatch", 5)
    assert got["least"] == (9.0, 2) and got["greatest"] == (16.0, 4)
    assert got["mean"] == pytest.approx(13.0)
    assert got["sd"] == pytest.approx((26 / 3) ** 0.5)      # (1 + 16 + 9 + 0) / (4 - 1)
    assert got["runs"] == 5 and got["failed"] == [3]
    line = simtable.spread_table(records, ["s21_mismatch"], 5, SPECS).splitlines()[2]
    assert line == ("| s21_mismatch | >= 10 dB | 14.5 (tt) | 9 (2) | 16 (4) | 13 | 2.94 | 5 | 1 | "
                    "1 (samples 3) |")


def test_spread_failures_at_the_ends_are_counted(tmp_path):
    records = simtable.read_values([values_file(tmp_path, SAMPLES)])
    assert simtable.spread(records, "s21_mismatch", 7)["failed"] == [3, 6, 7]


@pytest.mark.parametrize("lines,samples", [
    (SAMPLES[:3], 5),                                           # one sample: no spread
    (SAMPLES + ["s21_mismatch,tt sample 4,15.0,dB,schematic"], 5),  # a sample twice
    (SAMPLES, 4),                                               # a sample beyond the count
])
def test_spread_bad_records_fail(tmp_path, lines, samples):
    records = simtable.read_values([values_file(tmp_path, lines)])
    with pytest.raises(simtable.TableError):
        simtable.spread(records, "s21_mismatch", samples)


def test_spread_table_needs_one_nominal(tmp_path):
    records = simtable.read_values([values_file(tmp_path, SAMPLES[1:])])
    with pytest.raises(simtable.TableError, match="nominal"):
        simtable.spread_table(records, ["s21_mismatch"], 5, SPECS)
    records = simtable.read_values([values_file(tmp_path, SAMPLES + ["s21,tt,14.6,dB,schematic"])])
    with pytest.raises(simtable.TableError, match="nominal"):
        simtable.spread_table(records, ["s21_mismatch"], 5, SPECS)


def test_a_file_with_header_only_fails(tmp_path):
    # one corner's sweep whose every run failed leaves a header alone: the table must not
    # quietly leave that corner out
    good = tmp_path / "tt.csv"
    good.write_text("row,where,value,unit,netlist\nmu,tt lgnd=0.1n,1.01,,extracted\n")
    empty = tmp_path / "ff_cold.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(simtable.TableError, match="no records"):
        simtable.read_values([str(good), str(empty)])
