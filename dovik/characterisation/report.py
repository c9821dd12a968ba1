"""The characterisation report, doc/characterisation.md, from the stored results."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from .select import SelectionError, read_result

GENERATOR = "dovik.characterisation.report"
MIDDLE = (3, 3)
COST_REPORT = "build/reports/characterisation_cost.md"

# reference study, section II-B: NOR2 leakage at ab = 00 is almost 10 times that at ab = 11 (180 nm)
STUDY_NOR2_RATIO = 10

# Figures that change from one run of the same inputs to the next. They stay out of the committed documents
# and out of the digest that names a document's inputs, and go into a cost report under build/.
COST_KEYS = frozenset({"cpu_s", "wall_s", "peak_mb", "cpu_by_command_s", "analysis_s", "load_s", "factor_s",
                       "solve_s", "trunc_s"})
DIGEST_DIGITS = 12

SESSION_KEYS = ("transients", "fixtures", "steps_per_run", "points_per_transient", "ngspice", "cpu_s", "peak_mb",
                "wall_s", "cpu_by_command_s")
NGSPICE_KEYS = ("iterations", "accepted", "analysis_s", "load_s", "factor_s", "solve_s", "trunc_s")
COMMANDS = ("source", "tran", "alter", "option")

# the sessions before the step cap and alter, as the committed report of 1f36304 gives them
BEFORE = ("Before the step cap became a share of each table point's own run and the table points moved sources and "
          "loads with alter in place of alterparam and reset, `make lib` at af7f554 took 846.1 CPU s at tt and 876.0 "
          "CPU s at ss for the same 94 fixtures of 11 logic cells, or 76.9 and 79.6 CPU s a cell, and the 46 fixtures "
          "of c5c2f3e took 278 to 351 CPU s a corner. The cap that passes the comparison with half of it (see the "
          "document Step cap) resolves the fast outputs of the slow-input entries, and costs more CPU than the reset "
          "it replaces saves.")


class DigestError(ValueError):
    pass


def without_cost(value):
    if isinstance(value, dict):
        return {key: without_cost(item) for key, item in value.items() if key not in COST_KEYS}
    if isinstance(value, list):
        return [without_cost(item) for item in value]
    return value


def digest_bytes(path):
    """What a document depends on in one input file: a JSON file less its cost figures, any other file whole."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"{path}: missing, so the inputs cannot be digested")
    if path.suffix != ".json":
        return path.read_bytes()
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DigestError(f"{path}: {error}") from None
    return json.dumps(without_cost(data), sort_keys=True).encode()


def input_digest(parts):
    """The first hex digits of a sha256 over (label, file or bytes) pairs, in the order given."""
    parts = list(parts)
    if not parts:
        raise DigestError("no input to digest")
    hasher = hashlib.sha256()
    for label, part in parts:
        data = part if isinstance(part, bytes) else digest_bytes(part)
        hasher.update(f"{label}\n{len(data)}\n".encode())
        hasher.update(data)
    return hasher.hexdigest()[:DIGEST_DIGITS]


def side_text(side):
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "none"


def slowest_sides(result):
    """For each pin and output edge: the side state slowest at the middle entry, how many entries it is slowest at,
    and the spread between side states there."""
    groups = {}
    for arc in result["arcs"]:
        groups.setdefault((arc["pin"], arc["output_edge"]), []).append(arc)
    rows = []
    for (pin, edge), arcs in sorted(groups.items()):
        delays = np.stack([np.array(arc["delay_ns"], float) for arc in arcs])
        winner = delays.argmax(axis=0)
        middle = int(winner[MIDDLE])
        values = delays[:, MIDDLE[0], MIDDLE[1]]
        spread = 100 * (values.max() / values.min() - 1)
        rows.append({"pin": pin, "edge": edge, "sides": len(arcs), "slowest": side_text(arcs[middle]["side"]),
                     "entries": int((winner == middle).sum()), "total": winner.size,
                     "delay_ns": float(values.max()), "spread_pct": float(spread)})
    return rows


