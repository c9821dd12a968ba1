import json
import math
import shutil
from dataclasses import astuple
from pathlib import Path
from types import SimpleNamespace

import pytest

from dovik.cell import load_all
from dovik.characterisation.report import DigestError
from dovik.plots import MAX_BYTES
from dovik.study import datasheet
from dovik.study.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study" / "tt"
SLOW = ROOT / "build" / "study" / "ss"
MARGINS = ROOT / "build" / "margins"
LIBERTY = ROOT / "build" / "liberty" / "dovik_tt_025C_0v50.lib"


def built():
    study = datasheet.read_json(STUDY / "summary.json")
    margins = datasheet.read_json(MARGINS / "summary.json")
    sizes = datasheet.cell_sizes(study["pairs"], ROOT / "build" / "lef")
    leakage = {name: datasheet.read_json(STUDY / f"{name}.json")["leakage"] for name, _ in study["pairs"]}
    tuned = {cell.full_name: cell.tuned for cell in load_all(ROOT / "cells")}
    return study, margins, sizes, leakage, tuned


def built_sheet(study, margins, sizes, leakage, tuned):
    ours = [name for name, _ in study["pairs"]]
    pins = datasheet.input_capacitance(LIBERTY, ours)
    capacitance = {name: datasheet.capacitance_text(pins[name], datasheet.read_json(STUDY / f"{name}.json")["inputs"],
                                                    name) for name in ours}
    slow = datasheet.read_json(SLOW / "summary.json")
    return datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned, slow, capacitance, "0123456789ab")


def test_built_datasheet_names_every_cell_and_corner():
    study, margins, sizes, leakage, tuned = built()
    text = built_sheet(study, margins, sizes, leakage, tuned)
    for name in [name for pair in study["pairs"] for name in pair]:
        assert text.count(f"| {name} |") >= 2
    assert "| Cell | tt | ss | ff | sf | fs |" in text
    assert "| Delay (ns) | Delay at ss (ns) |" in text


def test_built_datasheet_holds_the_new_cells_and_the_study():
    study, margins, sizes, leakage, tuned = built()
    for pair in [("dovik__nand3_1", "sky130_fd_sc_hd__nand3_1"), ("dovik__nor3_1", "sky130_fd_sc_hd__nor3_1"),
                 ("dovik__aoi22_1", "sky130_fd_sc_hd__a22oi_1"), ("dovik__oai22_1", "sky130_fd_sc_hd__o22ai_1"),
                 ("dovik__inv_4", "sky130_fd_sc_hd__inv_4"), ("dovik__buf_2", "sky130_fd_sc_hd__buf_2")]:
        assert list(pair) in study["pairs"]
    text = built_sheet(study, margins, sizes, leakage, tuned)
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


def made_up_slow(moved=()):
    """The slow run's rows: four times the tt delay, and the worst input B instead of A in the cells named."""
    names = [name for pair in PAIRS for name in pair]
    cells = [{"cell": name, "worst_input": "B" if name in moved else "A", "side": {"A": 1} if name in moved else {},
              "delay_ns": 400.0} for name in names]
    return {"corner": {"name": "ss", "vdd": 0.5}, "fanouts": [4], "cells": cells,
            "libraries": {"dovik": {"fo4_ns": 410.0}, "sky130_fd_sc_hd": {"fo4_ns": 6000.0}}}


CAPACITANCE = {name: "A 1.54" for name, _ in PAIRS}


def sheet(study, margins, sizes, leakage, tuned, slow=None, capacitance=None):
    return datasheet.datasheet(study, margins, sizes, "a test", leakage, tuned, slow or made_up_slow(),
                               CAPACITANCE if capacitance is None else capacitance, "0123456789ab")


def rows_of(study):
    return {row["cell"]: row for row in study["cells"]}


def test_made_up_datasheet_puts_the_study_beside_ours():
    study, margins, sizes, leakage, tuned = made_up()
    text = sheet(study, margins, sizes, leakage, tuned)
    assert "| dovik__nand2_1 | nand2 | 1.30 | 1.337 | 1.50 | 1.526 | 1.10 | 1.785 | 2.00 | 0.999 | 150.0 | 91 |" in text
    assert "| dovik | 1.30 | 1.56 | 1.20 |" in text
    assert "| sky130_fd_sc_hd | 1.20 | 1.50 | 1.25 |" in text
    assert "nand3_1 is drawn at starting widths" in text
    assert "Our nand3_1 has 1.20 times the g of our nand2_1, and the kit's 1.25 times.\n" in text
    assert "starting widths." not in text.split("## Against the reference study")[1]
    assert "The table has no row for inv_4." in text


