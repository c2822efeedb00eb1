import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

CASE = ROOT / "tests/cases/sheet_run"
CONFIG = ROOT / "tests/cases/sheet_config.toml"
RUN = "signoff run tests/cases/sheet_config.toml, test case"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def make(folder, tmp_path):
    out = tmp_path / "values.rst"
    datasheet_table.main([str(folder), "--run", RUN, "--config", str(CONFIG), "--out", str(out)])
    return out.read_text()


def rows_of(text):
    """The list-table's rows as lists of cells, header first."""
    body = text.split(":widths:", 1)[1].split("\n", 2)[2]
    rows = []
    for line in body.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def by_name(text):
    return {row[0]: row for row in rows_of(text)[1:]}


# whole table
def test_first_line_names_generator_and_run(run, tmp_path):
    first = make(run, tmp_path).splitlines()[0]
    assert "tools/datasheet_table.py" in first and RUN in first


def test_every_row_in_order_with_project_rows_last(run, tmp_path):
    names = [row[0] for row in rows_of(make(run, tmp_path))[1:]]
    assert names == ["span", "noise", "gm_linearity", "gm_linearity_mismatch", "sndr", "model_agreement",
                     "flow_violations", "pd_current_27c", "gm_wake_settling (project row)"]


def test_min_typical_max_over_corners(run, tmp_path):
    span = by_name(make(run, tmp_path))["span"]
    assert span[2:8] == ["39.6", "47.61", "56.2", "% FS", "35 to 90", "met"]


def test_samples_only_row_has_no_typical(run, tmp_path):
    row = by_name(make(run, tmp_path))["gm_linearity_mismatch"]
    assert row[2:5] == ["0.003922", "", "0.02429"]


def test_typical_of_a_row_at_other_conditions(run, tmp_path):
    row = by_name(make(run, tmp_path))["pd_current_27c"]
    assert row[2:5] == ["0.001584", "0.002702", "0.01282"]
    assert row[7] == "met (stretch, gates nothing)"


def test_unmeasured_rows_are_blank_never_zero(run, tmp_path):
    table = by_name(make(run, tmp_path))
    for name in ("noise", "flow_violations"):
        assert table[name][2:5] == ["", "", ""]
        assert table[name][7] == "not measured"
        assert table[name][8] == ""


def test_missed_row_is_not_met(run, tmp_path):
    row = by_name(make(run, tmp_path))["gm_wake_settling (project row)"]
    assert row[4] == "2.5" and row[6] == "at most 2" and row[7] == "not met"


def test_sources(run, tmp_path):
    table = by_name(make(run, tmp_path))
    assert table["span"][8] == "schematic, gm_core extracted"
    assert table["sndr"][8] == "model"
    assert table["model_agreement"][8] == "model against schematic, gm_core extracted"
    assert table["pd_current_27c"][8] == "schematic, gm_core and kit cells extracted"


def test_markup_in_a_condition_is_escaped(run, tmp_path):
    table = by_name(make(run, tmp_path))
    assert table["noise"][1] == "\\(1) Input-referred noise, 10 Hz to 10 kHz \\| estimate"
    assert table["gm_linearity"][5] == "\\%"


# min and max do not depend on the order of the values
def test_extremes_in_both_orders(run):
    rows, _ = datasheet_table.read_config(CONFIG)
    values = datasheet_table.read_values(run / "spec/values.csv")
    statuses = datasheet_table.read_statuses(run / "spec/table.md")
    forward = datasheet_table.table_rows(rows, values, statuses, run / "spec")
    backward = datasheet_table.table_rows(rows, {name: found[::-1] for name, found in values.items()}, statuses, run / "spec")
    assert forward == backward
    assert forward[0][2] != forward[0][4]


# inputs that must fail
def test_missing_values_fails(run, tmp_path):
    (run / "spec/values.csv").unlink()
    with pytest.raises(datasheet_table.TableError, match="values.csv"):
        make(run, tmp_path)


def test_missing_signoff_table_fails(run, tmp_path):
    (run / "spec/table.md").unlink()
    with pytest.raises(datasheet_table.TableError, match="table.md"):
        make(run, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("span,tt,47.607", "span,tt,47.6o7", "not a number"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "first line"),
    ("span,ss_hot,39.6,% FS", "span,ss_hot,39.6,%", "unit"),
    ("span,ff_hot,56.201,% FS,schematic", "span,ff_hot,56.201,% FS,schematic\nspam,tt,1,% FS,schematic", "spam"),
    ("span,ff_hot,56.201,% FS,schematic", "span,ff_hot,56.201,% FS,schematic\nnoise,tt,19.3,uVrms,schematic", "noise"),
    ("span,tt,47.607,% FS,schematic", "span,tt,nan,% FS,schematic", "finite"),
])
def test_garbled_values_fail(run, tmp_path, old, new, message):
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(datasheet_table.TableError, match=message):
        make(run, tmp_path)


def test_value_that_signoff_did_not_judge_fails(run, tmp_path):
    path = run / "spec/table.md"
    path.write_text(path.read_text().replace("| ss_hot | 39.6 | 56.201 | met on the schematic |", "|  |  |  | not measured |"))
    with pytest.raises(datasheet_table.TableError, match="span"):
        make(run, tmp_path)


def test_unknown_status_fails(run, tmp_path):
    path = run / "spec/table.md"
    path.write_text(path.read_text().replace("39.6 | 56.201 | met on the schematic", "39.6 | 56.201 | fine"))
    with pytest.raises(datasheet_table.TableError, match="status"):
        make(run, tmp_path)


def test_bench_without_cells_fails(run, tmp_path):
    (run / "spec/dc_transfer/tt/cells.spice").unlink()
    with pytest.raises(datasheet_table.TableError, match="cells.spice"):
        make(run, tmp_path)
