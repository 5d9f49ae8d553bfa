"""The datasheet's table of figures, on a small configuration and values.csv with known answers."""
from pathlib import Path

import pytest

import datasheet_table

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = datasheet_table.load_config(CASE / "config.toml")
    lines = datasheet_table.table([(config, datasheet_table.read_values(CASE / "values.csv"))], "abc1234")
    entries = {}
    for item in "\n".join(lines).split("   * - ")[1:]:
        fields = [field.strip() for field in item.split("\n     -")]
        entries[fields[0]] = fields
    return entries


def test_the_worst_figure_is_the_least_of_a_minimum_and_the_greatest_of_a_maximum(rows):
    assert rows["access_time"][4] == "2.50 (ss_cold)"
    assert rows["access_time"][5] == "2.50 ns"
    assert rows["bitline_split"][4] == "600.0 (ss_cold)"
    assert rows["bitline_split"][5] == "450.0 mV"


def test_the_worse_of_two_figures_at_one_setting_is_kept_in_either_order(rows):
    assert rows["read_snm, -20 C"][2] == "300.0"
    assert rows["read_snm, 85 C"][2] == "280.0"
    assert rows["hold_margin"][4] == "480.0 (tt)"


def test_a_miss_is_printed_as_not_met(rows):
    assert rows["read_snm, 85 C"][4] == "40.00 (ss_cold, 85 C)"
    assert rows["read_snm, 85 C"][6] == "not met"
    assert rows["access_time"][6] == "met"


def test_the_goal_is_taken_corner_by_corner_and_worst_over_worst(rows):
    goal = rows["sense_margin_sigmas (goal)"]
    assert goal[2:4] == ["150.0", "120.0"]
    assert goal[4] == "100.0 (worst over worst)"


def test_a_row_without_figures_says_so_and_keeps_its_source(rows):
    assert rows["model_access_agreement"][4] == "not yet run"
    assert rows["model_access_agreement"][7] == "model, against the extracted column and periphery"
    assert rows["access_time"][7] == "extracted column and periphery" and rows["access_time"][8] == "abc1234"


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\naccess_time,tt,fast,ns,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(empty)


def test_a_bench_without_a_source_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.source_of({"name": "mystery", "figure": "new_bench.figure"})


def test_the_table_goes_only_between_one_pair_of_markers(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = f"Title\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n"
    replaced = datasheet_table.replace_between_markers(text, ["new"])
    assert replaced == "Title\n\nnew\nafter\n"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_between_markers("no markers\n", ["new"])
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    arguments = ["abc1234", "--table", str(CASE / "config.toml"), str(CASE / "values.csv"), "--datasheet", str(sheet)]
    assert datasheet_table.main(arguments) == 1
    assert sheet.read_text() == "no markers\n"
