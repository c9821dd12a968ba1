from pathlib import Path

import pytest

from dovik.cell import (NFET_MODEL, PFET_MODEL, Cell, DescriptionError, conducts, evaluate, load_all, load_cell,
                        nfet, parallel, pfet, series, stage, transistors, validate, width, with_widths)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"


def inverter(pulldown=None, pullup=None, inputs=("A",), function="!A"):
    return Cell("inv_1", list(inputs), {"Y": function},
                pulldown=pulldown or nfet("A", 0.42), pullup=pullup or pfet("A", 0.96))


def nand2(function="!(A & B)", pulldown=None):
    return Cell("nand2_1", ["A", "B"], {"Y": function},
                pulldown=pulldown or series(nfet("A", 0.64), nfet("B", 0.64)),
                pullup=parallel(pfet("A", 0.96), pfet("B", 0.96)))


# device limits, each just past and just inside

@pytest.mark.parametrize("cell, message", [
    (inverter(nfet("A", 0.415)), "inv_1: nfet A: finger width 0.415 um is under 0.42 um"),
    (inverter(pullup=pfet("A", 0.415)), "inv_1: pfet A: finger width 0.415 um is under 0.42 um"),
    (inverter(nfet("A", 0.4225)), "inv_1: nfet A: finger width 0.4225 um is off the 0.005 um grid"),
    (inverter(nfet("A", 1.075)), "inv_1: nfet A: finger width 1.075 um is over 1.07 um, the nfet band"),
    (inverter(pullup=pfet("A", 1.785)), "inv_1: pfet A: finger width 1.785 um is over 1.78 um, the pfet band"),
    (inverter(nfet("A", 0.42, l=0.16)), "inv_1: nfet A: length 0.16 um is not 0.15 um"),
    (inverter(nfet("A", 0.42, model=PFET_MODEL)), f"inv_1: nfet A: model {PFET_MODEL} is not {NFET_MODEL}"),
    (inverter(pullup=pfet("A", 0.96, model=NFET_MODEL)), f"inv_1: pfet A: model {NFET_MODEL} is not {PFET_MODEL}"),
    (inverter(nfet("A", 0.42, model="sky130_fd_pr__nfet_01v8")), "model sky130_fd_pr__nfet_01v8 is not"),
    (inverter(nfet("A", 0.42, fingers=0)), "inv_1: nfet A: fingers 0 is not a positive whole number"),
    (inverter(nfet("A", 0.42, fingers=1.5)), "fingers 1.5 is not"),
    (inverter(pullup=nfet("A", 0.42)), "inv_1: nfet A is in the pull-up"),
    (inverter(pfet("A", 0.96)), "inv_1: pfet A is in the pull-down"),
    (inverter(nfet("B", 0.42)), "inv_1: nfet B: gate 'B' is not an input"),
], ids=["narrow nfet", "narrow pfet", "off grid", "nfet band", "pfet band", "length", "nfet model", "pfet model",
        "other model", "no fingers", "half finger", "nfet in pull-up", "pfet in pull-down", "gate"])
def test_past_each_limit(cell, message):
    with pytest.raises(DescriptionError, match=message.replace("(", r"\(")):
        validate(cell)


@pytest.mark.parametrize("cell", [
    inverter(nfet("A", 0.42), pfet("A", 0.42)),
    inverter(nfet("A", 0.425)),
    inverter(nfet("A", 1.07), pfet("A", 1.78)),
    inverter(nfet("A", 0.42, l=0.15, fingers=2)),
    inverter(nfet("A", 0.42 + 3 * 0.05)),
], ids=["minimum", "on grid", "band edges", "length and fingers", "width from arithmetic"])
def test_inside_each_limit(cell):
    validate(cell)


# ports and function

def test_input_that_drives_no_gate():
    with pytest.raises(DescriptionError, match="inv_1: input B drives no gate"):
        validate(inverter(inputs=("A", "B")))


