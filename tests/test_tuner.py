import json
import shutil
from pathlib import Path

import pytest

from dovik.tuning import __main__ as command, judge, score, tuner
from dovik.tuning.score import Figures
from dovik.tuning.tuner import Job, Tuner, chosen, mark_pareto, run_batch
from dovik.tuning.workload import read_workload

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tuning" / "cells"

# What the stub scorer does with each candidate; set by each test before its workers are forked.
MODE = {"floor": "all fail", "fast": ()}


def stub_figures(widths):
    """Made-up figures that fall with the nfet and rise with the pfet, so that E_op orders the lattice."""
    nfet, pfet = widths["nfet"], widths["pfet"]
    margin = 0.5 if MODE["floor"] == "all fail" else 20.0
    if MODE["floor"] == "one passes" and (nfet, pfet) not in MODE["fast"]:
        margin = 0.5
    inputs = {"A": {"side": {}, "rise_ns": 100 + 50 * pfet, "fall_ns": 100 - 20 * nfet,
                    "delay_ns": 100 + 25 * pfet - 10 * nfet, "energy_fj": 1 + nfet + pfet}}
    leakage = [{"when": "A", "power_pw": 1 + nfet}, {"when": "!A", "power_pw": 1 + pfet}]
    margins = {corner: {"least_mv": margin, "pin": "A", "side": {}, "figure": "NMH"}
               for corner in ("tt", "ss", "ff", "sf", "fs")}
    return Figures("stub.spice", "0" * 64, 1.0, inputs, leakage, margins)


def stub_runner(job):
    entries = []
    for index, widths in job.candidates:
        widths = dict(widths)
        entries.append({"index": index, "widths": widths, "batch": job.batch, "worker": 0, "sites": 3,
                        "area_um2": 5.6304, "verdicts": {"area": "pass", "drc": "pass", "lvs": "pass"},
                        "figures": stub_figures(widths), "stop_s": 2e-6, "cpu_s": {"judge": 0, "score": 0}})
    return entries, (126.0 if job.reference else None)


def cells_folder(tmp_path):
    """The case descriptions beside the library's inv_1, which gives FO4, and its tap."""
    folder = tmp_path / "cells"
    shutil.copytree(CASES, folder)
    for name in ("inv_1", "tap_1"):
        shutil.copy(ROOT / "cells" / f"{name}.py", folder)
    return folder


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    monkeypatch.setattr(tuner, "run_batch", stub_runner)
    MODE["cells"] = cells_folder(tmp_path)
    return MODE


def tune(name, limit=None, **settings):
    lines = []
    found = Tuner(name, read_workload(**settings), MODE["cells"], "unused", workers=1, limit=limit,
                  progress=lines.append).tune()
    return found, lines


def test_nothing_feasible_chooses_nothing(stubbed):
    stubbed["floor"] = "all fail"
    entries, lines = tune("inv_small")
    assert len(entries) == 16 and all(entry["status"] == "infeasible" for entry in entries)
    assert chosen(entries) is None
    assert lines[-1].endswith("none feasible yet")


def test_run_with_nothing_feasible_writes_no_widths(stubbed, tmp_path, monkeypatch, capsys):
    stubbed["floor"] = "all fail"
    monkeypatch.chdir(ROOT)
    log = tmp_path / "inv_small.jsonl"
    assert command.main(["inv_small", "--cells", str(stubbed["cells"]), "--log", str(log), "--widths", str(tmp_path),
                         "--workers", "1"]) == 1
    assert "no candidate is feasible" in capsys.readouterr().err
    assert not (tmp_path / "inv_small.toml").exists()
    header = json.loads(log.read_text().splitlines()[0])
    assert header["chosen"] is None and header["generator"] == "dovik.tuning"


def test_the_one_feasible_candidate_is_chosen(stubbed):
    stubbed["floor"], stubbed["fast"] = "one passes", ((0.75, 0.48),)
    entries, _ = tune("inv_small")
    best = chosen(entries)
    assert best["widths"] == {"nfet": 0.75, "pfet": 0.48}
    assert [entry["status"] for entry in entries].count("feasible") == 1


def test_exhaustive_search_tries_each_point_once(stubbed):
    stubbed["floor"] = "every one passes"
    entries, lines = tune("inv_small")
    assert sorted(tuple(entry["widths"].items()) for entry in entries) == sorted(
        {tuple(entry["widths"].items()) for entry in entries})
    assert len(entries) == 16 and entries[0]["widths"] == {"nfet": 0.42, "pfet": 0.96}
    assert [entry["index"] for entry in entries] == list(range(16))
    assert lines[0] == f"batch 0: 8 of 16 candidates judged, 0 over area, best E_op {chosen(entries[:8])['e_op_fj']:.4f} fJ " \
                       f"(candidate {chosen(entries[:8])['index']})"


