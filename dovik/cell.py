"""Cell descriptions: devices, networks, the stated function and the checks on them."""

import itertools
import re
import runpy
from dataclasses import dataclass, replace
from pathlib import Path

from .layout import template

NFET_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"
MIN_WIDTH = 0.42
GRID = 0.005
LENGTH = 0.15

MODELS = {"n": NFET_MODEL, "p": PFET_MODEL}
DEVICE_NAMES = {"n": "nfet", "p": "pfet"}
BULKS = {"n": template.PWELL_PIN, "p": template.NWELL_PIN}
SUPPLY_PORTS = (template.GROUND, template.PWELL_PIN, template.NWELL_PIN, template.POWER)
KINDS = ("logic", "tap", "tie", "fill")

# tie outputs and the constant each one holds
TIE_OUTPUTS = {"HI": "1", "LO": "0"}

# Limits in picometres. Widths are compared as whole picometres, so float noise
# from arithmetic on widths never decides a grid or limit check.
PICO = 1_000_000
MIN_WIDTH_PM = round(MIN_WIDTH * PICO)
GRID_PM = round(GRID * PICO)
LENGTH_PM = round(LENGTH * PICO)
BAND_PM = {
    "n": (template.NBAND[1] - template.NBAND[0]) * 1000,
    "p": (template.PBAND[1] - template.PBAND[0]) * 1000,
}

PORT_NAME = re.compile(r"[A-Z][A-Z0-9_]*")
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")
# internal nets are lower case; n1, p1 and so on are left to the nodes inside series stacks
STAGE_NET = re.compile(r"(?![np]\d+$)[a-z][a-z0-9_]*")


class DescriptionError(Exception):
    pass


# devices and networks

@dataclass(frozen=True)
class Device:
    kind: str
    gate: str
    w: float
    fingers: int = 1
    l: float = LENGTH
    model: str = None

    def __post_init__(self):
        if self.model is None and self.kind in MODELS:
            object.__setattr__(self, "model", MODELS[self.kind])

    @property
    def label(self):
        return f"{DEVICE_NAMES.get(self.kind, 'device')} {self.gate}"


@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def nfet(gate, w, fingers=1, l=LENGTH, model=NFET_MODEL):
    return Device("n", gate, w, fingers, l, model)


def pfet(gate, w, fingers=1, l=LENGTH, model=PFET_MODEL):
    return Device("p", gate, w, fingers, l, model)


def series(*parts):
    return Series(tuple(parts))


@dataclass(frozen=True)
class Width:
    """Devices of one kind, named by their gates, that share one finger width while the cell is tuned."""
    name: str
    kind: str
    gates: tuple
    steps: tuple


def width(name, kind, gates, low, high, step):
    """A width group whose lattice runs from low up to high in steps, each on the manufacturing grid."""
    low_pm, high_pm, step_pm = (_picometres(value) for value in (low, high, step))
    if None in (low_pm, high_pm, step_pm) or step_pm <= 0 or high_pm < low_pm:
        raise DescriptionError(f"width group {name}: {low!r} to {high!r} in steps of {step!r} is no lattice")
    steps = tuple(value / PICO for value in range(low_pm, high_pm + 1, step_pm))
    return Width(name, kind, tuple(gates), steps)


def parallel(*parts):
    return Parallel(tuple(parts))


@dataclass(frozen=True)
class Stage:
    """An inverting stage inside a cell, driving an internal net that later stages take as a gate."""
    net: str
    pulldown: object
    pullup: object


