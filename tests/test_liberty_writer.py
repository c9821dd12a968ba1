import copy
import json
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from dovik.cell import load_cell
from dovik.characterisation.select import select
from dovik.spice.session import Corner, corners
from dovik.views.liberty import LibertyError, cell_area, library_name, liberty_text, write_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "select"
TT = Corner("tt", "tt", 0.5, 25.0)
WIDTHS = {"dovik__inv_1": 1.38, "dovik__nand2_1": 1.38, "dovik__tap_1": 0.46}


def cell(name):
    return load_cell(ROOT / "cells" / f"{name}.py")


def inverter_result():
    return json.loads((CASES / "inv_1.json").read_text())


def lef(folder, name, size_line=None):
    size = size_line if size_line is not None else f"  SIZE {WIDTHS[name]:.3f} BY 4.080 ;"
    path = Path(folder) / f"{name}.lef"
    path.write_text(f"VERSION 5.8 ;\nMACRO {name}\n  CLASS CORE ;\n{size}\n  SITE dovik_12t ;\nEND {name}\n")
    return path


@pytest.fixture
def lef_folder(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for name in WIDTHS:
        lef(folder, name)
    return folder


# names and areas

def test_library_names():
    assert library_name(TT) == "dovik_tt_025C_0v50"
    assert library_name(corners(ROOT / "signoff" / "dovik.limits.toml")["tt"]) == "dovik_tt_025C_0v50"
    assert library_name(Corner("ss", "ss", 0.45, 100.0)) == "dovik_ss_100C_0v45"


def test_area_from_size(tmp_path):
    assert cell_area(lef(tmp_path, "dovik__inv_1")) == pytest.approx(5.6304, abs=1e-9)
    assert cell_area(lef(tmp_path, "dovik__tap_1")) == pytest.approx(1.8768, abs=1e-9)
    assert cell_area(ROOT / "build" / "lef" / "dovik__inv_1.lef") == pytest.approx(5.6304, abs=1e-9)


@pytest.mark.parametrize("size_line", ["", "  SIZE 1.380 BY ;", "  # SIZE 1.380 BY 4.080 ;", "  SIZE 1.380 4.080 ;"],
                         ids=["none", "no height", "commented", "no BY"])
def test_lef_without_size_fails(tmp_path, size_line):
    with pytest.raises(LibertyError, match="no SIZE line"):
        cell_area(lef(tmp_path, "dovik__inv_1", size_line))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match="no LEF"):
        cell_area(tmp_path / "dovik__inv_1.lef")


# the written file, read back

def test_written_liberty_holds_the_selected_numbers(tmp_path, lef_folder):
    selected = select(inverter_result())
    path = write_liberty(tmp_path / "out" / "dovik_tt_025C_0v50.lib", TT, [cell("inv_1"), cell("tap_1")],
                         {"dovik__inv_1": selected}, lef_folder, source="tests/cases/select")
    library = parse_liberty(path.read_text())
    assert library.args == ["dovik_tt_025C_0v50"]
    assert library["time_unit"].value == "1ns"
    assert library["leakage_power_unit"].value == "1pW"
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    assert library["nom_voltage"] == 0.5

    # table templates
    index = inverter_result()["index"]
    for kind, name in (("lu_table_template", "delay_7x7"), ("power_lut_template", "energy_7x7")):
        template = library.get_group(kind, name)
        assert template["variable_1"] == "input_net_transition"
        assert template["variable_2"] == "total_output_net_capacitance"
        assert template.get_array("index_1").ravel().tolist() == index["slew_ns"]
        assert template.get_array("index_2").ravel().tolist() == index["load_pf"]

    # leakage
    inverter = library.get_group("cell", "dovik__inv_1")
    assert inverter["area"] == pytest.approx(5.6304)
    assert inverter["cell_leakage_power"] == pytest.approx(3.0)
    assert [(group["when"].value, group["value"]) for group in inverter.get_groups("leakage_power")] == [
        ("!A", 4.25), ("A", 1.75)]

    # input pin
    pin = inverter.get_group("pin", "A")
    assert pin["direction"] == "input"
    assert pin["rise_capacitance"] == pytest.approx(0.0018)
    assert pin["fall_capacitance"] == pytest.approx(0.0016)
    assert pin["capacitance"] == pytest.approx(0.0017)

    # output pin, timing and power
    output = inverter.get_group("pin", "Y")
    assert output["function"].value == "!A"
    assert output["max_capacitance"] == 0.016
    timing = output.get_group("timing")
    assert timing["related_pin"].value == "A"
    assert timing["timing_sense"] == "negative_unate"
    entry = selected["timing"][0]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = timing.get_group(kind)
        assert table.args == ["delay_7x7"]
        assert table.get_array("values").tolist() == entry[kind].tolist()
    power = output.get_group("internal_power")
    assert power["related_pin"].value == "A"
    for kind in ("rise_power", "fall_power"):
        np.testing.assert_allclose(power.get_group(kind).get_array("values"), selected["power"][0][kind], rtol=1e-6)
    assert power.get_group("rise_power").get_array("values")[1].tolist() == [0.0165, 0.0185, 0.0205]

    # tap cell
    tap = library.get_group("cell", "dovik__tap_1")
    assert tap["area"] == pytest.approx(1.8768)
    assert tap["dont_use"] == "true"
    assert [group.args for group in tap.get_groups("pg_pin")] == [["VPWR"], ["VGND"]]


@pytest.mark.parametrize("first", [True, False], ids=["first cell differs", "second cell differs"])
def test_cell_with_other_indices_fails(lef_folder, first):
    selected = select(inverter_result())
    other = copy.deepcopy(selected)
    other["index"] = {"slew_ns": [10.0, 40.0], "load_pf": [0.001, 0.004, 0.032]}
    cells = [cell("inv_1"), cell("nand2_1")]
    results = {"dovik__inv_1": other if first else selected, "dovik__nand2_1": selected if first else other}
    with pytest.raises(LibertyError, match="dovik__nand2_1: its table indices differ"):
        liberty_text(TT, cells, results, lef_folder, source="tests/cases/select")


def test_cell_without_results_fails(lef_folder):
    with pytest.raises(LibertyError, match="dovik__nand2_1: no selected results"):
        liberty_text(TT, [cell("inv_1"), cell("nand2_1")], {"dovik__inv_1": select(inverter_result())}, lef_folder,
                     source="tests/cases/select")


def test_pin_without_results_fails(lef_folder):
    with pytest.raises(LibertyError, match="dovik__nand2_1: no capacitance for B"):
        liberty_text(TT, [cell("nand2_1")], {"dovik__nand2_1": select(inverter_result())}, lef_folder,
                     source="tests/cases/select")


def test_missing_lef_of_a_cell_fails(lef_folder):
    (lef_folder / "dovik__tap_1.lef").unlink()
    with pytest.raises(LibertyError, match="dovik__tap_1.lef: no LEF"):
        liberty_text(TT, [cell("inv_1"), cell("tap_1")], {"dovik__inv_1": select(inverter_result())}, lef_folder,
                     source="tests/cases/select")


def test_no_logic_cell_fails(lef_folder):
    with pytest.raises(LibertyError, match="no logic cell"):
        liberty_text(TT, [cell("tap_1")], {}, lef_folder, source="tests/cases/select")
