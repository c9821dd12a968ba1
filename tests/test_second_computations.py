import math
from pathlib import Path

import pytest

from dovik.spice import second
from dovik.spice.second import (Bounds, EnergyCase, SecondError, compare, compare_energy, energy_circuit,
                                gate_capacitance, internal_energy, liberty_capacitance, liberty_energy,
                                pin_capacitance_bounds, read_liberty, read_measures)
from dovik.spice.session import corners

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "build/liberty/dovik_tt_025C_0v50.lib"
EXTRACTED = ROOT / "build/extracted"
CASES = ROOT / "tests/cases/second"

# The second computation moves by under 0.2% with a step four times finer or a window 3.5 times
# longer. The largest disagreement at tt is nand2_1's fall_power at 1.19 times the Liberty entry,
# which is under 1% of its rise energy and mostly leakage taken off, and which the characterisation
# integrates in 5 ns steps. A factor of 1.25 passes that and still fails a factor of 2 or a swap.
ENERGY_TOLERANCE = 0.25
SLEW_INDEX = LOAD_INDEX = 3

ENERGY_CASES = [EnergyCase("dovik__inv_1", "A", "Y", (), SLEW_INDEX, LOAD_INDEX),
                EnergyCase("dovik__nand2_1", "A", "Y", (("B", 1),), SLEW_INDEX, LOAD_INDEX)]


# internal energy against Liberty at tt

@pytest.mark.parametrize("case", ENERGY_CASES, ids=lambda case: case.cell)
def test_internal_energy_tt(case, tmp_path):
    library = read_liberty(LIBERTY)
    entry = liberty_energy(library, case.cell, case.pin, case.output, case.slew_index, case.load_index)
    found, _ = internal_energy(case, corners()["tt"], EXTRACTED / f"{case.cell}.spice", entry["slew"], entry["load"], tmp_path)
    results = compare_energy(case.cell, entry, found, ENERGY_TOLERANCE)
    for result in results:
        print(result)
    assert all(result.passed for result in results), "\n".join(map(str, results))

    swapped = compare_energy(case.cell, {"rise": entry["fall"], "fall": entry["rise"]}, found, ENERGY_TOLERANCE)
    assert not any(result.passed for result in swapped)
    for factor in (2, 0.5):
        doubled = compare_energy(case.cell, {edge: entry[edge] * factor for edge in ("rise", "fall")}, found, ENERGY_TOLERANCE)
        assert not any(result.passed for result in doubled)


# pin capacitance against Liberty at tt

def test_pin_capacitance_inv_1_tt():
    cell = "dovik__inv_1"
    liberty = liberty_capacitance(read_liberty(LIBERTY), cell, "A")
    low, high, parts = pin_capacitance_bounds(EXTRACTED / f"{cell}.spice", cell, "A", "Y", corners()["tt"].process)
    result = Bounds(f"{cell} A capacitance", liberty, low, high)
    print(result, parts)
    assert result.passed, str(result)
    assert not Bounds("doubled", 2 * liberty, low, high).passed
    assert not Bounds("halved", liberty / 2, low, high).passed


# comparisons

def test_ratio_just_inside_passes():
    assert compare("x", 1.0, 1.2499, 0.25).passed
    assert compare("x", 1.0, 1 / 1.2499, 0.25).passed
    assert compare("x", -2.0, -2.4998, 0.25).passed


def test_ratio_just_past_either_side_fails():
    assert not compare("x", 1.0, 1.2501, 0.25).passed
    assert not compare("x", 1.0, 1 / 1.2501, 0.25).passed
    assert not compare("x", -2.0, -2.5002, 0.25).passed
    assert not compare("x", -2.0, -2 / 1.2501, 0.25).passed


def test_sign_or_zero_fails():
    assert not compare("x", -3.3e-17, 3.3e-17, 0.25).passed
    assert not compare("x", 0.0, 1e-17, 0.25).passed


def test_not_a_number_refused():
    for liberty, found in ((math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0)):
        with pytest.raises(SecondError, match="not a finite number"):
            compare("x", liberty, found, 0.25)


