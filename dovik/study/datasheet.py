"""The datasheet, doc/datasheet.md, in the reference study's terms, beside the kit's nearest cells."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import plots as committed
from ..cell import DescriptionError, load_all
from ..kit import KIT, KIT_LIBRARY, KitError, kit_root, plain
from ..characterisation.report import STUDY_NOR2_RATIO
from ..digest import DIGEST_DIGITS, DigestError, input_digest
from ..views.verilog import DelayError, read_liberty
from .testbed import FO4_FANOUT, INVERTERS, StudyError, delays_by_fanout

GENERATOR = "dovik.study.datasheet"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SITE_WIDTH = 0.46
STRETCH_V = 0.06
SLOW = "ss"

# committed plots, under doc/plots and linked from the datasheet
DELAY_PLOT = "delay_by_fanout.png"
TRANSFER_PLOT = "transfer_inv_1.png"
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}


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


def input_capacitance(path, names):
    """Each input pin's capacitance in fF, by cell, from a Liberty file of ours."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run make liberty first")
    try:
        library = read_liberty(path)
    except DelayError as error:
        raise DatasheetError(str(error)) from None
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or str(unit[1]).lower() not in CAPACITANCE_UNITS:
        raise DatasheetError(f"{path}: no capacitive_load_unit in pF or fF")
    scale = float(unit[0]) * CAPACITANCE_UNITS[str(unit[1]).lower()]
    cells = {plain(cell.args[0]): cell for cell in library.get_groups("cell")}
    found = {}
    for name in names:
        if name not in cells:
            raise DatasheetError(f"{path.name}: no cell {name}")
        pins = {}
        for pin in cells[name].get_groups("pin"):
            if plain(pin.get("direction")) == "input":
                where = f"{path.name}: {name} pin {plain(pin.args[0])}"
                value = number({"capacitance": pin.get("capacitance")}, "capacitance", where)
                if value <= 0:
                    raise DatasheetError(f"{where}: capacitance {value:g} is not positive")
                pins[plain(pin.args[0])] = value * scale
        if not pins:
            raise DatasheetError(f"{path.name}: {name} has no input pin")
        found[name] = pins
    return found


def capacitance_text(pins, inputs, name):
    """Pin capacitances in fF as text, such as A1 1.54, A2 1.34; the pins must be the cell's inputs."""
    if sorted(pins) != sorted(inputs):
        raise DatasheetError(f"{name}: the Liberty has inputs {', '.join(pins)}, the study {', '.join(inputs)}")
    return ", ".join(f"{pin} {pins[pin]:.2f}" for pin in inputs)


def slow_rows(slow, pairs):
    """The rows of the run at the slow corner, at FO4 fanout alone, by cell."""
    corner = slow.get("corner", {}).get("name") if isinstance(slow.get("corner"), dict) else None
    if corner != SLOW or slow.get("fanouts") != [FO4_FANOUT]:
        raise DatasheetError(f"the slow run is at corner {corner!r} and fanouts {slow.get('fanouts')!r}, "
                             f"where {SLOW} at fanout {FO4_FANOUT} alone is expected")
    rows = {row.get("cell"): row for row in slow.get("cells", [])}
    for name in (name for pair in pairs for name in pair):
        if name not in rows:
            raise DatasheetError(f"no {SLOW} figures for {name}")
        number(rows[name], "delay_ns", f"{name} at {SLOW}")
    return rows


def worst_input_text(row):
    side = " ".join(f"{pin}={level}" for pin, level in row["side"].items())
    return row["worst_input"] + (f" ({side})" if side else "")


def slow_input_line(cells, slow, pairs):
    """Where the slow corner's worst input at FO4 differs from tt's."""
    moved = [f" In {name} it is {worst_input_text(slow[name])}, where at tt it is {worst_input_text(cells[name])}."
             for pair in pairs for name in pair
             if (slow[name]["worst_input"], slow[name]["side"]) != (cells[name]["worst_input"], cells[name]["side"])]
    text = (f"The delay at {SLOW} is the average of rise and fall of the worst input at {SLOW}, at H = {FO4_FANOUT}, "
            f"from a run of the same testbed at that fanout alone.")
    if not moved:
        return text + " It is the same input and side state as at tt in every cell."
    return text + "".join(moved)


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