def test_made_up_datasheet_puts_ss_and_pin_capacitance_beside_tt():
    study, margins, sizes, leakage, tuned = made_up()
    text = sheet(study, margins, sizes, leakage, tuned)
    assert "| dovik__nand2_1 | 3 | 5.630 | A | 1.30 | 1.50 | 100.0 | 400.0 | 1.10 | 2.00 | A 1.54 |" in text
    assert "| sky130_fd_sc_hd__nand2_1 | 3 | 5.630 | A | 1.20 | 1.50 | 100.0 | 400.0 | 1.10 | 1.00 | – |" in text
    assert "| dovik | 100.0 | 20.00 | 1.000 | 1 | 410.0 |" in text
    assert "| sky130_fd_sc_hd | 1500.0 | 20.00 | 1.000 | 1 | 6000.0 |" in text
    assert text.count("so the kit's cells have no input capacitance here.") == 1
    assert "from inputs of digest `0123456789ab`" in text
    assert "![Delay against fanout H of every cell, ours and the kit's](plots/delay_by_fanout.png)" in text
    assert "(plots/transfer_inv_1.png)" in text
    assert "Our inv_1 binds on NMH at fs, and the kit's on NMH at fs." in text


def test_slow_worst_input_is_named_where_it_moves():
    study, margins, sizes, leakage, tuned = made_up()
    text = sheet(study, margins, sizes, leakage, tuned)
    assert "It is the same input and side state as at tt in every cell." in text
    text = sheet(study, margins, sizes, leakage, tuned, made_up_slow({"dovik__nor2_1", "sky130_fd_sc_hd__inv_4"}))
    assert ("from a run of the same testbed at that fanout alone. In dovik__nor2_1 it is B (A=1), where at tt it is A. "
            "In sky130_fd_sc_hd__inv_4 it is B (A=1), where at tt it is A.\n") in text
    assert "same input and side state" not in text


def test_slow_run_without_a_cell_or_at_another_corner_fails():
    study, margins, sizes, leakage, tuned = made_up()
    slow = made_up_slow()
    slow["cells"] = [row for row in slow["cells"] if row["cell"] != "sky130_fd_sc_hd__nor2_1"]
    with pytest.raises(DatasheetError, match="no ss figures for sky130_fd_sc_hd__nor2_1"):
        sheet(study, margins, sizes, leakage, tuned, slow)
    for change in ({"corner": {"name": "ff"}}, {"fanouts": [1, 2, 4, 6]}, {"fanouts": [6]}):
        with pytest.raises(DatasheetError, match="where ss at fanout 4 alone is expected"):
            sheet(study, margins, sizes, leakage, tuned, made_up_slow() | change)
    slow = made_up_slow()
    slow["cells"][0]["delay_ns"] = "400"
    with pytest.raises(DatasheetError, match="dovik__inv_1 at ss: delay_ns '400' is not a finite number"):
        sheet(study, margins, sizes, leakage, tuned, slow)
    slow = made_up_slow()
    del slow["libraries"]["sky130_fd_sc_hd"]
    with pytest.raises(DatasheetError, match="sky130_fd_sc_hd at ss: fo4_ns None"):
        sheet(study, margins, sizes, leakage, tuned, slow)


def test_our_cell_without_its_capacitance_fails():
    study, margins, sizes, leakage, tuned = made_up()
    with pytest.raises(DatasheetError, match="no input capacitance for dovik__nor2_1"):
        sheet(study, margins, sizes, leakage, tuned,
              capacitance={name: text for name, text in CAPACITANCE.items() if name != "dovik__nor2_1"})


# input capacitance from our Liberty

def liberty(tmp_path, unit="1, pf", capacitance="0.0015", cell="dovik__inv_1"):
    path = tmp_path / "made_up.lib"
    path.write_text(f"library (made_up) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit ({unit});\n"
                    f"  cell ({cell}) {{\n"
                    f"    pin (A) {{ direction : input; capacitance : {capacitance}; }}\n"
                    "    pin (Y) { direction : output; function : \"!A\"; }\n  }\n}\n")
    return path


def test_input_capacitance_of_the_built_liberty():
    pins = datasheet.input_capacitance(LIBERTY, ["dovik__inv_1", "dovik__aoi21_1"])
    assert set(pins["dovik__aoi21_1"]) == {"A1", "A2", "B1"}
    # inv_1's input is 0.5 times the smallest load index of the Liberty tables, and about 1.5 fF
    assert 1.0 < pins["dovik__inv_1"]["A"] < 2.5


@pytest.mark.parametrize("unit, expected", [("1, pf", 1.5), ("1, ff", 0.0015), ("10, ff", 0.015)])
def test_input_capacitance_follows_the_unit(tmp_path, unit, expected):
    pins = datasheet.input_capacitance(liberty(tmp_path, unit), ["dovik__inv_1"])
    assert pins == {"dovik__inv_1": {"A": pytest.approx(expected)}}