def test_swapped_rise_and_fall_fail_in_both_orders():
    library = read_liberty(CASES / "tiny.lib")
    entry = liberty_energy(library, "case__inv", "A", "Y", 1, 1)
    assert entry["rise"] == pytest.approx(4.3e-16) and entry["fall"] == pytest.approx(-3.3e-17)
    right = compare_energy("case", entry, {"rise": entry["rise"], "fall": entry["fall"]}, ENERGY_TOLERANCE)
    assert all(result.passed for result in right)
    for second_rise, second_fall in ((entry["fall"], entry["rise"]), (-entry["fall"], -entry["rise"])):
        swapped = compare_energy("case", entry, {"rise": second_rise, "fall": second_fall}, ENERGY_TOLERANCE)
        assert [result.passed for result in swapped] == [False, False]


def test_missing_edge_refused():
    with pytest.raises(SecondError, match="no fall energy"):
        compare_energy("case", {"rise": 1.0}, {"rise": 1.0, "fall": 1.0}, ENERGY_TOLERANCE)


def test_bounds_just_past_each_end_fail():
    assert Bounds("x", 1.0, 1.0, 2.0).passed and Bounds("x", 2.0, 1.0, 2.0).passed
    assert not Bounds("x", 0.9999, 1.0, 2.0).passed
    assert not Bounds("x", 2.0001, 1.0, 2.0).passed
    assert not Bounds("x", 1.5, 0.0, 2.0).passed


# Liberty reading

def test_liberty_table_point_and_units():
    library = read_liberty(CASES / "tiny.lib")
    entry = liberty_energy(library, "case__inv", "A", "Y", 0, 1)
    assert entry["rise"] == pytest.approx(4.1e-16) and entry["fall"] == pytest.approx(-3.1e-17)
    assert entry["slew"] == pytest.approx(10e-9) and entry["load"] == pytest.approx(8e-15)
    assert liberty_capacitance(library, "case__inv", "A") == pytest.approx(1.8e-15)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SecondError, match="no Liberty file"):
        read_liberty(tmp_path / "absent.lib")


def test_garbled_liberty_fails():
    with pytest.raises(SecondError, match="not a Liberty file we can read"):
        read_liberty(CASES / "garbled.lib")


def test_garbled_entries_fail():
    library = read_liberty(CASES / "tiny.lib")
    with pytest.raises(SecondError, match="not a table of numbers"):
        liberty_energy(library, "case__ragged", "A", "Y", 1, 1)
    with pytest.raises(SecondError, match="not a positive number"):
        liberty_capacitance(library, "case__ragged", "A")


def test_absent_cell_pin_or_point_fails():
    library = read_liberty(CASES / "tiny.lib")
    with pytest.raises(SecondError, match="0 cell groups"):
        liberty_energy(library, "case__nand2", "A", "Y", 1, 1)
    with pytest.raises(SecondError, match="0 internal_power groups"):
        liberty_energy(library, "case__inv", "B", "Y", 1, 1)
    with pytest.raises(SecondError, match=r"no entry \[2\]\[1\]"):
        liberty_energy(library, "case__inv", "A", "Y", 2, 1)


# capacitance arithmetic

