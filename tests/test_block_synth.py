import re
from pathlib import Path

import pytest

from dovik.block.check import (BlockError, check_views, main, prefix_faults, prefix_operators, read_netlist,
                               read_results, simulate, sklansky, vector_faults)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
NETLIST = ROOT / "build" / "block" / "dovik_block.v"
LIBERTY = ROOT / "build" / "liberty" / "dovik_tt_025C_0v50.lib"
LEF = ROOT / "build" / "lef"
MODELS = ROOT / "build" / "verilog"
TESTBENCH = CASES / "block_tb.v"

VECTORS = {"adder": 1 << 17, "cells": 1 << 19, "ties": 1}

# columns of every operator in the 8-bit tree, written out in full
TREE = {
    1: {"black": {3, 5, 7}, "grey": {1}},
    2: {"black": {6, 7}, "grey": {2, 3}},
    3: {"black": set(), "grey": {4, 5, 6, 7}},
}

EXTRA = {
    "extra_inv": ("dovik__inv_1", {"A": "inv_a", "Y": "inv_y"}),
    "extra_nand2": ("dovik__nand2_1", {"A": "nand2_a", "B": "nand2_b", "Y": "nand2_y"}),
    "extra_nor2": ("dovik__nor2_1", {"A": "nor2_a", "B": "nor2_b", "Y": "nor2_y"}),
    "extra_aoi21": ("dovik__aoi21_1", {"A1": "aoi21_a1", "A2": "aoi21_a2", "B1": "aoi21_b1", "Y": "aoi21_y"}),
    "extra_oai21": ("dovik__oai21_1", {"A1": "oai21_a1", "A2": "oai21_a2", "B1": "oai21_b1", "Y": "oai21_y"}),
    "extra_nand3": ("dovik__nand3_1", {"A": "nand3_a", "B": "nand3_b", "C": "nand3_c", "Y": "nand3_y"}),
    "extra_nor3": ("dovik__nor3_1", {"A": "nor3_a", "B": "nor3_b", "C": "nor3_c", "Y": "nor3_y"}),
    "extra_aoi22": ("dovik__aoi22_1", {"A1": "aoi22_a1", "A2": "aoi22_a2", "B1": "aoi22_b1", "B2": "aoi22_b2",
                                       "Y": "aoi22_y"}),
    "extra_oai22": ("dovik__oai22_1", {"A1": "oai22_a1", "A2": "oai22_a2", "B1": "oai22_b1", "B2": "oai22_b2",
                                       "Y": "oai22_y"}),
    "extra_inv4": ("dovik__inv_4", {"A": "inv4_a", "Y": "inv4_y"}),
    "extra_buf2": ("dovik__buf_2", {"A": "buf2_a", "X": "buf2_x"}),
}


def mapped():
    return read_netlist(NETLIST)


def models_for(instances):
    return [MODELS / f"{cell}.v" for cell in sorted({instance.cell for instance in instances})]


def edited(tmp_path, source, old, new, count=1):
    text = Path(source).read_text()
    assert text.count(old) >= count, f"{old!r} is not in {source}"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def lef_folder(tmp_path, cells):
    folder = tmp_path / "lef"
    folder.mkdir()
    for cell in cells:
        (folder / f"{cell}.lef").write_text(f"MACRO {cell}\nEND {cell}\n")
    return folder


# the mapped block

def test_mapped_tree_has_three_sklansky_levels():
    operators = prefix_operators(mapped())
    assert sorted(operators) == [1, 2, 3]
    assert operators == TREE
    counts = {level: (len(kinds["black"]), len(kinds["grey"])) for level, kinds in operators.items()}
    assert counts == {1: (3, 1), 2: (2, 2), 3: (0, 4)}


def test_mapped_cells_have_liberty_and_lef():
    counts = check_views(mapped(), LIBERTY, LEF)
    assert all(cell.startswith("dovik__") for cell in counts)
    assert {"dovik__inv_1", "dovik__nand2_1", "dovik__nor2_1", "dovik__aoi21_1", "dovik__oai21_1",
            "dovik__nand3_1", "dovik__nor3_1", "dovik__aoi22_1", "dovik__oai22_1", "dovik__inv_4", "dovik__buf_2",
            "dovik__tie_1"} <= set(counts)


def test_extra_cells_present():
    instances = {instance.name: instance for instance in mapped()}
    for name, (cell, pins) in EXTRA.items():
        assert name in instances, f"{name} is not in {NETLIST}"
        assert instances[name].cell == cell
        assert instances[name].pins == pins


def test_tie_cells_drive_the_constant_ports():
    ties = [instance for instance in mapped() if instance.cell == "dovik__tie_1"]
    assert sorted(tuple(sorted(tie.pins.items())) for tie in ties) == [(("HI", "high"),), (("LO", "low"),)]


def test_every_vector(tmp_path):
    instances = mapped()
    text = simulate(NETLIST, models_for(instances), TESTBENCH, tmp_path)
    results = read_results(text, VECTORS, TESTBENCH)
    assert vector_faults(results) == [], text


