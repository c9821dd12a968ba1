"""Second computation of every Liberty leakage state: a DC run per state built from its `when`, at two values of gmin."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..characterisation.characterise import TIE_FLOOR
from ..layout import template
from ..views.liberty import library_name
from .benches import BenchError, include_lines, subckt_ports
from .session import Session, SpiceError, corners

GMINS = (1e-15, 1e-18)
TOLERANCE = 0.01

# A zero figure (a tie cell, whose two devices are on with nothing across them) holds when the DC run
# stays within the floor under which the characterisation records a zero.
ZERO_FLOOR = TIE_FLOOR

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
LIBRARY_NAME = re.compile(r"dovik_([a-z]+)_\d{3}C_\d+v\d+")
TERM = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")

# A reverse-biased diode with a negligible saturation current carries gmin times its voltage and nothing else,
# so it shows which gmin each operating point really used.
SENTINEL_SATURATION = 1e-30
SENTINEL_TOLERANCE = 0.01


class LeakageError(ValueError):
    pass


# Liberty reading

LEXEME = re.compile(r'(?P<space>\s+|/\*.*?\*/|\\\r?\n)|(?P<string>"[^"\n]*")|(?P<mark>[(){}:;,])|(?P<word>(?!/\*)[^\s(){}:;,"\\]+)', re.S)


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name, where, required=True):
        found = [value for key, value in self.attributes if key == name]
        if len(found) > 1:
            raise LeakageError(f"{where}: {name} is given {len(found)} times")
        if not found:
            if required:
                raise LeakageError(f"{where}: no {name}")
            return None
        return found[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, where):
    found, position, line = [], 0, 1
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise LeakageError(f"{where}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            value = match[kind][1:-1] if kind == "string" else match[kind]
            found.append((kind, value, line))
        line += match[0].count("\n")
        position = match.end()
    return found


def parse_liberty(text, where="liberty"):
    """The library group of a Liberty text, as nested groups with their simple attributes."""
    items = tokens(text, where)
    position = 0

    def peek():
        return items[position] if position < len(items) else ("end", "", items[-1][2] if items else 1)

    def take(kind=None, value=None):
        nonlocal position
        token = peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind or "more"
            raise LeakageError(f"{where}:{token[2]}: expected {wanted!r}, found {token[1] or 'the end'!r}")
        position += 1
        return token

    def statements(group):
        while True:
            kind, name, line = peek()
            if kind == "mark" and name == "}":
                return
            take("word")
            mark = take("mark")[1]
            if mark == ":":
                value_kind, value, value_line = peek()
                if value_kind not in ("word", "string"):
                    raise LeakageError(f"{where}:{value_line}: {name} has no value")
                take()
                take("mark", ";")
                group.attributes.append((name, value))
            elif mark == "(":
                arguments = []
                while peek()[:2] != ("mark", ")"):
                    if arguments:
                        take("mark", ",")
                    token = peek()
                    if token[0] not in ("word", "string"):
                        raise LeakageError(f"{where}:{token[2]}: {name} has a garbled argument list")
                    arguments.append(take()[1])
                take("mark", ")")
                after = take("mark")[1]
                if after == "{":
                    child = Group(name, arguments, line)
                    statements(child)
                    take("mark", "}")
                    group.groups.append(child)
                elif after != ";":
                    raise LeakageError(f"{where}:{line}: {name} (...) is followed by {after!r}")
            else:
                raise LeakageError(f"{where}:{line}: {name} is followed by {mark!r}")

    _, kind, line = take("word")
    if kind != "library":
        raise LeakageError(f"{where}:{line}: the file does not start with a library group")
    take("mark", "(")
    token = peek()
    if token[0] not in ("word", "string"):
        raise LeakageError(f"{where}:{token[2]}: the library group has no name")
    name = take()[1]
    take("mark", ")")
    take("mark", "{")
    library = Group("library", [name], line)
    statements(library)
    take("mark", "}")
    if position != len(items):
        raise LeakageError(f"{where}:{peek()[2]}: text after the library group")
    return library


def power_unit(text, where):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?W)\s*", text or "")
    if not match or float(match[1]) <= 0:
        raise LeakageError(f"{where}: leakage_power_unit {text!r} is not a power such as 1pW")
    return float(match[1]) * POWER_UNITS[match[2]]


def parse_when(text, inputs, where):
    """Input levels of a `when` that names every input exactly once, joined by &, with ! for 0."""
    if not inputs:
        if text is not None and text.strip():
            raise LeakageError(f"{where}: when {text!r} on a cell without inputs")
        return {}
    if text is None:
        raise LeakageError(f"{where}: no when")
    if "|" in text:
        raise LeakageError(f"{where}: when {text!r} holds an or; a state is a product of every input")
    levels = {}
    for term in text.split("&"):
        match = TERM.fullmatch(term.strip())
        if not match:
            raise LeakageError(f"{where}: when {text!r} has a garbled term {term!r}")
        pin = match[2]
        if pin not in inputs:
            raise LeakageError(f"{where}: when {text!r} names {pin}, which is not an input")
        if pin in levels:
            raise LeakageError(f"{where}: when {text!r} names {pin} twice")
        levels[pin] = 0 if match[1] else 1
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise LeakageError(f"{where}: when {text!r} leaves out {', '.join(missing)}")
    return {pin: levels[pin] for pin in inputs}


@dataclass(frozen=True)
class State:
    cell: str
    when: str
    levels: tuple         # ((pin, level), ...) in input order
    watts: float          # the Liberty value


@dataclass
class LibertyCell:
    name: str
    inputs: list
    outputs: list
    states: list


@dataclass
class Library:
    name: str
    corner: object
    unit: float           # watts per leakage_power_unit
    cells: list


def read_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LeakageError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"{where}: {text!r} is not finite")
    return value


def read_cell(group, unit, where):
    name = group.names[0] if len(group.names) == 1 else None
    if not name:
        raise LeakageError(f"{where}:{group.line}: a cell group without one name")
    where = f"{where} {name}"
    inputs, outputs = [], []
    for pin in group.children("pin"):
        direction = pin.attribute("direction", f"{where} pin {' '.join(pin.names)}")
        if direction == "input":
            inputs += pin.names
        elif direction == "output":
            outputs += pin.names
        else:
            raise LeakageError(f"{where}: pin {' '.join(pin.names)} has direction {direction!r}")
    groups = group.children("leakage_power")
    if not groups:
        if inputs:
            raise LeakageError(f"{where}: no leakage_power groups")
        if not outputs:
            return LibertyCell(name, inputs, outputs, [])

        # no inputs, so one state, given as the cell's figure
        value = read_number(group.attribute("cell_leakage_power", where), where)
        if value < 0:
            raise LeakageError(f"{where}: cell_leakage_power {value:g} is negative")
        return LibertyCell(name, inputs, outputs, [State(name, "", (), value * unit)])

    states, seen = [], {}
    for entry in groups:
        place = f"{where} leakage_power at line {entry.line}"
        related = entry.attribute("related_pg_pin", place, required=False)
        if related is not None and related != template.POWER:
            raise LeakageError(f"{place}: related_pg_pin {related}, where the check measures {template.POWER}")
        when = entry.attribute("when", place, required=False)
        levels = parse_when(when, inputs, place)
        key = tuple(levels.items())
        if key in seen:
            raise LeakageError(f"{place}: the state of {when!r} is given again (first as {seen[key]!r})")
        seen[key] = when
        value = read_number(entry.attribute("value", place), place)
        if value <= 0:
            raise LeakageError(f"{place}: value {value:g} is not a positive power")
        states.append(State(name, when or "", key, value * unit))
    expected = 2 ** len(inputs)
    if len(states) != expected:
        raise LeakageError(f"{where}: {len(states)} leakage states of the {expected} its inputs have")
    return LibertyCell(name, inputs, outputs, states)


def read_liberty(path, known=None):
    """Every cell's leakage states of one Liberty file, in watts, and the corner its name gives."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no Liberty file")
    library = parse_liberty(path.read_text(), str(path))
    name = library.names[0]
    match = LIBRARY_NAME.fullmatch(name)
    if not match:
        raise LeakageError(f"{path}: library {name} is not named dovik_<corner>_<temp>C_<vdd>")
    known = corners() if known is None else known
    if match[1] not in known:
        raise LeakageError(f"{path}: no corner {match[1]} in the limits")
    corner = known[match[1]]
    if library_name(corner) != name:
        raise LeakageError(f"{path}: library {name} does not match corner {corner.name} "
                           f"at {corner.temp:g} C and {corner.vdd:g} V ({library_name(corner)})")
    unit = power_unit(library.attribute("leakage_power_unit", str(path)), str(path))
    cells = [read_cell(group, unit, str(path)) for group in library.children("cell")]
    if not any(cell.states for cell in cells):
        raise LeakageError(f"{path}: no cell with leakage states")
    return Library(name, corner, unit, cells)


