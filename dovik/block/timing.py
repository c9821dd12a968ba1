"""Second computation of the block's worst path from the Liberty tables."""

import argparse
import bisect
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

REPORT = "build/block/sta_{corner}.rpt"
LIBERTY = "build/liberty/dovik_{corner}_025C_0v50.lib"

# OpenSTA times each stage at its net's effective capacitance, and we look the table up at the
# total capacitance. The two agree because the cells drive through tens of megohms at 0.5 V and a
# routed net has tens of ohms. What remains is the printed rounding and the wire delays, under
# 0.01% on the block, so 1% leaves room and still catches a wrong table, edge or index.
TOLERANCE = 0.01

UNITS = {"time": "1ns", "capacitance": "1pf"}
COLUMNS = ("Cap", "Slew", "Delay", "Time")
EDGES = {"^": "rise", "v": "fall"}
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?$")
PIN = re.compile(r"(?P<instance>\S+)/(?P<pin>[^/\s]+) \((?P<cell>[^()\s]+)\)$")
PORT = re.compile(r"(?P<port>\S+) \((?P<direction>in|out)\)$")
HEADER = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type|Corner): (.+)$")
CLOCK_LINES = ("clock network delay (ideal)", "clock network delay (propagated)",
               "clock reconvergence pessimism")


class TimingError(RuntimeError):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    edge: str
    input_slew: float
    load: float
    delay: float
    liberty_delay: float = None


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    corner: str
    start: float = None
    arrival: float = None
    required: float = None
    slack: float = None
    stages: list = field(default_factory=list)
    wire_delay: float = 0.0

    @property
    def delay(self):
        return self.arrival - self.start

    @property
    def liberty_delay(self):
        return sum(stage.liberty_delay for stage in self.stages)


# report

def _columns(header, where):
    """Names and end positions of the numeric columns, from the column header line."""
    columns = []
    for name in COLUMNS:
        match = re.search(rf"\b{name}\b", header)
        if match:
            columns.append((name, match.end()))
    if [name for name, _ in columns[-2:]] != ["Delay", "Time"]:
        raise TimingError(f"{where}: column header without Delay and Time: {header.strip()}")
    if not header.rstrip().endswith("Description"):
        raise TimingError(f"{where}: column header without Description: {header.strip()}")
    return columns


def _row(line, columns, where):
    """Numbers of a path row by column, its edge mark and its description.

    Blank fields are always on the left, so the numbers fill the last columns. Each number is
    right-aligned on its column and may only spill to the right, as OpenSTA prints a number
    wider than its field."""
    words = list(re.finditer(r"\S+", line))
    numbers = []
    while words and NUMBER.match(words[0].group()):
        numbers.append(words.pop(0))
    edge = None
    if words and words[0].group() in EDGES:
        edge = EDGES[words.pop(0).group()]
    if not words or not numbers or len(numbers) > len(columns):
        raise TimingError(f"{where}: unreadable row: {line.strip()}")
    text = line[words[0].start():].strip()
    values = {}
    placed = columns[len(columns) - len(numbers):]
    for position, (number, (name, end)) in enumerate(zip(numbers, placed)):
        limit = placed[position + 1][1] if position + 1 < len(placed) else words[0].start()
        if not end <= number.end() < limit:
            raise TimingError(f"{where}: {number.group()} is not in the {name} column: "
                              f"{line.strip()}")
        values[name] = float(number.group())
    return values, edge, text


def _need(values, names, line, where):
    for name in names:
        if name not in values:
            raise TimingError(f"{where}: {name} missing in: {line.strip()}")


def _read_units(lines, where):
    """The units that report_units prints ahead of the paths; returns the index after them."""
    units = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if len(words) != 2 or words[0] not in ("time", "capacitance", "resistance", "voltage",
                                               "current", "power", "distance"):
            break
        units[words[0]] = words[1].lower()
        index += 1
    for name, unit in UNITS.items():
        if units.get(name) != unit:
            raise TimingError(f"{where}: report {name} unit is {units.get(name)}, not {unit}")
    return index


