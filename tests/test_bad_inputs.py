import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dovik import build
from dovik.cell import load_all
from dovik.characterisation import characterise, select
from dovik.spice.session import corners
from dovik.tuning.workload import WorkloadError, read_workload

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "workloads" / "study.toml"
LINES = STUDY.read_text().splitlines(keepends=True)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def study(tmp_path, text):
    path = tmp_path / "workload.toml"
    path.write_text(text)
    return path


def replaced(key, value):
    return "".join(f"{key} = {value}\n" if line.startswith(f"{key} =") else line for line in LINES)


def empty_or_absent(folder):
    return not folder.exists() or not any(folder.rglob("*"))


# build

def test_build_unknown_cell_stops(tmp_path):
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "dovik.build", "--out", str(out), "nokit_cell"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "nokit_cell" in done.stderr
    assert empty_or_absent(out)


def test_build_unknown_cell_among_known_ones_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "inv_1", "nokit_cell"]) != 0
    error = capsys.readouterr().err
    assert "nokit_cell" in error and "inv_1" not in error
    assert empty_or_absent(out)


def test_build_missing_widths_names_the_cell_once(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--tuning", str(tmp_path / "no_tuning"), "inv_1"]) != 0
    error = capsys.readouterr().err
    assert error.startswith("build: inv_1: the cell is tuned")
    assert error.count("inv_1:") == 1
    assert empty_or_absent(out)


def test_build_broken_widths_of_a_later_cell_writes_nothing(tmp_path, capsys):
    # nand2_1's widths are read after inv_1's, so a build that wrote as it went would leave inv_1 behind
    tuning = tmp_path / "tuning"
    shutil.copytree(ROOT / "tuning", tuning, ignore=shutil.ignore_patterns("*.jsonl"))
    (tuning / "nand2_1.toml").write_text('cell = "nand2_1"\ncandidate = 0\n')
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--tuning", str(tuning), "inv_1", "nand2_1"]) != 0
    error = capsys.readouterr().err
    assert "nand2_1" in error and "[widths]" in error
    assert error.count("nand2_1:") == 1
    assert empty_or_absent(out)


def test_build_of_known_cells_still_writes(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "inv_1", "tap_1"]) == 0
    assert sorted(path.name for path in (out / "gds").iterdir()) == ["dovik__inv_1.gds", "dovik__tap_1.gds"]
    assert capsys.readouterr().err == ""


# workload file and overrides

def test_workload_of_binary_bytes_fails(tmp_path):
    path = tmp_path / "workload.toml"
    path.write_bytes(bytes(range(128, 256)) + b"\x00\xff\xfe")
    with pytest.raises(WorkloadError, match="not a text file"):
        read_workload(path)


def test_workload_with_unknown_corner_fails(tmp_path):
    with pytest.raises(WorkloadError, match="corner 'xx' is not in the limits"):
        read_workload(study(tmp_path, replaced("corner", '"xx"')))


@pytest.mark.parametrize("name", sorted(corners()))
def test_workload_at_every_corner_of_the_limits_is_read(tmp_path, name):
    assert read_workload(study(tmp_path, replaced("corner", f'"{name}"'))).corner == name


@pytest.mark.parametrize("value", ['""', "5", '"TT"', '"tt "'], ids=["empty", "number", "capitals", "space"])
def test_workload_with_garbled_corner_fails(tmp_path, value):
    with pytest.raises(WorkloadError, match="corner"):
        read_workload(study(tmp_path, replaced("corner", value)))


def test_workload_truncated_before_corner_says_the_key_is_missing(tmp_path):
    cut = "".join(LINES[:next(number for number, line in enumerate(LINES) if line.startswith("corner"))])
    assert set(tomllib.loads(cut)) == {"stages", "fanout", "fo4_per_cycle", "system_multiple"}
    with pytest.raises(WorkloadError, match="no corner") as caught:
        read_workload(study(tmp_path, cut))
    assert "None" not in str(caught.value)


