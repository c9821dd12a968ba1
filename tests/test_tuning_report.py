import json
from pathlib import Path

import pytest

from dovik.tuning.report import ReportError, change_pct, choice_at, document, read_log, rescored

WORKLOAD = {"stages": 6, "fanout": 4, "fo4_per_cycle": 10, "system_multiple": 100, "corner": "tt", "delay_cap": 1.0,
            "margin_floor_mv": 1.0}


def entry(index, energy, status="feasible", delay=120.0, pareto=False):
    found = {"index": index, "widths": {"nfet": 0.42 + 0.055 * index, "pfet": 0.96}, "status": status,
             "verdicts": {"area": "pass", "drc": "pass", "lvs": "pass", "margin": "pass",
                          "delay": "pass" if status == "feasible" else "over the cap"},
             "area_um2": 5.6304, "cpu_s": {"judge": 2.0, "score": 10.0}, "pareto": pareto}
    if status in ("feasible", "infeasible"):
        found |= {"delay_ns": delay, "switching_fj": 1.0, "leakage_pw": 2.0, "least_margin_mv": 30.0,
                  "e_op_fj": energy}
    return found


def write(path, entries, chosen):
    header = {"generator": "dovik.tuning", "cell": "inv_1", "command": "python -m dovik.tuning inv_1",
              "workload": WORKLOAD, "method": "differential evolution", "stopped": "the count limit", "seed": 1, "limit": len(entries),
              "lattice_points": 132, "fo4_ns": 126.0, "system_leakage_pw": 1290.0, "start_delay_ns": 126.0,
              "sites_cap": 3, "candidates": len(entries), "chosen": chosen, "wall_s": 10}
    path.write_text("\n".join(json.dumps(line) for line in [header, *entries]) + "\n")
    return path


def test_change_by_hand():
    assert change_pct(10.0, 9.0) == pytest.approx(-10.0)
    assert change_pct(8.0, 10.0) == pytest.approx(25.0)


def test_document_gives_the_change_and_the_pareto_set(tmp_path):
    path = write(tmp_path / "inv_1.jsonl", [entry(0, 10.0), entry(1, 9.0, pareto=True), entry(2, 8.0, "infeasible"),
                                            entry(3, None, "rejected")], 1)
    text = document({"inv_1": read_log(path)}, "a test")
    assert "| inv_1 | 10.0000 | 9.0000 | -10.00% | 4 | 0 | 1 |" in text
    assert "Every tuned cell found a better point than its start." in text
    assert "1 were feasible" not in text and "2 were feasible, 1 were scored and infeasible, 1 were rejected" in text
    assert "| Pareto, chosen | 1 |" in text
    assert "Not tuned yet: nand2_1, nor2_1, aoi21_1, oai21_1, nand3_1, nor3_1, aoi22_1, oai22_1, inv_4, buf_2." in text


@pytest.mark.parametrize("chosen, miss", [(0, "inv_1: no candidate beat the starting point"),
                                          (None, "inv_1: no candidate was feasible")])
def test_cells_without_a_better_point_are_misses(tmp_path, chosen, miss):
    entries = [entry(0, 10.0, "feasible" if chosen == 0 else "infeasible"), entry(1, 11.0, "infeasible")]
    text = document({"inv_1": read_log(write(tmp_path / "inv_1.jsonl", entries, chosen))}, "a test")
    assert f"- {miss}" in text


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:2] + ["{ not json"], "Expecting"),
    (lambda lines: lines[:-1], "1 candidates, where the header counts 2"),
    (lambda lines: [lines[0], lines[2], lines[1]], "not numbered"),
    (lambda lines: [lines[0].replace("dovik.tuning", "other"), *lines[1:]], "does not name the tuner"),
    (lambda lines: [*lines[:2], lines[2].replace('"e_op_fj": 11.0', '"e_op_fj": "low"')], "e_op_fj 'low' is not"),
    (lambda lines: [*lines[:2], lines[2].replace('"infeasible"', '"maybe"')], "status 'maybe'"),
    (lambda lines: [], "the log is empty"),
], ids=["garbled", "short", "order", "generator", "word", "status", "empty"])
def test_garbled_log_fails(tmp_path, garble, message):
    path = write(tmp_path / "inv_1.jsonl", [entry(0, 10.0), entry(1, 11.0, "infeasible")], 0)
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(ReportError, match=message):
        read_log(path)
    with pytest.raises(ReportError, match="no tuning log"):
        read_log(tmp_path / "none.jsonl")


