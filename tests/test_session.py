import os
import signal
from pathlib import Path

import numpy as np
import pytest

from dovik.kit import KIT, KitError
from dovik.spice.benches import subckt_ports
from dovik.spice.waves import crossings
from dovik.spice.session import (Corner, Session, SpiceError, corners, header, models, options, read_table,
                                 spinit)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "session"
INVERTER = ROOT / "build" / "extracted" / "dovik__inv_1.spice"
TT = Corner("tt", "tt", 0.5, 25.0)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # the locked limits are read relative to the project root
    monkeypatch.chdir(ROOT)


# wrdata tables

def test_good_table():
    table = read_table(CASES / "good.txt", ["v(a)", "v(y)"])
    assert list(table) == ["time", "v(a)", "v(y)"]
    assert table["time"] == [0.0, 1e-9, 2e-9]
    assert table["v(y)"] == [0.5, 0.499, -1.25e-3]


def test_names_with_the_scale_and_in_capitals():
    assert read_table(CASES / "good.txt", ["time", "V(A)", "V(Y)"])["v(a)"] == [0.0, 0.25, 0.5]


@pytest.mark.parametrize("name, names, message", [
    ("missing.txt", ["v(a)", "v(y)"], "ngspice wrote no data"),
    ("empty.txt", ["v(a)", "v(y)"], "empty"),
    ("heading_only.txt", ["v(a)", "v(y)"], "no rows"),
    ("word.txt", ["v(a)", "v(y)"], r"word.txt:3: not a row of numbers"),
    ("columns.txt", ["v(a)", "v(y)"], r"columns.txt:3: 2 values where the heading has 3"),
    ("nan.txt", ["v(a)", "v(y)"], r"nan.txt:3: a value is not finite"),
    ("heading.txt", ["v(a)", "v(y)"], r"columns \['time', 'v\(a\)', 'v\(z\)'\]"),
    ("good.txt", ["v(y)", "v(a)"], "expected"),
    ("good.txt", ["v(a)"], "expected"),
], ids=["missing", "empty", "heading only", "word", "column count", "nan", "wrong heading", "order", "one short"])
def test_bad_table_fails(name, names, message):
    with pytest.raises(SpiceError, match=message):
        read_table(CASES / name, names)


# locked limits

def test_limits_of_the_project():
    found = corners()
    assert {"tt", "ss"} <= set(found)
    assert found["tt"] == TT
    assert found["ss"] == Corner("ss", "ss", 0.5, 25.0)
    assert options() == "gmin=1e-15"


