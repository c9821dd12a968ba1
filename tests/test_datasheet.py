import json
from pathlib import Path

import pytest

from dovik.study import datasheet
from dovik.study.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study" / "tt"
MARGINS = ROOT / "build" / "margins"


def test_built_datasheet_names_every_cell_and_corner(tmp_path):
    study = datasheet.read_json(STUDY / "summary.json")
    margins = datasheet.read_json(MARGINS / "summary.json")
    sizes = datasheet.cell_sizes(study["pairs"], ROOT / "build" / "lef")
    text = datasheet.datasheet(study, margins, sizes, "a test")
    for name in [name for pair in study["pairs"] for name in pair]:
        assert text.count(f"| {name} |") >= 2
    assert "| Cell | tt | ss | ff | sf | fs |" in text


def test_kit_sizes_from_the_kit_lef():
    sizes = datasheet.lef_sizes(datasheet.kit_lef(), ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1"])
    assert sizes["sky130_fd_sc_hd__inv_1"] == (1.38, 2.72)
    assert sizes["sky130_fd_sc_hd__a21oi_1"] == (1.84, 2.72)


def test_missing_kit_cell_fails():
    with pytest.raises(DatasheetError, match="no SIZE for sky130_fd_sc_hd__nokit_1"):
        datasheet.lef_sizes(datasheet.kit_lef(), ["sky130_fd_sc_hd__nokit_1"])


def test_missing_inputs_fail(tmp_path, capsys):
    assert datasheet.main(["--study", str(tmp_path), "--margins", str(tmp_path), "--out", str(tmp_path / "d.md")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "d.md").exists()


def test_corner_without_margin_fails():
    summary = {"cells": {"dovik__inv_1": {"min_margin_v": {"tt": 0.1, "ss": 0.1, "ff": 0.1, "sf": None, "fs": 0.1},
                                          "binding_corner": "fs"}}}
    with pytest.raises(DatasheetError, match="a corner has no noise margin"):
        datasheet.margin_row(summary, "dovik__inv_1")


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text("{ not json")
    with pytest.raises(DatasheetError):
        datasheet.read_json(path)


def test_delay_plot_without_a_fall_delay_fails(tmp_path):
    study = datasheet.read_json(STUDY / "summary.json")
    name = study["pairs"][0][0]
    record = datasheet.read_json(STUDY / f"{name}.json")
    del record["worst"]["delay_ns"]["4"]["fall"]
    (tmp_path / f"{name}.json").write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="fanout 4 has no fall delay"):
        datasheet.plots(tmp_path, MARGINS, tmp_path / "plots", [(name,)])
