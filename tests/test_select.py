import copy
import json
import os
import shutil
import subprocess
import sys
from functools import cache
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from dovik.characterisation.select import SelectionError, read_result, select, slowest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "select"
FAULT = ROOT / "tests" / "faults" / "worst_arc_least.patch"


def case(name="two_states"):
    return json.loads((CASES / f"{name}.json").read_text())


def timing(selected, pin):
    entry, = [entry for entry in selected["timing"] if entry["related"] == pin]
    return entry


# worst side state, entry by entry

def test_slowest_is_elementwise_max():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.0, 7.0]])
    expected = [[2.0, 5.0], [3.0, 7.0]]
    assert slowest([first, second]).tolist() == expected
    assert slowest([second, first]).tolist() == expected
    assert slowest([first]).tolist() == first.tolist()


def test_delay_is_elementwise_max():
    result = case()
    falls = [arc["delay_ns"] for arc in result["arcs"] if arc["output_edge"] == "fall"]
    rises = [arc["delay_ns"] for arc in result["arcs"] if arc["output_edge"] == "rise"]

    # each side state is the slower one at some entries
    for tables in (falls, rises):
        difference = np.subtract(*tables)
        assert (difference > 0).any() and (difference < 0).any()

    entry = timing(select(result), "B1")
    assert entry["cell_fall"].tolist() == [[12.0, 20.0, 35.5], [18.0, 26.0, 50.0]]
    assert entry["cell_rise"].tolist() == [[15.0, 30.0, 62.0], [22.0, 38.0, 70.0]]
    assert (entry["pin"], entry["sense"]) == ("Y", "negative_unate")


def test_slew_is_elementwise_max():
    result = case()
    falls = [arc["slew_ns"] for arc in result["arcs"] if arc["output_edge"] == "fall"]
    rises = [arc["slew_ns"] for arc in result["arcs"] if arc["output_edge"] == "rise"]
    for tables in (falls, rises):
        difference = np.subtract(*tables)
        assert (difference > 0).any() and (difference < 0).any()

    entry = timing(select(result), "B1")
    assert entry["fall_transition"].tolist() == [[9.0, 15.0, 41.0], [11.0, 18.0, 43.0]]
    assert entry["rise_transition"].tolist() == [[12.0, 26.0, 71.0], [17.0, 28.0, 73.0]]


def test_selection_ignores_the_order_of_arcs():
    result = case()
    reversed_result = copy.deepcopy(result)
    reversed_result["arcs"].reverse()
    forward, backward = timing(select(result), "B1"), timing(select(reversed_result), "B1")
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert forward[kind].tolist() == backward[kind].tolist()


def test_energy_capacitance_and_leakage():
    selected = select(case())
    power, = selected["power"]
    np.testing.assert_allclose(power["fall_power"], [[0.002, 0.003, 0.004], [0.005, 0.006, 0.007]], rtol=1e-12)
    np.testing.assert_allclose(power["rise_power"], [[0.011, 0.013, 0.015], [0.017, 0.019, 0.021]], rtol=1e-12)

    # charge at the first entry over vdd, a rising input charging the pin
    pin = selected["pins"]["B1"]
    assert pin["rise_capacitance"] == pytest.approx(0.0022)
    assert pin["fall_capacitance"] == pytest.approx(0.0020)
    assert pin["capacitance"] == pytest.approx(0.0021)

    assert selected["leakage"] == [{"when": "!A1&!A2&B1", "value": 2.5}, {"when": "A1&!A2&B1", "value": 3.5}]
    assert selected["cell_leakage"] == pytest.approx(3.0)
    assert selected["index"] == case()["index"]


# broken results

def without_table(result):
    del result["arcs"][1]["slew_ns"]


def wrong_shape(result):
    result["arcs"][2]["delay_ns"] = [row + [1.0] for row in result["arcs"][2]["delay_ns"]]


def transposed(result):
    result["arcs"][0]["energy_pj"] = np.transpose(result["arcs"][0]["energy_pj"]).tolist()


def ragged(result):
    result["arcs"][0]["delay_ns"][1].pop()


def with_nan(result):
    result["arcs"][3]["charge_pc"][1][2] = float("nan")


def with_word(result):
    result["arcs"][3]["delay_ns"][0][0] = "slow"


def no_arcs(result):
    result["arcs"] = []


def arcs_missing(result):
    del result["arcs"]


def no_leakage(result):
    result["leakage"] = []


def leakage_missing(result):
    del result["leakage"]


def leakage_without_power(result):
    del result["leakage"][0]["power_pw"]


def never_rises(result):
    result["arcs"] = [arc for arc in result["arcs"] if arc["output_edge"] != "rise"]


def never_falls(result):
    result["arcs"] = [arc for arc in result["arcs"] if arc["output_edge"] != "fall"]


def unknown_edge(result):
    result["arcs"][0]["output_edge"] = "up"


def no_pin(result):
    del result["arcs"][0]["pin"]