def test_capacitance_arithmetic_on_a_hand_netlist():
    netlist = CASES / "hand.spice"
    low, high, parts = pin_capacitance_bounds(netlist, "case__inv", "A", "Y", "tt")
    parameters = second.Parameters("tt")
    nfet = gate_capacitance(parameters, "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)
    pfet = gate_capacitance(parameters, "sky130_fd_pr__pfet_01v8", 0.96, 0.15)

    # 1 fF to VGND once and 0.5 fF to the output twice; one overlap to a rail and one to the output per device
    assert parts["wiring"] == pytest.approx(2e-15)
    expected_low = 2e-15 + sum(3 * device["source"][0] + device["bulk"] for device in (nfet, pfet))
    expected_high = (2e-15 + sum(3 * device["source"][1] + device["bulk"] + device["intrinsic"] for device in (nfet, pfet)))
    assert low == pytest.approx(expected_low) and high == pytest.approx(expected_high)


def test_kit_parameters_of_the_two_devices():
    parameters = second.Parameters("tt")
    nfet = gate_capacitance(parameters, "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)
    pfet = gate_capacitance(parameters, "sky130_fd_pr__pfet_01v8", 0.96, 0.15)

    # toxe 4.148 nm, dwc 26 nm, dlc 12.1071 nm, cgso 2.3929e-10 F/m and cf 1e-14 F/m in the nfet_01v8_lvt bin
    assert nfet["weff"] == pytest.approx(0.368e-6) and nfet["leff"] == pytest.approx(0.1257858e-6)
    assert nfet["intrinsic"] == pytest.approx(3.9 * second.EPS0 / 4.148e-9 * 0.368e-6 * 0.1257858e-6)
    assert nfet["source"][0] == pytest.approx((2.392894381e-10 + 1e-14) * 0.368e-6)

    # toxe 4.23 nm, dwc 0, dlc -3 nm, cgso 5.2489e-11 F/m and cf 1.2e-11 F/m in the pfet_01v8 bin
    assert pfet["weff"] == pytest.approx(0.96e-6) and pfet["leff"] == pytest.approx(0.156e-6)
    assert pfet["intrinsic"] == pytest.approx(3.9 * second.EPS0 / 4.23e-9 * 0.96e-6 * 0.156e-6)
    assert pfet["source"][0] == pytest.approx((5.248925e-11 + 1.2e-11) * 0.96e-6)


def test_net_that_moves_partly_refused():
    with pytest.raises(SecondError, match="neither a supply nor the output"):
        pin_capacitance_bounds(CASES / "hand.spice", "case__inner", "A", "Y", "tt")


def test_device_without_a_bin_refused():
    with pytest.raises(SecondError, match="no model bin covers w=0.3"):
        pin_capacitance_bounds(CASES / "hand.spice", "case__narrow", "A", "Y", "tt")


def test_device_outside_the_kit_refused():
    with pytest.raises(SecondError, match="no subcircuit nodevice"):
        pin_capacitance_bounds(CASES / "hand.spice", "case__nodevice", "A", "Y", "tt")


def test_garbled_capacitor_refused():
    with pytest.raises(SecondError, match="'1x5' is not a number"):
        pin_capacitance_bounds(CASES / "hand.spice", "case__garbled", "A", "Y", "tt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SecondError, match="no netlist"):
        pin_capacitance_bounds(tmp_path / "absent.spice", "dovik__inv_1", "A", "Y", "tt")
    with pytest.raises(SecondError, match="no netlist"):
        internal_energy(ENERGY_CASES[0], corners()["tt"], tmp_path / "absent.spice", 83e-9, 7e-15, tmp_path / "run")


def test_missing_cell_in_netlist_fails():
    with pytest.raises(SecondError, match="no complete subcircuit dovik__inv_1"):
        pin_capacitance_bounds(CASES / "hand.spice", "dovik__inv_1", "A", "Y", "tt")


# energy deck and measures

def test_ports_that_do_not_match_refused():
    case = EnergyCase("case__inv", "A", "Y", (("B", 1),))
    with pytest.raises(SecondError, match="do not match"):
        energy_circuit(case, CASES / "hand.spice", 83e-9, 7e-15)
    lines, ramp = energy_circuit(EnergyCase("case__inv", "A", "Y"), CASES / "hand.spice", 60e-9, 7e-15)
    assert ramp == pytest.approx(100e-9)
    assert "xcell moving 0 0 supply supply out case__inv" in lines


def test_measures_read_strictly():
    printed = "drawn               =  -2.61625e-17 from=  5.00000e-08 to=  1.68872e-06\nmiddle = 2.3e-07"
    assert read_measures(printed, ("drawn", "middle")) == {"drawn": -2.61625e-17, "middle": 2.3e-07}
    with pytest.raises(SecondError, match="no value for after"):
        read_measures(printed, ("drawn", "after"))
    with pytest.raises(SecondError, match="printed twice"):
        read_measures(printed + "\nmiddle = 2.4e-07", ("drawn", "middle"))
    with pytest.raises(SecondError, match="not a number"):
        read_measures("middle = failed", ("middle",))
