"""The block report, doc/block.md: our routed adder beside the kit's, from the two runs' own outputs."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..digest import DIGEST_DIGITS, DigestError, input_digest
from .check import BlockError, read_netlist
from .timing import TimingError, read_report, worst

GENERATOR = "dovik.block.report"
OURS_ODB = "build/block/6_final.odb"
OURS_NETLIST = "build/block/dovik_block.v"
KIT_WORK = "build/runs/block_kit"
KIT_ODB = f"{KIT_WORK}/results/sky130hd/dovik_block_kit/base/6_final.odb"
STA_REPORT = "build/block/sta_{corner}.rpt"
RUN_DIR = f"{KIT_WORK}/report"
OUTPUT = "doc/block.md"
CORNERS = ("tt", "ss")
UTILISATION = 0.55
OURS_ADDER_PREFIX = "adder."

OURS_COMMAND = "make block"
KIT_COMMAND = ("make -C build/runs/block_kit -f $FLOW_HOME/Makefile "
               "DESIGN_CONFIG=$PWD/block/kit/config.mk WORK_HOME=$PWD/build/runs/block_kit finish")
REPORT_COMMAND = "python -m dovik.block.report"

MARK = "block_report:"
TIMEOUT = 300

# LEF classes as OpenDB names them; a cell of any other class stops the report
LOGIC_TYPES = {"CORE", "CORE_TIEHIGH", "CORE_TIELOW"}
TAP_TYPES = {"CORE_WELLTAP"}
FILL_TYPES = {"CORE_SPACER"}
PLACED = {"PLACED", "FIXED", "FIRM", "LOCKED", "COVER"}

MEASURE = r"""
proc fail {message} {
    puts stderr "block_report: $message"
    exit 1
}

if {![info exists ::env(BLOCK_ODB)] || $::env(BLOCK_ODB) eq ""} {
    fail "BLOCK_ODB is not set"
}
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "no block in $::env(BLOCK_ODB)"
}

set core [$block getCoreArea]
puts "block_report: top [$block getName]"
puts "block_report: dbu [$block getDbUnitsPerMicron]"
puts "block_report: core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"

