import json
import shlex
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from dovik.cell import DescriptionError, load_all
from dovik.tuning import __main__ as command, judge, tuner
from dovik.tuning.adopt import AdoptError, adopt, main as adopt_main
from dovik.tuning.chosen import read_chosen, write_chosen
from dovik.tuning.report import ReportError
from dovik.tuning.tuner import TuneError, Tuner
from dovik.tuning.workload import read_workload

from test_tuner_batches import cells_folder, stub_runner

ROOT = Path(__file__).resolve().parent.parent
CELLS = {cell.name: cell for cell in load_all(ROOT / "cells")}


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


@pytest.fixture
def workplace(tmp_path, monkeypatch):
    """A folder to run the tuner's command in, with a committed tuning/ of one file and a tune that returns at
    once: a feasible start and a better candidate."""
    (tmp_path / "tuning").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "dovik.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "tuning" / "inv_1.toml", tmp_path / "tuning")
    calls = []

    def tune(self):
        calls.append(self)
        self.start, self.fo4_ns, self.system_pw = {"delay_ns": 120.0}, 124.0, 300.0
        self.method, self.stopped = "differential evolution", "the count limit of 2 candidates judged"
        widths = [{"nfet": 0.64, "pfet": 0.96}, {"nfet": 0.53, "pfet": 0.84}]
        return [{"index": index, "widths": point, "status": "feasible", "e_op_fj": 10.0 - index, "delay_ns": 120.0,
                 "verdicts": {}} for index, point in enumerate(widths)]

    monkeypatch.setattr(Tuner, "tune", tune)
    monkeypatch.chdir(tmp_path)
    return SimpleNamespace(folder=tmp_path, calls=calls)


def run(arguments):
    return command.main(["inv_1", "--cells", str(ROOT / "cells"), "--workload", str(ROOT / "workloads" / "study.toml"),
                         *arguments])


# bad inputs stop before the run

@pytest.mark.parametrize("limit", ["0", "-1", "two"])
def test_a_limit_below_one_or_not_a_number_stops(workplace, capsys, limit):
    before = listing(workplace.folder)
    with pytest.raises(SystemExit) as stop:
        run(["--limit", limit])
    assert stop.value.code != 0
    assert "--limit" in capsys.readouterr().err
    assert not workplace.calls
    assert listing(workplace.folder) == before


def test_a_limit_of_one_runs(workplace):
    assert run(["--limit", "1"]) == 0
    assert workplace.calls[0].limit == 1


@pytest.mark.parametrize("limit", [0, -1, 1.5, True])
def test_the_tuner_refuses_a_limit_below_one(limit):
    with pytest.raises(TuneError, match="count limit"):
        Tuner("inv_1", read_workload(ROOT / "workloads" / "study.toml"), ROOT / "cells", "unused", limit=limit)


def test_a_negative_margin_floor_stops(workplace, capsys):
    before = listing(workplace.folder)
    assert run(["--margin-floor", "-10"]) != 0
    assert "margin_floor_mv" in capsys.readouterr().err
    assert not workplace.calls
    assert listing(workplace.folder) == before


@pytest.mark.parametrize("option", ["--log", "--widths"])
def test_a_run_never_writes_into_the_committed_tuning_folder(workplace, capsys, option):
    before = listing(workplace.folder)
    with pytest.raises(SystemExit) as stop:
        run([option, "tuning/inv_1.jsonl" if option == "--log" else "tuning"])
    assert stop.value.code != 0
    assert "make adopt" in capsys.readouterr().err
    assert listing(workplace.folder) == before


# a trial run

def test_a_trial_tune_leaves_tuning_unchanged(workplace):
    committed = (workplace.folder / "tuning" / "inv_1.toml").read_bytes()
    assert run(["--limit", "4"]) == 0
    assert listing(workplace.folder / "tuning") == ["inv_1.toml"]
    assert (workplace.folder / "tuning" / "inv_1.toml").read_bytes() == committed
    header = json.loads((workplace.folder / "build" / "tuning" / "inv_1.jsonl").read_text().splitlines()[0])
    assert header["chosen"] == 1
    assert read_chosen(CELLS["inv_1"], workplace.folder / "build" / "tuning")[0] == 1