def test_larger_lattice_takes_differential_evolution_to_its_count(stubbed):
    stubbed["floor"] = "every one passes"
    first, _ = tune("inv_1", limit=40)
    again, _ = tune("inv_1", limit=40)
    assert len(first) == 40
    assert [entry["widths"] for entry in first] == [entry["widths"] for entry in again]
    assert first[0]["widths"] == {"nfet": 0.42, "pfet": 0.96}
    best = chosen(first)
    assert best["e_op_fj"] < first[0]["e_op_fj"]
    assert best["delay_ns"] <= first[0]["delay_ns"]


def test_delay_cap_and_its_absence(stubbed):
    stubbed["floor"] = "every one passes"
    capped, _ = tune("inv_small")
    start = capped[0]["delay_ns"]
    for entry in capped:
        assert (entry["status"] == "feasible") == (entry["delay_ns"] <= start)
    free, _ = tune("inv_small", delay_cap=None)
    assert all(entry["status"] == "feasible" and entry["verdicts"]["delay"] == "no cap" for entry in free)


def test_energy_per_operation_of_a_stub_candidate(stubbed):
    stubbed["floor"] = "every one passes"
    entries, _ = tune("inv_small")
    start, other = entries[0], entries[5]
    system = 100 * 6 * ((1 + 0.42) + (1 + 0.96)) / 2
    nfet, pfet = other["widths"]["nfet"], other["widths"]["pfet"]
    delay = 100 + 25 * pfet - 10 * nfet
    leakage = ((1 + nfet) + (1 + pfet)) / 2
    expected = 6 * (1 + nfet + pfet) + (6 * delay + 10 * 126) * (6 * leakage + system) * 1e-6
    assert other["e_op_fj"] == pytest.approx(expected, rel=1e-12)
    assert start["delay_ns"] == pytest.approx(100 + 25 * 0.96 - 4.2)


def stub_any_cell(job):
    entries = []
    for index, widths in job.candidates:
        figures = Figures("stub.spice", "0" * 64, 1.0,
                          {"A1": {"side": {}, "rise_ns": 100.0, "fall_ns": 100.0, "delay_ns": 100.0 - index,
                                  "energy_fj": 1.0}},
                          [{"when": "A1", "power_pw": 1.0}],
                          {corner: {"least_mv": 20.0, "pin": "A1", "side": {}, "figure": "NMH"}
                           for corner in ("tt", "ss", "ff", "sf", "fs")})
        entries.append({"index": index, "widths": dict(widths), "batch": job.batch, "worker": 0, "sites": 4,
                        "area_um2": 7.5072, "verdicts": {"area": "pass", "drc": "pass", "lvs": "pass"},
                        "figures": figures, "stop_s": 2e-6, "cpu_s": {"judge": 0, "score": 0}})
    return entries, (126.0 if job.reference else None)


def test_points_over_the_area_cap_never_reach_a_worker(stubbed, monkeypatch):
    monkeypatch.setattr(tuner, "run_batch", stub_any_cell)
    entries, _ = tune("aoi21_1")
    by_widths = {(entry["widths"]["nfet_a"], entry["widths"]["nfet_b"]): entry for entry in entries}
    assert sorted(by_widths) == [(0.42, 0.42), (0.42, 0.64), (0.64, 0.42), (0.64, 0.64)]
    for stepped in ((0.42, 0.64), (0.64, 0.42)):
        found = by_widths[stepped]
        assert found["status"] == "over area" and found["batch"] is None and found["sites"] == 5
        assert "e_op_fj" not in found
    assert by_widths[0.64, 0.64]["index"] == 0 and by_widths[0.42, 0.42]["batch"] == 0


# Pareto set and choice

def entry(index, delay, energy, area=5.6, status="feasible", margin="pass"):
    return {"index": index, "delay_ns": delay, "e_op_fj": energy, "area_um2": area, "status": status,
            "verdicts": {"margin": margin}}


@pytest.mark.parametrize("order", [1, -1])
def test_pareto_set_in_either_order(order):
    entries = [entry(0, 10, 5), entry(1, 9, 6), entry(2, 11, 6), entry(3, 10, 5, area=7.5), entry(4, 8, 4, margin="low")]
    marked = {found["index"]: found["pareto"] for found in mark_pareto(entries[::order])}
    assert marked == {0: True, 1: True, 2: False, 3: False, 4: False}


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy_among_the_feasible_in_either_order(order):
    entries = [entry(0, 10, 5.0), entry(1, 9, 4.0, status="infeasible"), entry(2, 11, 4.5), entry(3, 12, 4.6)]
    assert chosen(entries[::order])["index"] == 2
    assert chosen([entries[1]]) is None