def _read_path(lines, start, where):
    """One path from its Startpoint line; returns the path and the index after it."""
    header = {}
    index = start
    while index < len(lines) and lines[index].strip():
        match = HEADER.match(lines[index].strip())
        if not match:
            raise TimingError(f"{where}:{index + 1}: unexpected line: {lines[index].strip()}")
        header[match.group(1)] = match.group(2)
        index += 1
    for key in ("Startpoint", "Endpoint", "Path Type", "Corner"):
        if key not in header:
            raise TimingError(f"{where}:{start + 1}: path without {key}")
    if header["Path Type"] != "max":
        raise TimingError(f"{where}:{start + 1}: path type {header['Path Type']}, not max")
    path = TimingPath(header["Startpoint"].split()[0], header["Endpoint"].split()[0], header["Corner"])

    # column header and rule
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index + 1 >= len(lines) or not set(lines[index + 1].strip()) == {"-"}:
        raise TimingError(f"{where}:{index + 1}: path without column header")
    columns = _columns(lines[index], f"{where}:{index + 1}")
    index += 2

    # data arrival
    time = None
    pending = None
    while True:
        if index >= len(lines):
            raise TimingError(f"{where}: path to {path.endpoint} ends before its arrival time")
        line = lines[index]
        here = f"{where}:{index + 1}"
        index += 1
        values, edge, text = _row(line, columns, here)
        if text == "data arrival time":
            _need(values, ["Time"], line, here)
            path.arrival = values["Time"]
            break
        _need(values, ["Delay", "Time"], line, here)
        if time is not None and abs(time + values["Delay"] - values["Time"]) > 2e-3:
            raise TimingError(f"{here}: time {values['Time']} is not {time} + {values['Delay']}")
        time = values["Time"]
        if text.startswith("clock ") and text.endswith(" edge)") or text in CLOCK_LINES:
            continue
        if text == "input external delay":
            continue
        port = PORT.match(text)
        pin = PIN.match(text)
        if port and port.group("direction") == "in":
            if path.start is not None or path.stages:
                raise TimingError(f"{here}: input port inside the path: {text}")
            path.start = values["Time"]
        elif port:
            if pending is not None or path.start is None:
                raise TimingError(f"{here}: output port before the path is whole: {text}")
            path.wire_delay += values["Delay"]
        elif pin and pending is None:
            _need(values, ["Slew"], line, here)
            if "Cap" in values:
                raise TimingError(f"{here}: {text} drives a load but no input pin comes before it")
            if path.start is None:
                raise TimingError(f"{here}: pin before the input port: {text}")
            pending = (pin, values)
            path.wire_delay += values["Delay"]
        elif pin:
            source, source_values = pending
            if (pin.group("instance"), pin.group("cell")) != (source.group("instance"),
                                                              source.group("cell")):
                raise TimingError(f"{here}: {text} does not follow {source.group(0)}")
            _need(values, ["Cap", "Delay"], line, here)
            if edge is None:
                raise TimingError(f"{here}: output pin without an edge: {text}")
            path.stages.append(Stage(pin.group("instance"), pin.group("cell"), source.group("pin"),
                                     pin.group("pin"), edge, source_values["Slew"], values["Cap"],
                                     values["Delay"]))
            pending = None
        else:
            raise TimingError(f"{here}: unexpected row: {line.strip()}")
    if path.start is None or not path.stages or pending is not None:
        raise TimingError(f"{where}: path to {path.endpoint} has no whole stage")

    # data required and slack
    blank = False
    while path.slack is None:
        if index >= len(lines):
            raise TimingError(f"{where}: path to {path.endpoint} ends before its slack")
        line = lines[index]
        here = f"{where}:{index + 1}"
        index += 1
        if not line.strip() and not blank and path.required is None:
            blank = True
            continue
        if line.strip() and set(line.strip()) == {"-"}:
            continue
        values, edge, text = _row(line, columns, here)
        if text == "data required time":
            _need(values, ["Time"], line, here)
            path.required = values["Time"]
        elif text == "data arrival time":
            _need(values, ["Time"], line, here)
            if abs(values["Time"] + path.arrival) > 2e-3:
                raise TimingError(f"{here}: arrival {values['Time']} is not -{path.arrival}")
        elif text in ("slack (MET)", "slack (VIOLATED)"):
            _need(values, ["Time"], line, here)
            path.slack = values["Time"]
        elif (text.startswith("clock ") and text.endswith(" edge)") or text in CLOCK_LINES
              or text == "output external delay"):
            _need(values, ["Delay", "Time"], line, here)
        else:
            raise TimingError(f"{here}: unexpected row: {line.strip()}")
    if path.required is None:
        raise TimingError(f"{where}: path to {path.endpoint} has no required time")
    if abs(path.required - path.arrival - path.slack) > 2e-3:
        raise TimingError(f"{where}: slack of the path to {path.endpoint} is not required - arrival")
    return path, index