def datasheet(study, margins, sizes, run, leakage, tuned, slow, capacitance, digest):
    libraries = study["libraries"]
    cells = {row["cell"]: row for row in study["cells"]}
    pairs = study["pairs"]
    ours, theirs = libraries["dovik"], libraries[KIT_LIBRARY]
    vdd, temp = study["corner"]["vdd"], study["corner"]["temp"]
    slow_cells = slow_rows(slow, pairs)

    lines = [f"<!-- Generated by {GENERATOR} from build/study, build/margins, build/lef and build/liberty -->", "",
             "# dovik datasheet", "",
             f"These are the gate figures of the reference study (section II), measured on our extracted layouts at "
             f"{vdd:g} V and {temp:g} C in the tt corner, with the same figures for the nearest sky130_fd_sc_hd cell, "
             f"extracted from the kit's own layout by `signoff extract` and run through the same testbed. "
             f"The figures come from {run}, from inputs of digest `{digest}`. That is the first {DIGEST_DIGITS} hex "
             "digits of a sha256 over the study and margin results (less their CPU, memory and wall-clock figures), "
             "the LEF views, our tt Liberty and the cell descriptions.", "",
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
             f"| Library | FO4 (ns) | tau (ns) | inv_1 energy per switch (fJ) | inv_1 leakage (pW) | FO4 at {SLOW} (ns) |",
             "|---|---|---|---|---|---|"]
    for name, library in (("dovik", ours), (KIT_LIBRARY, theirs)):
        slow_fo4 = number(slow.get("libraries", {}).get(name), "fo4_ns", f"{name} at {SLOW}")
        lines.append(f"| {name} | {library['fo4_ns']:.1f} | {library['tau_ns']:.2f} | {library['energy_fj']:.3f} | "
                     f"{library['leakage_pw']:.4g} | {slow_fo4:.1f} |")

    lines += ["", "## Gate figures", "",
              f"g and p are in each library's own tau, and the delay is the average of rise and fall at H = "
              f"{FO4_FANOUT}. The input capacitance of each pin is that of our tt Liberty.", "",
              f"| Cell | Sites | Area (um2) | Worst input | g | p | Delay (ns) | Delay at {SLOW} (ns) | Energy | "
              "Leakage | Input capacitance (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        for name in pair:
            if name not in cells:
                raise DatasheetError(f"no study figures for {name}")
            row, (width, height) = cells[name], sizes[name]
            g, p, delay, energy, leaks = (number(row, key, name) for key in
                                          ("g", "p", "delay_ns", "energy_relative", "leakage_relative"))
            if name.startswith("dovik__") and name not in capacitance:
                raise DatasheetError(f"no input capacitance for {name}")
            pins = capacitance.get(name, "–")
            lines.append(f"| {name} | {round(width / SITE_WIDTH)} | {width * height:.3f} | {worst_input_text(row)} | "
                         f"{g:.2f} | {p:.2f} | {delay:.1f} | {slow_cells[name]['delay_ns']:.1f} | {energy:.2f} | "
                         f"{leaks:.2f} | {pins} |")

    lines += ["", slow_input_line(cells, slow_cells, pairs),
              "", f"The kit has no Liberty at {vdd:g} V and our characterisation runs only our cells, so the kit's "
              "cells have no input capacitance here.",
              "", widths_line(tuned, pairs), "",
              "In the kit's tau the kit's cells keep their own shape. To compare speed directly, the kit's inv_1 at "
              f"{vdd:g} V has an FO4 of {theirs['fo4_ns']:.0f} ns against our {ours['fo4_ns']:.0f} ns, "
              f"{theirs['fo4_ns'] / ours['fo4_ns']:.1f} times slower, while its inv_1 leaks "
              f"{ours['leakage_pw'] / theirs['leakage_pw']:.0f} times less, because our nfets are nfet_01v8_lvt and the kit's are "
              "nfet_01v8 with pfet_01v8_hvt.", "",
              "The plot below gives the worst input's delay against H in each library's own tau, the line whose "
              "slope and intercept are g and p.", "",
              f"![Delay against fanout H of every cell, ours and the kit's](plots/{DELAY_PLOT})", "",
              "## Noise margins", "",
              f"Least noise margin in mV at {vdd:g} V and {temp:g} C in each corner. At fs the margins fall as the temperature "
              "rises, and the weakest cells lose theirs a little above 25 C. The binding corner is the one with the least margin. "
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
    binding = {library: margin_row(margins, inverter)[1:] for library, inverter in INVERTERS.items()}
    lines += ["", "The plot below gives the transfer curves of both inverters at the five corners. Our inv_1 binds "
              f"on {binding['dovik'][1]['figure']} at {binding['dovik'][0]}, and the kit's on "
              f"{binding[KIT_LIBRARY][1]['figure']} at {binding[KIT_LIBRARY][0]}.", "",
              f"![Transfer curves of dovik__inv_1 and sky130_fd_sc_hd__inv_1 at five corners](plots/{TRANSFER_PLOT})"]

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
    lines += ["", f"The study found the logical effort of nand3 about equal to that of nand2 at {STUDY_VDD:g} V "
              f"(section II-B2). Our nand3_1 has {ratios['dovik']:.2f} times the g of our nand2_1, and the kit's "
              f"{ratios[KIT_LIBRARY]:.2f} times.", ""] + fanin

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


def transfer_curve(margins_folder, name, corner):
    """The curve of a cell's binding input and side state at one corner."""
    cell = read_json(Path(margins_folder) / corner / f"{name}.json")
    binding = cell.get("binding")
    if not isinstance(binding, dict):
        raise DatasheetError(f"{name} at {corner}: no binding input")
    for curve in cell.get("curves", []):
        if curve.get("pin") == binding.get("pin") and curve.get("side") == binding.get("side"):
            if len(curve.get("input_v", [])) != len(curve.get("output_v", [])) or not curve.get("input_v"):
                raise DatasheetError(f"{name} at {corner}: a transfer curve of unequal or no points")
            return binding["pin"], curve
    raise DatasheetError(f"{name} at {corner}: no curve of the binding input {binding.get('pin')}")


def worst_delays(study_folder, name):
    record = read_json(Path(study_folder) / f"{name}.json")
    try:
        return record["worst"]["pin"], delays_by_fanout(record.get("worst"), name)
    except (StudyError, KeyError, TypeError) as error:
        raise DatasheetError(f"{name}: {error}") from None


def plots(study_folder, margins_folder, out, pairs):
    """Delay against H and the transfer curves at five corners of every cell, as PNG files under out."""
    plt = committed.pyplot()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in [name for pair in pairs for name in pair]:
        pin, delays = worst_delays(study_folder, name)
        figure, axes = plt.subplots(figsize=(5, 3.5))
        for edge in ("rise", "fall"):
            axes.plot(list(delays), [entry[edge] for entry in delays.values()], marker="o", label=f"output {edge}")
        axes.set(xlabel="fanout H", ylabel="delay (ns)", title=f"{name}, input {pin}")
        axes.legend()
        figure.tight_layout()
        path = out / f"delay_{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)

        figure, axes = plt.subplots(figsize=(5, 3.5))
        for corner in CORNERS:
            pin, curve = transfer_curve(margins_folder, name, corner)
            axes.plot(curve["input_v"], curve["output_v"], label=corner)
        axes.set(xlabel=f"{pin} (V)", ylabel="output (V)", title=f"{name}, transfer curves")
        axes.legend()
        figure.tight_layout()
        path = out / f"transfer_{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def doc_plots(study, study_folder, margins_folder, out):
    """The datasheet's two committed plots: delay against H in tau for every cell, and both inverters' transfer
    curves at the five corners."""
    plt = committed.pyplot()
    libraries = ("dovik", KIT_LIBRARY)
    written = []

    figure, panels = plt.subplots(1, 2, figsize=(10, 4.2))
    colours = [*plt.get_cmap("tab10").colors, "black"]
    for axes, library in zip(panels, libraries):
        tau = number(study["libraries"].get(library), "tau_ns", f"{library} tau")
        names = [name for pair in study["pairs"] for name in pair if name.startswith(f"{library}__")]
        for index, name in enumerate(names):
            _, delays = worst_delays(study_folder, name)
            axes.plot(list(delays), [(entry["rise"] + entry["fall"]) / 2 / tau for entry in delays.values()],
                      marker="os^vD"[index % 5], markersize=4, color=colours[index % len(colours)],
                      label=name.removeprefix(f"{library}__"))
        axes.set(xlabel="fanout H", ylabel="delay of the worst input (tau)", title=f"{library}, tt, tau = {tau:.3g} ns")
        axes.set_xticks(sorted(delays))
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    written.append(committed.save(figure, Path(out) / DELAY_PLOT, GENERATOR))
    plt.close(figure)

    figure, panels = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for axes, library in zip(panels, libraries):
        name = INVERTERS[library]
        for corner in CORNERS:
            pin, curve = transfer_curve(margins_folder, name, corner)
            axes.plot(curve["input_v"], curve["output_v"], label=corner)
        axes.set(xlabel=f"{pin} (V)", ylabel="Y (V)", title=f"{name}, transfer curves")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    written.append(committed.save(figure, Path(out) / TRANSFER_PLOT, GENERATOR))
    plt.close(figure)
    return written


def digest_parts(args, pairs, cell_files, kit_lef_path):
    names = [name for pair in pairs for name in pair]
    parts = [("study/tt/summary.json", Path(args.study) / "summary.json")]
    parts += [(f"study/tt/{name}.json", Path(args.study) / f"{name}.json") for name in names]
    parts += [(f"study/{SLOW}/summary.json", Path(args.slow) / "summary.json")]
    parts += [(f"study/{SLOW}/{name}.json", Path(args.slow) / f"{name}.json")
              for name in names]
    parts += [("margins/summary.json", Path(args.margins) / "summary.json")]
    parts += [(f"margins/{corner}/{name}.json", Path(args.margins) / corner / f"{name}.json")
              for corner in CORNERS for name in names]
    parts += [(f"lef/{name}.lef", Path(args.lef) / f"{name}.lef") for name, _ in pairs]
    parts += [("kit.lef", kit_lef_path), ("liberty", Path(args.liberty))]
    parts += [(f"cells/{path.name}", path) for path in cell_files]
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", default="build/study/tt")
    parser.add_argument("--slow", default=f"build/study/{SLOW}", help=f"the study run at {SLOW}, at FO4 fanout alone")
    parser.add_argument("--margins", default="build/margins")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--liberty", default="build/liberty/dovik_tt_025C_0v50.lib")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="build/datasheet", help="folder of every cell's plots")
    parser.add_argument("--doc-plots", default="doc/plots", help="folder of the plots that the datasheet shows")
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--run", default="`make datasheet`", help="the run that made the figures, for the text")
    args = parser.parse_args(argv)
    try:
        study = read_json(Path(args.study) / "summary.json")
        slow = read_json(Path(args.slow) / "summary.json")
        margins = read_json(Path(args.margins) / "summary.json")
        pairs = study["pairs"]
        sizes = cell_sizes(pairs, args.lef)
        records = {name: read_json(Path(args.study) / f"{name}.json") for pair in pairs for name in pair}
        leakage = {name: records[name].get("leakage") for name, _ in pairs}
        pins = input_capacitance(args.liberty, [name for name, _ in pairs])
        capacitance = {name: capacitance_text(pins[name], records[name].get("inputs", []), name) for name, _ in pairs}
        tuned = {cell.full_name: cell.tuned for cell in load_all(args.cells)}
        parts = digest_parts(args, pairs, sorted(Path(args.cells).glob("*.py")), kit_lef())
        text = datasheet(study, margins, sizes, args.run, leakage, tuned, slow, capacitance, input_digest(parts))
        written = plots(args.study, args.margins, args.plots, pairs)
        shown = doc_plots(study, args.study, args.margins, args.doc_plots)
    except (DatasheetError, DigestError, KitError, KeyError, DescriptionError, committed.PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    print(f"datasheet: {len(written)} plots in {args.plots}, {len(shown)} in {args.doc_plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
