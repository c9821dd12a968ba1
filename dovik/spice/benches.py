"""Fixtures of the characterisation circuit: arcs, leakage states and the FO4 chain."""

import hashlib
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ..cell import evaluate
from ..layout import template

INVERTER = "dovik__inv_1"
FO4_STAGES = 4
FO4_SOURCE = "vfo4"


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple            # ((pin, level), ...) for the other inputs
    input_edge: str
    output_edge: str

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"

    def state(self, level):
        """The input state with the moving pin at level."""
        return dict(self.side) | {self.pin: level}


def arcs(cell):
    """Every arc of a logic cell: each input, each side state that lets it move the output, both edges."""
    if not cell.outputs or not cell.inputs:
        return []
    (output, expression), = cell.outputs.items()
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            low = int(evaluate(expression, dict(side) | {pin: 0}))
            high = int(evaluate(expression, dict(side) | {pin: 1}))
            if low == high:
                continue
            for input_edge in ("rise", "fall"):
                before, after = (low, high) if input_edge == "rise" else (high, low)
                found.append(Arc(cell.full_name, pin, output, side, input_edge, "rise" if after > before else "fall"))
    return found


def digest(path):
    """SHA-256 of a netlist, as the records name what they simulated."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    """A Liberty condition for one input state, as in !A&B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def subckt_ports(netlist, name):
    """Port order of a subcircuit, from its .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: no netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise BenchError(f"{path}: no subcircuit {name}")


@dataclass
class Fixture:
    """One instance of a cell with its own supply, one source per input and a load."""
    index: int
    cell: str
    ports: list
    inputs: list
    output: str
    arc: Arc = None

    @property
    def supply(self):
        return f"vs{self.index}"

    def node(self, pin):
        return f"f{self.index}_{pin.lower()}"

    def source(self, pin):
        return f"vi{self.index}_{pin.lower()}"

    def level(self, pin, end):
        return f"l{self.index}_{pin.lower()}_{end}"

    def lines(self, vdd, load, start, ramp):
        """The fixture with its inputs held at 0 V, to be set for each run by alter."""
        supply = f"f{self.index}_vdd"
        connect = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0", template.PWELL_PIN: "0"}
        names = []
        for port in self.ports:
            if port in connect:
                names.append(connect[port])
            elif port in self.inputs or port == self.output:
                names.append(self.node(port))
            else:
                raise BenchError(f"{self.cell}: port {port} is neither a supply nor a signal of the description")
        lines = [f"* fixture {self.index}: {self.cell}" + (f" {self.arc.pin} {self.arc.input_edge}" if self.arc else ""),
                 f"{self.supply} {supply} 0 {vdd:.9g}",
                 f"x{self.index} {' '.join(names)} {self.cell}",
                 f"{self.load} {self.node(self.output)} 0 {load:.9g}"]
        for pin in self.inputs:
            lines.append(f"{self.source(pin)} {self.node(pin)} 0 {pwl(0.0, 0.0, start, ramp)}")
        return lines

    @property
    def load(self):
        return f"c{self.index}"

    def set_state(self, state, vdd, moving=None):
        """Start and end level of each input source for a still state, or with moving's end level flipped."""
        levels = {}
        for pin in self.inputs:
            start = state[pin] * vdd
            end = (1 - state[pin]) * vdd if pin == moving else start
            levels[self.source(pin)] = (start, end)
        return levels

    def vectors(self):
        """What the arc's measurements read: its moving input, the output, the supply and the input's source."""
        pin = self.arc.pin
        return [f"v({self.node(pin)})", f"v({self.node(self.output)})", f"i({self.supply})", f"i({self.source(pin)})"]


def pwl_points(first, last, start, ramp):
    """A source held at first until start, then ramping to last, as pwl time and value pairs."""
    return (0.0, first, start, first, start + ramp, last)


def pwl(first, last, start, ramp):
    return f"pwl({' '.join(f'{value:.9g}' for value in pwl_points(first, last, start, ramp))})"


def still_lines(name, cell, ports):
    """A cell with no inputs on a supply of its own (v<name>), its outputs open, for leakage."""
    supply = f"{name}_vdd"
    connect = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0", template.PWELL_PIN: "0"}
    nodes = [connect.get(port, f"{name}_{port.lower()}") for port in ports]
    return [f"* {cell} at rest", f"v{name} {supply} 0 {{vdd}}", f"x{name} {' '.join(nodes)} {cell}"]


def fo4_chain(vdd, start, ramp):
    """Two shaping stages, the inverter under test and a loaded stage behind, each stage driving four inverters."""
    lines = ["* FO4 chain", f"vsfo4 fo4_vdd 0 {vdd:.9g}", f"{FO4_SOURCE} fo4_0 0 {pwl(0.0, 0.0, start, ramp)}"]
    for stage in range(FO4_STAGES):
        driven, out = f"fo4_{stage}", f"fo4_{stage + 1}"
        lines.append(f"xfo4_{stage} {driven} 0 0 fo4_vdd fo4_vdd {out} {INVERTER}")
        for extra in range(1, 4):
            lines.append(f"xfo4_{stage}_{extra} {out} 0 0 fo4_vdd fo4_vdd fo4_{stage + 1}_{extra} {INVERTER}")
    lines.append(f"xfo4_end fo4_{FO4_STAGES} 0 0 fo4_vdd fo4_vdd fo4_end {INVERTER}")
    return lines


def check_inverter_ports(netlist):
    ports = subckt_ports(netlist, INVERTER)
    expected = ["A", template.GROUND, template.PWELL_PIN, template.NWELL_PIN, template.POWER, "Y"]
    if ports != expected:
        raise BenchError(f"{INVERTER} has ports {' '.join(ports)}, where the FO4 chain expects {' '.join(expected)}")


def include_lines(netlists):
    seen, lines = set(), []
    for path in netlists:
        text = Path(path).resolve()
        if text not in seen:
            seen.add(text)
            lines.append(f'.include "{text}"')
    return lines


def safe_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())