def stage(net, pulldown, pullup):
    return Stage(net, pulldown, pullup)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    pulldown: object = None
    pullup: object = None
    kind: str = "logic"
    tuned: bool = False
    lattice: tuple = ()
    sites: int = None
    stages: tuple = ()

    @property
    def full_name(self):
        return template.PREFIX + self.name

    @property
    def ports(self):
        if self.kind == "tap":
            return [template.GROUND, template.POWER]
        if self.kind == "fill":
            return list(SUPPLY_PORTS)
        return [*self.inputs, *SUPPLY_PORTS, *self.outputs]

    def direction(self, port):
        """INPUT, OUTPUT or INOUT, as LEF and the .mag writer name it."""
        if port in self.outputs:
            return "OUTPUT"
        if port in self.inputs:
            return "INPUT"
        return "INOUT"


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    bulk: str
    w: float
    fingers: int
    l: float
    model: str

    @property
    def w_nm(self):
        return round(self.w * PICO) // 1000

    @property
    def l_nm(self):
        return round(self.l * PICO) // 1000


# expressions

OPERATORS = ("|", "^", "&")
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01](?!\w)|[!&|^()]|\S)")
NAME = re.compile(r"[A-Za-z_]\w*")


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = TOKEN.findall(text)
        self.at = 0

    def error(self, reason):
        return DescriptionError(f"malformed expression {self.text!r}: {reason}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def whole(self):
        if not self.tokens:
            raise self.error("it is empty")
        tree = self.level(0)
        if self.peek() is not None:
            raise self.error(f"unexpected {self.peek()!r}")
        return tree

    def level(self, depth):
        if depth == len(OPERATORS):
            return self.unary()
        operator = OPERATORS[depth]
        terms = [self.level(depth + 1)]
        while self.peek() == operator:
            self.take()
            terms.append(self.level(depth + 1))
        return terms[0] if len(terms) == 1 else (operator, tuple(terms))

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            inner = self.level(0)
            if self.take() != ")":
                raise self.error("a ( is not closed")
            return inner
        if token in ("0", "1"):
            return int(token)
        if token is not None and NAME.fullmatch(token):
            return token
        raise self.error("it ends early" if token is None else f"unexpected {token!r}")


def parse_expression(text):
    """The tree of an expression: a name, 0 or 1, ("!", tree) or (operator, (trees...))."""
    if not isinstance(text, str):
        raise DescriptionError(f"malformed expression {text!r}: not a string")
    return _Parser(text).whole()


def expression_names(tree):
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, int):
        return set()
    if tree[0] == "!":
        return expression_names(tree[1])
    return set().union(*map(expression_names, tree[1]))


def _value(tree, values):
    if isinstance(tree, str):
        if tree not in values:
            raise DescriptionError(f"no value given for {tree}")
        return bool(values[tree])
    if isinstance(tree, int):
        return bool(tree)
    if tree[0] == "!":
        return not _value(tree[1], values)
    terms = [_value(term, values) for term in tree[1]]
    if tree[0] == "&":
        return all(terms)
    if tree[0] == "|":
        return any(terms)
    return sum(terms) % 2 == 1


def evaluate(expression, values):
    """The expression (text or tree) at values, a mapping of name to 0/1 or bool."""
    tree = parse_expression(expression) if isinstance(expression, str) else expression
    return _value(tree, values)


def conducts(network, values):
    """Switch level: an nfet conducts with its gate at 1, a pfet with its gate at 0."""
    if isinstance(network, Device):
        if network.kind not in MODELS:
            raise DescriptionError(f"device {network.gate}: kind {network.kind!r} is neither 'n' nor 'p'")
        if network.gate not in values:
            raise DescriptionError(f"no value given for {network.gate}")
        return bool(values[network.gate]) == (network.kind == "n")
    if isinstance(network, Series):
        return all(conducts(part, values) for part in network.parts)
    if isinstance(network, Parallel):
        return any(conducts(part, values) for part in network.parts)
    raise DescriptionError(f"{network!r} is not a device, series or parallel group")


def stage_networks(cell):
    """Each stage as (net, pull-down, pull-up), the internal stages first and the output stage last."""
    stages = [(item.net, item.pulldown, item.pullup) for item in cell.stages]
    return stages + [(next(iter(cell.outputs)), cell.pulldown, cell.pullup)]