@pytest.mark.parametrize("options, message", [
    ({"unit": "1, nf"}, "no capacitive_load_unit in pF or fF"),
    ({"capacitance": "0"}, "capacitance 0 is not positive"),
    ({"capacitance": "-0.001"}, "is not positive"),
    ({"capacitance": "\"x\""}, "is not a finite number"),
    ({"cell": "dovik__nokit_1"}, "no cell dovik__inv_1"),
], ids=["unit", "zero", "negative", "text", "no cell"])
def test_garbled_liberty_capacitance_fails(tmp_path, options, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.input_capacitance(liberty(tmp_path, **options), ["dovik__inv_1"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing; run make liberty first"):
        datasheet.input_capacitance(tmp_path / "none.lib", ["dovik__inv_1"])


def test_capacitance_pins_must_be_the_cells_inputs():
    assert datasheet.capacitance_text({"B": 1.3, "A": 1.5}, ["A", "B"], "dovik__nand2_1") == "A 1.50, B 1.30"
    with pytest.raises(DatasheetError, match="the Liberty has inputs A, the study A, B"):
        datasheet.capacitance_text({"A": 1.5}, ["A", "B"], "dovik__nand2_1")
    with pytest.raises(DatasheetError, match="the Liberty has inputs A, C, the study A, B"):
        datasheet.capacitance_text({"A": 1.5, "C": 1.2}, ["A", "B"], "dovik__nand2_1")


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
        sheet(study, margins, sizes, leakage, tuned)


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


# the written datasheet and its plots, from copies of the built results

def write(tmp_path, study, slow, name):
    out = tmp_path / name
    assert datasheet.main(["--study", str(study), "--slow", str(slow), "--margins", str(MARGINS),
                           "--lef", str(ROOT / "build" / "lef"), "--liberty", str(LIBERTY), "--cells", str(ROOT / "cells"),
                           "--out", str(out / "datasheet.md"), "--plots", str(out / "every"),
                           "--doc-plots", str(out / "plots")]) == 0
    return [(out / "datasheet.md").read_bytes()] + [(out / "plots" / plot).read_bytes()
                                                    for plot in (datasheet.DELAY_PLOT, datasheet.TRANSFER_PLOT)]


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1) + "\n")


def test_same_results_give_the_same_bytes_and_cost_figures_change_nothing(tmp_path, capsys):
    study, slow = tmp_path / "tt", tmp_path / "ss"
    shutil.copytree(STUDY, study)
    shutil.copytree(SLOW, slow)
    first = write(tmp_path, study, slow, "first")
    assert write(tmp_path, study, slow, "second") == first
    assert all(len(plot) < MAX_BYTES and b"Generated by dovik.study.datasheet" in plot for plot in first[1:])

    def slower(data):
        data["session"]["cpu_s"] *= 2
        for cell in data["session"].get("cells", {}).values():
            cell["peak_mb"] += 1

    for path in (study / "summary.json", study / "dovik__inv_1.json", slow / "summary.json"):
        edit(path, slower)
    assert write(tmp_path, study, slow, "slower") == first


def digest_of(study, slow):
    arguments = SimpleNamespace(study=study, slow=slow, margins=MARGINS, lef=ROOT / "build" / "lef", liberty=LIBERTY)
    pairs = datasheet.read_json(STUDY / "summary.json")["pairs"]
    cells = sorted((ROOT / "cells").glob("*.py"))
    return datasheet.input_digest(datasheet.digest_parts(arguments, pairs, cells, datasheet.kit_lef()))


@pytest.mark.parametrize("folder, name", [("tt", "dovik__nor2_1.json"), ("ss", "sky130_fd_sc_hd__inv_4.json")])
def test_a_changed_result_changes_the_digest(tmp_path, folder, name):
    study, slow = tmp_path / "tt", tmp_path / "ss"
    shutil.copytree(STUDY, study)
    shutil.copytree(SLOW, slow)
    before = digest_of(study, slow)
    assert len(before) == 12 and digest_of(study, slow) == before

    # a record the page does not print, so only the digest can tell
    edit(tmp_path / folder / name, lambda data: data["measurements"][0].update(delay_ns=data["measurements"][0]["delay_ns"] * 1.01))
    assert digest_of(study, slow) != before


def test_digest_of_a_missing_input_fails(tmp_path):
    study = tmp_path / "tt"
    shutil.copytree(STUDY, study)
    (study / "sky130_fd_sc_hd__buf_2.json").unlink()
    with pytest.raises(DigestError, match="sky130_fd_sc_hd__buf_2.json: missing"):
        digest_of(study, SLOW)


def test_missing_slow_run_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--slow", str(tmp_path / "ss"), "--out", str(out), "--plots", str(tmp_path / "every"),
                           "--doc-plots", str(tmp_path / "plots")]) == 1
    assert "ss/summary.json: missing" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "plots").exists()


def test_transfer_curve_without_its_binding_input_fails(tmp_path):
    corner = tmp_path / "tt"
    corner.mkdir()
    record = datasheet.read_json(MARGINS / "tt" / "dovik__inv_1.json")
    record["binding"]["pin"] = "B"
    (corner / "dovik__inv_1.json").write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="no curve of the binding input B"):
        datasheet.transfer_curve(tmp_path, "dovik__inv_1", "tt")
    record["binding"]["pin"] = "A"
    record["curves"][0]["output_v"] = record["curves"][0]["output_v"][:-1]
    (corner / "dovik__inv_1.json").write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="unequal or no points"):
        datasheet.transfer_curve(tmp_path, "dovik__inv_1", "tt")
