import json
import math
from dataclasses import astuple
from pathlib import Path

import pytest

from dovik.cell import load_all
from dovik.study import datasheet
from dovik.study.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study" / "tt"
MARGINS = ROOT / "build" / "margins"


def built():
    study = datasheet.read_json(STUDY / "summary.json")
    margins = datasheet.read_json(MARGINS / "summary.json")
    sizes = datasheet.cell_sizes(study["pairs"], ROOT / "build" / "lef")
    leakage = {name: datasheet.read_json(STUDY / f"{name}.json")["leakage"] for name, _ in study["pairs"]}
    tuned = {cell.full_name: cell.tuned for cell in load_all(ROOT / "cells")}
    return study, margins, sizes, leakage, tuned


def test_built_datasheet_names_every_cell_and_corner():
    study, margins, sizes, leakage, tuned = built()
    text = datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned)
    for name in [name for pair in study["pairs"] for name in pair]:
        assert text.count(f"| {name} |") >= 2
    assert "| Cell | tt | ss | ff | sf | fs |" in text


def test_built_datasheet_holds_the_new_cells_and_the_study():
    study, margins, sizes, leakage, tuned = built()
    for pair in [("dovik__nand3_1", "sky130_fd_sc_hd__nand3_1"), ("dovik__nor3_1", "sky130_fd_sc_hd__nor3_1"),
                 ("dovik__aoi22_1", "sky130_fd_sc_hd__a22oi_1"), ("dovik__oai22_1", "sky130_fd_sc_hd__o22ai_1"),
                 ("dovik__inv_4", "sky130_fd_sc_hd__inv_4"), ("dovik__buf_2", "sky130_fd_sc_hd__buf_2")]:
        assert list(pair) in study["pairs"]
    text = datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned)
    section = text.split("## Against the reference study")[1].split("\n## ")[0]
    rows = [line for line in section.splitlines() if line.startswith("| dovik__")]
    assert [row.split(" | ")[1] for row in rows] == ["inv", "nand2", "nor2", "aoi21", "oai21", "nand3", "nor3"]
    assert "we take it to be aoi21" in section
    assert "| reference study, 0.3 V | 1.337 | 1.322 | 0.99 |" in section


# the reference study's Table I, as transcribed

def test_study_table_holds_the_hand_checked_figures():
    expected = {"inv": (1.134, 0.961, 1.000, 1.000, 0.090),
                "nor2": (2.327, 1.734, 1.860, 1.999, 0.087),
                "nand2": (1.526, 1.337, 1.785, 0.999, 0.091),
                "nand3": (2.825, 1.322, 2.122, 1.217, 0.091),
                "nor3": (4.191, 2.137, 2.024, 2.997, 0.084),
                "oai21": (3.409, 1.913, 2.101, 1.856, 0.090),
                "aoi21": (3.311, 1.906, 2.182, 1.998, 0.087)}
    assert {gate: astuple(row) for gate, row in datasheet.STUDY_TABLE.items()} == expected
    assert (datasheet.STUDY_TABLE["inv"].energy, datasheet.STUDY_TABLE["inv"].leakage) == (1.000, 1.000)
    assert datasheet.STUDY_VDD == 0.3
    assert sorted(datasheet.STUDY_GATES.values()) == sorted(expected)


# made-up figures for the parts beside the study

PAIRS = [["dovik__inv_1", "sky130_fd_sc_hd__inv_1"], ["dovik__nand2_1", "sky130_fd_sc_hd__nand2_1"],
         ["dovik__nor2_1", "sky130_fd_sc_hd__nor2_1"], ["dovik__nand3_1", "sky130_fd_sc_hd__nand3_1"],
         ["dovik__inv_4", "sky130_fd_sc_hd__inv_4"]]


