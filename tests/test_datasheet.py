# ----------------------------------------------------------------------------
# test_datasheet.py   tests of the datasheet's electrical table
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases" / "datasheet"
SCRIPT = ROOT / "tools" / "datasheet.py"
LABEL  = "a test run"

CELLS = {name: index for index, name in enumerate(datasheet.HEADINGS)}


@pytest.fixture(scope="module")
def rows():
    return datasheet.ordered_rows([datasheet.load_config(CASES / "stage.toml")])


def cells_of(rows, figures, name):
    cells = datasheet.table_cells(datasheet.row_named(rows, name), figures)
    return {heading: cells[index] for heading, index in CELLS.items()}


def run_script(*options):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, options)], cwd=ROOT, capture_output=True,
                          text=True)


# ----------------------------------------------------------------------------
# Rows of the configurations
# ----------------------------------------------------------------------------

def test_specification_rows_come_first(rows):
    assert [row.name for row in rows] == ["error", "margin", "gap", "offset_sigma", "leakage", "sfdr",
                                          "switch_resistance", "model_offset"]


@pytest.mark.parametrize("name, limit", [
    ("error",  "≤ 4"),
    ("margin", "≥ 60"),
    ("gap",    "5 to 30"),
])
def test_limit_text(rows, name, limit):
    assert datasheet.limit_text(datasheet.row_named(rows, name)) == limit


# ----------------------------------------------------------------------------
# Min, typ and max
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", ["values_worst_first.csv", "values_worst_last.csv"])
@pytest.mark.parametrize("name, low, typ, high", [
    ("error",             "0.47", "0.47", "0.91"),
    ("margin",            "61.5", "78.3", "78.3"),
    ("gap",               "5.5",  "12.5", "29.5"),
    ("switch_resistance", "3.66", "3.66", "7.47"),
])
def test_min_typ_max_in_either_order(rows, values, name, low, typ, high):
    cells = cells_of(rows, datasheet.read_figures(CASES / values), name)
    assert (cells["Min"], cells["Typ"], cells["Max"]) == (low, typ, high)


def test_sigma_row_gives_typ_alone(rows):
    cells = cells_of(rows, datasheet.read_figures(CASES / "values_worst_first.csv"), "offset_sigma")
    assert (cells["Min"], cells["Typ"], cells["Max"]) == ("", "1.28", "")
    assert "sigma of 40 samples" in cells["Note"]


@pytest.mark.parametrize("places, typ", [
    (["tt", "ss_hot"],               "1"),
    (["tt temp=85", "ss_hot"],       "1"),
    (["tt", "tt", "ss_hot"],         ""),
    (["tt sample 1", "tt sample 2"], ""),
])
def test_typ_needs_one_typical_figure(rows, places, typ):
    figures = {"error": [datasheet.Figure(where, 1.0, "mV") for where in places]}
    assert cells_of(rows, figures, "error")["Typ"] == typ


# ----------------------------------------------------------------------------
# Source and note
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, source", [
    ("error",             "extracted core"),
    ("sfdr",              "model"),
    ("model_offset",      "model"),
    ("switch_resistance", "schematic"),
])
def test_source(rows, name, source):
    assert cells_of(rows, {}, name)["Source"] == source


@pytest.mark.parametrize("value, note", [(71.0, "stretch"), (63.2, "stretch, not met")])
def test_stretch_note(rows, value, note):
    figures = {"sfdr": [datasheet.Figure("tt", value, "dB")]}
    assert cells_of(rows, figures, "sfdr")["Note"] == note


def test_row_without_values_is_not_in_this_run(rows):
    figures = datasheet.read_figures(CASES / "values_worst_first.csv")
    cells = cells_of(rows, figures, "leakage")
    assert (cells["Min"], cells["Typ"], cells["Max"]) == ("", "", "")
    assert cells["Note"] == "not in this run"

    table = datasheet.table_block(rows, figures, LABEL)
    leakage = table.split("``leakage``")[1].split("* -")[0]
    assert "not in this run" in leakage
    assert "- 0\n" not in leakage


def test_table_names_the_run(rows):
    table = datasheet.table_block(rows, datasheet.read_figures(CASES / "values_worst_first.csv"), LABEL)
    assert LABEL in table.splitlines()[0]
    assert ".. list-table::" in table


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent/values.csv",       "missing"),
    ("values_empty.csv",        "empty"),
    ("values_not_a_number.csv", "line 3: the value '0.9.1' is not a number"),
    ("values_ragged.csv",       "line 3: expected 5 fields"),
    ("values_no_header.csv",    "not the header"),
])
def test_bad_values_file_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message) as raised:
        datasheet.read_figures(CASES / name)
    assert name in str(raised.value)


@pytest.mark.parametrize("figures, message", [
    ({"droop": [datasheet.Figure("tt", 1.0, "mV")]}, "row droop is not a row"),
    ({"error": [datasheet.Figure("tt", 1.0, "V")]},  "row error is given in V, not in mV"),
])
def test_figures_must_match_rows(rows, figures, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.check_figures(CASES / "values.csv", figures, rows)


def test_missing_marker_fails():
    path = CASES / "no_marker" / "datasheet.rst"
    with pytest.raises(datasheet.DatasheetError, match="end of electrical table") as raised:
        datasheet.replace_table(path.read_text(), "table", path)
    assert str(path) in str(raised.value)


def test_table_replaces_only_between_markers():
    path = CASES / "datasheet.rst"
    text = datasheet.replace_table(path.read_text(), "new table", path)
    assert "An older table." not in text
    assert text.startswith("Electrical characteristics\n")
    assert text.endswith("Curves\n------\n")
    assert datasheet.replace_table(text, "new table", path) == text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_fails_on_missing_values():
    done = run_script("--run", CASES / "absent", "--core", CASES / "core", "--noise", CASES / "absent",
                      "--label", LABEL, "--out", CASES / "no_marker")
    assert done.returncode != 0
    assert "absent/spec/values.csv: missing" in done.stderr


def test_command_fails_on_missing_marker():
    done = run_script("--run", CASES / "run", "--core", CASES / "core", "--noise", CASES / "absent",
                      "--label", LABEL, "--out", CASES / "no_marker")
    assert done.returncode != 0
    assert "no_marker/datasheet.rst: needs the line '.. end of electrical table'" in done.stderr