def test_the_logged_command_can_be_pasted(workplace):
    assert run(["--limit", "4", "--widths", "", "--log", "build/tuning/inv_1.margin60.jsonl"]) == 0
    header = json.loads((workplace.folder / "build" / "tuning" / "inv_1.margin60.jsonl").read_text().splitlines()[0])
    assert header["command"].endswith("--widths '' --log build/tuning/inv_1.margin60.jsonl")


@pytest.mark.parametrize("log", sorted((ROOT / "tuning").glob("*.jsonl")), ids=lambda path: path.name)
def test_every_committed_command_parses(log):
    header = json.loads(log.read_text().splitlines()[0])
    words = shlex.split(header["command"])
    assert words[:3] == ["python", "-m", "dovik.tuning"]
    parsed = command.arguments().parse_args(words[3:])
    assert (parsed.cell, parsed.limit, parsed.seed) == (header["cell"], header["limit"], header["seed"])


# runs of one cell keep apart

def test_tune_and_tune_margin_have_runs_of_their_own():
    plain, margin = command.run_name("build/tuning/inv_1.jsonl"), command.run_name("build/tuning/inv_1.margin60.jsonl")
    assert (plain, margin) == ("inv_1", "inv_1-margin60")
    workload = read_workload(ROOT / "workloads" / "study.toml")
    roots = {Tuner("inv_1", workload, ROOT / "cells", "runs", name=name).root for name in (plain, margin)}
    assert roots == {Path("runs/inv_1"), Path("runs/inv_1-margin60")}
    assert judge.configuration_name(plain, 0, 3) != judge.configuration_name(margin, 0, 3)


def test_a_second_run_of_one_name_stops(tmp_path):
    with command.claimed(tmp_path / "inv_1.lock"):
        with pytest.raises(TuneError, match="another run"):
            with command.claimed(tmp_path / "inv_1.lock"):
                pass
    with command.claimed(tmp_path / "inv_1.lock"):
        pass


# the chosen candidate's index

def write_index(folder, index):
    write_chosen(CELLS["inv_1"], 0, {"nfet": 0.64, "pfet": 0.96}, "tests", folder)
    path = folder / "inv_1.toml"
    path.write_text(path.read_text().replace("candidate = 0", f"candidate = {index}"))


def test_candidate_zero_is_read(tmp_path):
    write_index(tmp_path, 0)
    assert read_chosen(CELLS["inv_1"], tmp_path) == (0, {"nfet": 0.64, "pfet": 0.96})


def test_candidate_minus_one_fails(tmp_path):
    write_index(tmp_path, -1)
    with pytest.raises(DescriptionError, match="candidate -1 is not an index"):
        read_chosen(CELLS["inv_1"], tmp_path)


# the delay verdict's message

def verdict_of(delay_ns):
    found = Tuner("inv_1", read_workload(ROOT / "workloads" / "study.toml"), ROOT / "cells", "unused")
    found.start, found.fo4_ns, found.system_pw = {"delay_ns": 200.0}, 124.0, 300.0
    figures = SimpleNamespace(netlist="stub", netlist_sha256="0" * 64, capacitance_ff=1.0, inputs={},
                              delay_ns=delay_ns, switching_fj=1.0, leakage=[], leakage_pw=1.0, margins={},
                              least_margin_mv=30.0)
    entry = {"verdicts": {"area": "pass"}, "figures": figures}
    found.judge_entry(entry)
    return entry


def test_a_candidate_just_past_the_cap_logs_the_cap():
    # the study workload's cap is 1.0 times the start's d
    entry = verdict_of(200.002)
    assert entry["verdicts"]["delay"] == "200.002 ns over the cap of 200.000 ns"
    assert entry["status"] == "infeasible"


def test_a_candidate_at_the_cap_passes():
    entry = verdict_of(200.0)
    assert entry["verdicts"]["delay"] == "pass"
    assert entry["status"] == "feasible"


# an exhaustive search cut short

def test_an_exhaustive_search_stopped_by_the_limit_says_so(monkeypatch, tmp_path):
    monkeypatch.setattr(tuner, "run_batch", stub_runner)
    found = Tuner("inv_small", read_workload(), cells_folder(tmp_path), "unused", limit=5, progress=lambda line: None)
    found.tune()
    assert found.method == "exhaustive"
    assert found.stopped.startswith("the count limit of 5 candidates judged")
    assert "every point was tried" not in found.stopped


