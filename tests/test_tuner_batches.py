import os
import shutil
import threading
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from dovik.cell import load_all
from dovik.spice.session import Corner
from dovik.study.margins import CornerResult
from dovik.tuning import __main__ as command, judge, score, tuner
from dovik.tuning.score import Figures
from dovik.tuning.tuner import CASE_LIMIT, Job, TuneError, Tuner, case_count, run_batch
from dovik.tuning.workload import read_workload

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tuning" / "cells"
CORNERS = {name: Corner(name, name, 0.5, 25.0) for name in ("tt", "ss", "ff", "sf", "fs")}


def cells_folder(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CASES, folder)
    for name in ("inv_1", "tap_1"):
        shutil.copy(ROOT / "cells" / f"{name}.py", folder)
    return folder


def figures():
    return Figures("stub.spice", "0" * 64, 1.0,
                   {"A": {"side": {}, "rise_ns": 100.0, "fall_ns": 100.0, "delay_ns": 100.0, "energy_fj": 1.0}},
                   [{"when": "A", "power_pw": 1.0}],
                   {corner: {"least_mv": 20.0, "pin": "A", "side": {}, "figure": "NMH"} for corner in CORNERS})


def stub_runner(job):
    """Each entry carries what its batch was given, as the workers are separate processes."""
    entries = [{"index": index, "widths": dict(widths), "batch": job.batch, "worker": 0, "sites": 3,
                "area_um2": 5.6304, "verdicts": {"area": "pass", "drc": "pass", "lvs": "pass"}, "figures": figures(),
                "stop_s": 2e-6, "cpu_s": {}, "size": len(job.candidates), "reference": job.reference,
                "sessions": job.sessions}
               for index, widths in job.candidates]
    return entries, (126.0 if job.reference else None)


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    monkeypatch.setattr(tuner, "run_batch", stub_runner)
    return cells_folder(tmp_path)


# the bound on testbed cases

def test_cases_of_library_cells():
    cells = {cell.name: cell for cell in load_all(ROOT / "cells")}
    assert case_count(cells["inv_1"], (4,)) == 2
    assert case_count(cells["aoi21_1"], (4,)) == 10
    assert case_count(cells["aoi21_1"], (1, 2, 4, 6)) == 40
    assert case_count(cells["aoi22_1"], (4,)) == 24


def test_every_tuned_cell_fits_the_bound_with_the_reference():
    workload = read_workload(ROOT / "workloads" / "study.toml")
    for cell in load_all(ROOT / "cells"):
        if cell.tuned:
            found = Tuner(cell.name, workload.for_cell(cell.name), ROOT / "cells", "unused")
            assert found.batch_cases(found.batch_size(True), True) <= CASE_LIMIT
            assert found.batch_cases(found.batch_size()) <= CASE_LIMIT


# inv_small takes 2 cases a candidate at fanout 4, and the batch of the start 2 more for inv_1
@pytest.mark.parametrize("limit, sizes", [(15, [6, 7, 3]), (16, [7, 8, 1]), (17, [7, 8, 1]), (18, [8, 8])])
def test_batch_one_case_past_the_bound_is_split(stubbed, limit, sizes):
    entries = Tuner("inv_small", read_workload(), stubbed, "unused", progress=lambda line: None,
                    case_limit=limit).tune()
    found = Counter(entry["batch"] for entry in entries)
    assert [found[batch] for batch in sorted(found)] == sizes
    for entry in entries:
        assert entry["size"] * 2 + 2 * entry["reference"] <= limit
        assert entry["reference"] == (entry["batch"] == 0)


def test_batch_size_at_and_past_the_bound(stubbed):
    at = Tuner("inv_small", read_workload(), stubbed, "unused", case_limit=16)
    assert (at.batch_size(), at.batch_cases(at.batch_size())) == (8, 16)
    assert (at.batch_size(True), at.batch_cases(at.batch_size(True), True)) == (7, 16)
    past = Tuner("inv_small", read_workload(), stubbed, "unused", case_limit=15)
    assert past.batch_size() == 7


def test_candidate_alone_past_the_bound_fails(stubbed):
    Tuner("inv_small", read_workload(), stubbed, "unused", case_limit=4)
    with pytest.raises(TuneError, match="one candidate with inv_1 beside it takes 4 testbed cases, more than the "
                                        "bound of 3"):
        Tuner("inv_small", read_workload(), stubbed, "unused", case_limit=3)


