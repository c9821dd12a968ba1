"""The datasheet, doc/datasheet.md, in the reference study's terms, beside the kit's nearest cells."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cell import DescriptionError, load_all
from ..kit import KIT, KIT_LIBRARY, KitError, kit_root
from ..characterisation.report import STUDY_NOR2_RATIO, revision
from .testbed import StudyError, delays_by_fanout

GENERATOR = "dovik.study.datasheet"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SITE_WIDTH = 0.46
STRETCH_V = 0.06


@dataclass(frozen=True)
class StudyRow:
    p: float
    g: float
    energy: float
    leakage: float
    margin_v: float


# The reference study, Table I (section II-B5), at 0.3 V in 180 nm: p and g in tau, energy per switch and
# leakage relative to inv, least static noise margin in V. Our text copy of the table has lost the name of
# the row after oai21, and we take it to be aoi21 from its place among the gates, ahead of the full adders.
STUDY_VDD = 0.3
STUDY_TABLE = {
    "inv": StudyRow(1.134, 0.961, 1.000, 1.000, 0.090),
    "nor2": StudyRow(2.327, 1.734, 1.860, 1.999, 0.087),
    "nand2": StudyRow(1.526, 1.337, 1.785, 0.999, 0.091),
    "nand3": StudyRow(2.825, 1.322, 2.122, 1.217, 0.091),
    "nor3": StudyRow(4.191, 2.137, 2.024, 2.997, 0.084),
    "oai21": StudyRow(3.409, 1.913, 2.101, 1.856, 0.090),
    "aoi21": StudyRow(3.311, 1.906, 2.182, 1.998, 0.087),
}
STUDY_GATES = {"dovik__inv_1": "inv", "dovik__nand2_1": "nand2", "dovik__nor2_1": "nor2", "dovik__nand3_1": "nand3",
               "dovik__nor3_1": "nor3", "dovik__aoi21_1": "aoi21", "dovik__oai21_1": "oai21"}


class DatasheetError(ValueError):
    pass


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run make study and make margins first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def lef_sizes(path, names):
    """(width, height) in um of each named MACRO of a LEF file."""
    text = Path(path).read_text()
    sizes = {}
    for name in names:
        found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M | re.S)
        if not found:
            raise DatasheetError(f"{path}: no SIZE for {name}")
        sizes[name] = (float(found[1]), float(found[2]))
    return sizes


def kit_lef(kit=KIT):
    path = kit_root(kit) / "libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef"
    if not path.is_file():
        raise DatasheetError(f"the kit {kit} has no {KIT_LIBRARY} LEF")
    return path


def cell_sizes(pairs, lef_folder, kit=KIT):
    ours = {}
    for name, _ in pairs:
        ours |= lef_sizes(Path(lef_folder) / f"{name}.lef", [name])
    theirs = lef_sizes(kit_lef(kit), [kit_name for _, kit_name in pairs])
    return ours | theirs


def number(row, key, name):
    """A figure of a row, which must be a finite number."""
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{name}: {key} {value!r} is not a finite number")
    return float(value)


def margin_row(summary, name):
    entry = summary["cells"].get(name)
    if entry is None:
        raise DatasheetError(f"no noise margins for {name}")
    values = entry["min_margin_v"]
    if any(values.get(corner) is None for corner in CORNERS):
        raise DatasheetError(f"{name}: a corner has no noise margin")
    values = {corner: number(values, corner, f"{name} noise margin") for corner in CORNERS}
    if "binding" not in entry or not entry.get("binding_corner"):
        raise DatasheetError(f"{name}: the noise margins name no binding corner and input")
    return values, entry["binding_corner"], entry["binding"]


def study_row(cells, name):
    if name not in cells:
        raise DatasheetError(f"no study figures for {name}")
    return cells[name]


def state_leakage(entries, name):
    """Leakage in pW of each input state, by its Liberty condition."""
    if not isinstance(entries, list) or not entries:
        raise DatasheetError(f"{name}: no leakage states")
    found = {}
    for entry in entries:
        when = entry.get("when") if isinstance(entry, dict) else None
        if not isinstance(when, str) or not when:
            raise DatasheetError(f"{name}: a leakage state has no condition")
        if when in found:
            raise DatasheetError(f"{name}: state {when} is given twice")
        found[when] = number(entry, "power_pw", f"{name} {when}")
        if found[when] <= 0:
            raise DatasheetError(f"{name} {when}: leakage {found[when]:g} pW is not positive")
    return found


def study_lines(cells, margins, pairs):
    """Our cells beside the reference study's Table I. A cell the table lacks gets no row."""
    lines = ["| Cell | Study's gate | g | Study's g | p | Study's p | Energy | Study's energy | Leakage | "
             "Study's leakage | Margin at tt (mV) | Study's margin (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, _ in pairs:
        gate = STUDY_GATES.get(name)
        if gate is None:
            continue
        row, theirs = study_row(cells, name), STUDY_TABLE[gate]
        values, _, _ = margin_row(margins, name)
        ours = [number(row, key, name) for key in ("g", "p", "energy_relative", "leakage_relative")]
        columns = zip(ours, (theirs.g, theirs.p, theirs.energy, theirs.leakage))
        lines.append(f"| {name} | {gate} | " + " | ".join(f"{mine:.2f} | {study:.3f}" for mine, study in columns)
                     + f" | {values['tt'] * 1e3:.1f} | {theirs.margin_v * 1e3:.0f} |")
    return lines


def leakage_lines(cells, leakage, vdd):
    """Where our nand2_1 and nor2_1 leakage, relative to inv_1, departs from the study's, and why."""
    nand2 = number(study_row(cells, "dovik__nand2_1"), "leakage_relative", "dovik__nand2_1")
    nor2 = number(study_row(cells, "dovik__nor2_1"), "leakage_relative", "dovik__nor2_1")
    theirs = STUDY_TABLE["nand2"].leakage, STUDY_TABLE["nor2"].leakage
    inverter = state_leakage(leakage.get("dovik__inv_1"), "dovik__inv_1")
    if set(inverter) != {"A", "!A"}:
        raise DatasheetError(f"dovik__inv_1: leakage states {', '.join(sorted(inverter))}, where A and !A are expected")
    pfet, nfet = inverter["A"], inverter["!A"]
    states = []
    for name in ("dovik__nand2_1", "dovik__nor2_1"):
        state = cells[name].get("leakage_state")
        if not isinstance(state, str) or not state:
            raise DatasheetError(f"{name}: no leakiest state")
        states.append(state)
    order = "in the same order as" if (nand2 > nor2) == (theirs[0] > theirs[1]) else "the reverse of"
    carrier, paths = (("pfet_01v8", "nand2_1 has two pfets side by side to leak through, where nor2_1 has its two in series")
                      if pfet > nfet else
                      ("nfet_01v8_lvt", "nor2_1 has two nfets side by side to leak through, where nand2_1 has its two in series"))
    return [f"Leakage is one place where SKY130 at {vdd:g} V departs from the study. Our nand2_1 leaks {nand2:.2f} times as "
            f"much as inv_1 and our nor2_1 {nor2:.2f} times, {order} the study's {theirs[0]:.1f} and {theirs[1]:.1f}, "
            f"because the off current of {carrier} carries our leakage. Our inv_1 leaks {pfet:.3g} pW with A high, "
            f"where its pfet is off, and {nfet:.3g} pW with A low, where its nfet is off. Our {paths}, and nand2_1 "
            f"leaks most in state {states[0]} and nor2_1 in state {states[1]}."]


def fanin_lines(cells):
    """g of nand3 beside nand2, ours, the kit's and the study's."""
    lines = ["| Library | nand2 g | nand3 g | nand3 / nand2 |", "|---|---|---|---|"]
    ratios = {}
    for library, prefix in (("dovik", "dovik__"), (KIT_LIBRARY, f"{KIT_LIBRARY}__")):
        values = []
        for gate in ("nand2", "nand3"):
            name = f"{prefix}{gate}_1"
            values.append(number(study_row(cells, name), "g", name))
        ratios[library] = values[1] / values[0]
        lines.append(f"| {library} | {values[0]:.2f} | {values[1]:.2f} | {ratios[library]:.2f} |")
    study = STUDY_TABLE["nand2"].g, STUDY_TABLE["nand3"].g
    lines.append(f"| reference study, {STUDY_VDD:g} V | {study[0]:.3f} | {study[1]:.3f} | {study[1] / study[0]:.2f} |")
    return lines, ratios


def widths_line(tuned, pairs):
    ours = [name for name, _ in pairs]
    missing = [name for name in ours if name not in tuned]
    if missing:
        raise DatasheetError(f"no cell description for {', '.join(missing)}")
    starting = [name.removeprefix("dovik__") for name in ours if not tuned[name]]
    if not starting:
        return "Every one of our cells is drawn at its tuned widths."
    listed = ", ".join(starting[:-1]) + " and " + starting[-1] if len(starting) > 1 else starting[0]
    verb = "is" if len(starting) == 1 else "are"
    return f"{listed} {verb} drawn at starting widths, and our other cells at their tuned widths."


def datasheet(study, margins, sizes, run, leakage, tuned):
    libraries = study["libraries"]
    cells = {row["cell"]: row for row in study["cells"]}
    pairs = study["pairs"]
    ours, theirs = libraries["dovik"], libraries[KIT_LIBRARY]
    vdd, temp = study["corner"]["vdd"], study["corner"]["temp"]

    lines = [f"<!-- Generated by {GENERATOR} from build/study and build/margins -->", "", "# dovik datasheet", "",
             f"These are the gate figures of the reference study (section II), measured on our extracted layouts at "
             f"{vdd:g} V and {temp:g} C in the tt corner, with the same figures for the nearest sky130_fd_sc_hd cell, "
             f"extracted from the kit's own layout by `signoff extract` and run through the same testbed. "
             f"The figures come from {run} on {revision()}.", "",
             "## How the figures are taken", "",
             "Each cell is driven through one input by two shaping stages of the same cell and drives H copies of itself, "
             "which drive a second load stage, as in the study's Fig. 1. The cell under test has a supply of its own. "
             "The side inputs are held at the non-controlling state that gives the largest delay. FO4 is the average of "
             "inv_1's rise and fall delay at H = 4, and tau is FO4/5, each library in its own. The worst input is the one with "
             "the largest average delay at H = 4. g and p are the slope and intercept of its average delay against H over "
             "H = 1, 2, 4 and 6, in tau. Energy per switch is the mean of the rising and falling transition's energy from "
             "the cell's own supply at H = 4, less leakage. Leakage is that of the leakiest input state, on an unloaded "
             "instance at its DC operating point. Both are given relative to the library's own inv_1.", "",
             "The noise margin is the least over every input and side state of NML = VIL − VOL and NMH = VOH − VIH, with "
             "VIL and VIH at the unity-gain points of the DC transfer curve, where the slope is −1, or +1 for a "
             "non-inverting cell such as buf_2.", "",
             "This FO4 comes from the study testbed. The characterisation measures its own FO4 on a simpler chain "
             "to scale the Liberty table indices, and the two differ by a few per cent.", "",
             "## Reference gates", "",
             "| Library | FO4 (ns) | tau (ns) | inv_1 energy per switch (fJ) | inv_1 leakage (pW) |",
             "|---|---|---|---|---|"]
    for name, library in (("dovik", ours), (KIT_LIBRARY, theirs)):
        lines.append(f"| {name} | {library['fo4_ns']:.1f} | {library['tau_ns']:.2f} | {library['energy_fj']:.3f} | "
                     f"{library['leakage_pw']:.4g} |")

    lines += ["", "## Gate figures", "",
              "g and p are in each library's own tau, and the delay is the average of rise and fall at H = 4.", "",
              "| Cell | Sites | Area (um2) | Worst input | g | p | Delay (ns) | Energy | Leakage |",
              "|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        for name in pair:
            if name not in cells:
                raise DatasheetError(f"no study figures for {name}")
            row, (width, height) = cells[name], sizes[name]
            side = " ".join(f"{pin}={level}" for pin, level in row["side"].items())
            worst = row["worst_input"] + (f" ({side})" if side else "")
            g, p, delay, energy, leaks = (number(row, key, name) for key in
                                          ("g", "p", "delay_ns", "energy_relative", "leakage_relative"))
            lines.append(f"| {name} | {round(width / SITE_WIDTH)} | {width * height:.3f} | {worst} | {g:.2f} | "
                         f"{p:.2f} | {delay:.1f} | {energy:.2f} | {leaks:.2f} |")

    lines += ["", widths_line(tuned, pairs), "",
              "In the kit's tau the kit's cells keep their own shape. To compare speed directly, the kit's inv_1 at "
              f"{vdd:g} V has an FO4 of {theirs['fo4_ns']:.0f} ns against our {ours['fo4_ns']:.0f} ns, "
              f"{theirs['fo4_ns'] / ours['fo4_ns']:.1f} times slower, while its inv_1 leaks "
              f"{ours['leakage_pw'] / theirs['leakage_pw']:.0f} times less, because our nfets are nfet_01v8_lvt and the kit's are "
              "nfet_01v8 with pfet_01v8_hvt.", "",
              "## Noise margins", "",
              "Least noise margin in mV at 0.5 V in each corner. The binding corner is the one with the least margin. "
              "The specification requires a margin above zero at every corner. The library's own goal of "
              f"{STRETCH_V * 1e3:.0f} mV is printed by signoff and gates nothing.", "",
              "| Cell | tt | ss | ff | sf | fs | Binding corner | Binding input |", "|---|---|---|---|---|---|---|---|"]
    below = []
    for pair in pairs:
        for name in pair:
            values, corner, binding = margin_row(margins, name)
            side = " ".join(f"{pin}={level}" for pin, level in binding["side"].items())
            where = f"{binding['pin']} {binding['figure']}" + (f" ({side})" if side else "")
            lines.append(f"| {name} | " + " | ".join(f"{values[c] * 1e3:.1f}" for c in CORNERS) + f" | {corner} | {where.strip()} |")
            if min(values.values()) < STRETCH_V and name.startswith("dovik__"):
                below.append(f"{name} ({min(values.values()) * 1e3:.1f} mV at {corner})")
    if below:
        lines += ["", f"Below the {STRETCH_V * 1e3:.0f} mV goal: " + ", ".join(below) + "."]
    for library, prefix in (("Our", "dovik__"), ("The kit's", f"{KIT_LIBRARY}__")):
        names = [name for pair in pairs for name in pair if name.startswith(prefix)]
        corners = sorted({margin_row(margins, name)[1] for name in names})
        figures = sorted({margin_row(margins, name)[2]["figure"] for name in names})
        lines += ["", f"{library} cells bind in {' and '.join(corners)}, on {' and '.join(figures)}."]

    absent = [name.removeprefix("dovik__") for name, _ in pairs if name not in STUDY_GATES]
    lines += ["", "## Against the reference study", "",
              f"The reference study's Table I (section II-B5) gives the same figures for its gates at {STUDY_VDD:g} V in "
              f"180 nm, and they are printed beside ours at {vdd:g} V as a comparison, not a limit. The row after oai21 has "
              "lost its name in our text copy, and we take it to be aoi21 from its place in the table, among the gates "
              "and ahead of the full adders. The study takes the energy on the input that switches the most energy, "
              f"where we take it on the slowest input. Each margin is at its own supply, {vdd:g} V for ours and "
              f"{STUDY_VDD:g} V for the study's."
              + (f" The table has no row for {' or '.join(absent)}." if absent else ""), ""]
    lines += study_lines(cells, margins, pairs)
    lines += [""] + leakage_lines(cells, leakage, vdd)
    fanin, ratios = fanin_lines(cells)
    starting = " Our nand3_1 is still at its starting widths." if not tuned.get("dovik__nand3_1", True) else ""
    lines += ["", f"The study found the logical effort of nand3 about equal to that of nand2 at {STUDY_VDD:g} V "
              f"(section II-B2). Our nand3_1 has {ratios['dovik']:.2f} times the g of our nand2_1, and the kit's "
              f"{ratios[KIT_LIBRARY]:.2f} times.{starting}", ""] + fanin

    nor2 = study["nor2_leakage"]
    lines += ["", "## NOR2 leakage by input state", "",
              "The study (section II-B) found a 2-input NOR gate's leakage at ab = 00 almost 10 times that at ab = 11, "
              "in 180 nm. The same comparison at 0.5 V is printed here as a comparison, not a limit.", "",
              "| Cell | AB = 00 (pW) | AB = 11 (pW) | Ratio | Study's ratio |", "|---|---|---|---|---|"]
    for library in ("dovik", KIT_LIBRARY):
        entry = nor2[library]
        lines.append(f"| {entry['cell']} | {entry['ab00_pw']:.4g} | {entry['ab11_pw']:.4g} | {entry['ratio']:.3g} | "
                     f"about {STUDY_NOR2_RATIO} |")
    for library in ("dovik", KIT_LIBRARY):
        entry = nor2[library]
        state = "AB = 00, as in the study" if entry["ratio"] > 1 else "AB = 11, against the study"
        lines += ["", f"{entry['cell']} leaks most at {state}."]
    return "\n".join(lines) + "\n"


def plots(study_folder, margins_folder, out, pairs):
    """Delay against H and the transfer curves at five corners, as PNG files under out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in [name for pair in pairs for name in pair]:
        record = read_json(Path(study_folder) / f"{name}.json")
        worst = record["worst"]
        figure, axes = plt.subplots(figsize=(5, 3.5))
        try:
            delays = delays_by_fanout(worst, name)
        except StudyError as error:
            raise DatasheetError(str(error)) from None
        for edge in ("rise", "fall"):
            axes.plot(list(delays), [entry[edge] for entry in delays.values()], marker="o", label=f"output {edge}")
        axes.set(xlabel="fanout H", ylabel="delay (ns)", title=f"{name}, input {worst['pin']}")
        axes.legend()
        figure.tight_layout()
        path = out / f"delay_{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)

        figure, axes = plt.subplots(figsize=(5, 3.5))
        for corner in CORNERS:
            cell = read_json(Path(margins_folder) / corner / f"{name}.json")
            binding = cell["binding"]
            curve = next(curve for curve in cell["curves"] if curve["pin"] == binding["pin"] and curve["side"] == binding["side"])
            axes.plot(curve["input_v"], curve["output_v"], label=corner)
        axes.set(xlabel=f"{binding['pin']} (V)", ylabel="output (V)", title=f"{name}, transfer curves")
        axes.legend()
        figure.tight_layout()
        path = out / f"transfer_{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", default="build/study/tt")
    parser.add_argument("--margins", default="build/margins")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="build/datasheet")
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--run", default="`make datasheet`", help="the run that made the figures, for the text")
    args = parser.parse_args(argv)
    try:
        study = read_json(Path(args.study) / "summary.json")
        margins = read_json(Path(args.margins) / "summary.json")
        sizes = cell_sizes(study["pairs"], args.lef)
        leakage = {name: read_json(Path(args.study) / f"{name}.json").get("leakage") for name, _ in study["pairs"]}
        tuned = {cell.full_name: cell.tuned for cell in load_all(args.cells)}
        text = datasheet(study, margins, sizes, args.run, leakage, tuned)
        written = plots(args.study, args.margins, args.plots, study["pairs"])
    except (DatasheetError, KitError, KeyError, DescriptionError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    print(f"datasheet: {len(written)} plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