# comparison

def deviation(simulated, liberty):
    """Simulated over Liberty, less one."""
    for value in (simulated, liberty):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LeakageError(f"cannot compare a leakage of {value!r} W")
    return simulated / liberty - 1


def within(simulated, liberty, tolerance=TOLERANCE):
    if liberty == 0:
        if not isinstance(simulated, (int, float)) or not math.isfinite(simulated):
            raise LeakageError(f"cannot compare a leakage of {simulated!r} W")
        return abs(simulated) < ZERO_FLOOR
    return abs(deviation(simulated, liberty)) <= tolerance


def check_sentinel(amperes, gmin, vdd):
    expected = gmin * vdd
    if not math.isfinite(amperes) or abs(amperes / expected - 1) > SENTINEL_TOLERANCE:
        raise LeakageError(f"the gmin sentinel carries {amperes:.4g} A where gmin {gmin:g} gives {expected:.4g} A, "
                           f"so ngspice did not use that gmin")


# simulation

@dataclass
class Result:
    state: State
    watts: dict           # simulated VPWR power by gmin

    def deviations(self):
        if self.state.watts == 0:
            return {gmin: float("nan") for gmin in self.watts}
        return {gmin: deviation(watts, self.state.watts) for gmin, watts in self.watts.items()}

    def passed(self, tolerance=TOLERANCE):
        return all(within(watts, self.state.watts, tolerance) for watts in self.watts.values())