@pytest.mark.parametrize("limit", [0, -1, 2.5, True, "40"])
def test_bound_that_is_not_a_positive_count_fails(stubbed, limit):
    with pytest.raises(TuneError, match="the bound on testbed cases in a batch must be a whole number above 0"):
        Tuner("inv_small", read_workload(), stubbed, "unused", case_limit=limit)


# no more ngspice processes than cores

@pytest.fixture
def two_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})


@pytest.mark.parametrize("workers, sessions", [(1, 2), (2, 1)])
def test_sessions_per_worker_fit_the_cores(stubbed, two_cores, workers, sessions):
    found = Tuner("inv_small", read_workload(), stubbed, "unused", workers=workers, progress=lambda line: None)
    assert found.sessions == sessions
    entries = found.tune()
    assert {entry["sessions"] for entry in entries} == {sessions}


@pytest.mark.parametrize("workers, message", [(3, "3 workers, where this run may use 2 cores"),
                                              (0, "at least one worker, not 0"), (1.5, "at least one worker, not 1.5")])
def test_workers_past_the_cores_fail(stubbed, two_cores, workers, message):
    with pytest.raises(TuneError, match=message):
        Tuner("inv_small", read_workload(), stubbed, "unused", workers=workers)


def test_command_refuses_workers_past_the_cores(stubbed, two_cores, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert command.main(["inv_small", "--cells", str(stubbed), "--workers", "3", "--log", str(tmp_path / "log.jsonl"),
                         "--widths", "", "--runs", str(tmp_path / "runs")]) == 1
    assert "3 workers, where this run may use 2 cores" in capsys.readouterr().err
    assert not (tmp_path / "log.jsonl").exists()


def session_stubs(monkeypatch, tt_peak=300.0, other_peaks=(100.0, 120.0, 110.0, 90.0)):
    """Stand-ins for the sessions that count how many run at once."""
    lock = threading.Lock()
    seen = {"active": 0, "most": 0, "corners": []}

    def hold(name):
        with lock:
            seen["active"] += 1
            seen["most"] = max(seen["most"], seen["active"])
            seen["corners"].append(name)
        time.sleep(0.05)
        with lock:
            seen["active"] -= 1

    def bench(gates, corner, folder, first_stop, timeout, fanouts):
        hold(f"testbed {corner.name}")
        return {}, {}, {"cpu_s": 26.0, "peak_mb": tt_peak, "cases": 10, "stop_s": 2e-6}

    peaks = dict(zip(("tt", "ss", "ff", "sf", "fs"), (4.0, *other_peaks)))

    def sweep(corner, targets, netlists, folder, timeout):
        hold(corner.name)
        return CornerResult(corner, [], {}, {}, {"cpu_s": 4.0 if corner.name == "tt" else 9.0,
                                                 "peak_mb": peaks[corner.name]})

    monkeypatch.setattr(score.testbed, "run", bench)
    monkeypatch.setattr(score, "sweep_corner", sweep)
    return seen


@pytest.mark.parametrize("sessions, most", [(1, 1), (2, 2), (None, 6), (8, 6)])
def test_sessions_at_once_are_capped(monkeypatch, tmp_path, sessions, most):
    seen = session_stubs(monkeypatch)
    workload = SimpleNamespace(corner="tt", fanout=4)
    *_, swept = score.run_sessions([], [], {}, workload, CORNERS, tmp_path, (4,), 60, 2e-6, sessions)
    assert seen["most"] <= most
    assert seen["corners"][0] == "testbed tt" and sorted(seen["corners"]) == sorted(["testbed tt", *CORNERS])
    assert list(swept) == list(CORNERS)


@pytest.mark.parametrize("tt_peak, other_peaks, largest", [(300.0, (100.0, 120.0, 110.0, 90.0), 300.0),
                                                           (100.0, (100.0, 320.0, 110.0, 90.0), 320.0)])
def test_session_cost_by_stage(monkeypatch, tmp_path, tt_peak, other_peaks, largest):
    session_stubs(monkeypatch, tt_peak, other_peaks)
    workload = SimpleNamespace(corner="tt", fanout=4)
    _, _, stats, _ = score.run_sessions([], [], {}, workload, CORNERS, tmp_path, (4,), 60, 2e-6, 2)
    assert stats["cost"] == {"testbed_cpu_s": 26.0, "margins_cpu_s": 4.0 + 4 * 9.0, "peak_mb": largest}


# cost shared over the candidates of a batch

def test_batch_cost_is_shared_by_stage(tmp_path, monkeypatch):
    clock = iter([100.0, 110.0, 113.0])
    monkeypatch.setattr(tuner, "_cpu_seconds", lambda: next(clock))
    monkeypatch.setattr(tuner, "limit_corners", lambda: CORNERS)
    monkeypatch.setattr(judge, "run_signoff", lambda configuration, name: {})
    rejected = "dovik__inv_small__t1"
    monkeypatch.setattr(judge, "verdicts", lambda report, names, where: {
        name: {"drc": "fail" if name == rejected else "pass", "lvs": "pass"} for name in names})
    monkeypatch.setattr(tuner, "extract_all", lambda cells, views, folder: {cell.full_name: "stub.spice" for cell in cells})
    given = {}

    def stub_score(cells, netlists, workload, corners, folder, fanouts, sessions):
        given["sessions"] = sessions
        return ({cell.full_name: figures() for cell in cells}, {cell.full_name: [{"window_s": 2e-6}] for cell in cells},
                {"stop_s": 2e-6, "cases": 4, "cost": {"testbed_cpu_s": 20.0, "margins_cpu_s": 8.0, "peak_mb": 512.5}})

    monkeypatch.setattr(tuner, "score", stub_score)
    points = [(0, (("nfet", 0.42), ("pfet", 0.96))), (1, (("nfet", 0.53), ("pfet", 0.96))),
              (2, (("nfet", 0.64), ("pfet", 0.96)))]
    job = Job("inv_small", str(cells_folder(tmp_path)), tuple(points), 0, str(tmp_path / "runs"), read_workload(), 10,
              sessions=3)
    entries, _ = run_batch(job)
    by_index = {entry["index"]: entry for entry in entries}
    assert given["sessions"] == 3
    assert by_index[1]["status"] == "rejected"
    assert by_index[1]["cpu_s"] == {"judge": 3.33, "extraction": 0.0, "testbed": 0.0, "margins": 0.0}
    for index in (0, 2):
        assert by_index[index]["cpu_s"] == {"judge": 3.33, "extraction": 1.5, "testbed": 10.0, "margins": 4.0}
    assert {entry["peak_mb"] for entry in entries} == {512.5}
    assert {entry["testbed_cases"] for entry in entries} == {4}
    assert [by_index[index]["window_s"] for index in (0, 2)] == [2e-6, 2e-6] and "window_s" not in by_index[1]


# points drawn side by side

def test_points_drawn_side_by_side_match_one_by_one():
    workload = read_workload(ROOT / "workloads" / "study.toml")
    together = Tuner("oai21_1", workload.for_cell("oai21_1"), ROOT / "cells", "unused")
    alone = Tuner("oai21_1", workload.for_cell("oai21_1"), ROOT / "cells", "unused")
    points = [tuner.widths_at(together.cell, indices) for indices in ((0, 0, 0, 0), (1, 0, 0, 0), (3, 3, 5, 5))]
    together.draw_all(points + points[:1])
    assert together.drawn == {point: alone.sites(point) for point in points}
    assert len({together.drawn[point] for point in points}) > 1


@pytest.mark.parametrize("workers", [1, 2])
def test_a_short_generation_is_filled_for_every_worker(stubbed, workers):
    found = Tuner("inv_small", read_workload(), stubbed, "unused", workers=workers, batch=3, limit=40,
                  progress=lambda line: None)
    with ProcessPoolExecutor(workers) as pool:
        found.first(pool)
        assert len(found.entries) == 3
        untried = next(tuner.widths_at(found.cell, (i, j)) for i in range(3) for j in range(3)
                       if tuner.widths_at(found.cell, (i, j)) not in found.entries)
        found.score_points([untried], pool)
    assert len(found.entries) == 3 + 3 * workers
    assert untried in found.entries