# one line per instance, with the number of its master's signal pins
set count 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set signals 0
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
            incr signals
        }
    }
    puts "block_report: instance [$inst getName] [$master getName] [$master getType]\
          [$inst getPlacementStatus] [$master getWidth] [$master getHeight] $signals"
    incr count
}
puts "block_report: instances $count"
"""


class BlockReportError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    master: str
    kind: str
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


@dataclass
class Layout:
    top: str
    core_area: float
    instances: list = field(default_factory=list)

    def of_kind(self, kind):
        return [instance for instance in self.instances if instance.kind == kind]


@dataclass
class Figures:
    label: str
    top: str
    row_height: float
    logic: list
    adder: list
    taps: list
    fills: list
    core_area: float

    @property
    def logic_area(self):
        return sum(instance.area for instance in self.logic)

    @property
    def adder_area(self):
        return sum(instance.area for instance in self.adder)

    @property
    def adder_width(self):
        return sum(instance.width for instance in self.adder)

    @property
    def utilisation(self):
        return self.logic_area / self.core_area


# measurement

def _number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise BlockReportError(f"{where}: not a number: {text}") from None


def _kind(cell_type, signals, where):
    if cell_type in TAP_TYPES:
        return "tap"
    if cell_type in FILL_TYPES:
        return "fill"
    if cell_type in LOGIC_TYPES:
        # The kit's decap cells are of class CORE, so a cell without a signal pin is fill.
        return "logic" if signals > 0 else "fill"
    raise BlockReportError(f"{where}: cell of class {cell_type}, neither logic, tap nor fill")


def parse_measure(text, where="measurement"):
    """The layout from the lines that the measurement script prints; every marked line must parse."""
    top = dbu = core = count = None
    instances = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(MARK):
            continue
        here = f"{where}:{number}"
        words = line[len(MARK):].split()
        if not words:
            raise BlockReportError(f"{here}: empty line")
        key, values = words[0], words[1:]
        if key == "top" and len(values) == 1 and top is None:
            top = values[0]
        elif key == "dbu" and len(values) == 1 and dbu is None:
            dbu = _number(values[0], int, here)
            if dbu <= 0:
                raise BlockReportError(f"{here}: database units {dbu}")
        elif key == "core" and len(values) == 4 and core is None:
            core = [_number(value, int, here) for value in values]
        elif key == "instance" and len(values) == 7 and count is None:
            if dbu is None:
                raise BlockReportError(f"{here}: instance before the database units")
            name, master, cell_type, status = values[:4]
            width, height, signals = (_number(value, int, here) for value in values[4:])
            if status not in PLACED:
                raise BlockReportError(f"{here}: {name} is not placed ({status})")
            if width <= 0 or height <= 0 or signals < 0:
                raise BlockReportError(f"{here}: {name} has size {width} by {height}")
            instances.append(Instance(name, master, _kind(cell_type, signals, here),
                                      width / dbu, height / dbu))
        elif key == "instances" and len(values) == 1 and count is None:
            count = _number(values[0], int, here)
        else:
            raise BlockReportError(f"{here}: unreadable line: {line.strip()}")

    for name, value in (("top", top), ("dbu", dbu), ("core", core), ("instance count", count)):
        if value is None:
            raise BlockReportError(f"{where}: no {name} line")
    if count != len(instances):
        raise BlockReportError(f"{where}: {len(instances)} instance lines, but the count says {count}")
    if not instances:
        raise BlockReportError(f"{where}: no instance")
    lower_x, lower_y, upper_x, upper_y = core
    if upper_x <= lower_x or upper_y <= lower_y:
        raise BlockReportError(f"{where}: empty core {core}")
    core_area = (upper_x - lower_x) * (upper_y - lower_y) / dbu ** 2
    total = sum(instance.area for instance in instances)
    if total > core_area * (1 + 1e-9):
        raise BlockReportError(f"{where}: cells of {total:.3f} um2 in a core of {core_area:.3f} um2")
    return Layout(top, core_area, instances)


def measure(odb, run_dir, name):
    """Run the measurement script in OpenROAD on one final database."""
    odb = Path(odb)
    if not odb.is_file():
        raise BlockReportError(f"missing database: {odb}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BlockReportError("openroad is not on the PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "measure.tcl"
    script.write_text(MEASURE)
    log = run_dir / f"measure_{name}.log"
    environment = dict(os.environ, BLOCK_ODB=str(odb.resolve()))
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script.resolve())],
                              cwd=run_dir, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockReportError(f"openroad took over {TIMEOUT} s on {odb}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BlockReportError(f"openroad failed on {odb} (status {done.returncode}), see {log}")
    return parse_measure(done.stdout, str(log))


def figures(layout, label, adder_prefix=""):
    logic = layout.of_kind("logic")
    adder = [instance for instance in logic if instance.name.startswith(adder_prefix)]
    if not adder:
        raise BlockReportError(f"{label}: no logic cell named {adder_prefix}*")
    heights = {round(instance.height, 6) for instance in logic}
    if len(heights) != 1:
        raise BlockReportError(f"{label}: logic cells of {len(heights)} heights {sorted(heights)}")
    return Figures(label, layout.top, heights.pop(), logic, adder, layout.of_kind("tap"),
                   layout.of_kind("fill"), layout.core_area)


def netlist_faults(block, instances):
    """Where the placed logic cells differ from the mapped netlist, instance by instance."""
    placed = {instance.name: instance.master for instance in block.logic}
    mapped = {instance.name: instance.cell for instance in instances}
    faults = []
    for name in sorted(set(placed) | set(mapped)):
        if name not in placed:
            faults.append(f"{name} ({mapped[name]}) is in the netlist but not placed")
        elif name not in mapped:
            faults.append(f"{name} ({placed[name]}) is placed but not in the netlist")
        elif placed[name] != mapped[name]:
            faults.append(f"{name} is a {placed[name]} in the database but a {mapped[name]} in the netlist")
    return faults


def check_netlist(block, netlist):
    """The block's logic cells must be exactly the mapped netlist's instances."""
    try:
        instances = read_netlist(netlist, block.top)
    except BlockError as error:
        raise BlockReportError(str(error)) from None
    faults = netlist_faults(block, instances)
    if faults:
        raise BlockReportError(f"{block.label} block differs from {netlist}:\n" + "\n".join(faults))
    return instances


def area_ratio(ours, kit):
    """Our area over the kit's."""
    if ours <= 0 or kit <= 0:
        raise BlockReportError(f"area ratio of {ours} and {kit}")
    return ours / kit