def test_stated_function_must_match_networks():
    validate(nand2())
    with pytest.raises(DescriptionError, match=r"nand2_1: the pull-down is open at A=0 B=0, where Y = A & B is 0"):
        validate(nand2(function="A & B"))
    with pytest.raises(DescriptionError, match="nand2_1: the pull-down conducts at A=0 B=1"):
        validate(nand2(pulldown=parallel(nfet("A", 0.64), nfet("B", 0.64))))


@pytest.mark.parametrize("function", ["!(A & B", "A &", "A B", "", "A + B", "!(A & B))", "10"])
def test_malformed_expression(function):
    with pytest.raises(DescriptionError, match="nand2_1: output Y: malformed expression"):
        validate(nand2(function=function))


def test_expression_names_only_inputs():
    with pytest.raises(DescriptionError, match="names C, which is not an input"):
        validate(nand2(function="!(A & C)"))


def test_evaluate_and_conducts():
    assert evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) is False
    assert evaluate("!A ^ B ^ C", {"A": 1, "B": 1, "C": 1}) is False
    assert evaluate("!((A1 | A2) & B1)", {"A1": 0, "A2": 1, "B1": 1}) is False
    assert evaluate("A & 1", {"A": 1}) is True
    with pytest.raises(DescriptionError, match="no value given for B"):
        evaluate("A & B", {"A": 1})
    network = parallel(series(nfet("A1", 0.64), nfet("A2", 0.64)), nfet("B1", 0.42))
    assert conducts(network, {"A1": 1, "A2": 1, "B1": 0})
    assert not conducts(network, {"A1": 1, "A2": 0, "B1": 0})
    assert conducts(pfet("A", 0.96), {"A": 0})


def test_tap_cell_has_no_logic():
    tap = Cell("tap_1", [], {}, kind="tap")
    validate(tap)
    assert tap.ports == ["VGND", "VPWR"]
    assert transistors(tap) == []
    with pytest.raises(DescriptionError, match="tap_1: a tap cell has no inputs"):
        validate(Cell("tap_1", ["A"], {}, kind="tap"))


# flat transistor list

def test_aoi21_node_graph():
    cell = load_cell(ROOT / "cells" / "aoi21_1.py")
    found = [(t.name, t.kind, t.gate, t.drain, t.source, t.bulk, t.w, t.fingers) for t in transistors(cell)]
    assert found == [
        ("M0", "n", "A1", "Y", "n1", "VNB", 0.64, 1),
        ("M1", "n", "A2", "n1", "VGND", "VNB", 0.64, 1),
        ("M2", "n", "B1", "Y", "VGND", "VNB", 0.64, 1),
        ("M3", "p", "A1", "Y", "p1", "VPB", 1.26, 1),
        ("M4", "p", "A2", "Y", "p1", "VPB", 1.26, 1),
        ("M5", "p", "B1", "p1", "VPWR", "VPB", 1.26, 1),
    ]
    assert cell.ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.full_name == "dovik__aoi21_1"


def test_nested_series_nodes_numbered_down_the_stack():
    cell = Cell("nand4_1", ["A", "B", "C", "D"], {"Y": "!(A & B & C & D)"},
                pulldown=series(nfet("A", 0.5), series(nfet("B", 0.5), nfet("C", 0.5, fingers=2)), nfet("D", 0.5)),
                pullup=parallel(*(pfet(gate, 0.96) for gate in "ABCD")))
    found = [(t.gate, t.drain, t.source, t.fingers) for t in transistors(cell) if t.kind == "n"]
    assert found == [("A", "Y", "n1", 1), ("B", "n1", "n2", 1), ("C", "n2", "n3", 2), ("D", "n3", "VGND", 1)]


# internal stages

def buffer(first=None, function="A", net="a_n", output_gate="a_n", **changes):
    first = first or stage(net, pulldown=nfet("A", 0.42), pullup=pfet("A", 0.96))
    values = dict(name="buf_2", inputs=["A"], outputs={"X": function}, stages=[first],
                  pulldown=nfet(output_gate, 0.42, fingers=2), pullup=pfet(output_gate, 0.96, fingers=2))
    return Cell(**(values | changes))