def test_an_exhaustive_search_that_ends_says_every_point_was_tried(monkeypatch, tmp_path):
    monkeypatch.setattr(tuner, "run_batch", stub_runner)
    found = Tuner("inv_small", read_workload(), cells_folder(tmp_path), "unused", progress=lambda line: None)
    found.tune()
    assert found.stopped == "every point was tried"


# adopting a run

def finished_log(folder, name="inv_1", stem=None, chosen=1, wall=12):
    folder.mkdir(parents=True, exist_ok=True)
    log = Path(ROOT / "tuning" / f"{name}.jsonl").read_text().splitlines()
    header = json.loads(log[0])
    header["chosen"], header["wall_s"] = chosen, wall
    entries = [json.loads(line) for line in log[1:]]
    if chosen is not None:
        entries[chosen]["status"] = "feasible"
    path = folder / f"{stem or name}.jsonl"
    path.write_text("\n".join(json.dumps(record) for record in [header, *entries]) + "\n")
    return path, entries


def test_adopt_copies_the_log_and_writes_its_widths(tmp_path):
    log, entries = finished_log(tmp_path / "build")
    written = adopt(log, ROOT / "cells", tmp_path / "tuning")
    assert [path.name for path in written] == ["inv_1.jsonl", "inv_1.toml"]
    assert (tmp_path / "tuning" / "inv_1.jsonl").read_bytes() == log.read_bytes()
    assert read_chosen(CELLS["inv_1"], tmp_path / "tuning") == (1, entries[1]["widths"])
    assert str(tmp_path / "tuning" / "inv_1.jsonl") in (tmp_path / "tuning" / "inv_1.toml").read_text()


def test_adopt_of_a_margin_run_copies_the_log_alone(tmp_path):
    log, _ = finished_log(tmp_path / "build", stem="inv_1.margin60")
    assert [path.name for path in adopt(log, ROOT / "cells", tmp_path / "tuning")] == ["inv_1.margin60.jsonl"]
    assert listing(tmp_path / "tuning") == ["inv_1.margin60.jsonl"]


@pytest.mark.parametrize("change, message", [
    ({"wall": None}, "did not finish"),
    ({"chosen": None}, "no candidate was feasible"),
    ({"stem": "nand2_1"}, "does not start with inv_1"),
])
def test_adopt_refuses_an_unfinished_or_misnamed_run(tmp_path, change, message):
    log, _ = finished_log(tmp_path / "build", **change)
    with pytest.raises(AdoptError, match=message):
        adopt(log, ROOT / "cells", tmp_path / "tuning")
    assert not (tmp_path / "tuning").exists()


def test_adopt_of_a_missing_or_garbled_log_writes_nothing(tmp_path, capsys):
    good, _ = finished_log(tmp_path / "build")
    garbled = tmp_path / "build" / "nand2_1.jsonl"
    garbled.write_text('{"generator": "dovik.tuning"\n')
    for bad in (garbled, tmp_path / "build" / "nor2_1.jsonl"):
        assert adopt_main([str(good), str(bad), "--cells", str(ROOT / "cells"), "--into", str(tmp_path / "tuning")]) == 1
        assert "adopt:" in capsys.readouterr().err
        assert not (tmp_path / "tuning").exists()
    with pytest.raises(ReportError):
        adopt(garbled, ROOT / "cells", tmp_path / "tuning")


@pytest.mark.parametrize("log, said", [
    ("build/tuning/inv_1.jsonl", "make adopt CELL=inv_1"),
    ("build/tuning/inv_1.margin60.jsonl", "make adopt CELL=inv_1 RUN=margin60"),
    ("elsewhere/inv_1.jsonl", "python -m dovik.tuning.adopt elsewhere/inv_1.jsonl"),
])
def test_the_run_names_its_adopt_step(log, said):
    assert command.adopt_command("inv_1", Path(log)) == said


def test_every_committed_header_is_the_present_tuner_s(workplace):
    assert run(["--limit", "4"]) == 0
    keys = set(json.loads((workplace.folder / "build" / "tuning" / "inv_1.jsonl").read_text().splitlines()[0]))
    for log in sorted((ROOT / "tuning").glob("*.jsonl")):
        assert set(json.loads(log.read_text().splitlines()[0])) == keys, log.name