# timing

def worst_delays(pattern=STA_REPORT, corners=CORNERS):
    """The worst path of our block at each corner, from the OpenSTA reports."""
    paths = {}
    for corner in corners:
        report = pattern.format(corner=corner)
        try:
            found = read_report(report)
        except TimingError as error:
            raise BlockReportError(str(error)) from None
        for path in found:
            if path.corner != corner:
                raise BlockReportError(f"{report}: path to {path.endpoint} is timed at corner "
                                       f"{path.corner}, not {corner}")
        paths[corner] = worst(found)
    return paths


# document

def layout_bytes(layout):
    """The figures read from a database, as text; the database's own bytes hold more than the page reads."""
    cells = [[cell.name, cell.master, cell.kind, cell.width, cell.height] for cell in layout.instances]
    return json.dumps({"top": layout.top, "core_area": layout.core_area, "instances": cells}).encode()


def run_digest(ours, kit, netlist, sta=STA_REPORT, corners=CORNERS):
    """The digest of everything the page reads: both layouts, our mapped netlist and the timing reports."""
    parts = [("ours", layout_bytes(ours)), ("kit", layout_bytes(kit)), ("netlist", Path(netlist))]
    parts += [(f"sta_{corner}", Path(sta.format(corner=corner))) for corner in corners]
    try:
        return input_digest(parts)
    except DigestError as error:
        raise BlockReportError(str(error)) from None


def _cells(instances):
    return Counter(instance.master for instance in instances)


def _unused(block):
    """A sentence naming the logic cells that only stand beside the adder, or nothing."""
    unused = sorted(set(_cells(block.logic)) - set(_cells(block.adder)))
    if not unused:
        return ""
    names = [f"`{name}`" for name in unused]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f" Our adder uses none of {listed}, which stand only beside it."


