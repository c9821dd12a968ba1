import copy

import pytest

from dovik.tuning import judge
from dovik.tuning.judge import JudgeError

CANDIDATES = ["dovik__inv_1__t1", "dovik__inv_1__t2"]


def report():
    items = {"drc": [], "lvs": []}
    for name in [*CANDIDATES, "dovik__tap_1"]:
        items["drc"].append({"name": name, "status": "pass", "text": "no violation"})
        items["lvs"].append({"name": name, "status": "pass", "text": "2 devices and 6 ports match"})
        items["lvs"].append({"name": f"{name}/port_order", "status": "pass", "text": "as the LEF's pins"})
    return {"verdict": "PARTIAL", "checks": {check: {"status": "pass", "items": found} for check, found in items.items()}}


def test_clean_report_passes_every_candidate():
    assert judge.verdicts(report(), CANDIDATES) == {name: {"drc": "pass", "lvs": "pass"} for name in CANDIDATES}


@pytest.mark.parametrize("failing", CANDIDATES)
def test_failed_item_rejects_only_its_candidate(failing):
    found = report()
    item = next(item for item in found["checks"]["lvs"]["items"] if item["name"] == f"{failing}/port_order")
    item |= {"status": "fail", "text": "ports differ"}
    verdicts = judge.verdicts(found, CANDIDATES)
    assert verdicts[failing]["lvs"] == f"{failing}/port_order: ports differ"
    other, = [name for name in CANDIDATES if name != failing]
    assert verdicts[other] == {"drc": "pass", "lvs": "pass"} and verdicts[failing]["drc"] == "pass"


def without(found, check, name):
    found["checks"][check]["items"] = [item for item in found["checks"][check]["items"] if item["name"] != name]
    return found


@pytest.mark.parametrize("garble, message", [
    (lambda found: without(found, "drc", CANDIDATES[1]), "no drc item for dovik__inv_1__t2"),
    (lambda found: without(found, "lvs", CANDIDATES[0]), "no lvs item for dovik__inv_1__t1"),
    (lambda found: found["checks"]["lvs"]["items"][0].update(status="maybe"), "status 'maybe'"),
    (lambda found: found["checks"]["drc"]["items"][1].update(status="error"), "status 'error'"),
    (lambda found: found["checks"]["drc"]["items"].append({"status": "fail"}), "has no name"),
    (lambda found: found.pop("verdict"), "no verdict"),
    (lambda found: found["checks"].pop("lvs"), "no lvs check"),
    (lambda found: found.pop("checks"), "no checks"),
], ids=["drc item missing", "lvs item missing", "unknown status", "not judged", "nameless item", "no verdict",
        "no lvs", "no checks"])
def test_incomplete_or_garbled_report_stops(garble, message):
    found = copy.deepcopy(report())
    garble(found)
    with pytest.raises(JudgeError, match=message):
        judge.verdicts(found, CANDIDATES)


def test_unreadable_report_stops(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    with pytest.raises(JudgeError, match="report.json"):
        judge.read_report(path)
    with pytest.raises(JudgeError):
        judge.read_report(tmp_path / "none.json")


def test_each_worker_and_batch_gets_its_own_configuration():
    names = {judge.configuration_name("inv_1", worker, batch) for worker in (0, 1) for batch in (3, 4)}
    assert len(names) == 4
    assert judge.configuration_name("inv_1", 0, 3) != judge.configuration_name("nand2_1", 0, 3)


def test_configuration_names_itself_and_every_cell(tmp_path):
    path = judge.write_configuration(tmp_path / "batch.toml", "tune-inv_1-w1-b2", CANDIDATES, "build/runs/x/views",
                                     "dovik__tap_1")
    text = path.read_text()
    assert 'name = "tune-inv_1-w1-b2"' in text
    assert 'cells = ["dovik__inv_1__t1", "dovik__inv_1__t2", "dovik__tap_1"]' in text
    assert 'layout = "build/runs/x/views/gds/{cell}.gds"' in text