def leakage_of(result, when):
    for entry in result["leakage"]:
        if entry["when"] == when:
            return float(entry["power_pw"])
    raise SelectionError(f"{result['cell']}: no leakage state {when}")


def check_session(session, path):
    missing = [key for key in SESSION_KEYS if key not in session]
    missing += [f"ngspice {key}" for key in NGSPICE_KEYS if key not in session.get("ngspice", {})]
    missing += [f"CPU of {key}" for key in COMMANDS if key not in session.get("cpu_by_command_s", {})]
    if missing:
        raise SelectionError(f"{path}: the session record has no {', '.join(missing)}")


def load(char, corners):
    """Each corner's session record and cell results, and the digest of the files they came from."""
    sessions, results, parts = {}, {}, []
    for corner in corners:
        path = Path(char) / corner / "session.json"
        if not path.is_file():
            raise SelectionError(f"{path}: no session record")
        sessions[corner] = json.loads(path.read_text())
        check_session(sessions[corner], path)
        parts.append((f"{corner}/{path.name}", path))
        results[corner] = {}
        for file in sorted((Path(char) / corner).glob("dovik__*.json")):
            results[corner][file.stem] = read_result(file)
            parts.append((f"{corner}/{file.name}", file))
        if "dovik__nor2_1" not in results[corner]:
            raise SelectionError(f"{Path(char) / corner}: no result for dovik__nor2_1")
    return sessions, results, input_digest(parts)


def logic_cells(results):
    return sum(1 for result in results.values() if result["kind"] == "logic")


