import json
import re
from pathlib import Path

import pytest

from dovik.build import build_cell
from dovik.cell import load_all, transistors
from dovik.layout.template import HEIGHT, SITE_WIDTH
from dovik.magic.extract import extract
from dovik.spice.session import corners
from dovik.tuning.chosen import apply_chosen, read_chosen
from dovik.study import testbed
from dovik.tuning.score import gates_of, input_figures
from dovik.tuning.workload import Workload

ROOT = Path(__file__).resolve().parent.parent
TUNED = [cell for cell in load_all(ROOT / "cells") if cell.tuned]
REBUILD_TOLERANCE = 0.005


def log(name):
    lines = (ROOT / "tuning" / f"{name}.jsonl").read_text().splitlines()
    return json.loads(lines[0]), [json.loads(line) for line in lines[1:]]


def chosen_entry(cell):
    header, entries = log(cell.name)
    index, widths = read_chosen(cell, ROOT / "tuning")
    assert header["chosen"] == index, cell.name
    entry = entries[index]
    assert entry["index"] == index and entry["widths"] == widths, cell.name
    return header, entry


def test_the_central_cells_that_are_tuned():
    assert {cell.name for cell in TUNED} >= {"inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1"}


@pytest.mark.parametrize("cell", TUNED, ids=lambda cell: cell.name)
def test_chosen_point_is_feasible_and_the_least_energy(cell):
    header, entry = chosen_entry(cell)
    assert entry["status"] == "feasible"
    assert all(verdict in ("pass", "no cap") for verdict in entry["verdicts"].values())
    _, entries = log(cell.name)
    feasible = [other["e_op_fj"] for other in entries if other["status"] == "feasible"]
    assert entry["e_op_fj"] == min(feasible)
    assert len([other for other in entries if other["status"] in ("feasible", "infeasible")]) >= 24


@pytest.mark.parametrize("cell", TUNED, ids=lambda cell: cell.name)
def test_logged_energy_by_hand(cell):
    header, entries = log(cell.name)
    workload = header["workload"]
    start = entries[0]
    entry = [other for other in entries if other["status"] in ("feasible", "infeasible")][-1]
    d = max((figures["rise_ns"] + figures["fall_ns"]) / 2 for figures in entry["inputs"].values())
    switching = sum((figures["rise_fj"] + figures["fall_fj"]) / 2 for figures in entry["inputs"].values()) / len(
        entry["inputs"])
    leakage = sum(state["power_pw"] for state in entry["leakage"]) / len(entry["leakage"])
    start_leakage = sum(state["power_pw"] for state in start["leakage"]) / len(start["leakage"])
    system = workload["system_multiple"] * workload["stages"] * start_leakage
    cycle = workload["stages"] * d + workload["fo4_per_cycle"] * header["fo4_ns"]
    # ns times pW is 1e-21 J, or 1e-6 fJ
    energy = workload["stages"] * switching + cycle * (workload["stages"] * leakage + system) * 1e-6
    assert (entry["delay_ns"], entry["switching_fj"], entry["leakage_pw"]) == pytest.approx((d, switching, leakage))
    assert header["system_leakage_pw"] == pytest.approx(system, rel=1e-12)
    assert entry["e_op_fj"] == pytest.approx(energy, rel=1e-9)


def test_chosen_points_rebuilt_from_scratch(tmp_path):
    views = tmp_path / "views"
    for view in ("gds", "mag", "lef", "cdl"):
        (views / view).mkdir(parents=True)
    cells, logged, netlists = [], {}, {}
    for described in TUNED:
        header, entry = chosen_entry(described)
        cell = apply_chosen(described, ROOT / "tuning")
        layout = build_cell(cell, views, f"cells/{cell.name}.py")
        sites = layout.width // SITE_WIDTH
        assert sites * SITE_WIDTH * HEIGHT / 1e6 == pytest.approx(entry["area_um2"], rel=REBUILD_TOLERANCE)
        netlists[cell.full_name] = extract(views / "gds" / f"{cell.full_name}.gds", cell.full_name,
                                           tmp_path / "extracted" / cell.full_name)
        cells.append(cell)
        logged[cell.full_name] = (Workload(**header["workload"]), entry)
    # every run shares one workload but for the fanout of the cells that set their own
    workload, first = next(iter(logged.values()))
    assert all(other.describe() | {"fanout": 0} == workload.describe() | {"fanout": 0} for other, _ in logged.values())
    # One session for each fanout, from the longest stop that its logs give. Each cell's E_sw is read over its
    # own energy window, which must be the one its log was scored over; logs written before windows were kept
    # integrated up to their stop.
    records, leakage = {}, {}
    for fanout in sorted({own.fanout for own, _ in logged.values()}):
        group = [cell for cell in cells if logged[cell.full_name][0].fanout == fanout]
        stop = max(logged[cell.full_name][1]["stop_s"] for cell in group)
        found, leaking, _ = testbed.run(gates_of(group, netlists), corners()[workload.corner],
                                        tmp_path / f"testbed_{fanout}", stop, fanouts=(fanout,))
        records |= found
        leakage |= leaking
    for name, (own, entry) in logged.items():
        assert {record["window_s"] for record in records[name]} == {entry.get("window_s", entry["stop_s"])}, name
        inputs = input_figures(records[name], own.fanout, name)
        delay = max(figures["delay_ns"] for figures in inputs.values())
        switching = sum(figures["energy_fj"] for figures in inputs.values()) / len(inputs)
        power = sum(state["power_pw"] for state in leakage[name]) / len(leakage[name])
        assert delay == pytest.approx(entry["delay_ns"], rel=REBUILD_TOLERANCE), name
        assert switching == pytest.approx(entry["switching_fj"], rel=REBUILD_TOLERANCE), name
        assert power == pytest.approx(entry["leakage_pw"], rel=REBUILD_TOLERANCE), name


DEVICE = re.compile(r"^X\S+ \S+ (\S+) \S+ \S+ sky130_fd_pr__([np])fet_\S+ w=(\S+) l=\S+")


@pytest.mark.parametrize("cell", TUNED, ids=lambda cell: cell.name)
def test_committed_cdl_holds_the_chosen_widths(cell):
    _, widths = read_chosen(cell, ROOT / "tuning")
    groups = {(group.kind, gate): group.name for group in cell.lattice for gate in group.gates}
    text = (ROOT / "lib" / "cdl" / f"{cell.full_name}.cdl").read_text()
    devices = [DEVICE.match(line).groups() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(transistors(cell)) > 0
    for gate, kind, width in devices:
        assert float(width) == pytest.approx(widths[groups[kind, gate]], abs=1e-9), (cell.name, gate, kind)
    assert "tuning/" + cell.name + ".toml" in text.splitlines()[0]
