"""doc/tuning.md from the committed tuning logs, with its plots in doc/plots/."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..plots import PlotError, pyplot, save
from .chosen import FOLDER
from .workload import Workload

GENERATOR = "dovik.tuning.report"
# the library's logic cells in the order of the specification
CENTRAL = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "nand3_1", "nor3_1", "aoi22_1", "oai22_1", "inv_4",
           "buf_2")
MULTIPLES = (1, 10, 100, 1000)
MARGIN_RUN = "margin60"
STAGES = ("judge", "extraction", "testbed", "margins")
NOT_RECORDED = "not recorded"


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


CHECK_TEXT = {"delay": "over the delay cap", "margin": "under the margin floor", "area": "over the area cap"}


def status_text(entry):
    """feasible, or the checks a scored entry failed"""
    if entry["status"] == "feasible":
        return "feasible"
    failed = [CHECK_TEXT.get(check, check) for check, verdict in entry["verdicts"].items()
              if verdict not in ("pass", "no cap")]
    if not failed:
        raise ReportError(f"candidate {entry['index']} is {entry['status']} and fails no check")
    return ", ".join(failed)


def delay_cap_ns(header):
    cap = header["workload"]["delay_cap"]
    return None if cap is None else cap * header["start_delay_ns"]


POINT_HEADING = ["| Point | Candidate | Widths (um) | d (ns) | E_sw (fJ) | P_leak (pW) | Area (um2) | Least margin (mV) "
                 "| E_op (fJ) |", "|---|---|---|---|---|---|---|---|---|"]


def cell_section(name, header, entries):
    start = entries[0]
    best = entries[header["chosen"]] if header["chosen"] is not None else None
    found, reasons = counts(entries)
    cpu = [sum(entry["cpu_s"].values()) for entry in entries if entry["status"] in ("feasible", "infeasible")]
    workload = header["workload"]
    cap = "set aside" if workload["delay_cap"] is None else f"{workload['delay_cap']:g} times the start's d"
    lines = [f"## {name}", "",
             f"The run was `{header['command']}`, by {header['method']} over the {header['lattice_points']} points "
             f"of the lattice with seed {header['seed']}, limited to {header['limit']} candidates judged, and it stopped at "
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
    pareto = sorted((entry for entry in entries if entry.get("pareto")), key=lambda entry: (entry["delay_ns"],
                                                                                              entry["index"]))
    over_cap = sum(entry["status"] != "feasible" for entry in pareto)
    lines += ["", f"The Pareto set of d, E_op and area over the candidates that meet the margin floor has "
              f"{len(pareto)} points" + (", all of them feasible." if not over_cap else
                                         ", and one of them fails a check that the last column names."
                                         if over_cap == 1 else
                                         f", and {over_cap} of them fail a check that the last column names."),
              "", POINT_HEADING[0] + " Status |", POINT_HEADING[1] + "---|"]
    lines += [point_row("Pareto" + (", chosen" if entry is best else ""), entry) + f" {status_text(entry)} |"
              for entry in pareto]
    return lines


# cost

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ReportError(f"{what} {value!r} is not a number of zero or more")
    return value


def recorded(name, entries, key, read):
    """Values of one cost key over the entries; None where no entry records it, and an error where only some do."""
    values = [read(entry) for entry in entries]
    if all(value is None for value in values):
        return None
    lacking = [entry["index"] for entry, value in zip(entries, values) if value is None]
    if lacking:
        raise ReportError(f"{name}: candidate {lacking[0]} lacks {key}, which other candidates record")
    return [number(value, f"{name}: candidate {entry['index']}: {key}") for entry, value in zip(entries, values)]


def cost(name, entries):
    """Mean CPU s per candidate of each stage, over the candidates that went through it, and the largest peak
    memory of a session; None for what the log does not record."""
    judged = [entry for entry in entries if entry["status"] != "over area"]
    scored = [entry for entry in entries if entry["status"] in ("feasible", "infeasible")]
    found = {}
    for stage in STAGES:
        values = recorded(name, judged if stage == "judge" else scored, f"cpu_s {stage}",
                          lambda entry: entry.get("cpu_s", {}).get(stage))
        found[stage] = sum(values) / len(values) if values else None
    peaks = recorded(name, scored, "peak_mb", lambda entry: entry.get("peak_mb"))
    found["peak_mb"] = max(peaks) if peaks else None
    return found


def cost_section(runs):
    """runs: (label, entries) pairs."""
    lines = ["## Cost", "",
             "The table gives the mean CPU seconds per candidate of each stage, with a batch's cost shared over the "
             "candidates that went through the stage: judging (signoff's DRC and LVS) over those judged, and "
             "extraction (the Magic driver), the testbed and the margins (the ngspice sessions' own CPU) over those "
             "scored. The testbed has a session at the workload's corner and the transfer curves one at each of the "
             "five corners, and each session's CPU includes its model load of about 8 s. The last column is the largest peak resident memory of any session of the run. Logs written before these "
             "figures were kept show them as not recorded.", "",
             "| Run | Judge (CPU s) | Extraction (CPU s) | Testbed (CPU s) | Margins (CPU s) | Largest session (MB) |",
             "|---|---|---|---|---|---|"]
    for label, entries in runs:
        found = cost(label, entries)
        cells = [NOT_RECORDED if found[stage] is None else f"{found[stage]:.1f}" for stage in STAGES]
        cells.append(NOT_RECORDED if found["peak_mb"] is None else f"{found['peak_mb']:.0f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# the choice against m, from the logged d, E_sw and P_leak

def rescored(header, entries, multiple):
    """E_op of every scored entry at another m, with P_sys taken from the start at that m."""
    workload = Workload(**header["workload"]).with_multiple(multiple)
    system = workload.system_leakage_pw(entries[0]["leakage_pw"])
    return {entry["index"]: workload.energy_fj(entry["delay_ns"], entry["switching_fj"], entry["leakage_pw"],
                                               header["fo4_ns"], system)
            for entry in entries if entry["status"] in ("feasible", "infeasible")}


def choice_at(header, entries, multiple):
    """The feasible entry with the least E_op at m, its E_op and the start's; feasibility does not depend on m."""
    energies = rescored(header, entries, multiple)
    feasible = [entry for entry in entries if entry["status"] == "feasible"]
    if not feasible or 0 not in energies:
        return None, None, energies.get(0)
    best = min(feasible, key=lambda entry: (energies[entry["index"]], entry["index"]))
    return best, energies[best["index"]], energies[0]