@pytest.mark.parametrize("value, fails", [("-0.001", True), ("-10", True), ("0", False), ("0.001", False)])
def test_workload_margin_floor_in_the_file(tmp_path, value, fails):
    path = study(tmp_path, replaced("margin_floor_mv", value))
    if fails:
        with pytest.raises(WorkloadError, match=f"margin_floor_mv = {value} is negative"):
            read_workload(path)
    else:
        assert read_workload(path).margin_floor_mv == float(value)


@pytest.mark.parametrize("value, fails", [(-10.0, True), (-0.001, True), (0.0, False), (60.0, False)])
def test_workload_margin_floor_override(value, fails):
    if fails:
        with pytest.raises(WorkloadError, match=f"margin_floor_mv = {value!r} is negative"):
            read_workload(STUDY, margin_floor_mv=value)
    else:
        assert read_workload(STUDY, margin_floor_mv=value).margin_floor_mv == value


@pytest.mark.parametrize("overrides, message", [
    ({"stages": 6.5}, "stages = 6.5 is not a whole number"),
    ({"stages": 0}, "stages = 0 is not positive"),
    ({"fanout": True}, "fanout = True is not a whole number"),
    ({"fo4_per_cycle": -1}, "fo4_per_cycle = -1 is negative"),
    ({"system_multiple": float("nan")}, "system_multiple = nan is not a number"),
    ({"delay_cap": 0}, "delay_cap = 0 is not positive"),
    ({"delay_cap": "none"}, "delay_cap = 'none' is not a number"),
    ({"margin_floor_mv": None}, "margin_floor_mv = None is not a number"),
    ({"corner": "xx"}, "corner 'xx' is not in the limits"),
    ({"corner": None}, "corner None is not a corner name"),
    ({"fanout_by_cell": {"buf_2": 0}}, "buf_2 = 0 is not positive"),
], ids=["fraction", "zero stages", "bool", "negative", "nan", "zero cap", "word cap", "no floor", "corner",
        "no corner", "zero fanout"])
def test_workload_override_checked_as_the_file(overrides, message):
    with pytest.raises(WorkloadError, match=message):
        read_workload(STUDY, **overrides)


def test_workload_override_none_sets_only_the_cap_aside():
    assert read_workload(STUDY, delay_cap=None).delay_cap is None
    assert read_workload(STUDY, delay_cap=1.5, corner="ss").describe()["delay_cap"] == 1.5


# characterise and select

@pytest.fixture
def extracted(tmp_path):
    """A netlist file for every cell that characterisation needs, so that only the corners can stop it."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in load_all(ROOT / "cells"):
        if cell.kind in ("logic", "tie"):
            (folder / f"{cell.full_name}.spice").write_text("")
    return folder


@pytest.mark.parametrize("names, message", [
    ([], "--corners names no corner"),
    (["xx"], "no corner '?xx'? in the limits"),
    (["tt", "xx"], "no corner '?xx'? in the limits"),
    (["tt", "tt"], "corner tt is named more than once"),
], ids=["nothing", "unknown", "unknown second", "twice"])
def test_characterise_bad_corners_stop(tmp_path, extracted, capsys, names, message):
    out = tmp_path / "out"
    assert characterise.main(["--extracted", str(extracted), "--out", str(out), "--corners", *names]) != 0
    captured = capsys.readouterr()
    assert re.search(message, captured.err)
    assert captured.out == ""
    assert empty_or_absent(out)


def test_characterise_empty_corners_from_the_command_line(tmp_path, extracted):
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "dovik.characterisation.characterise", "--corners",
                           "--extracted", str(extracted), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "--corners names no corner" in done.stderr
    assert empty_or_absent(out)


@pytest.fixture
def stored(tmp_path):
    """One inverter's stored tt result, its cell and its LEF: enough for select to write a tt library."""
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "inv_1.py", cells)
    char = tmp_path / "char" / "tt"
    char.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "select" / "inv_1.json", char / "dovik__inv_1.json")
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "dovik__inv_1.lef").write_text("VERSION 5.8 ;\nMACRO dovik__inv_1\n  CLASS CORE ;\n"
                                          "  SIZE 1.380 BY 4.080 ;\n  SITE dovik_12t ;\nEND dovik__inv_1\n")
    return ["--cells", str(cells), "--char", str(tmp_path / "char"), "--lef", str(lef)]