def made_up(pfet=3.0, nfet=0.4, nand2=2.0, nor2=0.95):
    names = [name for pair in PAIRS for name in pair]
    g = {"dovik__nand2_1": 1.3, "dovik__nand3_1": 1.56, "sky130_fd_sc_hd__nand2_1": 1.2, "sky130_fd_sc_hd__nand3_1": 1.5}
    leaks = {"dovik__nand2_1": nand2, "dovik__nor2_1": nor2}
    cells = [{"cell": name, "library": "dovik" if name.startswith("dovik__") else "sky130_fd_sc_hd",
              "worst_input": "A", "side": {}, "g": g.get(name, 1.0), "p": 1.5, "delay_ns": 100.0,
              "energy_relative": 1.1, "leakage_relative": leaks.get(name, 1.0), "leakage_state": "A&B"}
             for name in names]
    library = {"fo4_ns": 100.0, "tau_ns": 20.0, "energy_fj": 1.0, "leakage_pw": 1.0}
    study = {"libraries": {"dovik": library, "sky130_fd_sc_hd": dict(library, fo4_ns=1500.0)}, "cells": cells,
             "pairs": PAIRS, "corner": {"vdd": 0.5, "temp": 25},
             "nor2_leakage": {library: {"cell": f"{library}__nor2_1", "ab00_pw": 0.2, "ab11_pw": 0.8, "ratio": 0.25}
                              for library in ("dovik", "sky130_fd_sc_hd")}}
    corners = dict.fromkeys(datasheet.CORNERS, 0.1)
    margins = {"cells": {name: {"min_margin_v": dict(corners, tt=0.15), "binding_corner": "fs",
                                "binding": {"pin": "A", "side": {}, "figure": "NMH"}} for name in names}}
    sizes = dict.fromkeys(names, (1.38, 4.08))
    leakage = {"dovik__inv_1": [{"when": "!A", "power_pw": nfet}, {"when": "A", "power_pw": pfet}]}
    tuned = {name: name != "dovik__nand3_1" for name in names if name.startswith("dovik__")}
    return study, margins, sizes, leakage, tuned


def rows_of(study):
    return {row["cell"]: row for row in study["cells"]}


def test_made_up_datasheet_puts_the_study_beside_ours():
    study, margins, sizes, leakage, tuned = made_up()
    text = datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned)
    assert "| dovik__nand2_1 | nand2 | 1.30 | 1.337 | 1.50 | 1.526 | 1.10 | 1.785 | 2.00 | 0.999 | 150.0 | 91 |" in text
    assert "| dovik | 1.30 | 1.56 | 1.20 |" in text
    assert "| sky130_fd_sc_hd | 1.20 | 1.50 | 1.25 |" in text
    assert "nand3_1 is drawn at starting widths" in text
    assert "Our nand3_1 has 1.20 times the g of our nand2_1, and the kit's 1.25 times. Our nand3_1 is still at its" in text
    assert "The table has no row for inv_4." in text


def test_cell_the_table_lacks_has_no_comparison_row():
    study, margins, _, _, _ = made_up()
    lines = datasheet.study_lines(rows_of(study), margins, PAIRS)
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| dovik__inv_1", "| dovik__nand2_1", "| dovik__nor2_1",
                                                           "| dovik__nand3_1"]
    assert not any("inv_4" in line for line in lines)


@pytest.mark.parametrize("garble", [lambda row: row.pop("g"), lambda row: row.update(g="1.3"),
                                    lambda row: row.update(g=math.nan), lambda row: row.update(leakage_relative=None),
                                    lambda row: row.update(energy_relative=True)],
                         ids=["missing", "text", "nan", "none", "boolean"])
def test_garbled_figure_fails(garble):
    study, margins, sizes, leakage, tuned = made_up()
    garble(rows_of(study)["dovik__nand2_1"])
    with pytest.raises(DatasheetError, match="dovik__nand2_1: .* is not a finite number"):
        datasheet.study_lines(rows_of(study), margins, PAIRS)
    with pytest.raises(DatasheetError, match="dovik__nand2_1: .* is not a finite number"):
        datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned)


def test_study_gate_without_figures_fails():
    study, margins, _, leakage, _ = made_up()
    cells = rows_of(study)
    del cells["dovik__nand3_1"]
    with pytest.raises(DatasheetError, match="no study figures for dovik__nand3_1"):
        datasheet.study_lines(cells, margins, PAIRS)
    with pytest.raises(DatasheetError, match="no study figures for dovik__nand3_1"):
        datasheet.fanin_lines(cells)
    del cells["dovik__nor2_1"]
    with pytest.raises(DatasheetError, match="no study figures for dovik__nor2_1"):
        datasheet.leakage_lines(cells, leakage, 0.5)


