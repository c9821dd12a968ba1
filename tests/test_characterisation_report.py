import json

import pytest

from dovik.characterisation.report import report

SESSION = {"corner": "tt", "transients": 53, "cpu_s": 300.0, "peak_mb": 444.4, "fixtures": 6, "steps_per_run": 500,
           "points_per_transient": 531.3, "wall_s": 320.0,
           "cpu_by_command_s": {"source": 8.2, "tran": 280.0, "alter": 2.5, "option": 0.4, "save": 0.0},
           "ngspice": {"iterations": 5000.0, "accepted": 2000.0, "rejected": 50.0, "timepoints": 2050.0,
                       "equations": 600.0, "analysis_s": 200.0, "load_s": 140.0, "factor_s": 20.0, "solve_s": 10.0,
                       "trunc_s": 8.0}}


def result(name, arcs, leakage):
    table = [[100.0] * 7 for _ in range(7)]
    return {"cell": name, "kind": "logic", "figures": {"fo4_ns": 127.7},
            "arcs": [{"pin": pin, "output_edge": edge, "side": {}, "delay_ns": table} for pin, edge in arcs],
            "leakage": [{"when": when, "power_pw": power} for when, power in leakage]}


def folder(tmp_path, session=SESSION):
    corner = tmp_path / "tt"
    corner.mkdir()
    (corner / "session.json").write_text(json.dumps(session))
    (corner / "dovik__inv_1.json").write_text(json.dumps(
        result("dovik__inv_1", [("A", "fall"), ("A", "rise")], [("!A", 1.5), ("A", 1.2)])))
    (corner / "dovik__nor2_1.json").write_text(json.dumps(
        result("dovik__nor2_1", [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")],
               [("!A&!B", 2.0), ("!A&B", 1.0), ("A&!B", 1.0), ("A&B", 0.5)])))
    return tmp_path


def row(text, first):
    return next(line for line in text.splitlines() if line.startswith(first))


def test_session_figures_by_hand(tmp_path):
    text = report(folder(tmp_path), ["tt"])
    cells = row(text, "| tt | 127.7").split(" | ")
    # 300 CPU s over two logic cells, and 5000 iterations over 2000 accepted points
    assert cells[4:10] == ["stop/500", "531", "2.50", "444", "300.0", "150.0"]
    split = row(text, "| tt | 8.2").split(" | ")
    assert split[2:9] == ["280.0", "2.5", "0.4", "70%", "10%", "5%", "4% |"]
    assert "| tt | 2 | 0.5 | 4 | about 10 |" in text


@pytest.mark.parametrize("missing", ["ngspice", "cpu_by_command_s", "peak_mb"])
def test_a_session_without_its_cost_fails(tmp_path, missing):
    with pytest.raises(KeyError):
        report(folder(tmp_path, {key: value for key, value in SESSION.items() if key != missing}), ["tt"])