# the real candidate path, short of signoff

def test_width_step_is_over_area_before_any_check(tmp_path, monkeypatch):
    def refuse(*arguments, **settings):
        raise AssertionError("an over-area candidate reached a check or a simulation")

    monkeypatch.setattr(judge, "run_signoff", refuse)
    monkeypatch.setattr(tuner, "extract_all", refuse)
    monkeypatch.setattr(tuner, "score", refuse)
    widths = (("nfet_a", 0.64), ("nfet_b", 0.42), ("pfet_a", 1.26), ("pfet_b", 1.26))
    job = Job("aoi21_1", str(cells_folder(tmp_path)), ((3, widths),), 1, str(tmp_path / "runs"), read_workload(), 4)
    entries, fo4_ns = run_batch(job)
    found, = entries
    assert found["status"] == "over area" and found["sites"] == 5
    assert found["verdicts"] == {"area": "over: 5 sites against 4"} and "figures" not in found
    assert fo4_ns is None


# every input counts (design review DR-13)

def bench_records(pin, side, rise, fall, energy=(1.0, 0.2)):
    return [{"pin": pin, "side": side, "fanout": 4, "input_edge": "fall", "output_edge": "rise", "delay_ns": rise,
             "energy_fj": energy[0]},
            {"pin": pin, "side": side, "fanout": 4, "input_edge": "rise", "output_edge": "fall", "delay_ns": fall,
             "energy_fj": energy[1]}]


@pytest.mark.parametrize("order", [1, -1])
def test_delay_is_the_slowest_input_and_energy_the_mean_over_inputs(order):
    records = (bench_records("A1", {"A2": 1, "B1": 0}, 100, 120, (1.0, 0.2))
               + bench_records("A1", {"A2": 1, "B1": 1}, 100, 130, (1.4, 0.4))
               + bench_records("B1", {"A1": 0, "A2": 0}, 130, 150, (2.0, 0.4)))
    if order == -1:
        records = records[::-1]
    inputs = score.input_figures(records, 4, "case")
    assert inputs["A1"]["side"] == {"A2": 1, "B1": 1} and inputs["A1"]["delay_ns"] == 115
    figures = Figures("n", "0" * 64, 1.0, inputs, [{"when": "x", "power_pw": 1.0}, {"when": "y", "power_pw": 3.0}], {})
    assert figures.delay_ns == 140
    assert figures.switching_fj == pytest.approx(((1.4 + 0.4) / 2 + (2.0 + 0.4) / 2) / 2)
    assert figures.leakage_pw == 2.0


def test_input_without_both_edges_fails():
    records = bench_records("A", {}, 100, 120)[:1]
    with pytest.raises(score.StudyError, match="only the rise edge"):
        score.input_figures(records, 4, "case")


def test_count_limit_applies_to_candidates_judged(stubbed, monkeypatch):
    # a stand-in for the generator: each width step inside a band costs one site
    def sites(self, point):
        widths = dict(point)
        return 4 + (widths["nfet_a"] != widths["nfet_b"]) + (widths["pfet_a"] != widths["pfet_b"])

    monkeypatch.setattr(tuner, "run_batch", stub_any_cell)
    monkeypatch.setattr(Tuner, "sites", sites)
    found = Tuner("aoi21_1", read_workload(), ROOT / "cells", "unused", workers=1, limit=24, progress=lambda line: None)
    entries = found.tune()
    judged = [entry for entry in entries if entry["status"] != "over area"]
    assert len(judged) == 24 and len(entries) > 24
    assert found.stopped == "the count limit of 24 candidates judged"
    assert all(entry["widths"]["nfet_a"] == entry["widths"]["nfet_b"] and
               entry["widths"]["pfet_a"] == entry["widths"]["pfet_b"] for entry in judged)
    assert [entry["index"] for entry in entries] == list(range(len(entries)))


@pytest.mark.parametrize("batch", [0, -1, 2.5, True])
def test_batch_of_no_candidates_fails(batch):
    with pytest.raises(tuner.TuneError, match="a batch holds at least one candidate"):
        Tuner("inv_1", read_workload(), ROOT / "cells", "unused", batch=batch)


def test_smaller_batches_split_the_same_search(stubbed):
    stubbed["floor"] = "every one passes"
    lines = []
    entries = Tuner("inv_small", read_workload(), stubbed["cells"], "unused", workers=1, progress=lines.append,
                    batch=3).tune()
    assert len(entries) == 16 and len(lines) == 6
    assert lines[0].startswith("batch 0: 3 of 16 candidates judged")
    sizes = {}
    for entry in entries:
        sizes[entry["batch"]] = sizes.get(entry["batch"], 0) + 1
    assert sorted(sizes.values()) == [1, 3, 3, 3, 3, 3]