@pytest.mark.parametrize("text, call, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n', options, r"no \[spice\] options"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n[spice]\noptions = 1\n', options,
     r"no \[spice\] options"),
    ('[spice]\noptions = "gmin=1e-15"\n', corners, "no corner"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', corners, "lacks a name, process, vdd or temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "half"\ntemp = 25\n', corners, "lacks a name"),
    ('[spice\noptions = "gmin=1e-15"\n', options, "limits.toml"),
    ('[[corner]]\nname = tt\n', corners, "limits.toml"),
], ids=["no options", "options not text", "no corner", "no vdd", "vdd a word", "garbled options", "garbled corner"])
def test_bad_limits_fail(tmp_path, text, call, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        call(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="no limits file"):
        corners(tmp_path / "limits.toml")


# process kit

def test_models_found_through_pdk_root():
    expected = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models() == expected
    assert expected.is_file()
    assert "set ngbehavior=hsa" in spinit()


def test_models_follow_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert models() == library
    assert f'.lib "{library}" tt' in header(TT)


def test_no_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no process kit nokit"):
        models("nokit")
    with pytest.raises(KitError, match="no process kit nokit"):
        spinit("nokit")


def test_kit_without_models(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no combined model library"):
        models("nokit")
    with pytest.raises(SpiceError, match="no ngspice start-up file"):
        spinit("nokit")


def test_header_lines():
    lines = header(TT, "method=gear")
    assert lines[0] == "* dovik at tt, 0.5 V, 25 C"
    assert lines[1:] == [f'.lib "{models()}" tt', ".temp 25", ".option gmin=1e-15 method=gear", ".param vdd=0.5"]


# sessions against a stand-in for ngspice

CIRCUIT = ["r1 a 0 1k", "v1 a 0 {vdd}"]


def fake(tmp_path, *branches, start=""):
    """A shell script that answers like ngspice in pipe mode, with extra case branches ahead of the usual ones."""
    path = tmp_path / "fake_ngspice"
    path.write_text("\n".join([
        "#!/bin/sh", "echo $$ > fake.pid", start,
        "while read -r line; do", '  case "$line" in', "    quit) exit 0 ;;", *branches,
        '    "echo "*) echo "${line#echo }" ;;', "    source*) echo 'Circuit: * fake' ;;", "  esac", "done"]) + "\n")
    path.chmod(0o755)
    return str(path)


def fake_pid(folder):
    path = Path(folder) / "fake.pid"
    return int(path.read_text()) if path.is_file() else None


def running(folder):
    pid = fake_pid(folder)
    if pid is None:
        return False
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "run"
    yield path

    # end a stand-in the session left behind
    if running(path):
        os.kill(fake_pid(path), signal.SIGTERM)


def test_fake_session_runs(tmp_path, folder):
    binary = fake(tmp_path, '    "wrdata "*) set -- $line; printf " time v(a)\\n 0 0.5\\n" > "$2" ;;')
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        assert session.op(["v(a)"], "op") == {"time": 0.0, "v(a)": 0.5}
    assert not running(folder)
    assert (folder / "circuit.sp").read_text().splitlines()[-3:] == [*CIRCUIT, ".end"]
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_error_line_at_start(tmp_path, folder):
    binary = fake(tmp_path, "    source*) echo 'Error: unknown subckt: x1 a y dovik__none' ;;")
    with pytest.raises(SpiceError, match="ngspice said 'Error: unknown subckt"):
        Session(TT, folder, CIRCUIT, timeout=10, binary=binary)


def test_error_line_later(tmp_path, folder):
    binary = fake(tmp_path, "    op) echo 'Error: no such vector v(b)' ;;")
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        with pytest.raises(SpiceError, match="ngspice said 'Error: no such vector v\\(b\\)' during 'op'"):
            session.op(["v(b)"], "op")
    assert not running(folder)


@pytest.mark.parametrize("line", ["Error: measure tdelay failed", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Warning: singular matrix:  check node a"])
def test_each_kind_of_failure_message(tmp_path, folder, line):
    binary = fake(tmp_path, f"    tran*) echo '{line}' ;;")
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        with pytest.raises(SpiceError, match="ngspice said"):
            session.tran(1e-9, 1e-6, ["v(a)"], "tran")


def test_no_answer_times_out(tmp_path, folder):
    binary = fake(tmp_path, '    "echo "*) ;;')
    with pytest.raises(SpiceError, match="no answer within 2 s to 'source circuit.sp'"):
        Session(TT, folder, CIRCUIT, timeout=2, binary=binary)
    assert not running(folder)


def test_early_exit(tmp_path, folder):
    binary = fake(tmp_path, start="echo 'ngspice: cannot open display'; exit 3")
    with pytest.raises(SpiceError, match="ngspice (ended|has stopped)"):
        Session(TT, folder, CIRCUIT, timeout=10, binary=binary)


def test_exit_during_a_run(tmp_path, folder):
    binary = fake(tmp_path, "    tran*) exit 1 ;;")
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        with pytest.raises(SpiceError, match="ngspice (ended during 'tran|has stopped)"):
            session.tran(1e-9, 1e-6, ["v(a)"], "tran")


def test_circuit_never_read(tmp_path, folder):
    binary = fake(tmp_path, "    source*) ;;")
    with pytest.raises(SpiceError, match="did not read the circuit"):
        Session(TT, folder, CIRCUIT, timeout=10, binary=binary)
    assert not running(folder)


def test_missing_binary(tmp_path, folder):
    with pytest.raises(SpiceError, match="cannot start"):
        Session(TT, folder, CIRCUIT, timeout=10, binary=str(tmp_path / "none"))


def test_no_data_written(tmp_path, folder):
    binary = fake(tmp_path)
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        with pytest.raises(SpiceError, match="ngspice wrote no data"):
            session.op(["v(a)"], "op")


def test_transient_stopped_short(tmp_path, folder):
    binary = fake(tmp_path, '    "wrdata "*) set -- $line; printf " time v(a)\\n 0 0.5\\n 5e-7 0.5\\n" > "$2" ;;')
    with Session(TT, folder, CIRCUIT, timeout=10, binary=binary) as session:
        with pytest.raises(SpiceError, match="stopped at 5e-07 s, short of 1e-06 s"):
            session.tran(1e-9, 1e-6, ["v(a)"], "tran")


def test_failed_start_leaves_no_process(tmp_path, folder):
    binary = fake(tmp_path, "    source*) echo 'Error: unknown subckt: x1 a y dovik__none' ;;")
    with pytest.raises(SpiceError):
        Session(TT, folder, CIRCUIT, timeout=10, binary=binary)
    assert not running(folder)


# one real session on the kit's models

def test_inverter_operating_points(tmp_path):
    ports = subckt_ports(INVERTER, "dovik__inv_1")
    nets = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    circuit = [f'.include "{INVERTER}"', ".param level=0", "vs vdd 0 {vdd}", "va a 0 {level}",
               f"x1 {' '.join(nets[port] for port in ports)} dovik__inv_1"]
    with Session(corners()["tt"], tmp_path, circuit, timeout=120) as session:
        low = session.op(["v(y)", "i(vs)"], "low")
        session.alterparam(level=0.5)
        high = session.op(["v(y)", "i(vs)"], "high")
        process = session.process
    assert process.poll() is not None
    assert low["v(y)"] == pytest.approx(0.5, abs=1e-3)
    assert high["v(y)"] == pytest.approx(0.0, abs=1e-3)

    # leakage only, drawn from the supply
    for point in (low, high):
        assert -1e-9 < point["i(vs)"] < 0


def test_alter_moves_a_ramp_and_a_load_in_place(tmp_path):
    ports = subckt_ports(INVERTER, "dovik__inv_1")
    nets = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    circuit = [f'.include "{INVERTER}"', "vs vdd 0 {vdd}", "va a 0 pwl(0 0 1e-9 0 2.1e-8 0.5)", "cl y 0 2e-15",
               f"x1 {' '.join(nets[port] for port in ports)} dovik__inv_1"]

    def delay(session, name):
        table = session.tran(1e-10, 2e-6, ["v(a)", "v(y)"], name, maximum=2e-9)
        time = np.array(table["time"])
        return (crossings(time, np.array(table["v(y)"]), 0.25, "fall")[-1]
                - crossings(time, np.array(table["v(a)"]), 0.25, "rise")[-1])

    with Session(corners()["tt"], tmp_path, circuit, timeout=120) as session:
        first = delay(session, "first")
        session.alter({"cl": 8e-15})
        loaded = delay(session, "loaded")
        session.alter({"@va[pwl]": [0, 0, 1e-9, 0, 1.61e-7, 0.5]})
        slow = delay(session, "slow")
        usage = session.usage()
        with pytest.raises(SpiceError, match="@device\\[parameter\\]"):
            session.alter({"va": [0, 0.5]})
    assert usage["cpu_s"] > 0 and usage["peak_mb"] > 10
    assert session.usage() == usage

    # four times the load takes longer, and a slower ramp longer again
    assert 1.5 * first < loaded < slow


@pytest.mark.parametrize("line, tried", [
    ("Warning: Dynamic gmin stepping failed", True),
    ("gmin stepping failed", True),
    ("  source stepping failed", True),
    ("Warning: source stepping failed", True),
    ("Error: gmin stepping failed", False),
    ("gmin stepping failed, run aborted", False),
    ("run simulation(s) aborted", False),
])
def test_a_failed_step_is_one_try_and_anything_more_is_an_error(line, tried):
    from dovik.spice.session import ERROR, STEPPING
    assert ERROR.search(line)
    assert bool(STEPPING.match(line)) is tried


def test_named_corners_keep_the_order_given():
    from dovik.spice.session import named_corners
    assert [corner.name for corner in named_corners(["ss", "tt"])] == ["ss", "tt"]
    assert [corner.name for corner in named_corners(["tt", "ss"])] == ["tt", "ss"]


@pytest.mark.parametrize("names, message", [
    ([], "no corner named; the limits have tt"),
    (["nokit"], "no corner nokit in the limits"),
    (["tt", "nokit"], "no corner nokit in the limits"),
    (["ss", "ss"], "corner ss is named more than once"),
])
def test_named_corners_refuse_none_unknown_and_twice(names, message):
    from dovik.spice.session import named_corners
    with pytest.raises(SpiceError, match=message):
        named_corners(names)