# the choice against m

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("multiple", [1, 1000])
def test_logged_candidate_scored_again_at_another_m_by_hand(multiple):
    header, entries = read_log(ROOT / "tuning" / "inv_1.jsonl")
    entry = entries[header["chosen"]]
    start = entries[0]
    # E_op = D·E_sw + (D·d + 10·FO4)·(D·P_leak + m·D·P_leak,start), with ns times pW in 1e-6 fJ
    cycle = 6 * entry["delay_ns"] + 10 * header["fo4_ns"]
    expected = 6 * entry["switching_fj"] + cycle * (6 * entry["leakage_pw"] + multiple * 6 * start["leakage_pw"]) * 1e-6
    assert rescored(header, entries, multiple)[entry["index"]] == pytest.approx(expected, rel=1e-12)
    assert rescored(header, entries, 100)[entry["index"]] == pytest.approx(entry["e_op_fj"], rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_moves_with_m_in_either_order(tmp_path, order):
    # a fast point against a slower one that switches and leaks less
    fast, frugal = entry(1, 0.0, delay=100.0), entry(2, 0.0, delay=119.0)
    fast |= {"switching_fj": 0.9, "leakage_pw": 2.0}
    frugal |= {"switching_fj": 0.8, "leakage_pw": 1.0}
    entries = [entry(0, 10.0, delay=120.0), *[fast, frugal][::order]]
    for index, found in enumerate(entries):
        found["index"] = index
    header, found = read_log(write(tmp_path / "inv_1.jsonl", entries, 1))
    assert choice_at(header, found, 1)[0]["delay_ns"] == 119.0
    assert choice_at(header, found, 1000)[0]["delay_ns"] == 100.0


# cost by stage

def costed(index, energy, status="feasible", cpu=(2.0, 1.0, 30.0, 12.0), peak=800.0):
    found = entry(index, energy, status)
    found["cpu_s"] = dict(zip(("judge", "extraction", "testbed", "margins"), cpu))
    found["peak_mb"] = peak
    return found


def cost_row(text, label="inv_1"):
    row, = [line for line in text.splitlines() if line.startswith(f"| {label} |") and "CPU" not in line
            and line.count("|") == 7]
    return row


def test_cost_table_gives_the_mean_by_stage_and_the_largest_session(tmp_path):
    entries = [costed(0, 10.0), costed(1, 9.0, cpu=(4.0, 3.0, 50.0, 20.0), peak=900.0),
               costed(2, None, "rejected", cpu=(6.0, 0.0, 0.0, 0.0), peak=900.0)]
    text = document({"inv_1": read_log(write(tmp_path / "inv_1.jsonl", entries, 1))}, "a test")
    assert cost_row(text) == "| inv_1 | 4.0 | 2.0 | 40.0 | 16.0 | 900 |"


@pytest.mark.parametrize("peaks", [(700.0, 950.0), (950.0, 700.0)])
def test_largest_session_in_either_order(tmp_path, peaks):
    entries = [costed(0, 10.0, peak=peaks[0]), costed(1, 9.0, peak=peaks[1])]
    text = document({"inv_1": read_log(write(tmp_path / "inv_1.jsonl", entries, 1))}, "a test")
    assert cost_row(text).endswith("| 950 |")


def test_old_log_without_stages_is_not_recorded_and_never_zero(tmp_path):
    text = document({"inv_1": read_log(write(tmp_path / "inv_1.jsonl", [entry(0, 10.0), entry(1, 9.0)], 1))},
                    "a test")
    assert cost_row(text) == "| inv_1 | 2.0 | not recorded | not recorded | not recorded | not recorded |"
    assert "Judging and scoring took 12.0 CPU s per scored candidate" in text


@pytest.mark.parametrize("change, message", [
    (lambda found: found["cpu_s"].pop("testbed"), "candidate 1 lacks cpu_s testbed, which other candidates record"),
    (lambda found: found.pop("peak_mb"), "candidate 1 lacks peak_mb"),
    (lambda found: found.update(peak_mb="large"), "peak_mb 'large' is not a number"),
    (lambda found: found["cpu_s"].update(margins=-1.0), "cpu_s margins -1.0 is not a number of zero or more"),
], ids=["one stage missing", "one peak missing", "peak word", "negative"])
def test_garbled_cost_fails(tmp_path, change, message):
    entries = [costed(0, 10.0), costed(1, 9.0)]
    change(entries[1])
    logs = {"inv_1": read_log(write(tmp_path / "inv_1.jsonl", entries, 1))}
    with pytest.raises(ReportError, match=message):
        document(logs, "a test")


# the Pareto set's status and the delay cap

def test_a_pareto_point_over_the_delay_cap_says_so(tmp_path):
    over = entry(2, 8.0, "infeasible", delay=130.0, pareto=True)
    over["verdicts"]["delay"] = "130.000 ns over the cap of 126.000 ns"
    path = write(tmp_path / "inv_1.jsonl", [entry(0, 10.0), entry(1, 9.0, pareto=True), over], 1)
    text = document({"inv_1": read_log(path)}, "a test")
    assert "has 2 points, and one of them fails a check that the last column names." in text
    rows = [line for line in text.splitlines() if line.startswith("| Pareto")]
    assert rows[0].startswith("| Pareto, chosen | 1 |") and rows[0].endswith("| feasible |")
    assert rows[1].startswith("| Pareto | 2 |") and rows[1].endswith("| over the delay cap |")


def test_a_pareto_set_of_feasible_points_says_so(tmp_path):
    path = write(tmp_path / "inv_1.jsonl", [entry(0, 10.0, pareto=True), entry(1, 9.0, pareto=True)], 1)
    assert "has 2 points, all of them feasible." in document({"inv_1": read_log(path)}, "a test")


def test_an_infeasible_entry_that_fails_nothing_stops():
    from dovik.tuning.report import status_text
    odd = entry(2, 8.0, "infeasible")
    odd["verdicts"]["delay"] = "pass"
    with pytest.raises(ReportError, match="fails no check"):
        status_text(odd)


def test_the_plot_draws_the_delay_cap(tmp_path, monkeypatch):
    from dovik.tuning import report
    drawn = {}

    def keep(figure, path, generator):
        drawn[Path(path).name] = figure
        return path

    monkeypatch.setattr(report, "save", keep)
    path = write(tmp_path / "inv_1.jsonl", [entry(0, 10.0), entry(1, 9.0, delay=110.0)], 1)
    header, entries = read_log(path)
    header["workload"] = {**header["workload"], "delay_cap": 1.05}
    report.plot({"inv_1": (header, entries)}, tmp_path)
    axes = drawn["tuning_energy_delay.png"].axes[0]
    vertical = [line.get_xdata()[0] for line in axes.get_lines() if line.get_label() == "delay cap"]
    assert vertical == [pytest.approx(1.05 * 126.0)]
