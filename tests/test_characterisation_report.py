import json

import pytest

from dovik.characterisation.report import cost_report, main, report
from dovik.digest import DigestError, input_digest, without_cost
from dovik.characterisation.select import SelectionError

SESSION = {"corner": "tt", "transients": 53, "cpu_s": 300.0, "peak_mb": 444.4, "fixtures": 6, "steps_per_run": 500,
           "points_per_transient": 531.3, "wall_s": 320.0,
           "cpu_by_command_s": {"source": 8.2, "tran": 280.0, "alter": 2.5, "option": 0.4, "save": 0.0},
           "ngspice": {"iterations": 5000.0, "accepted": 2000.0, "rejected": 50.0, "timepoints": 2050.0,
                       "equations": 600.0, "analysis_s": 200.0, "load_s": 140.0, "factor_s": 20.0, "solve_s": 10.0,
                       "trunc_s": 8.0}}


def result(name, arcs, leakage, kind="logic"):
    table = [[100.0] * 7 for _ in range(7)]
    return {"cell": name, "kind": kind, "figures": {"fo4_ns": 127.7},
            "arcs": [{"pin": pin, "output_edge": edge, "side": {}, "delay_ns": table} for pin, edge in arcs],
            "leakage": [{"when": when, "power_pw": power} for when, power in leakage],
            "session": {"transients": 53, "cpu_s": 300.0, "wall_s": 320.0}}


