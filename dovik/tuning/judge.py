"""DRC and LVS of a batch of candidates by signoff, on a configuration written for that batch."""

import json
import subprocess
from pathlib import Path

from ..layout.template import SITE

CHECKS = ("drc", "lvs")
TIMEOUT = 1800


class JudgeError(RuntimeError):
    pass


def configuration_name(run, worker, batch):
    """signoff empties build/signoff/<name>/ at every run, so no two batches, nor two runs, may share a name."""
    return f"tune-{run}-w{worker}-b{batch}"


def write_configuration(path, name, cells, views, tap):
    """A cells configuration over the candidates' views; views is the folder with gds/, cdl/ and lef/."""
    views = Path(views)
    listed = ", ".join(f'"{cell}"' for cell in [*cells, tap])
    text = "\n".join([
        f"# DRC and LVS of one tuning batch, written by dovik.tuning",
        f'name = "{name}"',
        'kind = "cells"',
        'kit = "sky130"',
        "",
        "[library]",
        f"cells = [{listed}]",
        f'layout = "{views}/gds/{{cell}}.gds"',
        f'schematic = "{views}/cdl/{{cell}}.cdl"',
        f'lef = ["{views}/lef/{{cell}}.lef", "{views}/lef/{SITE}.lef"]',
        f'tap = "{tap}"',
        ""])
    Path(path).write_text(text)
    return Path(path)


def run_signoff(configuration, name, root=".", timeout=TIMEOUT, binary="signoff"):
    """signoff run --only drc,lvs; returns the parsed report. The verdict line is not trusted, the report is."""
    root = Path(root)
    report = root / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    try:
        done = subprocess.run([binary, "run", str(configuration), "--only", ",".join(CHECKS)], cwd=root,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except OSError as error:
        raise JudgeError(f"cannot start {binary}: {error}") from None
    except subprocess.TimeoutExpired:
        raise JudgeError(f"{configuration}: signoff gave no verdict within {timeout} s") from None
    (Path(configuration).parent / "signoff.log").write_text(done.stdout)
    if not report.is_file():
        raise JudgeError(f"{configuration}: signoff wrote no report (status {done.returncode})")
    return read_report(report)


def read_report(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise JudgeError(f"{path}: {error}") from None


def verdicts(report, candidates, where="report"):
    """{candidate: {check: 'pass' or the failing item's text}} for the drc and lvs items of every candidate.

    An item present and failed rejects its candidate. A report without its verdict, without a check, without an
    item for a listed candidate, or with an item that signoff could not judge stops the run.
    """
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or not report["verdict"]:
        raise JudgeError(f"{where}: no verdict")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise JudgeError(f"{where}: no checks")
    found = {candidate: {} for candidate in candidates}
    for check in CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise JudgeError(f"{where}: no {check} check with items")
        for candidate in candidates:
            mine = []
            for item in entry["items"]:
                if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                    raise JudgeError(f"{where}: {check} item {item!r} has no name")
                if item["name"] == candidate or item["name"].startswith(candidate + "/"):
                    mine.append(item)
            if not any(item["name"] == candidate for item in mine):
                raise JudgeError(f"{where}: no {check} item for {candidate}")
            failed = []
            for item in mine:
                status = item.get("status")
                if status == "fail":
                    failed.append(f"{item['name']}: {item.get('text', '')}".strip())
                elif status != "pass":
                    raise JudgeError(f"{where}: {check} item {item['name']} has status {status!r}, neither pass nor fail")
            found[candidate][check] = "; ".join(failed) if failed else "pass"
    return found
