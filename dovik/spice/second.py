"""Second computations of internal energy and input capacitance, each compared with the Liberty entry."""

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from ..layout import template
from .session import Session, SpiceError, models

EPS0 = 8.85418e-12

# library thresholds: the 20 to 80% slew of a straight ramp is 0.6 of its length
RAMP_PER_SLEW = 1 / 0.6

START = 50e-9
TAIL_RAMPS = 10
STEPS_PER_RAMP = 250
SETTLED = 0.01

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "v": 1.0, "mv": 1e-3,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SecondError(RuntimeError):
    pass


# comparisons

@dataclass(frozen=True)
class Comparison:
    name: str
    liberty: float
    second: float
    tolerance: float

    @property
    def ratio(self):
        return self.second / self.liberty if self.liberty else math.nan

    @property
    def passed(self):
        return self.ratio > 0 and 1 / (1 + self.tolerance) <= self.ratio <= 1 + self.tolerance

    def __str__(self):
        verdict = "within" if self.passed else "outside"
        return (f"{self.name}: Liberty {self.liberty:.5g}, second {self.second:.5g}, ratio {self.ratio:.4f}, "
                f"{verdict} a factor of {1 + self.tolerance:g}")


@dataclass(frozen=True)
class Bounds:
    name: str
    liberty: float
    low: float
    high: float

    @property
    def passed(self):
        return 0 < self.low <= self.liberty <= self.high

    def __str__(self):
        verdict = "within" if self.passed else "outside"
        return f"{self.name}: Liberty {self.liberty:.5g} {verdict} {self.low:.5g} to {self.high:.5g}"