# the tree itself

def test_sklansky_pattern():
    assert sklansky(8) == TREE
    assert sklansky(4) == {1: {"black": {3}, "grey": {1}}, 2: {"black": set(), "grey": {2, 3}}}
    with pytest.raises(BlockError, match="power of two"):
        sklansky(6)


def test_case_tree_counted():
    assert prefix_faults(prefix_operators(read_netlist(CASES / "tree.v")), TREE) == []


def test_fourth_level_found(tmp_path):
    path = edited(tmp_path, CASES / "tree.v", "adder.level3_grey7", "adder.level4_grey7", count=3)
    faults = prefix_faults(prefix_operators(read_netlist(path)), TREE)
    assert faults == ["level 3: grey operators in columns [4, 5, 6], expected [4, 5, 6, 7]",
                      "level 4: grey operators in columns [7], expected []"]


def test_missing_level_found(tmp_path):
    path = edited(tmp_path, CASES / "tree.v", "adder.level2_", "adder.other2_", count=12)
    faults = prefix_faults(prefix_operators(read_netlist(path)), TREE)
    assert faults == ["level 2: black operators in columns [], expected [6, 7]",
                      "level 2: grey operators in columns [], expected [2, 3]"]


def test_black_and_grey_told_apart_both_ways(tmp_path):
    black = edited(tmp_path, CASES / "tree.v", "adder.level2_black6", "adder.level2_grey6", count=3)
    assert prefix_faults(prefix_operators(read_netlist(black)), TREE) == [
        "level 2: black operators in columns [7], expected [6, 7]",
        "level 2: grey operators in columns [2, 3, 6], expected [2, 3]"]
    grey = edited(tmp_path, CASES / "tree.v", "adder.level2_grey3", "adder.level2_black3", count=2)
    assert prefix_faults(prefix_operators(read_netlist(grey)), TREE) == [
        "level 2: black operators in columns [3, 6, 7], expected [6, 7]",
        "level 2: grey operators in columns [2], expected [2, 3]"]


def test_garbled_operator_name_refused(tmp_path):
    path = edited(tmp_path, CASES / "tree.v", "adder.level1_black5", "adder.level1_blue5", count=3)
    with pytest.raises(BlockError, match="adder.level1_blue5"):
        prefix_operators(read_netlist(path))


# netlist reading

def test_case_netlist_read():
    instances = read_netlist(CASES / "tree.v")
    assert len(instances) == 19
    first = instances[0]
    assert (first.cell, first.name) == ("dovik__inv_1", "adder.level1_grey1.g_dovik__inv_1_Y")
    assert first.pins == {"A": "a[1]", "VPWR": None, "Y": "adder.level1_grey1.g"}


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(BlockError, match="nothing.v: no such netlist"):
        read_netlist(tmp_path / "nothing.v")


@pytest.mark.parametrize("old, new, message", [
    ("assign high = a[1];", "assign high = a[1] & a[2];", "unparsed statement"),
    (".B(a[2]),", ".B(a[2] a[3]),", "unparsed connection"),
    ("module dovik_block(", "module other_block(", "no module dovik_block"),
    ("endmodule", "", "does not end in endmodule"),
    ("extra_inv", "\\adder.level1_grey1.g_dovik__inv_1_Y ", "two instances named"),
])
def test_garbled_netlist_refused(tmp_path, old, new, message):
    path = edited(tmp_path, CASES / "tree.v", old, new)
    with pytest.raises(BlockError, match=message):
        read_netlist(path)


# views of every cell

def test_case_views_found(tmp_path):
    counts = check_views(read_netlist(CASES / "tree.v"), CASES / "cells.lib",
                         lef_folder(tmp_path, ["dovik__inv_1", "dovik__nand2_1"]))
    assert counts == {"dovik__inv_1": 13, "dovik__nand2_1": 6}


def test_missing_liberty_named(tmp_path):
    with pytest.raises(BlockError, match="nokit.lib: no such Liberty file"):
        check_views(read_netlist(CASES / "tree.v"), tmp_path / "nokit.lib", lef_folder(tmp_path, []))


def test_garbled_liberty_named(tmp_path):
    path = edited(tmp_path, CASES / "cells.lib", "cell (dovik__nand2_1) {", "cell (dovik__nand2_1) ")
    with pytest.raises(BlockError, match="cells.lib: unreadable Liberty"):
        check_views(read_netlist(CASES / "tree.v"), path, lef_folder(tmp_path, []))


def test_liberty_without_cells_named(tmp_path):
    path = edited(tmp_path, CASES / "cells.lib", "cell (", "group (", count=2)
    with pytest.raises(BlockError, match="cells.lib: no cells"):
        check_views(read_netlist(CASES / "tree.v"), path, lef_folder(tmp_path, []))


def test_cell_without_lef_named(tmp_path):
    folder = lef_folder(tmp_path, ["dovik__inv_1"])
    with pytest.raises(BlockError) as error:
        check_views(read_netlist(CASES / "tree.v"), CASES / "cells.lib", folder)
    assert str(error.value) == f"dovik__nand2_1: {folder / 'dovik__nand2_1.lef'} is missing"