def no_name(result):
    del result["cell"]


def no_index(result):
    del result["index"]


BROKEN = [
    (without_table, "arc 1: slew_ns is missing"),
    (wrong_shape, r"arc 2: delay_ns is \(2, 4\), not \(2, 3\)"),
    (transposed, r"arc 0: energy_pj is \(3, 2\), not \(2, 3\)"),
    (ragged, "arc 0: delay_ns is missing or not a table of numbers"),
    (with_nan, "arc 3: charge_pc holds a value that is not finite"),
    (with_word, "arc 3: delay_ns is missing or not a table of numbers"),
    (no_arcs, "no arcs"),
    (arcs_missing, "lacks its index, corner, arcs or leakage"),
    (no_leakage, "no leakage states"),
    (leakage_missing, "lacks its index, corner, arcs or leakage"),
    (leakage_without_power, "a leakage entry lacks its when or power"),
    (never_rises, "B1 never makes Y rise"),
    (never_falls, "B1 never makes Y fall"),
    (unknown_edge, "arc 0: edges 'rise' to 'up'"),
    (no_pin, "arc 0: no pin"),
    (no_name, "a result without a cell name"),
    (no_index, "lacks its index"),
]


@pytest.mark.parametrize("damage, message", BROKEN, ids=[damage.__name__ for damage, _ in BROKEN])
def test_broken_result_fails(damage, message):
    result = case()
    damage(result)
    with pytest.raises(SelectionError, match=message):
        select(result)


def test_leakage_nan_fails():
    result = case()
    result["leakage"][1]["power_pw"] = float("nan")
    with pytest.raises(SelectionError):
        select(result)


def test_index_nan_fails():
    result = case()
    result["index"]["load_pf"][1] = float("nan")
    with pytest.raises(SelectionError):
        select(result)


def test_missing_result_file(tmp_path):
    with pytest.raises(SelectionError, match="no characterisation result"):
        read_result(tmp_path / "dovik__inv_1.json")


def test_garbled_result_file(tmp_path):
    path = tmp_path / "dovik__inv_1.json"
    path.write_text((CASES / "inv_1.json").read_text()[:-40])
    with pytest.raises(SelectionError, match="dovik__inv_1.json"):
        read_result(path)


# stored results against the written Liberty files

@cache
def liberty_file(corner):
    return parse_liberty((ROOT / "build" / "liberty" / f"dovik_{corner}_025C_0v50.lib").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", ["aoi21_1", "oai21_1"])
def test_stored_b1_tables_are_the_slowest_side_state(corner, name):
    full_name = f"dovik__{name}"
    result = read_result(ROOT / "build" / "char" / corner / f"{full_name}.json")
    cell = liberty_file(corner).get_group("cell", full_name)
    group, = [entry for entry in cell.get_group("pin", "Y").get_groups("timing")
              if entry["related_pin"].value == "B1"]

    for edge in ("rise", "fall"):
        arcs = [arc for arc in result["arcs"] if arc["pin"] == "B1" and arc["output_edge"] == edge]
        assert len(arcs) == 3
        for kind, key in ((f"cell_{edge}", "delay_ns"), (f"{edge}_transition", "slew_ns")):
            tables = np.array([arc[key] for arc in arcs])
            written = group.get_group(kind).get_array("values")
            np.testing.assert_allclose(written, tables.max(axis=0), rtol=1e-5, atol=0)

            # spread between the side states, reported and not judged
            spread = (tables.max(axis=0) - tables.min(axis=0)) / tables.min(axis=0) * 100
            where = np.unravel_index(np.argmax(spread), spread.shape)
            print(f"{full_name} {corner} B1 {kind}: side states differ by up to {spread.max():.1f}% "
                  f"at slew {where[0]}, load {where[1]}")


# planted fault

def run_selection_tests(copy_root):
    environment = dict(os.environ, PYTHONPATH=str(copy_root))
    located = subprocess.run([sys.executable, "-c", "import dovik.characterisation.select; print(dovik.characterisation.select.__file__)"],
                             cwd=copy_root, env=environment, capture_output=True, text=True, timeout=60)
    assert Path(located.stdout.strip()).is_relative_to(copy_root), located.stdout + located.stderr
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(Path(__file__)),
                           "-k", "elementwise_max"],
                          cwd=copy_root, env=environment, capture_output=True, text=True, timeout=300)


def test_worst_arc_least_fault_is_caught(tmp_path):
    clean, faulty = tmp_path / "clean", tmp_path / "faulty"
    for folder in (clean, faulty):
        shutil.copytree(ROOT / "dovik", folder / "dovik", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=faulty,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # the copy without the fault passes, so a failure below comes from the fault alone
    passing = run_selection_tests(clean)
    assert passing.returncode == 0, passing.stdout
    assert "3 passed" in passing.stdout

    failing = run_selection_tests(faulty)
    assert failing.returncode == 1, failing.stdout
    assert "3 failed" in failing.stdout