def multiple_section(logs, tuned):
    lines = ["## The choice against m", "",
             "The log keeps d, E_sw and P_leak of every scored candidate, so E_op is scored again here at other "
             "values of m, as the study's Fig. 11 sweeps the system's leakage, with no new simulation. P_sys is m·D "
             "times the start's P_leak at each m, and the caps and the margin floor are those of the run. The choice "
             "at each m is made among the candidates that the run at its own m tried, so a point that only a search "
             "at another m would have reached is missing here.", "",
             "| Cell | m | Chosen | Widths (um) | d (ns) | Start E_op (fJ) | Chosen E_op (fJ) | Change |",
             "|---|---|---|---|---|---|---|---|"]
    for name in tuned:
        header, entries = logs[name]
        for multiple in MULTIPLES:
            best, energy, start = choice_at(header, entries, multiple)
            if best is None:
                lines.append(f"| {name} | {multiple:g} | none | - | - | - | - | - |")
                continue
            lines.append(f"| {name} | {multiple:g} | {best['index']} | {widths_text(best['widths'])} | "
                         f"{best['delay_ns']:.2f} | {start:.4f} | {energy:.4f} | {change_pct(start, energy):+.2f}% |")
    return lines


def margin_section(logs, extra):
    runs = [(name, extra[name, MARGIN_RUN]) for name in [*CENTRAL, *sorted(logs)] if (name, MARGIN_RUN) in extra]
    runs = list(dict(runs).items())
    lines = ["## The cost of a 60 mV margin", ""]
    if not runs:
        return lines + ["No run with a 60 mV margin floor is logged yet."]
    lines += ["These runs hold the least noise margin above 60 mV at all five corners, the library's stretch goal, "
              "and set the delay cap aside, because no starting point meets 60 mV at fs. The area cap stays. Each is "
              f"logged in `tuning/<cell>.{MARGIN_RUN}.jsonl` and writes no widths. The library keeps the 1 mV choice.",
              "", "| Cell | 1 mV choice E_op (fJ) | Its d (ns) | Its least margin (mV) | 60 mV choice E_op (fJ) | "
              "Its d (ns) | Its least margin (mV) | Widths (um) | E_op change | d change |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name, (header, entries) in runs:
        base = logs.get(name)
        ordinary = base[1][base[0]["chosen"]] if base and base[0]["chosen"] is not None else None
        if header["chosen"] is None:
            lines.append(f"| {name} | " + (f"{ordinary['e_op_fj']:.4f} | {ordinary['delay_ns']:.2f} | "
                                            f"{ordinary['least_margin_mv']:.1f}" if ordinary else "- | - | -")
                         + " | none feasible | - | - | - | - | - |")
            continue
        best = entries[header["chosen"]]
        if ordinary is None:
            lines.append(f"| {name} | - | - | - | {best['e_op_fj']:.4f} | {best['delay_ns']:.2f} | "
                         f"{best['least_margin_mv']:.1f} | {widths_text(best['widths'])} | - | - |")
            continue
        lines.append(f"| {name} | {ordinary['e_op_fj']:.4f} | {ordinary['delay_ns']:.2f} | "
                     f"{ordinary['least_margin_mv']:.1f} | {best['e_op_fj']:.4f} | {best['delay_ns']:.2f} | "
                     f"{best['least_margin_mv']:.1f} | {widths_text(best['widths'])} | "
                     f"{change_pct(ordinary['e_op_fj'], best['e_op_fj']):+.2f}% | "
                     f"{change_pct(ordinary['delay_ns'], best['delay_ns']):+.2f}% |")
    lines += ["", "Both runs score E_op with P_sys from their own start, which is the same starting point as the 1 mV "
              "run, so the two E_op figures of a cell compare directly."]
    for name, (header, entries) in runs:
        lines += ["", *cell_section(f"{name}, 60 mV floor", header, entries)]
    return lines


def document(logs, run, extra=None):
    extra = extra or {}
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
        others = [f"{name} at {logs[name][0]['workload']['fanout']}" for name in tuned
                  if logs[name][0]["workload"]["fanout"] != workload["fanout"]]
        fanout = f"{workload['fanout']}" + (f" ({', '.join(others)})" if others else "")
        lines += [f"| D (stages) | {workload['stages']} |", f"| h (fanout) | {fanout} |",
                  f"| m (system leakage multiple) | {workload['system_multiple']:g} |",
                  f"| Corner | {workload['corner']}, 0.5 V |"]
    lines += ["",
              "Every candidate is a width vector on the lattice of its cell description, and candidate 0 is the "
              "starting point. Each is drawn by the generator, and a drawn cell wider than the start is logged as over "
              "area before anything else runs. signoff then judges DRC and LVS for its batch, which holds the run's "
              "batch size of candidates or fewer where their testbed cases would pass the tuner's bound, and a failed "
              "item rejects the candidate. The Magic driver extracts the rest, and the study testbed runs once per "
              "input at fanout h (d is the largest of the inputs' average delays, each in its slowest side state, and "
              "E_sw the mean over the inputs). P_leak is the mean over input states. The noise margins are taken at "
              "tt, ss, ff, sf and fs, one session a corner. A candidate is feasible when d is within the "
              "delay cap, the cell fits the area cap and the least margin at every corner is above the floor. The "
              "chosen point is the feasible one with the least E_op, and the library is built from it.", "",
              f"The figures below come from the committed logs, and this page was written by {run}.", "",
              "## Results", "",
              "| Cell | Start E_op (fJ) | Chosen E_op (fJ) | Change | Judged | Over area | Chosen |",
              "|---|---|---|---|---|---|---|"]
    misses = []
    for name in tuned:
        header, entries = logs[name]
        start = entries[0]
        over = sum(entry["status"] == "over area" for entry in entries)
        if header["chosen"] is None:
            lines.append(f"| {name} | {start['e_op_fj']:.4f} | none | - | {len(entries) - over} | {over} | "
                         f"nothing feasible |")
            misses.append(f"{name}: no candidate was feasible")
            continue
        best = entries[header["chosen"]]
        lines.append(f"| {name} | {start['e_op_fj']:.4f} | {best['e_op_fj']:.4f} | "
                     f"{change_pct(start['e_op_fj'], best['e_op_fj']):+.2f}% | {len(entries) - over} | {over} | "
                     f"{best['index']} |")
        if best["index"] == 0:
            misses.append(f"{name}: no candidate beat the starting point")
    untuned = [name for name in CENTRAL if name not in logs]
    if untuned:
        lines += ["", f"Not tuned yet: {', '.join(untuned)}. These cells are built from their starting widths."]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every tuned cell found a better point than its start."]
    lines += ["", "The candidates of each run, with the Pareto set and the delay cap, are plotted below.", "",
              "![E_op against d of every scored candidate, a panel a cell](plots/tuning_energy_delay.png)"]
    lines += ["", *multiple_section(logs, tuned), "",
              "![E_op against m of each cell's start and choice, a panel a cell](plots/tuning_energy_multiple.png)",
              "", *margin_section(logs, extra)]
    runs = [(name, logs[name][1]) for name in tuned]
    runs += [(f"{name}, 60 mV floor" if kind == MARGIN_RUN else f"{name}, {kind}", extra[name, kind][1])
             for name in [*tuned, *sorted({name for name, _ in extra} - set(tuned))]
             for kind in sorted(kind for other, kind in extra if other == name)]
    lines += ["", *cost_section(runs)]
    for name in tuned:
        lines += ["", *cell_section(name, *logs[name])]
    return "\n".join(lines) + "\n"


def grid(plt, count):
    columns = min(count, 4)
    rows = -(-count // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 2.6 * rows), squeeze=False)
    for spare in axes.flat[count:]:
        spare.set_visible(False)
    return figure, axes.flat


def plot_multiples(logs, out):
    """E_op against m for the start and the point chosen at m = 100 of every tuned cell, one panel a cell, with
    the choice at each m."""
    plt = pyplot()
    drawn = [(name, header, entries) for name, (header, entries) in logs.items() if header["chosen"] is not None]
    if not drawn:
        raise ReportError("no tuned cell has a chosen point to plot")
    sweep = np.logspace(0, 3, 31)
    figure, panels = grid(plt, len(drawn))
    for axes, (name, header, entries) in zip(panels, drawn):
        energies = [rescored(header, entries, multiple) for multiple in sweep]
        axes.plot(sweep, [found[0] for found in energies], linestyle="--", color="tab:red", label="start")
        axes.plot(sweep, [found[header["chosen"]] for found in energies], color="tab:blue",
                  label="chosen at m = 100")
        marks = [choice_at(header, entries, multiple)[1] for multiple in MULTIPLES]
        axes.scatter(MULTIPLES, marks, color="black", s=12, zorder=3, label="best at each m")
        axes.set(xscale="log", yscale="log", title=name)
        plain = plt.FuncFormatter(lambda value, _: f"{value:g}")
        axes.yaxis.set_major_formatter(plain)
        axes.yaxis.set_minor_formatter(plain)
        axes.tick_params(which="both", labelsize=6)
    panels[0].legend(fontsize=6)
    figure.supxlabel("m (system leakage multiple)", fontsize=9)
    figure.supylabel("E_op (fJ)", fontsize=9)
    figure.tight_layout()
    path = save(figure, Path(out) / "tuning_energy_multiple.png", f"{GENERATOR} from tuning/*.jsonl")
    plt.close(figure)
    return path


def plot(logs, out):
    """E_op against d of every scored candidate, one panel a cell, with the Pareto set, the start, the choice and
    the delay cap."""
    plt = pyplot()
    figure, panels = grid(plt, len(logs))
    for axes, (name, (header, entries)) in zip(panels, logs.items()):
        scored = [entry for entry in entries if entry["status"] in ("feasible", "infeasible")]
        for status, marker, colour in (("feasible", "o", "tab:blue"), ("infeasible", "x", "tab:orange")):
            points = [(entry["delay_ns"], entry["e_op_fj"]) for entry in scored if entry["status"] == status]
            if points:
                axes.scatter(*zip(*points), marker=marker, s=10, color=colour, label=status)
        pareto = sorted((entry["delay_ns"], entry["e_op_fj"]) for entry in scored if entry.get("pareto"))
        if pareto:
            axes.plot(*zip(*pareto), color="black", linewidth=0.8, label="Pareto set")
        cap = delay_cap_ns(header)
        if cap is not None:
            axes.axvline(cap, color="tab:red", linewidth=0.8, linestyle=":", label="delay cap")
        start = entries[0]
        axes.scatter([start["delay_ns"]], [start["e_op_fj"]], marker="s", facecolors="none", edgecolors="red", s=40,
                     label="start")
        if header["chosen"] is not None:
            best = entries[header["chosen"]]
            axes.scatter([best["delay_ns"]], [best["e_op_fj"]], marker="*", color="green", s=80, label="chosen")
        axes.set_title(name, fontsize=9)
        axes.tick_params(labelsize=7)
    panels[0].legend(fontsize=6)
    figure.supxlabel("d (ns)", fontsize=9)
    figure.supylabel("E_op (fJ)", fontsize=9)
    figure.tight_layout()
    path = save(figure, Path(out) / "tuning_energy_delay.png", f"{GENERATOR} from tuning/*.jsonl")
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.tuning.report", description=__doc__)
    parser.add_argument("--tuning", default=str(FOLDER))
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="doc/tuning.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--run", default="`python -m dovik.tuning.report`")
    args = parser.parse_args(argv)
    try:
        described = {cell.name: cell for cell in load_all(args.cells)}
        logs, extra = {}, {}
        for name, cell in described.items():
            path = Path(args.tuning) / f"{name}.jsonl"
            if cell.tuned or path.is_file():
                logs[name] = read_log(path)
            for other in sorted(Path(args.tuning).glob(f"{name}.*.jsonl")):
                extra[name, other.name[len(name) + 1:-len(".jsonl")]] = read_log(other)
        logs = {name: logs[name] for name in [*CENTRAL, *sorted(set(logs) - set(CENTRAL))] if name in logs}
        text = document(logs, args.run, extra)
        written = [plot(logs, args.plots), plot_multiples(logs, args.plots)]
    except (ReportError, DescriptionError, PlotError, KeyError) as error:
        print(f"tuning report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out} and {len(written)} plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