def compare(name, liberty, second, tolerance):
    for what, value in (("Liberty", liberty), ("second", second), ("tolerance", tolerance)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SecondError(f"{name}: the {what} value {value!r} is not a finite number")
    if tolerance <= 0:
        raise SecondError(f"{name}: tolerance {tolerance} is not positive")
    return Comparison(name, float(liberty), float(second), float(tolerance))


def compare_energy(name, liberty, second, tolerance):
    """Rise and fall compared edge by edge, so a swapped pair fails."""
    found = []
    for edge in ("rise", "fall"):
        if edge not in liberty or edge not in second:
            raise SecondError(f"{name}: no {edge} energy")
        found.append(compare(f"{name} {edge}_power", liberty[edge], second[edge], tolerance))
    return found


# Liberty

def _plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def _only(group, kind, argument, where):
    found = group.get_groups(kind, argument)
    if len(found) != 1:
        raise SecondError(f"{where}: {len(found)} {kind} groups named {argument!r}, where one is expected")
    return found[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: no Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except (ParserError, ValueError, AssertionError) as error:
        raise SecondError(f"{path}: not a Liberty file we can read: {error}") from None
    if library.group_name != "library":
        raise SecondError(f"{path}: the top group is {library.group_name}, not library")
    return library


def _unit(text, where):
    found = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    try:
        return float(found[1]) * UNITS[found[2].lower()]
    except (TypeError, ValueError, KeyError):
        raise SecondError(f"{where}: unit {text!r} not understood") from None


def units(library):
    """Seconds, farads and volts of one Liberty unit; energy tables are in capacitance times voltage squared."""
    try:
        load = library["capacitive_load_unit"]
        time = _unit(_plain(library["time_unit"]), "time_unit")
        voltage = _unit(_plain(library["voltage_unit"]), "voltage_unit")
        capacitance = _unit(f"{load[0]}{_plain(load[1])}", "capacitive_load_unit")
    except (TypeError, IndexError, AssertionError):
        raise SecondError("the Liberty file lacks its time, voltage or capacitive load unit") from None
    return {"time": time, "voltage": voltage, "capacitance": capacitance, "energy": capacitance * voltage ** 2}


def _array(group, key, where):
    try:
        return np.atleast_2d(np.array(group.get_array(key), dtype=float))
    except (TypeError, ValueError, AttributeError, AssertionError):
        raise SecondError(f"{where}: {key} is missing or not a table of numbers") from None


def table_entry(library, group, slew_index, load_index, where):
    """One entry of an energy table in joules, with its slew and load in seconds and farads."""
    indices = group
    if "index_1" not in group:
        indices = _only(library, "power_lut_template", _plain(group.args[0]) if group.args else None, where)
    slews = _array(indices, "index_1", where)[0]
    loads = _array(indices, "index_2", where)[0]
    values = _array(group, "values", where)
    if values.shape != (slews.size, loads.size):
        raise SecondError(f"{where}: values are {values.shape}, the indices {slews.size} by {loads.size}")
    if not (0 <= slew_index < slews.size and 0 <= load_index < loads.size):
        raise SecondError(f"{where}: no entry [{slew_index}][{load_index}]")
    scale = units(library)
    return (values[slew_index, load_index] * scale["energy"], slews[slew_index] * scale["time"],
            loads[load_index] * scale["capacitance"])


def liberty_energy(library, cell, pin, output, slew_index, load_index):
    """rise_power and fall_power of one arc at one table point, in joules, with the point's slew and load."""
    where = f"{cell} {pin} to {output}"
    group = _only(library, "cell", cell, cell)
    out = _only(group, "pin", output, where)
    powers = [entry for entry in out.get_groups("internal_power") if _plain(entry["related_pin"]) == pin]
    if len(powers) != 1:
        raise SecondError(f"{where}: {len(powers)} internal_power groups, where one is expected")
    found, points = {}, set()
    for edge in ("rise", "fall"):
        tables = powers[0].get_groups(f"{edge}_power")
        if len(tables) != 1:
            raise SecondError(f"{where}: {len(tables)} {edge}_power tables, where one is expected")
        found[edge], slew, load = table_entry(library, tables[0], slew_index, load_index, f"{where} {edge}_power")
        points.add((slew, load))
    if len(points) != 1:
        raise SecondError(f"{where}: rise_power and fall_power have different indices")
    (found["slew"], found["load"]), = points
    return found


def liberty_capacitance(library, cell, pin):
    """The capacitance attribute of an input pin, in farads."""
    group = _only(_only(library, "cell", cell, cell), "pin", pin, f"{cell} {pin}")
    value = group["capacitance"]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SecondError(f"{cell} {pin}: capacitance {value!r} is not a positive number")
    return value * units(library)["capacitance"]


# extracted netlist

def spice_number(text):
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", text.strip().lower())
    if not found:
        raise SecondError(f"{text!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def subcircuit(netlist, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise SecondError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            return ports, body
        elif ports is not None:
            body.append(words)
    raise SecondError(f"{path}: no complete subcircuit {cell}")


def net_capacitors(body, net, where):
    """Capacitors from net to each other net, summed per net."""
    found = {}
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise SecondError(f"{where}: capacitor line {' '.join(words)!r} is short")
        first, second = words[1], words[2]
        try:
            value = spice_number(words[3])
        except SecondError as error:
            raise SecondError(f"{where}: {words[0]}: {error}") from None
        if net in (first, second) and first != second:
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    return found


def gate_devices(body, net, where):
    """Transistors whose gate is net: (name, model, drain, source, bulk, w, l) with w and l as written."""
    found = []
    for words in body:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, bulk, model = words[1:6]
        if gate != net:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = spice_number(sizes["w"]), spice_number(sizes["l"])
        except KeyError:
            raise SecondError(f"{where}: {words[0]} has no w or l") from None
        found.append({"name": words[0], "model": model, "drain": drain, "source": source, "bulk": bulk, "w": w, "l": l})
    if not found:
        raise SecondError(f"{where}: no transistor has its gate on {net}")
    return found


# kit models

def _expression(text):
    return text.strip().strip("'").replace("{", "(").replace("}", ")")


class Parameters:
    """The .param values of one section of the kit's combined library, evaluated when asked for."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
                 # Monte Carlo draws are multiplied by switches that are 0 outside the mc sections
                 "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}

    def __init__(self, process, library=None):
        self.library = Path(library) if library else models()
        self.definitions = {}
        self.values = {}
        self.files = []
        self.scale = 1.0
        self._read_section(process)

    def _read_section(self, process):
        if not self.library.is_file():
            raise SecondError(f"{self.library}: no model library")
        inside = False
        for line in self.library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", process]:
                inside = True
            elif inside and words[:1] == [".endl"]:
                break
            elif inside and words[:1] == [".param"]:
                self._define(line[len(".param"):])
            elif inside and words[:1] == [".include"]:
                self.files.append((self.library.parent / words[1].strip('"')).resolve())
        if not self.files:
            raise SecondError(f"{self.library}: no section {process}")
        for path in self.files:
            if not path.is_file():
                raise SecondError(f"{path}: included by the {process} section but missing")
            self._read_globals(path)

    def _define(self, text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}(?:\s*[-+*/][^=]*?)?|'[^']*'|[^\s=]+)(?=\s+\w+\s*=|\s*$)", text):
            self.definitions[name.lower()] = value

    def _read_globals(self, path):
        """Parameters and the scale outside every subcircuit of one included file."""
        depth, statement = 0, None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == "+" or line.startswith("+"):
                if statement is not None:
                    statement += " " + line.lstrip("+")
                continue
            if statement is not None:
                self._define(statement)
                statement = None
            if head == ".subckt":
                depth += 1
            elif head == ".ends":
                depth -= 1
            elif depth == 0 and head == ".param":
                statement = line.split(None, 1)[1] if len(words) > 1 else ""
            elif depth == 0 and head in (".option", ".options"):
                found = re.search(r"\bscale\s*=\s*(\S+)", line, re.I)
                if found:
                    self.scale = spice_number(found[1])
        if statement is not None:
            self._define(statement)

    def value(self, name, seen=()):
        key = name.lower()
        if key in self.values:
            return self.values[key]
        if key not in self.definitions:
            raise SecondError(f"parameter {name} is not defined in the kit's model library")
        if key in seen:
            raise SecondError(f"parameter {name} is defined through itself")
        result = self.evaluate(self.definitions[key], (*seen, key))
        self.values[key] = result
        return result

    def evaluate(self, text, seen=()):
        source = _expression(text)
        source = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(meg|[tgkmunpfa])\b",
                        lambda match: repr(spice_number(match[0])), source, flags=re.I)
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise SecondError(f"expression {text!r} not understood") from None
        return self._node(tree.body, text, seen)

    def _node(self, node, text, seen):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, seen)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, text, seen)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = self._node(node.left, text, seen), self._node(node.right, text, seen)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            try:
                return operations[type(node.op)]()
            except ZeroDivisionError:
                raise SecondError(f"expression {text!r} divides by zero") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in self.FUNCTIONS:
            return float(self.FUNCTIONS[node.func.id.lower()](*(self._node(argument, text, seen) for argument in node.args)))
        raise SecondError(f"expression {text!r} not understood")

    def binned_model(self, device, w, l):
        """Parameters of the model bin that ngspice picks for one device of the kit at w and l (as written)."""
        for path in self.files:
            lines = path.read_text().splitlines()
            start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", device]), None)
            if start is not None:
                break
        else:
            raise SecondError(f"the kit's model library has no subcircuit {device}")
        body = []
        for line in lines[start + 1:]:
            if line.split()[:2] == [".ends", device]:
                break
            if line.startswith("+") and body:
                body[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                body.append(line)
        else:
            raise SecondError(f"{device}: its subcircuit has no end")
        width, length = w * self.scale, l * self.scale
        element = next((line.split() for line in body if line.lower().startswith("m")), None)
        if element is None or len(element) < 6:
            raise SecondError(f"{device}: no transistor inside its subcircuit")
        base = element[5].lower()
        for line in body:
            words = line.split()
            if words[0].lower() != ".model" or not words[1].lower().startswith(base + "."):
                continue
            params = {key.lower(): value for key, value in
                      re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", line.split(None, 3)[3])}
            try:
                bounds = [self.evaluate(params[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
            except KeyError:
                raise SecondError(f"{device}: model {words[1]} has no size range") from None
            if _inside(length, *bounds[:2]) and _inside(width, *bounds[2:]):
                return words[1], words[2].lower(), params
        raise SecondError(f"{device}: no model bin covers w={w:g} l={l:g}")


def _inside(value, low, high):
    """The binning rule low <= value < high, with room for the rounding of value times the scale."""
    margin = 1e-9 * abs(high)
    return low - margin <= value < high - margin


# Gate capacitance of one device, from the BSIM4 (level 54) parameters of its bin:
#   toxe, epsrox       oxide thickness and permittivity, Coxe = epsrox * EPS0 / toxe
#   cgso, cgdo, cf     bias-independent overlap and outer fringe per side, each times WeffCV
#   cgsl, cgdl         bias-dependent overlap, whose incremental value lies between 0 and cgsl (cgdl)
#   cgbo               gate to bulk overlap, times LeffCV
#   dlc, dwc           LeffCV = L - 2 dlc and WeffCV = W - 2 dwc (falling back on lint and wint)
CAPACITANCE_KEYS = ("toxe", "epsrox", "cgso", "cgdo", "cgsl", "cgdl", "cf", "cgbo", "dlc", "dwc", "xl", "xw")
FALLBACKS = {"dlc": "lint", "dwc": "wint"}
DEFAULTS = {"xl": "0", "xw": "0", "cgbo": "0", "cgsl": "0", "cgdl": "0"}
ZERO_KEYS = ("llc", "lwc", "lwlc", "wlc", "wwc", "wwlc", "lcf", "wcf", "pcf", "lcgsl", "wcgsl", "pcgsl", "lcgdl", "wcgdl", "pcgdl")


def gate_capacitance(parameters, device, w, l):
    """Intrinsic limit Coxe WeffCV LeffCV and the overlap per side, lower and upper, in farads."""
    name, kind, params = parameters.binned_model(device, w, l)
    for key in ZERO_KEYS:
        if key in params and parameters.evaluate(params[key]) != 0:
            raise SecondError(f"{device} {name}: {key} is not zero, which this calculation does not cover")
    values = {}
    for key in CAPACITANCE_KEYS:
        text = params.get(key) or params.get(FALLBACKS.get(key, "")) or DEFAULTS.get(key)
        if text is None:
            raise SecondError(f"{device} {name}: no {key}")
        values[key] = parameters.evaluate(text)
    width = (w * parameters.scale + values["xw"]) - 2 * values["dwc"]
    length = (l * parameters.scale + values["xl"]) - 2 * values["dlc"]
    if width <= 0 or length <= 0:
        raise SecondError(f"{device} {name}: the effective size for capacitance is not positive")
    oxide = values["epsrox"] * EPS0 / values["toxe"]
    return {"model": name, "kind": kind, "weff": width, "leff": length, "coxe": oxide,
            "intrinsic": oxide * width * length,
            "source": ((values["cgso"] + values["cf"]) * width, (values["cgso"] + values["cf"] + values["cgsl"]) * width),
            "drain": ((values["cgdo"] + values["cf"]) * width, (values["cgdo"] + values["cf"] + values["cgdl"]) * width),
            "bulk": values["cgbo"] * length}


def pin_capacitance_bounds(netlist, cell, pin, output, process, library=None):
    """Lower and upper bounds of the charge an input draws over a full swing, divided by the swing.

    The output swings the other way, so every capacitance to it counts twice. At 0.5 V the devices
    stay near or below threshold, where the surface potential follows the gate only in part, so the
    intrinsic gate charge of each device changes by more than 0 and less than Coxe WeffCV LeffCV
    times the swing. We take those two ends as the bounds rather than guess a fraction between them.
    """
    fixed = set(template.SUPPLIES)
    where = f"{Path(netlist)} {cell} {pin}"
    _, body = subcircuit(netlist, cell)

    def weight(net, what):
        if net in fixed:
            return 1
        if net == output:
            return 2
        raise SecondError(f"{where}: {what} on net {net}, which is neither a supply nor the output")

    parts = {"wiring": 0.0, "overlap_low": 0.0, "overlap_high": 0.0, "intrinsic": 0.0}
    for net, value in net_capacitors(body, pin, where).items():
        parts["wiring"] += weight(net, "a capacitor") * value
    parameters = Parameters(process, library)
    for device in gate_devices(body, pin, where):
        gate = gate_capacitance(parameters, device["model"], device["w"], device["l"])
        for terminal, side in ((device["drain"], "drain"), (device["source"], "source")):
            low, high = gate[side]
            factor = weight(terminal, f"{device['name']} {terminal}")
            parts["overlap_low"] += factor * low
            parts["overlap_high"] += factor * high
        factor = weight(device["bulk"], f"{device['name']} bulk")
        parts["overlap_low"] += factor * gate["bulk"]
        parts["overlap_high"] += factor * gate["bulk"]
        parts["intrinsic"] += gate["intrinsic"]
    low = parts["wiring"] + parts["overlap_low"]
    high = parts["wiring"] + parts["overlap_high"] + parts["intrinsic"]
    return low, high, parts


# internal energy in a deck of our own

@dataclass(frozen=True)
class EnergyCase:
    cell: str
    pin: str
    output: str
    side: tuple = ()            # ((pin, level), ...) holding the other inputs non-controlling
    slew_index: int = 3
    load_index: int = 3


MEASURES = ("initial", "final", "settling", "middle", "drawn", "before", "after")


def read_measures(printed, names):
    """The value of every named measure, each printed exactly once as name = value."""
    found = {}
    for line in printed.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise SecondError(f"measure {match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise SecondError(f"measure {match[1]}: {match[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise SecondError(f"measure {match[1]} is not finite")
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SecondError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def energy_circuit(case, netlist, slew, load):
    """One instance of the cell on its own supply, a straight ramp on the pin, the side inputs held, a load."""
    ports, _ = subcircuit(netlist, case.cell)
    side = dict(case.side)
    nodes = {template.POWER: "supply", template.NWELL_PIN: "supply", template.GROUND: "0", template.PWELL_PIN: "0",
             case.pin: "moving", case.output: "out"} | {name: f"held_{name.lower()}" for name in side}
    missing = [port for port in ports if port not in nodes]
    if missing or any(name not in ports for name in (case.pin, case.output, *side)):
        raise SecondError(f"{case.cell}: ports {' '.join(ports)} do not match pin {case.pin}, output {case.output} "
                          f"and side inputs {' '.join(side) or 'none'}")
    ramp = slew * RAMP_PER_SLEW
    lines = [f'.include "{Path(netlist).resolve()}"',
             f".param vstart=0 vend={{vdd}} launch={START:.9g} ramp={ramp:.9g}",
             "vsupply supply 0 {vdd}",
             "vmoving moving 0 pwl(0 {vstart} {launch} {vstart} {launch+ramp} {vend})"]
    for name, level in side.items():
        lines.append(f"vheld_{name.lower()} held_{name.lower()} 0 {{{'vdd' if level else 0}}}")
    lines += [f"xcell {' '.join(nodes[port] for port in ports)} {case.cell}", f"cload out 0 {load:.9g}"]
    return lines, ramp


def internal_energy(case, corner, netlist, slew, load, folder, binary="ngspice"):
    """Internal energy of each output edge, in joules, from two transients of one ngspice process.

    ngspice integrates the supply's V*I itself. Leakage is taken off at the supply current held before
    the edge up to the output's middle crossing and at the settled current after it, and the load's
    C*V^2 is taken off where the output rises.
    """
    circuit, ramp = energy_circuit(case, netlist, slew, load)
    vdd = corner.vdd
    stop = START + ramp * (1 + TAIL_RAMPS)
    step = ramp / STEPS_PER_RAMP
    found, runs = {}, {}
    with Session(corner, folder, circuit, binary=binary, extra_options="reltol=1e-4") as session:
        for input_edge, (first, last) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            session.alterparam(vstart=first, vend=last)
            try:
                printed = session.command(
                    f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                    "let power = -v(supply) * i(vsupply)",
                    f"meas tran initial find v(out) at={START / 2:.9g}",
                    f"meas tran final find v(out) at={stop:.9g}",
                    f"meas tran settling find v(out) at={stop - ramp:.9g}",
                    f"meas tran middle when v(out)={vdd / 2:.6g} cross=last",
                    f"meas tran drawn integ power from={START:.9g} to={stop:.9g}",
                    f"meas tran before avg i(vsupply) from={START / 10:.9g} to={START:.9g}",
                    f"meas tran after avg i(vsupply) from={stop - ramp:.9g} to={stop:.9g}")
            except SpiceError as error:
                raise SecondError(f"{case.cell} {case.pin} {input_edge}: {error}") from None
            values = read_measures(printed, MEASURES)
            output_edge = "rise" if values["final"] > values["initial"] else "fall"
            rail = vdd if output_edge == "rise" else 0.0
            for key in ("initial", "final", "settling"):
                target = rail if key != "initial" else vdd - rail
                if abs(values[key] - target) > SETTLED * vdd:
                    raise SecondError(f"{case.cell} {case.pin} {input_edge}: the output is at {values[key]:.4g} V "
                                      f"({key}), not within {SETTLED:.0%} of {target:g} V")
            if output_edge in found:
                raise SecondError(f"{case.cell} {case.pin}: both input edges make the output {output_edge}")
            leakage = vdd * (-values["before"] * (values["middle"] - START) - values["after"] * (stop - values["middle"]))
            stored = load * vdd ** 2 if output_edge == "rise" else 0.0
            found[output_edge] = values["drawn"] - leakage - stored
            runs[output_edge] = values | {"input_edge": input_edge, "leakage": leakage, "load": stored, "stop": stop}
    return found, runs
