from pathlib import Path

import pytest

from dovik.cell import load_all, load_cell
from dovik.spice.benches import (BenchError, Fixture, arcs, check_inverter_ports, pwl, pwl_points, states,
                                 subckt_ports, when)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
INVERTER = ROOT / "build" / "extracted" / "dovik__inv_1.spice"


def cell(name):
    return load_cell(CELLS / f"{name}.py")


def sides(found, pin, input_edge="rise"):
    return [dict(arc.side) for arc in found if arc.pin == pin and arc.input_edge == input_edge]


# arcs

def test_arc_count_of_every_cell():
    counts = {item.name: len(arcs(item)) for item in load_all(CELLS)}
    assert counts == {"inv_1": 2, "nand2_1": 4, "nor2_1": 4, "aoi21_1": 10, "oai21_1": 10, "nand3_1": 6, "nor3_1": 6,
                      "aoi22_1": 24, "oai22_1": 24, "inv_4": 2, "buf_2": 2, "tap_1": 0, "tie_1": 0, "fill_1": 0, "fill_2": 0, "fill_4": 0}


def test_inverter_arcs():
    rise, fall = arcs(cell("inv_1"))
    assert (rise.cell, rise.pin, rise.output, rise.side) == ("dovik__inv_1", "A", "Y", ())
    assert (rise.input_edge, rise.output_edge, rise.sense) == ("rise", "fall", "negative_unate")
    assert (fall.input_edge, fall.output_edge, fall.sense) == ("fall", "rise", "negative_unate")


def test_two_input_side_states():
    assert sides(arcs(cell("nand2_1")), "A") == [{"B": 1}]
    assert sides(arcs(cell("nand2_1")), "B") == [{"A": 1}]
    assert sides(arcs(cell("nor2_1")), "A") == [{"B": 0}]
    assert sides(arcs(cell("nor2_1")), "B") == [{"A": 0}]


def test_three_input_side_states():
    assert sides(arcs(cell("nand3_1")), "B") == [{"A": 1, "C": 1}]
    assert sides(arcs(cell("nor3_1")), "C", "fall") == [{"A": 0, "B": 0}]


def test_four_input_side_states():
    # A1 moves aoi22's output with A2 high and the B pair not both high, and oai22's with A2 low and the B pair
    # not both low
    assert sides(arcs(cell("aoi22_1")), "A1") == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1},
                                                 {"A2": 1, "B1": 1, "B2": 0}]
    assert sides(arcs(cell("oai22_1")), "B2") == [{"A1": 0, "A2": 1, "B1": 0}, {"A1": 1, "A2": 0, "B1": 0},
                                                 {"A1": 1, "A2": 1, "B1": 0}]


def test_buffer_arcs_are_positive_unate():
    rise, fall = arcs(cell("buf_2"))
    assert (rise.pin, rise.output, rise.input_edge, rise.output_edge) == ("A", "X", "rise", "rise")
    assert (fall.input_edge, fall.output_edge) == ("fall", "fall")
    assert {rise.sense, fall.sense} == {"positive_unate"}


def test_aoi21_side_states():
    found = arcs(cell("aoi21_1"))
    expected = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert sides(found, "B1") == expected
    assert sides(found, "B1", "fall") == expected
    assert sides(found, "A1") == [{"A2": 1, "B1": 0}]
    assert sides(found, "A2") == [{"A1": 1, "B1": 0}]
    assert {arc.sense for arc in found} == {"negative_unate"}


def test_oai21_side_states():
    found = arcs(cell("oai21_1"))
    assert sides(found, "B1") == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert sides(found, "A1") == [{"A2": 0, "B1": 1}]
    assert sides(found, "A2") == [{"A1": 0, "B1": 1}]


def test_every_arc_moves_its_output():
    for item in load_all(CELLS):
        for arc in arcs(item):
            start, end = (0, 1) if arc.input_edge == "rise" else (1, 0)
            before = arc.state(start)
            after = arc.state(end)
            assert set(before) == set(item.inputs)
            assert (before[arc.pin], after[arc.pin]) == (start, end)
            assert {pin: level for pin, level in before.items() if pin != arc.pin} == dict(arc.side)


# leakage states and their conditions

def test_states_and_conditions():
    found = states(cell("nand2_1"))
    assert found == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert [when(state) for state in found] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_conditions_of_aoi21():
    found = [when(state) for state in states(cell("aoi21_1"))]
    assert len(found) == len(set(found)) == 8
    assert found[0] == "!A1&!A2&!B1"
    assert found[3] == "!A1&A2&B1"
    assert found[-1] == "A1&A2&B1"


def test_single_input_conditions():
    assert [when(state) for state in states(cell("inv_1"))] == ["!A", "A"]


# netlist ports

def test_ports_of_the_extracted_inverter():
    assert subckt_ports(INVERTER, "dovik__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    check_inverter_ports(INVERTER)


def test_ports_from_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        subckt_ports(tmp_path / "dovik__inv_1.spice", "dovik__inv_1")


def test_netlist_without_the_subcircuit(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* other\n.subckt dovik__inv_1x A VGND VNB VPB VPWR Y\n.ends\n"
                    "* .subckt dovik__inv_1 A VGND VNB VPB VPWR Y\n")
    with pytest.raises(BenchError, match="no subcircuit dovik__inv_1"):
        subckt_ports(path, "dovik__inv_1")


def test_inverter_ports_in_another_order(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(".subckt dovik__inv_1 Y VGND VNB VPB VPWR A\n.ends\n")
    with pytest.raises(BenchError, match="where the FO4 chain expects"):
        check_inverter_ports(path)


# fixtures

def test_fixture_lines_and_levels():
    arc = arcs(cell("nand2_1"))[0]
    fixture = Fixture(3, "dovik__nand2_1", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], "Y", arc)
    lines = fixture.lines(0.5, 2e-15, 1e-9, 2e-8)
    assert "vs3 f3_vdd 0 0.5" in lines
    assert "x3 f3_a f3_b 0 0 f3_vdd f3_vdd f3_y dovik__nand2_1" in lines
    assert "c3 f3_y 0 2e-15" in lines
    assert "vi3_a f3_a 0 pwl(0 0 1e-09 0 2.1e-08 0)" in lines
    assert fixture.set_state(arc.state(0), 0.5, moving="A") == {"vi3_a": (0.0, 0.5), "vi3_b": (0.5, 0.5)}
    assert fixture.set_state(arc.state(1), 0.5, moving="A") == {"vi3_a": (0.5, 0.0), "vi3_b": (0.5, 0.5)}
    assert fixture.vectors() == ["v(f3_a)", "v(f3_y)", "i(vs3)", "i(vi3_a)"]


def test_source_points():
    assert pwl_points(0.0, 0.5, 1e-9, 2e-8) == (0.0, 0.0, 1e-9, 0.0, 1e-9 + 2e-8, 0.5)
    assert pwl(0.5, 0.0, 1e-9, 2e-8) == "pwl(0 0.5 1e-09 0.5 2.1e-08 0)"


def test_fixture_with_an_unknown_port():
    fixture = Fixture(0, "dovik__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A"], "Y")
    with pytest.raises(BenchError, match="port Z is neither a supply nor a signal"):
        fixture.lines(0.5, 2e-15, 1e-9, 2e-8)
