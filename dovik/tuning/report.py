"""doc/tuning.md from the committed tuning logs, with a plot of E_op against d for each cell under build/."""

import argparse
import json
import math
import sys
from pathlib import Path

from ..cell import DescriptionError, load_all
from .chosen import FOLDER

GENERATOR = "dovik.tuning.report"
CENTRAL = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1")


class ReportError(ValueError):
    pass


def read_log(path):
    """Header and entries of a tuning log; a missing or garbled line stops."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no tuning log")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise ReportError(f"{path}: the log is empty")
    try:
        records = [json.loads(line) for line in lines]
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not records or records[0].get("generator") != "dovik.tuning":
        raise ReportError(f"{path}: the first line does not name the tuner")
    header, entries = records[0], records[1:]
    if len(entries) != header.get("candidates"):
        raise ReportError(f"{path}: {len(entries)} candidates, where the header counts {header.get('candidates')}")
    if [entry.get("index") for entry in entries] != list(range(len(entries))):
        raise ReportError(f"{path}: the candidates are not numbered 0 to {len(entries) - 1} in order")
    for entry in entries:
        if entry.get("status") in ("feasible", "infeasible"):
            for key in ("delay_ns", "switching_fj", "leakage_pw", "e_op_fj", "least_margin_mv", "area_um2"):
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ReportError(f"{path}: candidate {entry['index']}: {key} {value!r} is not a number")
        elif entry.get("status") not in ("rejected", "over area"):
            raise ReportError(f"{path}: candidate {entry.get('index')}: status {entry.get('status')!r}")
    return header, entries


def change_pct(start, chosen):
    return 100 * (chosen - start) / start


def counts(entries):
    found = {status: 0 for status in ("feasible", "infeasible", "rejected", "over area")}
    for entry in entries:
        found[entry["status"]] += 1
    reasons = {}
    for entry in entries:
        if entry["status"] == "infeasible":
            for check, verdict in entry["verdicts"].items():
                if verdict not in ("pass", "no cap"):
                    reasons[check] = reasons.get(check, 0) + 1
    return found, reasons


def widths_text(widths):
    return ", ".join(f"{group} {value:g}" for group, value in widths.items())


def point_row(label, entry):
    return (f"| {label} | {entry['index']} | {widths_text(entry['widths'])} | {entry['delay_ns']:.2f} | "
            f"{entry['switching_fj']:.4f} | {entry['leakage_pw']:.4f} | {entry['area_um2']:.3f} | "
            f"{entry['least_margin_mv']:.1f} | {entry['e_op_fj']:.4f} |")


POINT_HEADING = ["| Point | Candidate | Widths (um) | d (ns) | E_sw (fJ) | P_leak (pW) | Area (um2) | Least margin (mV) "
                 "| E_op (fJ) |", "|---|---|---|---|---|---|---|---|---|"]


def cell_section(name, header, entries):
    start = entries[0]
    best = entries[header["chosen"]] if header["chosen"] is not None else None
    found, reasons = counts(entries)
    cpu = [entry["cpu_s"]["judge"] + entry["cpu_s"]["score"] for entry in entries if entry["status"] in
           ("feasible", "infeasible")]
    workload = header["workload"]
    cap = "set aside" if workload["delay_cap"] is None else f"{workload['delay_cap']:g} times the start's d"
    lines = [f"## {name}", "",
             f"The run was `{header['command']}`, by {header['method']} over the {header['lattice_points']} points "
             f"of the lattice with seed {header['seed']}, limited to {header['limit']} candidates, and it stopped at "
             f"{header['stopped']}. It took "
             f"{header['wall_s']} s. FO4 was {header['fo4_ns']:.2f} ns and P_sys {header['system_leakage_pw']:.1f} pW. "
             f"The delay cap was {cap}, the area cap {header['sites_cap']} sites and the margin floor "
             f"{workload['margin_floor_mv']:g} mV.", "",
             f"Of {len(entries)} candidates, {found['feasible']} were feasible, {found['infeasible']} were scored and "
             f"infeasible, {found['rejected']} were rejected by DRC or LVS and {found['over area']} were over the area "
             f"cap."]
    if reasons:
        lines[-1] += " The infeasible ones failed " + ", ".join(
            f"the {check} check {count} times" for check, count in sorted(reasons.items())) + "."
    if cpu:
        lines[-1] += (f" Judging and scoring took {sum(cpu) / len(cpu):.1f} CPU s per scored candidate on average "
                      f"and {max(cpu):.1f} CPU s at most.")
    lines += ["", *POINT_HEADING, point_row("Start", start)]
    if best is None:
        lines += ["", f"No candidate was feasible, so {name} keeps no chosen widths and is listed as a miss."]
        return lines
    lines += [point_row("Chosen", best), "",
              f"E_op changes by {change_pct(start['e_op_fj'], best['e_op_fj']):+.2f}% from the start, with d "
              f"{change_pct(start['delay_ns'], best['delay_ns']):+.2f}%, E_sw "
              f"{change_pct(start['switching_fj'], best['switching_fj']):+.2f}% and P_leak "
              f"{change_pct(start['leakage_pw'], best['leakage_pw']):+.2f}%."]
    pareto = sorted((entry for entry in entries if entry.get("pareto")), key=lambda entry: entry["delay_ns"])
    lines += ["", f"The Pareto set of d, E_op and area over the candidates that meet the margin floor has "
              f"{len(pareto)} points.", "", *POINT_HEADING]
    lines += [point_row("Pareto" + (", chosen" if entry is best else ""), entry) for entry in pareto]
    return lines


def document(logs, run):
    tuned = [name for name in CENTRAL if name in logs] + sorted(set(logs) - set(CENTRAL))
    lines = [f"<!-- Generated by {GENERATOR} from tuning/*.jsonl -->", "", "# Width tuning", "",
             "Each tuned cell's finger widths are chosen on its extracted layout, against the reference study's energy "
             "per operation (section III). A path of D stages of the cell, each driving h copies of itself, runs at a "
             "cycle T = D·d + 10·FO4, and the rest of the system leaks P_sys = m·D·P_leak of the starting point, held "
             "for the whole run, so E_op = D·E_sw + T·(D·P_leak + P_sys). FO4 comes from the starting inv_1 at the same "
             "corner. The workload is `workloads/study.toml`.", "",
             "| Setting | Value |", "|---|---|"]
    any_header = logs[tuned[0]][0] if tuned else None
    if any_header:
        workload = any_header["workload"]
        lines += [f"| D (stages) | {workload['stages']} |", f"| h (fanout) | {workload['fanout']} |",
                  f"| m (system leakage multiple) | {workload['system_multiple']:g} |",
                  f"| Corner | {workload['corner']}, 0.5 V |"]
    lines += ["",
              "Every candidate is a width vector on the lattice of its cell description, and candidate 0 is the "
              "starting point. Each is drawn by the generator, and a drawn cell wider than the start is logged as over "
              "area before anything else runs. signoff then judges DRC and LVS for its batch of eight, and a failed "
              "item rejects the candidate. The Magic driver extracts the rest, and the study testbed runs once per "
              "input at fanout h (d is the largest of the inputs' average delays, each in its slowest side state, and "
              "E_sw the mean over the inputs). P_leak is the mean over input states. The noise margins are taken at "
              "tt, ss, ff, sf and fs. A candidate is feasible when d is within the delay cap, the cell fits the area "
              "cap and the least margin at every corner is above the floor. The chosen point is the feasible one with "
              "the least E_op, and the library is built from it.", "",
              f"The figures below come from the committed logs, and this page was written by `{run}`.", "",
              "## Results", "",
              "| Cell | Start E_op (fJ) | Chosen E_op (fJ) | Change | Candidates | Chosen |", "|---|---|---|---|---|---|"]
    misses = []
    for name in tuned:
        header, entries = logs[name]
        start = entries[0]
        if header["chosen"] is None:
            lines.append(f"| {name} | {start['e_op_fj']:.4f} | none | - | {len(entries)} | nothing feasible |")
            misses.append(f"{name}: no candidate was feasible")
            continue
        best = entries[header["chosen"]]
        lines.append(f"| {name} | {start['e_op_fj']:.4f} | {best['e_op_fj']:.4f} | "
                     f"{change_pct(start['e_op_fj'], best['e_op_fj']):+.2f}% | {len(entries)} | {best['index']} |")
        if best["index"] == 0:
            misses.append(f"{name}: no candidate beat the starting point")
    untuned = [name for name in CENTRAL if name not in logs]
    lines += [""]
    if untuned:
        lines += [f"Not tuned yet: {', '.join(untuned)}. These cells are built from their starting widths."]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every tuned cell found a better point than its start."]
    for name in tuned:
        lines += ["", *cell_section(name, *logs[name])]
    return "\n".join(lines) + "\n"


def plot(name, header, entries, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    scored = [entry for entry in entries if entry["status"] in ("feasible", "infeasible")]
    figure, axes = plt.subplots(figsize=(6, 4))
    for status, marker in (("feasible", "o"), ("infeasible", "x")):
        points = [(entry["delay_ns"], entry["e_op_fj"]) for entry in scored if entry["status"] == status]
        if points:
            axes.scatter(*zip(*points), marker=marker, s=18, label=status)
    pareto = sorted((entry["delay_ns"], entry["e_op_fj"]) for entry in scored if entry.get("pareto"))
    if pareto:
        axes.plot(*zip(*pareto), color="black", linewidth=1, label="Pareto set")
    start = entries[0]
    axes.scatter([start["delay_ns"]], [start["e_op_fj"]], marker="s", facecolors="none", edgecolors="red", s=60,
                 label="start")
    if header["chosen"] is not None:
        best = entries[header["chosen"]]
        axes.scatter([best["delay_ns"]], [best["e_op_fj"]], marker="*", color="green", s=120, label="chosen")
    axes.set(xlabel="d (ns)", ylabel="E_op (fJ)", title=f"dovik__{name}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(out) / f"energy_delay_{name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.tuning.report", description=__doc__)
    parser.add_argument("--tuning", default=str(FOLDER))
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="doc/tuning.md")
    parser.add_argument("--plots", default="build/tuning")
    parser.add_argument("--run", default="python -m dovik.tuning.report")
    args = parser.parse_args(argv)
    try:
        described = {cell.name: cell for cell in load_all(args.cells)}
        logs = {}
        for name, cell in described.items():
            path = Path(args.tuning) / f"{name}.jsonl"
            if cell.tuned or path.is_file():
                logs[name] = read_log(path)
        text = document(logs, args.run)
        written = [plot(name, header, entries, args.plots) for name, (header, entries) in logs.items()]
    except (ReportError, DescriptionError, KeyError) as error:
        print(f"tuning report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out} and {len(written)} plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
