"""Datasheet table against a small run with known rows."""

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
import run_folder  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_run"
CONFIG = CASE / "config.toml"
MARKED = f"# Datasheet\n\nText above.\n\n{datasheet_table.BEGIN}\nold table\n{datasheet_table.END}\n\nText below.\n"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    # 2026-12-20 12:00 UTC
    os.utime(folder / "report.json", (1797768000, 1797768000))
    return folder


def table_rows(block):
    rows = {}
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| parameter"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


def build(run):
    print(f"building the table from {run}")
    return datasheet_table.build(run, CONFIG, ROOT)


def test_values_limits_and_sources(run):
    block = build(run)
    rows = table_rows(block)
    assert rows["residual offset"] == ["residual offset", "at most 1000", "uV", "15", "33.4", "8.8", "met",
                                       "extracted core"]
    assert rows["phase margin"][3:7] == ["52.5 (sample 2)", "", "", "not met"]
    assert rows["bench failures"][3:] == ["0", "", "", "met", "RTL (Icarus)"]
    assert rows["IMD3 improvement"][1] == "at least 30 (stretch)"
    assert "(report.json of 2026-12-20)" in block
    assert f"`{run}`" in block


def test_worst_of_two_bounds_on_each_side(run):
    rows = table_rows(build(run))
    # -145 is 5 from the lower bound at tt, -70 is 20 from the upper bound at ss_cold
    assert rows["loop gain at 100 Hz"][3:5] == ["-145", "-70"]


def test_worst_in_both_orders():
    for entries in ([(3.0, "a"), (5.0, "b")], [(5.0, "b"), (3.0, "a")]):
        assert datasheet_table.worst(entries, None, 10.0) == (5.0, "b")
        assert datasheet_table.worst(entries, 1.0, None) == (3.0, "a")
    assert datasheet_table.worst([(-4.0, ""), (3.0, "")], None, None) == (-4.0, "")


def test_not_measured_rows_carry_their_reason(run):
    block = build(run)
    rows = table_rows(block)
    assert rows["model wake error"][6:] == ["not measured (note 1)", "model"]
    assert rows["IMD3 improvement"][6] == "not measured (note 2)"
    assert "1. Model wake error: the model is not built yet." in block
    assert "2. IMD3 improvement: there is no [[bench]] named model yet." in block


def test_caption_names_netlists_once(run):
    block = build(run)
    assert "with ea and hold_cap simulated from their extracted layouts." in block
    assert "The bias block is simulated from the schematic in every row." in block
    assert "sg13g2" not in block
    assert block.count("extracted layouts") == 1


def test_source_follows_the_cells_of_each_bench(run):
    rows = table_rows(build(run))
    assert rows["residual offset"][-1] == "extracted core"
    assert rows["loop gain at 100 Hz"][-1] == "extracted ea"
    assert rows["start-up time"][-1] == "schematic"
    assert rows["start-up time"][3:6] == ["0.12", "0.124", "0.11"]


def test_cells_file_without_its_header_fails(run):
    (run / "spec" / "loop" / "tt" / "cells.spice").write_text("* ea, extracted by Magic\n")
    with pytest.raises(run_folder.RunError, match="cells of bench"):
        build(run)


def test_replaces_only_between_markers(run):
    text = datasheet_table.replace_block(MARKED, build(run))
    assert text.startswith("# Datasheet\n\nText above.\n\n" + datasheet_table.BEGIN + "\n")
    assert text.endswith(datasheet_table.END + "\n\nText below.\n")
    assert "old table" not in text
    assert "| residual offset |" in text


@pytest.mark.parametrize("marker", [datasheet_table.BEGIN, datasheet_table.END])
def test_missing_marker_fails(run, marker):
    with pytest.raises(datasheet_table.TableError, match="missing"):
        datasheet_table.replace_block(MARKED.replace(marker + "\n", ""), "table\n")


def test_markers_in_wrong_order_fail():
    text = f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n"
    with pytest.raises(datasheet_table.TableError, match="before"):
        datasheet_table.replace_block(text, "table\n")


def test_main_fails_without_marker(run, tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n\nno markers\n")
    assert datasheet_table.main([str(run), "--config", str(CONFIG), "--datasheet", str(datasheet)]) == 1
    assert datasheet.read_text() == "# Datasheet\n\nno markers\n"


@pytest.mark.parametrize("line, message", [
    ("residual,tt,15.0,uV\n", "4 fields"),
    ("residual,tt,fifteen,uV,schematic\n", "not a number"),
    ("residual,tt,nan,uV,schematic\n", "not finite"),
    ("residual,slow_hot,15.0,uV,schematic\n", "slow_hot"),
    ("unknown,tt,15.0,uV,schematic\n", "unknown"),
])
def test_garbled_values_fail(run, line, message):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line)
    with pytest.raises(datasheet_table.TableError, match=message):
        build(run)


def test_missing_values_file_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet_table.TableError, match="missing"):
        build(run)


def test_run_of_another_configuration_fails(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| phase margin |", "| gain margin |"))
    with pytest.raises(datasheet_table.TableError, match="margin"):
        build(run)


def test_measured_row_without_values_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("failures,")))
    with pytest.raises(datasheet_table.TableError, match="failures"):
        build(run)


def test_command_bench_without_cells_is_refused(tmp_path):
    # a command that names no cells leaves no netlist to describe
    spec = {"name": "row", "figure": "mystery.value"}
    benches = {"mystery": {"command": "python3 scripts/mystery.py"}}
    with pytest.raises(datasheet_table.TableError, match="unknown kind"):
        datasheet_table.source_of(spec, benches, tmp_path, None)