def read_report(path):
    """Every path of an OpenSTA report_checks report (full format, slew and cap fields)."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"missing timing report: {path}")
    lines = path.read_text().splitlines()
    index = _read_units(lines, path)
    paths = []
    while index < len(lines):
        line = lines[index].strip()
        if not line:
            index += 1
        elif line.startswith("Startpoint:"):
            found, index = _read_path(lines, index, path)
            paths.append(found)
        else:
            raise TimingError(f"{path}:{index + 1}: unexpected line: {line}")
    if not paths:
        raise TimingError(f"{path}: no path in the report")
    return paths


def worst(paths):
    """The path with the least slack; the first of equals, as OpenSTA lists them."""
    chosen = paths[0]
    for candidate in paths[1:]:
        if candidate.slack < chosen.slack:
            chosen = candidate
    return chosen


# Liberty

def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _numbers(value):
    if isinstance(value, list):
        value = ",".join(_text(item) for item in value)
    return [float(item) for item in _text(value).replace('"', "").split(",") if item.strip()]


class Library:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TimingError(f"missing Liberty: {path}")
        try:
            self.library = parse_liberty(path.read_text())
        except (ParserError, ValueError) as error:
            raise TimingError(f"{path}: unreadable Liberty: {error}") from error
        self.path = path
        self.templates = {_text(group.args[0]): group
                          for group in self.library.get_groups("lu_table_template")}
        self.cells = {_text(group.args[0]): group for group in self.library.get_groups("cell")}
        units = {}
        if self.library.get("time_unit") is not None:
            units["time"] = _text(self.library["time_unit"]).replace('"', "").lower()
        load = self.library.get_attributes("capacitive_load_unit")
        if load:
            scale, unit = load[0]
            units["capacitance"] = f"{float(scale):g}{_text(unit)}".lower()
        for name, unit in UNITS.items():
            if units.get(name) != unit:
                raise TimingError(f"{path}: {name} unit is {units.get(name)}, not {unit}")

    def table(self, cell, input_pin, output_pin, edge):
        where = f"{self.path}: {cell} {input_pin} to {output_pin}"
        if cell not in self.cells:
            raise TimingError(f"{self.path}: no cell {cell}")
        pins = [pin for pin in self.cells[cell].get_groups("pin")
                if _text(pin.args[0]) == output_pin]
        if len(pins) != 1:
            raise TimingError(f"{self.path}: {cell} has no single pin {output_pin}")
        arcs = [timing for timing in pins[0].get_groups("timing")
                if _text(timing["related_pin"]).strip('"') == input_pin]
        if len(arcs) != 1:
            raise TimingError(f"{where}: {len(arcs)} timing arcs, not one")
        groups = arcs[0].get_groups(f"cell_{edge}")
        if len(groups) != 1:
            raise TimingError(f"{where}: no cell_{edge} table")
        group = groups[0]
        template = self.templates.get(_text(group.args[0]))
        if template is None:
            raise TimingError(f"{where}: no template {_text(group.args[0])}")
        variables = (_text(template["variable_1"]), _text(template["variable_2"]))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise TimingError(f"{where}: table indexed by {variables}")
        index_1 = _numbers(group["index_1"] if group.get("index_1") else template["index_1"])
        index_2 = _numbers(group["index_2"] if group.get("index_2") else template["index_2"])
        values = group.get_array("values")
        if values.shape != (len(index_1), len(index_2)):
            raise TimingError(f"{where}: table of {values.shape} for indices "
                              f"{len(index_1)} by {len(index_2)}")
        return index_1, index_2, values

    def delay(self, stage):
        index_1, index_2, values = self.table(stage.cell, stage.input_pin, stage.output_pin,
                                              stage.edge)
        return interpolate(index_1, index_2, values, stage.input_slew, stage.load)


def _segment(axis, value):
    """OpenSTA's axis lookup: the segment holding the value, the end segments beyond the axis."""
    if len(axis) < 2:
        raise TimingError("a table axis needs two points")
    index = bisect.bisect_right(axis, value) - 1
    index = min(max(index, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear in both indices, extrapolated linearly from the end segments."""
    i, dx = _segment(index_1, x)
    j, dy = _segment(index_2, y)
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])


# check

def check(report, liberty, corner=None, tolerance=TOLERANCE):
    """Recompute the report's worst path from the Liberty tables; returns the path."""
    paths = read_report(report)
    library = Library(liberty)
    for path in paths:
        if corner is not None and path.corner != corner:
            raise TimingError(f"{report}: path to {path.endpoint} is timed at corner "
                              f"{path.corner}, not {corner}")
    path = worst(paths)
    for stage in path.stages:
        stage.liberty_delay = library.delay(stage)
        if abs(stage.liberty_delay - stage.delay) > tolerance * abs(stage.delay):
            raise TimingError(f"{report}: {stage.instance} ({stage.cell} {stage.input_pin} to "
                              f"{stage.output_pin}, {stage.edge}) is {stage.delay:.4f} in the "
                              f"report but {stage.liberty_delay:.4f} from the Liberty tables")
    error = abs(path.liberty_delay - path.delay) / path.delay
    if error > tolerance:
        raise TimingError(f"{report}: worst path {path.startpoint} to {path.endpoint} is "
                          f"{path.delay:.4f} in the report but {path.liberty_delay:.4f} from the "
                          f"Liberty tables ({100 * error:.2f}% apart, limit {100 * tolerance:g}%)")
    return path


def describe(path):
    rows = [(stage.instance, f"{stage.cell} {stage.input_pin}->{stage.output_pin}", stage.edge,
             f"{stage.input_slew:.4f}", f"{stage.load:.6f}", f"{stage.delay:.4f}",
             f"{stage.liberty_delay:.4f}") for stage in path.stages]
    rows.insert(0, ("instance", "arc", "edge", "slew", "load", "report", "Liberty"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"{path.corner}: {path.startpoint} to {path.endpoint}, {len(path.stages)} stages, "
             f"slack {path.slack:.4f}"]
    for row in rows:
        left = [text.ljust(width) for text, width in zip(row[:3], widths)]
        right = [text.rjust(width) for text, width in zip(row[3:], widths[3:])]
        lines.append("  " + "  ".join(left + right))
    lines.append(f"  path delay {path.delay:.4f} in the report (wires {path.wire_delay:.4f}), "
                 f"{path.liberty_delay:.4f} from the Liberty tables, "
                 f"{100 * (path.liberty_delay - path.delay) / path.delay:+.3f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss"])
    parser.add_argument("--report", help="report of a single corner (default " + REPORT + ")")
    parser.add_argument("--liberty", help="Liberty of a single corner (default " + LIBERTY + ")")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    args = parser.parse_args(argv)
    if (args.report or args.liberty) and len(args.corners) != 1:
        parser.error("--report and --liberty take one corner")
    failed = False
    for corner in args.corners:
        report = args.report or REPORT.format(corner=corner)
        liberty = args.liberty or LIBERTY.format(corner=corner)
        try:
            print(describe(check(report, liberty, corner, args.tolerance)))
        except TimingError as error:
            print(f"block_timing: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