def gate_names(cell):
    """Inputs and internal nets, the names a gate may take."""
    return [*cell.inputs, *(item.net for item in cell.stages)]


def all_devices(cell):
    """Every device, stage by stage, pull-down before pull-up."""
    return [device for _, pulldown, pullup in stage_networks(cell)
            for device in (*_devices(pulldown, "pull-down"), *_devices(pullup, "pull-up"))]


# checks

def _picometres(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return round(value * PICO)


def _um(picometres):
    return f"{picometres / PICO:g}"


def _devices(network, where):
    """Every device of a network, depth first, after checking its structure."""
    if isinstance(network, Device):
        return [network]
    if isinstance(network, (Series, Parallel)):
        group = "series" if isinstance(network, Series) else "parallel"
        if not isinstance(network.parts, tuple) or not network.parts:
            raise DescriptionError(f"the {where} has an empty {group} group")
        return [device for part in network.parts for device in _devices(part, where)]
    raise DescriptionError(f"the {where} holds {network!r}, which is not a device, series or parallel group")


def _device_problem(device, network_kind, where, inputs):
    label = device.label
    if device.kind not in MODELS:
        return f"device {device.gate}: kind {device.kind!r} is neither 'n' nor 'p'"
    if device.kind != network_kind:
        return f"{label} is in the {where}, which holds {DEVICE_NAMES[network_kind]}s only"
    if device.gate not in inputs:
        return f"{label}: gate {device.gate!r} is not an input"
    if device.model != MODELS[device.kind]:
        return f"{label}: model {device.model} is not {MODELS[device.kind]}"
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
        return f"{label}: fingers {device.fingers!r} is not a positive whole number"

    width = _picometres(device.w)
    if width is None:
        return f"{label}: finger width {device.w!r} is not a number"
    if width < MIN_WIDTH_PM:
        return f"{label}: finger width {_um(width)} um is under {_um(MIN_WIDTH_PM)} um"
    if width % GRID_PM:
        return f"{label}: finger width {_um(width)} um is off the {_um(GRID_PM)} um grid"
    band = BAND_PM[device.kind]
    if width > band:
        return f"{label}: finger width {_um(width)} um is over {_um(band)} um, the {DEVICE_NAMES[device.kind]} band"

    length = _picometres(device.l)
    if length is None:
        return f"{label}: length {device.l!r} is not a number"
    if length != LENGTH_PM:
        return f"{label}: length {_um(length)} um is not {_um(LENGTH_PM)} um"
    return None


def _check_ports(cell, problem):
    if not isinstance(cell.inputs, (list, tuple)):
        raise problem(f"inputs {cell.inputs!r} is not a list")
    if not isinstance(cell.outputs, dict):
        raise problem(f"outputs {cell.outputs!r} is not a mapping of output to expression")
    names = [*cell.inputs, *cell.outputs]
    for port in names:
        if not isinstance(port, str) or not PORT_NAME.fullmatch(port):
            raise problem(f"{port!r} is not a port name (upper case, as the kit names them)")
        if port in SUPPLY_PORTS:
            raise problem(f"{port} is a supply and cannot be a signal port")
        if names.count(port) > 1:
            raise problem(f"port {port} is named twice")


def _check_tie(cell, problem):
    """A tie is one nfet that pulls LO down with its gate on HI and one pfet that pulls HI up with its gate on LO."""
    if cell.inputs:
        raise problem("a tie cell has no inputs")
    if cell.outputs != TIE_OUTPUTS:
        raise problem(f"a tie cell's outputs are {TIE_OUTPUTS}, not {cell.outputs}")
    for kind, where, network, gate in (("n", "pull-down", cell.pulldown, "HI"), ("p", "pull-up", cell.pullup, "LO")):
        if not isinstance(network, Device):
            raise problem(f"the {where} of a tie cell is one device")
        reason = _device_problem(network, kind, where, [gate])
        if reason:
            raise problem(reason)
        if network.fingers != 1:
            raise problem(f"the {where} of a tie cell has one finger")


def _check_lattice(cell, problem):
    """Every device in exactly one width group, each group with one starting width that lies on its steps."""
    if not isinstance(cell.lattice, (list, tuple)):
        raise problem(f"lattice {cell.lattice!r} is not a list of width groups")
    if cell.tuned and not cell.lattice:
        raise problem("a tuned cell needs a lattice")
    if not cell.lattice:
        return
    devices = all_devices(cell)
    owner = {}
    for group in cell.lattice:
        if not isinstance(group, Width):
            raise problem(f"{group!r} is not a width group")
        if not isinstance(group.name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", group.name):
            raise problem(f"width group {group.name!r} is not a lower-case name")
        if any(other.name == group.name for other in owner.values()):
            raise problem(f"width group {group.name} is named twice")
        members = [index for index, device in enumerate(devices) if device.kind == group.kind and device.gate in group.gates]
        stray = [gate for gate in group.gates if not any(devices[index].gate == gate for index in members)]
        if not members or stray:
            raise problem(f"width group {group.name}: no {DEVICE_NAMES.get(group.kind, group.kind)} on "
                          f"{', '.join(stray or group.gates)}")
        for index in members:
            if index in owner:
                raise problem(f"{devices[index].label} is in width groups {owner[index].name} and {group.name}")
            owner[index] = group
        if not isinstance(group.steps, (list, tuple)) or any(_picometres(step) is None for step in group.steps):
            raise problem(f"width group {group.name}: steps {group.steps!r} are not a list of widths")
        if not group.steps or list(group.steps) != sorted(set(group.steps)):
            raise problem(f"width group {group.name}: the steps must rise, each once")
        first = devices[members[0]]
        for step in group.steps:
            reason = _device_problem(replace(first, w=step), group.kind, "lattice", gate_names(cell))
            if reason:
                raise problem(f"width group {group.name}: {reason}")
        starts = {_picometres(devices[index].w) for index in members}
        if len(starts) > 1:
            raise problem(f"width group {group.name}: its devices start at {len(starts)} different widths")
        if starts.pop() not in {_picometres(step) for step in group.steps}:
            raise problem(f"width group {group.name}: the starting width {first.w:g} um is not on its steps")
    loose = [device.label for index, device in enumerate(devices) if index not in owner]
    if loose:
        raise problem(f"{', '.join(loose)} is in no width group")


def validate(cell):
    """Stop on anything in the description that the generator or the kit cannot take."""
    if not isinstance(cell, Cell):
        raise DescriptionError(f"{cell!r} is not a Cell")
    if not isinstance(cell.name, str) or not CELL_NAME.fullmatch(cell.name):
        raise DescriptionError(f"{cell.name!r} is not a cell name (lower case, as in inv_1)")

    def problem(text):
        return DescriptionError(f"{cell.name}: {text}")

    if cell.kind not in KINDS:
        raise problem(f"kind {cell.kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(cell.tuned, bool):
        raise problem(f"tuned {cell.tuned!r} is not True or False")
    _check_ports(cell, problem)

    if cell.kind != "logic" and (cell.tuned or cell.lattice):
        raise problem(f"a {cell.kind} cell has no widths to tune")
    if cell.kind != "logic" and cell.stages:
        raise problem(f"a {cell.kind} cell has no internal stages")
    if cell.kind in ("tap", "fill"):
        if cell.inputs or cell.outputs or cell.pulldown is not None or cell.pullup is not None:
            raise problem(f"a {cell.kind} cell has no inputs, outputs or networks")
        if cell.kind == "fill" and (isinstance(cell.sites, bool) or not isinstance(cell.sites, int) or cell.sites < 1):
            raise problem(f"a fill cell needs a whole number of sites, not {cell.sites!r}")
        return
    if cell.kind == "tie":
        _check_tie(cell, problem)
        return

    # ports and networks
    if not cell.inputs:
        raise problem("a logic cell needs at least one input")
    if len(cell.outputs) != 1:
        raise problem(f"a logic cell drives exactly one output from its networks, not {len(cell.outputs)}")
    if cell.pulldown is None or cell.pullup is None:
        raise problem("a logic cell needs a pull-down and a pull-up")
    if not isinstance(cell.stages, (list, tuple)) or not all(isinstance(item, Stage) for item in cell.stages):
        raise problem(f"stages {cell.stages!r} is not a list of stages")
    gates = list(cell.inputs)
    used = set()
    for net, pulldown, pullup in stage_networks(cell):
        if net != next(iter(cell.outputs)):
            if not isinstance(net, str) or not STAGE_NET.fullmatch(net):
                raise problem(f"{net!r} is not an internal net name (lower case, and not n1, p1 and so on)")
            # SPICE and netgen fold case, so a net that differs from a port only in case is the port
            taken = {name.lower() for name in [*gates, *SUPPLY_PORTS, *cell.outputs, "0", "gnd"]}
            if net.lower() in taken:
                raise problem(f"internal net {net} is already the name of a port or net, in some case")
        label = "" if net in cell.outputs else f"stage {net}: "
        for kind, where, network in (("n", "pull-down", pulldown), ("p", "pull-up", pullup)):
            try:
                devices = _devices(network, where)
            except DescriptionError as error:
                raise problem(label + str(error)) from None
            for device in devices:
                reason = _device_problem(device, kind, where, gates)
                if reason:
                    raise problem(label + reason)
                used.add(device.gate)
        gates.append(net)
    for port in gate_names(cell):
        if port not in used:
            raise problem(f"{'input' if port in cell.inputs else 'internal net'} {port} drives no gate")

    # stated function
    (output, expression), = cell.outputs.items()
    try:
        tree = parse_expression(expression)
    except DescriptionError as error:
        raise problem(f"output {output}: {error}") from None
    strangers = sorted(expression_names(tree) - set(cell.inputs))
    if strangers:
        raise problem(f"output {output}: the expression names {', '.join(strangers)}, which is not an input")

    # every input vector at switch level, each stage driven by the ones before it
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        vector = " ".join(f"{port}={bit}" for port, bit in values.items())
        for net, pulldown, pullup in stage_networks(cell):
            high = conducts(pullup, values)
            if net in cell.outputs:
                level = _value(tree, values)
                for where, network in (("pull-down", pulldown), ("pull-up", pullup)):
                    wanted = level if where == "pull-up" else not level
                    if conducts(network, values) != wanted:
                        state = "conducts" if not wanted else "is open"
                        raise problem(f"the {where} {state} at {vector}, where {output} = {expression} is {int(level)}")
            elif conducts(pulldown, values) == high:
                state = "both conduct" if high else "neither conducts"
                raise problem(f"stage {net}: its pull-down and pull-up {state} at {vector}")
            values[net] = int(high)

    _check_lattice(cell, problem)


# widths of a tuned cell

def start_widths(cell):
    """The starting width of every width group."""
    validate(cell)
    devices = all_devices(cell)
    return {group.name: next(device.w for device in devices if device.kind == group.kind and device.gate in group.gates)
            for group in cell.lattice}


def with_widths(cell, widths, name=None):
    """The cell with each width group at the given width, which must be one of its steps."""
    validate(cell)
    groups = {group.name: group for group in cell.lattice}
    if set(widths) != set(groups):
        raise DescriptionError(f"{cell.name}: widths for {', '.join(sorted(widths)) or 'nothing'}, where the width "
                               f"groups are {', '.join(sorted(groups))}")
    for key, value in widths.items():
        if _picometres(value) not in {_picometres(step) for step in groups[key].steps}:
            raise DescriptionError(f"{cell.name}: width {value!r} um of group {key} is not on its steps")

    def resized(network):
        if isinstance(network, Device):
            group = next(group for group in cell.lattice if group.kind == network.kind and network.gate in group.gates)
            return replace(network, w=_picometres(widths[group.name]) / PICO)
        return type(network)(tuple(resized(part) for part in network.parts))

    stages = tuple(Stage(item.net, resized(item.pulldown), resized(item.pullup)) for item in cell.stages)
    changed = replace(cell, name=name or cell.name, pulldown=resized(cell.pulldown), pullup=resized(cell.pullup),
                      stages=stages)
    validate(changed)
    return changed


# flat transistor list

def transistors(cell):
    """Stage by stage, pull-down then pull-up, depth first. In a series group the first part sits at the output.

    Internal nodes are numbered in the order the list first names them, drain before source.
    """
    validate(cell)
    if cell.kind in ("tap", "fill"):
        return []
    if cell.kind == "tie":
        return [Transistor("M0", "n", "HI", "LO", template.GROUND, BULKS["n"], cell.pulldown.w, 1, cell.pulldown.l,
                           cell.pulldown.model),
                Transistor("M1", "p", "LO", "HI", template.POWER, BULKS["p"], cell.pullup.w, 1, cell.pullup.l,
                           cell.pullup.model)]
    found = []

    def place(part, upper, lower, nodes):
        if isinstance(part, Device):
            found.append((part, upper, lower))
        elif isinstance(part, Parallel):
            for branch in part.parts:
                place(branch, upper, lower, nodes)
        else:
            for index, branch in enumerate(part.parts):
                below = lower if index == len(part.parts) - 1 else next(nodes)
                place(branch, upper, below, nodes)
                upper = below

    names = {}
    for number, (net, pulldown, pullup) in enumerate(stage_networks(cell)):
        for network, supply, prefix in ((pulldown, template.GROUND, "n"), (pullup, template.POWER, "p")):
            start = len(found)
            place(network, net, supply, ((prefix, number, index) for index in itertools.count()))
            for _, upper, lower in found[start:]:
                for node in (upper, lower):
                    if isinstance(node, tuple) and node not in names:
                        names[node] = f"{prefix}{sum(key[0] == prefix for key in names) + 1}"

    return [Transistor(f"M{index}", device.kind, device.gate, names.get(upper, upper), names.get(lower, lower),
                       BULKS[device.kind], device.w, device.fingers, device.l, device.model)
            for index, (device, upper, lower) in enumerate(found)]


# description files

def load_cell(path):
    """Run one description file and return its validated Cell."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such description file")
    try:
        scope = runpy.run_path(str(path), run_name=f"dovik_description_{path.stem}")
    except (Exception, SystemExit) as error:
        raise DescriptionError(f"{path}: {type(error).__name__}: {error}") from error

    cells = list({id(value): value for value in scope.values() if isinstance(value, Cell)}.values())
    if not cells:
        raise DescriptionError(f"{path}: defines no Cell")
    if len(cells) > 1:
        names = ", ".join(str(cell.name) for cell in cells)
        raise DescriptionError(f"{path}: defines {len(cells)} Cells ({names}), and a description holds exactly one")
    try:
        validate(cells[0])
    except DescriptionError as error:
        raise DescriptionError(f"{path}: {error}") from None
    return cells[0]


def load_all(folder="cells"):
    """Every description in the folder, in file name order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DescriptionError(f"{folder}: no such folder of cell descriptions")
    paths = sorted(folder.glob("*.py"))
    if not paths:
        raise DescriptionError(f"{folder}: holds no cell descriptions")
    cells = []
    for path in paths:
        cell = load_cell(path)
        # Views and run folders are named after the cell, so the file name must agree.
        if cell.name != path.stem:
            raise DescriptionError(f"{path}: describes {cell.name}, but the file is named {path.stem}")
        cells.append(cell)
    return cells