def test_buffer_stage_nodes():
    found = [(t.kind, t.gate, t.drain, t.source, t.fingers) for t in transistors(buffer())]
    assert found == [("n", "A", "a_n", "VGND", 1), ("p", "A", "a_n", "VPWR", 1),
                     ("n", "a_n", "X", "VGND", 2), ("p", "a_n", "X", "VPWR", 2)]


def test_series_nodes_of_two_stages_stay_apart():
    first = stage("ab_n", pulldown=series(nfet("A", 0.64), nfet("B", 0.64)), pullup=parallel(pfet("A", 0.96), pfet("B", 0.96)))
    cell = Cell("and2_1", ["A", "B"], {"X": "A & B"}, stages=[first],
                pulldown=series(nfet("ab_n", 0.42), nfet("ab_n", 0.42)), pullup=pfet("ab_n", 0.96))
    found = [(t.gate, t.drain, t.source) for t in transistors(cell) if t.kind == "n"]
    assert found == [("A", "ab_n", "n1"), ("B", "n1", "VGND"), ("ab_n", "X", "n2"), ("ab_n", "n2", "VGND")]


@pytest.mark.parametrize("cell, message", [
    (buffer(function="!A"), "the pull-down conducts at A=0, where X = !A is 1"),
    (buffer(stage("a_n", pulldown=nfet("A", 0.42), pullup=pfet("A", 0.96, fingers=1))), None),
    (buffer(stage("a_n", pulldown=series(nfet("A", 0.42), nfet("A", 0.42)), pullup=nfet("A", 0.42))),
     "stage a_n: nfet A is in the pull-up"),
    (buffer(stage("a_n", pulldown=nfet("A", 0.42), pullup=pfet("B", 0.96))), "stage a_n: pfet B: gate 'B' is not an input"),
    (buffer(stage("a_n", pulldown=nfet("A", 0.42), pullup=pfet("a_n", 0.96))), "stage a_n: pfet a_n: gate 'a_n' is not an input"),
    (buffer(net="A_N", output_gate="A_N"), "'A_N' is not an internal net name"),
    (buffer(net="n1", output_gate="n1"), "'n1' is not an internal net name"),
    (buffer(output_gate="A", function="!A"), "internal net a_n drives no gate"),
    (buffer(net="a", output_gate="a"), "internal net a is already the name of a port or net"),
    (buffer(net="vgnd", output_gate="vgnd"), "internal net vgnd is already the name"),
    (buffer(net="x", output_gate="x"), "internal net x is already the name"),
    (buffer(net="gnd", output_gate="gnd"), "internal net gnd is already the name"),
    (buffer(stages=["a_n"]), "is not a list of stages"),
], ids=["function", "fine", "wrong kind", "stranger", "own output", "upper case", "series node name", "unused",
        "input in lower case", "supply in lower case", "output in lower case", "spice ground", "garbled"])
def test_stage_checks(cell, message):
    if message is None:
        validate(cell)
        return
    with pytest.raises(DescriptionError, match=message):
        validate(cell)


def test_stage_that_both_conducts_and_floats():
    both = Cell("buf_2", ["A", "B"], {"X": "A"},
                stages=[stage("a_n", pulldown=nfet("A", 0.42), pullup=parallel(pfet("A", 0.96), pfet("B", 0.96)))],
                pulldown=nfet("a_n", 0.42), pullup=pfet("a_n", 0.96))
    with pytest.raises(DescriptionError, match="stage a_n: its pull-down and pull-up both conduct at A=1 B=0"):
        validate(both)
    neither = Cell("buf_2", ["A", "B"], {"X": "A"}, stages=[stage("a_n", pulldown=nfet("A", 0.42), pullup=pfet("B", 0.96))],
                   pulldown=nfet("a_n", 0.42), pullup=pfet("a_n", 0.96))
    with pytest.raises(DescriptionError, match="stage a_n: its pull-down and pull-up neither conducts at A=0 B=1"):
        validate(neither)