def folder(tmp_path, session=SESSION):
    corner = tmp_path / "tt"
    corner.mkdir(parents=True)
    (corner / "session.json").write_text(json.dumps(session))
    (corner / "dovik__inv_1.json").write_text(json.dumps(
        result("dovik__inv_1", [("A", "fall"), ("A", "rise")], [("!A", 1.5), ("A", 1.2)])))
    (corner / "dovik__nor2_1.json").write_text(json.dumps(
        result("dovik__nor2_1", [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")],
               [("!A&!B", 2.0), ("!A&B", 1.0), ("A&!B", 1.0), ("A&B", 0.5)])))
    (corner / "dovik__tie_1.json").write_text(json.dumps(result("dovik__tie_1", [], [("", 0.0)], kind="tie")))
    return tmp_path


def row(text, first):
    return next(line for line in text.splitlines() if line.startswith(first))


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_session_figures_by_hand(tmp_path):
    char = folder(tmp_path)
    text = report(char, ["tt"])
    # 5000 iterations over 2000 accepted points
    assert row(text, "| tt | 127.7").split(" | ")[4:] == ["stop/500", "531", "2.50 |"]
    assert "| tt | 2 | 0.5 | 4 | about 10 |" in text
    cost = cost_report(char, ["tt"])
    # 300 CPU s over two logic cells, and ngspice's analysis time split by its own accounting
    assert row(cost, "| tt | 444").split(" | ")[1:] == ["444", "300.0", "150.0", "320.0 |"]
    split = row(cost, "| tt | 8.2").split(" | ")
    assert split[2:9] == ["280.0", "2.5", "0.4", "70%", "10%", "5%", "4% |"]
    assert "| dovik__nor2_1 | tt | 4 | 200.0 |" in cost


def test_page_holds_no_time_and_names_its_cost_report(tmp_path):
    text = report(folder(tmp_path), ["tt"], cost="build/reports/characterisation_cost.md")
    for word in ("CPU (s)", "Wall", "Peak memory", "300.0", "320.0", "444", "revision", "dirty"):
        assert word not in text
    assert "kept in `build/reports/characterisation_cost.md`" in text


def test_input_without_a_state_is_named(tmp_path):
    assert "| dovik__tie_1 | tt | none (no input) | 0 |" in report(folder(tmp_path), ["tt"])


@pytest.mark.parametrize("missing", ["ngspice", "cpu_by_command_s", "peak_mb", "wall_s", "fixtures"])
def test_a_session_without_its_cost_fails(tmp_path, missing):
    char = folder(tmp_path, {key: value for key, value in SESSION.items() if key != missing})
    for writer in (report, cost_report):
        with pytest.raises(SelectionError, match=f"the session record has no {missing}"):
            writer(char, ["tt"])


def test_a_session_without_an_ngspice_count_fails(tmp_path):
    session = json.loads(json.dumps(SESSION))
    del session["ngspice"]["accepted"]
    with pytest.raises(SelectionError, match="no ngspice accepted"):
        report(folder(tmp_path, session), ["tt"])


# the same results give the same bytes, and the digest follows the figures alone

def written(char, out):
    assert main(["--char", str(char), "--corners", "tt", "--out", str(out / "page.md"),
                 "--cost", str(out / "cost.md")]) == 0
    return (out / "page.md").read_bytes(), (out / "cost.md").read_bytes()


def digest_of(text):
    return text.split("digest `")[1].split("`")[0]


def test_writing_twice_gives_the_same_bytes(tmp_path):
    char = folder(tmp_path / "char")
    out = tmp_path / "out"
    out.mkdir()
    assert written(char, out) == written(char, out)


def test_cost_figures_change_the_cost_report_alone(tmp_path):
    char = folder(tmp_path / "char")
    out = tmp_path / "out"
    out.mkdir()
    page, cost = written(char, out)

    def slower(data):
        data["cpu_s"], data["wall_s"], data["peak_mb"] = 310.0, 400.0, 450.0
        data["cpu_by_command_s"]["tran"] = 290.0
        data["ngspice"]["load_s"] = 150.0

    edit(char / "tt" / "session.json", slower)
    edit(char / "tt" / "dovik__inv_1.json", lambda data: data["session"].update(cpu_s=310.0))
    again, cost_again = written(char, out)
    assert again == page
    assert cost_again != cost
    assert digest_of(cost_again.decode()) == digest_of(page.decode())


@pytest.mark.parametrize("change", [
    lambda data: data["arcs"][0]["delay_ns"][3].__setitem__(3, 101.0),
    lambda data: data["leakage"][0].update(power_pw=1.6),
    lambda data: data["session"].update(transients=54),
], ids=["delay", "leakage", "transients"])
def test_a_changed_result_changes_the_digest(tmp_path, change):
    char = folder(tmp_path)
    before = digest_of(report(char, ["tt"]))
    edit(char / "tt" / "dovik__inv_1.json", change)
    after = digest_of(report(char, ["tt"]))
    assert len(before) == len(after) == 12 and before != after


def test_digest_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(DigestError, match="missing"):
        input_digest([("a", tmp_path / "nothing.json")])
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(DigestError, match="bad.json"):
        input_digest([("a", tmp_path / "bad.json")])
    with pytest.raises(DigestError, match="no input"):
        input_digest([])


def test_digest_follows_labels_order_and_content(tmp_path):
    (tmp_path / "a.txt").write_text("one")
    (tmp_path / "b.txt").write_text("two")
    both = input_digest([("a", tmp_path / "a.txt"), ("b", tmp_path / "b.txt")])
    assert both == input_digest([("a", b"one"), ("b", b"two")])
    assert both != input_digest([("b", tmp_path / "b.txt"), ("a", tmp_path / "a.txt")])
    assert both != input_digest([("a", b"one"), ("c", b"two")])
    # a shifted boundary between two parts is a different input
    assert input_digest([("a", b"on"), ("b", b"etwo")]) != both


def test_cost_keys_go_at_every_depth():
    data = {"cpu_s": 1.0, "stop_s": 2e-6, "cells": [{"session": {"peak_mb": 3.0, "points": [500]}}]}
    assert without_cost(data) == {"stop_s": 2e-6, "cells": [{"session": {"points": [500]}}]}


def test_missing_corner_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "page.md"
    assert main(["--char", str(tmp_path), "--corners", "tt", "--out", str(out), "--cost", str(tmp_path / "c.md")]) == 1
    assert "no session record" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "c.md").exists()