def test_garbled_margin_fails():
    study, margins, _, _, _ = made_up()
    margins["cells"]["dovik__nand2_1"]["min_margin_v"]["tt"] = "0.15"
    with pytest.raises(DatasheetError, match="dovik__nand2_1 noise margin: tt '0.15' is not a finite number"):
        datasheet.study_lines(rows_of(study), margins, PAIRS)


# leakage against the study, in both orders

def test_pfet_leakage_reverses_the_studys_order():
    study, _, _, leakage, _ = made_up(pfet=3.0, nfet=0.4, nand2=2.0, nor2=0.95)
    text, = datasheet.leakage_lines(rows_of(study), leakage, 0.5)
    assert "nand2_1 leaks 2.00 times as much as inv_1 and our nor2_1 0.95 times, the reverse of the study's 1.0 and 2.0" in text
    assert "because the off current of pfet_01v8 carries our leakage" in text
    assert "3 pW with A high" in text and "0.4 pW with A low" in text
    assert "Our nand2_1 has two pfets side by side to leak through, where nor2_1 has its two in series" in text


def test_nfet_leakage_keeps_the_studys_order():
    study, _, _, leakage, _ = made_up(pfet=0.4, nfet=3.0, nand2=0.95, nor2=2.0)
    text, = datasheet.leakage_lines(rows_of(study), leakage, 0.5)
    assert "0.95 times as much as inv_1 and our nor2_1 2.00 times, in the same order as the study's" in text
    assert "the off current of nfet_01v8_lvt" in text
    assert "Our nor2_1 has two nfets side by side to leak through, where nand2_1 has its two in series" in text


@pytest.mark.parametrize("states, message", [
    ([{"when": "A", "power_pw": 3.0}], "where A and !A are expected"),
    ([{"when": "A", "power_pw": 3.0}, {"when": "A", "power_pw": 3.0}], "state A is given twice"),
    ([{"when": "A", "power_pw": 3.0}, {"when": "!A", "power_pw": 0.0}], "leakage 0 pW is not positive"),
    ([{"when": "A", "power_pw": 3.0}, {"when": "!A", "power_pw": "0.4"}], "is not a finite number"),
    ([{"when": "A", "power_pw": 3.0}, {"power_pw": 0.4}], "has no condition"),
    ([], "no leakage states"),
    (None, "no leakage states"),
], ids=["one state", "twice", "zero", "text", "no condition", "empty", "missing"])
def test_garbled_leakage_states_fail(states, message):
    study, _, _, leakage, _ = made_up()
    leakage["dovik__inv_1"] = states
    with pytest.raises(DatasheetError, match=message):
        datasheet.leakage_lines(rows_of(study), leakage, 0.5)


def test_missing_leakiest_state_fails():
    study, _, _, leakage, _ = made_up()
    cells = rows_of(study)
    del cells["dovik__nor2_1"]["leakage_state"]
    with pytest.raises(DatasheetError, match="dovik__nor2_1: no leakiest state"):
        datasheet.leakage_lines(cells, leakage, 0.5)


# nand3 against nand2

@pytest.mark.parametrize("nand2, nand3", [(1.3, 1.56), (1.56, 1.3)])
def test_fanin_ratio_in_both_orders(nand2, nand3):
    study, *_ = made_up()
    cells = rows_of(study)
    cells["dovik__nand2_1"]["g"], cells["dovik__nand3_1"]["g"] = nand2, nand3
    lines, ratios = datasheet.fanin_lines(cells)
    assert ratios["dovik"] == pytest.approx(nand3 / nand2)
    assert f"| dovik | {nand2:.2f} | {nand3:.2f} | {nand3 / nand2:.2f} |" in lines


def test_widths_line_needs_every_description():
    assert datasheet.widths_line({"dovik__inv_1": True, "dovik__inv_4": False}, PAIRS[:1] + PAIRS[4:]) == \
        "inv_4 is drawn at starting widths, and our other cells at their tuned widths."
    assert datasheet.widths_line({"dovik__inv_1": False, "dovik__inv_4": False}, PAIRS[:1] + PAIRS[4:]) == \
        "inv_1 and inv_4 are drawn at starting widths, and our other cells at their tuned widths."
    with pytest.raises(DatasheetError, match="no cell description for dovik__inv_4"):
        datasheet.widths_line({"dovik__inv_1": True}, PAIRS[:1] + PAIRS[4:])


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