def fixture_lines(index, state, ports, cell, vdd):
    supply = f"s{index}"
    connect = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0", template.PWELL_PIN: "0"}
    levels = dict(state.levels)
    names, sources = [], []
    for port in ports:
        if port in connect:
            names.append(connect[port])
        elif port in levels:
            node = f"n{index}_{port.lower()}"
            names.append(node)
            sources.append(f"v{index}_{port.lower()} {node} 0 dc {levels[port] * vdd:g}")
        elif port in cell.outputs:
            names.append(f"n{index}_{port.lower()}")
        else:
            raise LeakageError(f"{cell.name}: netlist port {port} is neither a supply nor a Liberty pin")
    missing = [pin for pin in [*cell.inputs, *cell.outputs] if pin not in ports]
    if missing:
        raise LeakageError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    return [f"* {cell.name} {state.when or 'no inputs'}",
            f"vs{index} {supply} 0 dc {vdd:g}",
            *sources,
            f"x{index} {' '.join(names)} {cell.name}"]


def circuit(library, extracted):
    """Every state of every cell as a fixture with its own supply, and the gmin sentinel."""
    vdd = library.corner.vdd
    cells = [cell for cell in library.cells if cell.states]
    netlists = {}
    for cell in cells:
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise LeakageError(f"{path}: no extracted netlist for {cell.name}")
        netlists[cell.name] = path
    lines = include_lines(netlists.values())
    fixtures = []
    for cell in cells:
        try:
            ports = subckt_ports(netlists[cell.name], cell.name)
        except BenchError as error:
            raise LeakageError(str(error)) from None
        for state in cell.states:
            lines += fixture_lines(len(fixtures), state, ports, cell, vdd)
            fixtures.append(state)
    lines += ["* gmin sentinel", f"vsentinel sentinel 0 dc {vdd:g}", "dsentinel 0 sentinel gmin_sentinel",
              f".model gmin_sentinel d is={SENTINEL_SATURATION:g}"]
    return lines, fixtures


def simulate(library, extracted, folder, timeout=600, binary="ngspice"):
    """One ngspice process: an operating point at each gmin, with every state's supply read from it."""
    lines, fixtures = circuit(library, extracted)
    vdd = library.corner.vdd
    vectors = [f"i(vs{index})" for index in range(len(fixtures))] + ["i(vsentinel)"]
    results = [Result(state, {}) for state in fixtures]
    with Session(library.corner, folder, lines, timeout=timeout, binary=binary) as session:
        for gmin in GMINS:
            session.command(f"option gmin={gmin:g}")
            values = session.op(vectors, f"op_gmin_{gmin:g}".replace("-", "m"))
            check_sentinel(-values["i(vsentinel)"], gmin, vdd)
            for index, result in enumerate(results):
                watts = -values[f"i(vs{index})"] * vdd
                if watts <= 0 and not (result.state.watts == 0 and abs(watts) < ZERO_FLOOR):
                    raise LeakageError(f"{result.state.cell} {result.state.when}: the supply delivers {watts:.4g} W "
                                       f"at gmin {gmin:g}")
                result.watts[gmin] = watts
    return results


def check(path, extracted, folder, timeout=600):
    library = read_liberty(path)
    return library, simulate(library, extracted, Path(folder) / library.name, timeout)


def report_line(library, result):
    state = result.state
    parts = [f"{library.name} {state.cell} {state.when or '-'}", f"liberty {state.watts * 1e12:.6g} pW"]
    for gmin, value in result.deviations().items():
        parts.append(f"gmin {gmin:g} {result.watts[gmin] * 1e12:.6g} pW ratio {1 + value:.5f}")
    parts.append("pass" if result.passed() else "FAIL")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", nargs="+", help="Liberty files to check")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/runs/leakage_check")
    parser.add_argument("--timeout", type=float, default=600, help="seconds one ngspice command may take")
    args = parser.parse_args(argv)
    failed = False
    for path in args.liberty:
        try:
            library, results = check(path, args.extracted, args.out, args.timeout)
        except (LeakageError, SpiceError) as error:
            print(f"leakage_check: {error}", file=sys.stderr)
            failed = True
            continue
        for result in results:
            print(report_line(library, result))
            failed |= not result.passed()
        for cell in library.cells:
            if not cell.states:
                print(f"{library.name} {cell.name}: no signal pins and no leakage states")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