def report(char, corners, run="`make lib`", cost=COST_REPORT):
    sessions, results, digest = load(char, corners)
    lines = [f"<!-- Generated by {GENERATOR} from {char} -->", "", "# Characterisation", "",
             "Each Liberty corner is characterised by one ngspice session that reads the models once and holds a fixture "
             "for every arc and side state of every cell, each with its own supply. A transient runs every fixture at one "
             "entry of the 7 by 7 table.", "",
             f"The figures come from {run}. This page was written by `python -m {GENERATOR}` from results of digest "
             f"`{digest}`, the first {DIGEST_DIGITS} hex digits of a sha256 over every result file it reads, less "
             "their CPU, memory and wall-clock figures. Those change from run to run, so they are left out of this page "
             f"and kept in `{cost}`, which the same command writes.", "",
             "## Sessions", "",
             "| Corner | FO4 (ns) | Transients | Fixtures | Step cap | Points a transient | Iterations a point |",
             "|---|---|---|---|---|---|---|"]
    for corner, session in sessions.items():
        figures = next(iter(results[corner].values()))["figures"]
        counts = session["ngspice"]
        lines.append(f"| {corner} | {figures['fo4_ns']:.1f} | {session['transients']} | {session['fixtures']} | "
                     f"stop/{session['steps_per_run']} | {session['points_per_transient']:.0f} | "
                     f"{counts['iterations'] / counts['accepted']:.2f} |")
    lines += ["", "## Cells", "", "| Cell | Corner | Fixtures |", "|---|---|---|"]
    for corner in sessions:
        for name, result in results[corner].items():
            lines.append(f"| {name} | {corner} | {len(result['arcs'])} |")

    lines += ["", "## Slowest side state", "",
              "The Liberty table of each arc takes, entry by entry, the slowest of its side states. The table below names the "
              "side state that is slowest at the middle entry (slew and load index 3), the number of the 49 entries at "
              "which the same state is slowest, and the spread of delay between side states there.", "",
              "| Cell | Corner | Input | Output edge | Side states | Slowest | Entries | Delay (ns) | Spread (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in sessions:
        for name, result in results[corner].items():
            for row in slowest_sides(result):
                lines.append(f"| {name} | {corner} | {row['pin']} | {row['edge']} | {row['sides']} | {row['slowest']} | "
                             f"{row['entries']} of {row['total']} | {row['delay_ns']:.1f} | {row['spread_pct']:.1f} |")

    lines += ["", "## Leakage", "", "| Cell | Corner | State | Leakage (pW) |", "|---|---|---|---|"]
    for corner in sessions:
        for name, result in results[corner].items():
            for entry in result["leakage"]:
                state = entry["when"] or "none (no input)"
                lines.append(f"| {name} | {corner} | {state} | {entry['power_pw']:.4g} |")

    lines += ["", "## NOR2 leakage by state", "",
              "The reference study (section II-B) found the leakage of a 2-input NOR gate at ab = 00 almost 10 times that "
              "at ab = 11, in 180 nm. The same comparison for dovik__nor2_1 at 0.5 V is printed here as a "
              "comparison, not a limit.", "",
              "| Corner | AB = 00 (pW) | AB = 11 (pW) | Ratio | Study's ratio |", "|---|---|---|---|---|"]
    for corner in sessions:
        nor2 = results[corner]["dovik__nor2_1"]
        zero, one = leakage_of(nor2, "!A&!B"), leakage_of(nor2, "A&B")
        lines.append(f"| {corner} | {zero:.4g} | {one:.4g} | {zero / one:.3g} | about {STUDY_NOR2_RATIO} |")
    return "\n".join(lines) + "\n"


def cost_report(char, corners, run="`make lib`"):
    """The figures of the same results that change from run to run: CPU, memory and wall-clock time."""
    sessions, results, digest = load(char, corners)
    lines = [f"<!-- Generated by {GENERATOR} from {char} -->", "", "# Characterisation cost", "",
             f"CPU, memory and wall-clock time of the characterisation sessions of {run}, whose results have the digest "
             f"`{digest}` that the characterisation page names. A cell's own CPU time cannot be told apart from the "
             "others' in a session, so the share below splits the session's CPU time by fixture count, and is an "
             "estimate.", "",
             "## Sessions", "",
             "| Corner | Peak memory (MB) | CPU (s) | CPU a cell (s) | Wall (s) |", "|---|---|---|---|---|"]
    for corner, session in sessions.items():
        lines.append(f"| {corner} | {session['peak_mb']:.0f} | {session['cpu_s']:.1f} | "
                     f"{session['cpu_s'] / logic_cells(results[corner]):.1f} | {session['wall_s']:.1f} |")
    lines += ["", "The CPU time of each session splits by ngspice command as below (model load is the circuit's "
              "first reading), and ngspice's own accounting splits the transients' time between device "
              "evaluation (load), matrix factoring and solving, and the truncation-error check.", "",
              "| Corner | Model load (s) | Transients (s) | Alter (s) | Operating points (s) | Load | Factor | Solve | "
              "Truncation |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, session in sessions.items():
        split, counts = session["cpu_by_command_s"], session["ngspice"]
        share = {key: 100 * counts[key] / counts["analysis_s"] for key in ("load_s", "factor_s", "solve_s", "trunc_s")}
        lines.append(f"| {corner} | {split['source']:.1f} | {split['tran']:.1f} | {split['alter']:.1f} | "
                     f"{split['option']:.1f} | "
                     f"{share['load_s']:.0f}% | {share['factor_s']:.0f}% | {share['solve_s']:.0f}% | "
                     f"{share['trunc_s']:.0f}% |")
    lines += ["", BEFORE]
    lines += ["", "## Cells", "", "| Cell | Corner | Fixtures | CPU share (s) |", "|---|---|---|---|"]
    for corner, session in sessions.items():
        for name, result in results[corner].items():
            count = len(result["arcs"])
            lines.append(f"| {name} | {corner} | {count} | {session['cpu_s'] * count / session['fixtures']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--corners", nargs="*", default=["tt", "ss"])
    parser.add_argument("--out", default="doc/characterisation.md")
    parser.add_argument("--cost", default=COST_REPORT, help="the report of CPU, memory and wall-clock time")
    parser.add_argument("--run", default="`make lib`", help="the run that made the results, for the report's text")
    args = parser.parse_args(argv)
    try:
        text = report(args.char, args.corners, args.run, args.cost)
        cost = cost_report(args.char, args.corners, args.run)
    except (SelectionError, DigestError, KeyError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    Path(args.cost).parent.mkdir(parents=True, exist_ok=True)
    Path(args.cost).write_text(cost)
    print(text)
    print(f"report: costs in {args.cost}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