def test_select_writes_the_stored_corner(tmp_path, stored, capsys):
    out = tmp_path / "liberty"
    assert select.main([*stored, "--out", str(out), "--corners", "tt"]) == 0
    assert [path.name for path in out.iterdir()] == ["dovik_tt_025C_0v50.lib"]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("names, message", [
    ([], "--corners names no corner"),
    (["xx"], "no corner xx in the limits"),
    (["tt", "xx"], "no corner xx in the limits"),
    (["tt", "tt"], "corner tt is named more than once"),
    (["tt", "ss"], "no characterisation result"),
], ids=["nothing", "unknown", "unknown second", "twice", "second not characterised"])
def test_select_bad_corners_stop(tmp_path, stored, capsys, names, message):
    out = tmp_path / "liberty"
    assert select.main([*stored, "--out", str(out), "--corners", *names]) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""
    assert empty_or_absent(out)


def test_select_empty_corners_from_the_command_line(tmp_path, stored):
    out = tmp_path / "liberty"
    done = subprocess.run([sys.executable, "-m", "dovik.characterisation.select", *stored, "--out", str(out),
                           "--corners"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "--corners names no corner" in done.stderr
    assert empty_or_absent(out)


# characterisation progress

class FakeSession:
    """Answers a table run's transients with a flat wave and counts CPU seconds per command."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0

    def alter(self, values):
        pass

    def tran(self, step, stop, vectors, name, maximum=None):
        self.cpu += 7.0
        (self.folder / f"{name}.txt").write_text("")
        return {"time": [0.0, stop]}

    def cpu_seconds(self):
        return self.cpu


def fake_run(tmp_path, progress):
    run = characterise.Run.__new__(characterise.Run)
    run.corner, run.vdd, run.progress = corners()["tt"], 0.5, progress
    run.fixtures, run.applied, run.levels, run.points = [], {}, {}, []
    run.ramp, run.load, run.tail = 1e-9, 1e-15, 1e-6
    run.steps_per_run = characterise.STEPS_PER_RUN
    run.index = {"slew_ns": [0.1 * step for step in characterise.SLEW_STEPS],
                 "load_pf": [0.001 * step for step in characterise.LOAD_STEPS]}
    run.figures = {"fo4_ns": 100.0}
    run.session = FakeSession(tmp_path)
    return run


def test_table_points_report_progress(tmp_path):
    lines = []
    fake_run(tmp_path, lines.append).tables()
    total = len(characterise.SLEW_STEPS) * len(characterise.LOAD_STEPS)
    assert lines == [f"table point {number} of {total}, {7 * number} s CPU" for number in range(1, total + 1)]


def test_table_points_given_report_their_own_count(tmp_path):
    lines = []
    fake_run(tmp_path, lines.append).tables([(0, 0), (6, 6)])
    assert lines == ["table point 1 of 2, 7 s CPU", "table point 2 of 2, 14 s CPU"]


def test_run_corner_prints_a_flushed_line_per_point(tmp_path, monkeypatch):
    printed = []

    class Stand:
        def __init__(self, cells, corner, netlists, folder, timeout, progress=None):
            self.progress = progress

        def complete(self, netlists):
            self.progress("table point 1 of 49, 3 s CPU")
            return {}, {"transients": 0, "cpu_s": 3.0}

    monkeypatch.setattr(characterise, "Run", Stand)
    monkeypatch.setattr(characterise, "print", lambda *words, **options: printed.append((words, options)),
                        raising=False)
    characterise.run_corner([], corners()["tt"], {}, tmp_path, 60)
    assert printed == [(("characterise tt: table point 1 of 49, 3 s CPU",), {"flush": True})]
    assert len(printed[0][0][0]) < 80


def test_progress_is_optional(tmp_path):
    run = fake_run(tmp_path, None)
    run.tables()
    assert run.found == {} and len(run.points) == len(characterise.SLEW_STEPS) * len(characterise.LOAD_STEPS)