def test_stage_widths_follow_their_groups():
    cell = buffer(lattice=[width("nfet", "n", ["A", "a_n"], 0.42, 1.07, 0.055),
                           width("pfet", "p", ["A", "a_n"], 0.42, 1.78, 0.135)], tuned=True)
    changed = with_widths(cell, {"nfet": 0.53, "pfet": 0.555})
    assert [(t.gate, t.w) for t in transistors(changed)] == [("A", 0.53), ("A", 0.555), ("a_n", 0.53), ("a_n", 0.555)]


def test_only_logic_cells_have_stages():
    with pytest.raises(DescriptionError, match="a fill cell has no internal stages"):
        validate(Cell("fill_1", [], {}, kind="fill", sites=1, stages=[stage("a_n", nfet("A", 0.42), pfet("A", 0.96))]))


# description files

def test_every_cell_loads():
    cells = load_all(ROOT / "cells")
    assert [cell.name for cell in cells] == ["aoi21_1", "aoi22_1", "buf_2", "fill_1", "fill_2", "fill_4", "inv_1",
                                             "inv_4", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "oai21_1", "oai22_1",
                                             "tap_1", "tie_1"]


@pytest.mark.parametrize("name, message", [
    ("garbled.py", "garbled.py: SyntaxError"),
    ("raises.py", "raises.py: NameError"),
    ("missing.py", "missing.py: no such description file"),
    ("no_cell.py", "no_cell.py: defines no Cell"),
    ("two_cells.py", r"two_cells.py: defines 2 Cells \(inv_1, inv_2\)"),
    ("nand2_narrow.py", "nand2_narrow.py: nand2_1: nfet B: finger width 0.415 um is under 0.42 um"),
])
def test_bad_description_file(name, message):
    with pytest.raises(DescriptionError, match=message):
        load_cell(CASES / name)


def test_folder_checks():
    with pytest.raises(DescriptionError, match="describes inv_1, but the file is named inverter"):
        load_all(CASES / "misnamed")
    with pytest.raises(DescriptionError, match="no such folder"):
        load_all(CASES / "missing")


# tie and fill cells

def tie(**changes):
    values = dict(name="tie_1", inputs=[], outputs={"HI": "1", "LO": "0"}, pulldown=nfet("HI", w=0.42),
                  pullup=pfet("LO", w=0.42), kind="tie")
    return Cell(**(values | changes))


def test_tie_devices_hold_each_others_gates():
    devices = transistors(tie())
    assert [(d.kind, d.gate, d.drain, d.source) for d in devices] == [("n", "HI", "LO", "VGND"), ("p", "LO", "HI", "VPWR")]


@pytest.mark.parametrize("changes, message", [
    ({"outputs": {"HI": "1"}}, "outputs are"),
    ({"outputs": {"HI": "0", "LO": "1"}}, "outputs are"),
    ({"inputs": ["A"]}, "no inputs"),
    ({"pulldown": nfet("LO", w=0.42)}, "gate 'LO' is not an input"),
    ({"pullup": pfet("HI", w=0.42)}, "gate 'HI' is not an input"),
    ({"pulldown": series(nfet("HI", w=0.42), nfet("HI", w=0.42))}, "is one device"),
    ({"pulldown": nfet("HI", w=0.40)}, "under 0.42 um"),
    ({"pullup": pfet("LO", w=0.84, fingers=2)}, "one finger"),
])
def test_bad_tie_refused(changes, message):
    with pytest.raises(DescriptionError, match=message):
        validate(tie(**changes))


@pytest.mark.parametrize("sites", [None, 0, -1, 1.5, True])
def test_fill_needs_whole_sites(sites):
    with pytest.raises(DescriptionError, match="whole number of sites"):
        validate(Cell(name="fill_x", inputs=[], outputs={}, kind="fill", sites=sites))


def test_fill_has_no_devices_and_four_supplies():
    fill = Cell(name="fill_3", inputs=[], outputs={}, kind="fill", sites=3)
    assert transistors(fill) == []
    assert fill.ports == ["VGND", "VNB", "VPB", "VPWR"]