def test_cell_without_liberty_named(tmp_path):
    path = edited(tmp_path, CASES / "cells.lib", "cell (dovik__inv_1)", "cell (dovik__buf_1)")
    with pytest.raises(BlockError, match=f"dovik__inv_1: no such cell in {path}"):
        check_views(read_netlist(CASES / "tree.v"), path, lef_folder(tmp_path, ["dovik__inv_1", "dovik__nand2_1"]))


def test_command_passes_case(tmp_path, capsys):
    folder = lef_folder(tmp_path, ["dovik__inv_1", "dovik__nand2_1"])
    assert main([str(CASES / "tree.v"), "--liberty", str(CASES / "cells.lib"), "--lef", str(folder)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^total +19$", out, re.M)
    assert "level 3: 0 black, 4 grey" in out


def test_command_stops_on_missing_lef(tmp_path, capsys):
    folder = lef_folder(tmp_path, ["dovik__nand2_1"])
    assert main([str(CASES / "tree.v"), "--liberty", str(CASES / "cells.lib"), "--lef", str(folder)]) == 1
    assert str(folder / "dovik__inv_1.lef") in capsys.readouterr().err


def test_command_stops_on_missing_liberty(tmp_path, capsys):
    folder = lef_folder(tmp_path, ["dovik__inv_1", "dovik__nand2_1"])
    liberty = tmp_path / "nokit.lib"
    assert main([str(CASES / "tree.v"), "--liberty", str(liberty), "--lef", str(folder)]) == 1
    assert f"{liberty}: no such Liberty file" in capsys.readouterr().err


def test_command_stops_on_wrong_tree(tmp_path, capsys):
    path = edited(tmp_path, CASES / "tree.v", "adder.level3_grey7", "adder.level4_grey7", count=3)
    folder = lef_folder(tmp_path, ["dovik__inv_1", "dovik__nand2_1"])
    assert main([str(path), "--liberty", str(CASES / "cells.lib"), "--lef", str(folder)]) == 1
    assert "level 4: grey operators in columns [7]" in capsys.readouterr().err


# vector check

def test_planted_fault_fails_vectors(tmp_path):
    instances = mapped()
    name = "\\adder.level1_black3.p_low_dovik__nand2_1_B "
    netlist = edited(tmp_path, NETLIST, f"dovik__nand2_1 {name}", f"dovik__nor2_1 {name}")
    results = read_results(simulate(netlist, models_for(instances), TESTBENCH, tmp_path / "run"), VECTORS, TESTBENCH)
    assert results["adder"][1] > 0
    assert results["cells"] == (1 << 19, 0)
    assert vector_faults(results) == [f"adder: {results['adder'][1]} of {1 << 17} vectors failed"]


def test_compile_error_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "endmodule", "wire;\nendmodule")
    with pytest.raises(BlockError, match="iverilog failed"):
        simulate(netlist, models_for(mapped()), TESTBENCH, tmp_path / "run")


def test_missing_model_named(tmp_path):
    missing = tmp_path / "dovik__nokit_1.v"
    with pytest.raises(BlockError, match="dovik__nokit_1.v: no such file"):
        simulate(NETLIST, [*models_for(mapped()), missing], TESTBENCH, tmp_path / "run")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="iverilog not found"):
        simulate(NETLIST, models_for(mapped()), TESTBENCH, tmp_path / "run")


@pytest.mark.parametrize("text, message", [
    ("adder: 131072 passed, 0 failed\ncells: 524288 passed, 0 failed\n", "no result for ties"),
    ("adder: 131071 passed, 0 failed\ncells: 524288 passed, 0 failed\nties: 1 passed, 0 failed\n",
     "adder ran 131071 vectors, expected 131072"),
    ("adder: 131072 passed, 1 failed\ncells: 524288 passed, 0 failed\nties: 1 passed, 0 failed\n",
     "adder ran 131073 vectors"),
    ("adder: 131072 passed, 0 failed\nadder: 131072 passed, 0 failed\n", "adder reported twice"),
    ("adder: 131072 passed, no failed\ncells: 524288 passed, 0 failed\nties: 1 passed, 0 failed\n",
     "no result for adder"),
    ("adder: 131072 passed, 0 failed\ncells: 524288 passed, 0 failed\nties: 1 passed, 0 failed\n"
     "carry: 1 passed, 0 failed\n", "unexpected results for carry"),
    ("", "no result for adder"),
])
def test_garbled_report_refused(text, message):
    with pytest.raises(BlockError, match=message):
        read_results(text, VECTORS, "report")


def test_one_failed_vector_fails():
    assert vector_faults({"adder": (131071, 1), "ties": (1, 0)}) == ["adder: 1 of 131072 vectors failed"]
    assert vector_faults({"ties": (0, 1), "adder": (131072, 0)}) == ["ties: 1 of 1 vectors failed"]
    assert vector_faults({"adder": (131072, 0), "ties": (1, 0)}) == []