def document(ours, kit, paths, digest):
    cell_ratio = area_ratio(ours.adder_area, kit.adder_area)
    core_ratio = area_ratio(ours.core_area, kit.core_area)
    extra = len(ours.logic) - len(ours.adder)
    lines = [
        f"<!-- Generated by {GENERATOR} from build/block and {KIT_WORK}; do not edit -->",
        "",
        "# The routed block",
        "",
        "The block is the 8-bit valency-2 Sklansky adder with carry in and carry out of the reference "
        "study (section III). Yosys maps it onto our cells, each prefix operator on its own so that ABC "
        "keeps the three prefix levels, and our OpenROAD scripts place and route it on the "
        f"{ours.row_height:.2f} um row `dovik_12t`. Beside the adder, the top level `{ours.top}` holds "
        f"one of every row logic cell and both tie levels, {extra} cells in all, so that the routed check "
        "sees every cell of the library.",
        "",
        "For comparison, the same adder RTL goes through the OpenROAD flow scripts on the kit's sky130hd "
        f"platform (sky130_fd_sc_hd, {kit.row_height:.2f} um rows), with `{kit.top}` as its top level. "
        "Our extra cells exist only in our library, so the kit's block holds the adder alone. Where the "
        "two flows allow it, the kit's block is built as ours is. Each prefix operator is mapped on its "
        "own, the ports have no buffers, and the core is sized from the cell area at a utilisation of "
        f"{UTILISATION}, rounded up to whole sites and rows.",
        "",
        "## Area",
        "",
        "Logic cells are the cells with a signal pin, tie cells included. Tap and fill cells are counted "
        "apart, and the utilisation is the logic cell area over the core area.",
        "",
        f"| Figure | Ours (`{ours.top}`) | Kit (`{kit.top}`) |",
        "|---|---|---|",
        f"| Row height (um) | {ours.row_height:.2f} | {kit.row_height:.2f} |",
        f"| Logic cells | {len(ours.logic)} | {len(kit.logic)} |",
        f"| Logic cells of the adder | {len(ours.adder)} | {len(kit.adder)} |",
        f"| Tap cells | {len(ours.taps)} | {len(kit.taps)} |",
        f"| Fill cells | {len(ours.fills)} | {len(kit.fills)} |",
        f"| Logic cell area (um2) | {ours.logic_area:.3f} | {kit.logic_area:.3f} |",
        f"| Adder cell area (um2) | {ours.adder_area:.3f} | {kit.adder_area:.3f} |",
        f"| Adder cell width, end to end (um) | {ours.adder_width:.2f} | {kit.adder_width:.2f} |",
        f"| Tap cell area (um2) | {sum(cell.area for cell in ours.taps):.3f} | "
        f"{sum(cell.area for cell in kit.taps):.3f} |",
        f"| Core area (um2) | {ours.core_area:.3f} | {kit.core_area:.3f} |",
        f"| Utilisation | {ours.utilisation:.3f} | {kit.utilisation:.3f} |",
        "",
        f"Our adder's cells take {cell_ratio:.2f} times the area of the kit's. Our row is "
        f"{ours.row_height / kit.row_height:.2f} times as tall as the kit's, and our adder's cells, "
        f"placed end to end, are {ours.adder_width / kit.adder_width:.2f} times as wide. Our core is "
        f"{core_ratio:.2f} times the kit's. Both cores are sized from their logic cell area, and ours "
        f"includes the {extra} extra cells. "
        "Our rows also end in a tap cell on both sides, because the n-well of our row cells stops at "
        f"their side edges. The kit's library has cells that ours lacks, so its adder has "
        f"{len(kit.adder)} cells against our {len(ours.adder)}.{_unused(ours)}",
        "",
        "The logic cells of both blocks are listed below by type, with the cells of the adder apart from "
        "those beside it. The area is that of the adder's cells of each type.",
        "",
        "| Block | Cell | In the adder | Beside the adder | Adder area (um2) |",
        "|---|---|---|---|---|",
    ]
    for block in (ours, kit):
        adder = _cells(block.adder)
        beside = _cells(block.logic) - adder
        areas = Counter()
        for instance in block.adder:
            areas[instance.master] += instance.area
        for master in sorted(adder | beside):
            lines.append(f"| {block.label} | `{master}` | {adder[master]} | {beside[master]} | "
                         f"{areas[master]:.3f} |")
        lines.append(f"| {block.label} | all | {len(block.adder)} | {len(block.logic) - len(block.adder)} | "
                     f"{block.adder_area:.3f} |")

    lines += [
        "",
        "## Timing",
        "",
        "OpenSTA times our routed adder at 0.5 V and 25 C from our tt and ss Liberty files and the "
        "parasitics that OpenRCX extracts from the routed block. Every input is timed against every "
        "output with no external delay.",
        "",
        "| Corner | Worst path | Delay (ns) |",
        "|---|---|---|",
    ]
    for corner, path in paths.items():
        lines.append(f"| {corner} | `{path.startpoint}` to `{path.endpoint}` | {path.delay:.1f} |")
    lines += [
        "",
        "The kit has no Liberty at 0.5 V, so its delay is not compared here. The block energy study "
        "will compare the two adders by simulation.",
        "",
        "## Runs",
        "",
        f"Our block comes from `{OURS_COMMAND}` (synthesis, placement, routing, GDS and timing), and the "
        f"kit's from `make block-kit`, which runs `{KIT_COMMAND}`. The cell counts and areas are read "
        f"from each block's final database by OpenROAD. Our placed logic cells are first held to the "
        f"mapped netlist `{OURS_NETLIST}`, instance by instance and cell by cell, so the counts are "
        f"those of the netlist. The delays come from our OpenSTA reports. "
        f"This page was written by `{REPORT_COMMAND}` from inputs of digest `{digest}`, the first "
        f"{DIGEST_DIGITS} hex digits of a sha256 over the cells and core read from both databases, the "
        "mapped netlist and the timing reports.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ours", default=OURS_ODB, help="our final database")
    parser.add_argument("--kit", default=KIT_ODB, help="the kit's final database")
    parser.add_argument("--netlist", default=OURS_NETLIST, help="our mapped netlist")
    parser.add_argument("--sta", default=STA_REPORT, help="our OpenSTA report, with {corner}")
    parser.add_argument("--run-dir", default=RUN_DIR)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        ours_layout = measure(args.ours, args.run_dir, "ours")
        ours = figures(ours_layout, "ours", OURS_ADDER_PREFIX)
        check_netlist(ours, args.netlist)
        kit_layout = measure(args.kit, args.run_dir, "kit")
        kit = figures(kit_layout, "kit")
        paths = worst_delays(args.sta)
        text = document(ours, kit, paths, run_digest(ours_layout, kit_layout, args.netlist, args.sta))
    except BlockReportError as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
