"""Static noise margins from the DC transfer curves of every input, at every corner of the limits."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..kit import KitError, cell_pins, kit_liberty
from ..layout import template
from ..spice import benches
from ..spice.benches import BenchError, digest
from ..spice.session import ERROR, STEPPING, Session, SpiceError, corners, named_corners, read_table, spinit
from .testbed import PAIRS

STEP = 1e-3
MIN_POINTS = 10
GAIN_TOLERANCE = 0.05
OUTPUT_TOLERANCE = 5e-3
AC_FREQUENCY = 1.0

INVERTING = "negative_unate"
NON_INVERTING = "positive_unate"

KIT_PREFIX = "sky130_fd_sc_hd__"
# the kit's cells paired with ours in the study testbed
KIT_CELLS = tuple(theirs.removeprefix(KIT_PREFIX) for _, theirs in PAIRS)

BENCH_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
BENCH_TIMEOUT = 600

FIRST_LINE = re.compile(r"# (\S+) input (\S+), side (.+?), at (\S+) \(.*\), made by .+")

# curve supply and swept node
RAIL = "curve_vdd"
SWEEP = "curve_in"


class MarginError(RuntimeError):
    pass


# unity-gain points and margins

@dataclass(frozen=True)
class Margins:
    vil: float
    vih: float
    vol: float
    voh: float
    sense: str

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih

    @property
    def least(self):
        return min(self.nml, self.nmh)

    @property
    def binding(self):
        return "NML" if self.nml <= self.nmh else "NMH"

    def figures(self):
        return {"vil_v": self.vil, "vih_v": self.vih, "vol_v": self.vol, "voh_v": self.voh,
                "nml_v": self.nml, "nmh_v": self.nmh}

    def __str__(self):
        return (f"VIL {self.vil:.5f} V, VIH {self.vih:.5f} V, VOL {self.vol:.5f} V, VOH {self.voh:.5f} V, "
                f"NML {self.nml:.5f} V, NMH {self.nmh:.5f} V")


def check_curve(inputs, outputs, where="curve"):
    """The curve as two arrays, after checking that it can be differentiated."""
    try:
        x = np.asarray(inputs, dtype=float)
        y = np.asarray(outputs, dtype=float)
    except (TypeError, ValueError):
        raise MarginError(f"{where}: the curve is not made of numbers") from None
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise MarginError(f"{where}: {x.size} input values against {y.size} output values")
    if x.size < MIN_POINTS:
        raise MarginError(f"{where}: {x.size} points, fewer than the {MIN_POINTS} a curve needs")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MarginError(f"{where}: a value of the curve is not finite")
    if (np.diff(x) <= 0).any():
        step = int(np.argmax(np.diff(x) <= 0))
        raise MarginError(f"{where}: the input does not rise from {x[step]:.6g} V to {x[step + 1]:.6g} V")
    return x, y


def unity_points(inputs, outputs, sense, where="curve"):
    """The first and last points where the slope reaches -1 (inverting) or +1 (non-inverting)."""
    if sense not in (INVERTING, NON_INVERTING):
        raise MarginError(f"{where}: sense {sense!r} is neither {INVERTING} nor {NON_INVERTING}")
    x, y = check_curve(inputs, outputs, where)

    # slopes at the middle of each step, signed so that a unity-gain point is +1
    middles = (x[1:] + x[:-1]) / 2
    slopes = np.diff(y) / np.diff(x)
    if sense == INVERTING:
        slopes = -slopes
    steep = slopes >= 1
    if not steep.any():
        raise MarginError(f"{where}: no unity-gain point (the largest gain is {slopes.max():.4g})")
    if steep[0]:
        raise MarginError(f"{where}: the gain is already {slopes[0]:.4g} at {x[0]:.6g} V, so there is no low unity-gain point")
    if steep[-1]:
        raise MarginError(f"{where}: the gain is still {slopes[-1]:.4g} at {x[-1]:.6g} V, so there is no high unity-gain point")

    first = int(np.argmax(steep))
    last = len(steep) - 1 - int(np.argmax(steep[::-1]))
    points = []
    for before, after in ((first - 1, first), (last, last + 1)):
        # Below threshold the gain near 1 grows about exponentially with the input, so the crossing is
        # placed on the logarithm of the gain where both gains are positive; a straight line between
        # the two gains put buf_2's VIL where the small-signal gain is 0.94.
        if slopes[before] > 0:
            share = -math.log(slopes[before]) / math.log(slopes[after] / slopes[before])
        else:
            share = (1 - slopes[before]) / (slopes[after] - slopes[before])
        crossing = middles[before] + share * (middles[after] - middles[before])
        points.append((float(crossing), float(np.interp(crossing, x, y))))
    return points


def find_margins(inputs, outputs, sense, where="curve"):
    (low, at_low), (high, at_high) = unity_points(inputs, outputs, sense, where)
    if sense == INVERTING:
        return Margins(vil=low, vih=high, vol=at_high, voh=at_low, sense=sense)
    return Margins(vil=low, vih=high, vol=at_low, voh=at_high, sense=sense)


# curves of a cell

@dataclass(frozen=True)
class Key:
    pin: str
    side: tuple           # ((pin, level), ...) for the other inputs
    sense: str

    @property
    def label(self):
        # no '=' here, because signoff reads every "name = number" that the bench prints as a figure
        side = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in self.side)
        return f"{self.pin}" + (f" with {side}" if side else "")


@dataclass(frozen=True, eq=False)
class Target:
    """A cell as the curves see it: its name, inputs and the function of its one output."""
    full_name: str
    inputs: list
    outputs: dict


def curve_keys(target):
    """Every input with every side state under which it moves the output, each once."""
    found = []
    for arc in benches.arcs(target):
        key = Key(arc.pin, arc.side, arc.sense)
        if key not in found:
            found.append(key)
    return found


def cell_margins(target, curves):
    """Margins of every curve a cell must have; curves maps each Key to (inputs, outputs)."""
    if not target.inputs:
        raise MarginError(f"{target.full_name}: no input, so no transfer curve")
    keys = curve_keys(target)
    if not keys:
        raise MarginError(f"{target.full_name}: no input moves the output")
    found = {}
    for key in keys:
        if key not in curves or curves[key] is None:
            raise MarginError(f"{target.full_name}: no curve for input {key.label}")
        found[key] = find_margins(*curves[key], key.sense, f"{target.full_name} {key.label}")
    return found


def least(margins):
    """The curve and figure with the least margin; margins maps a Key to its Margins."""
    if not margins:
        raise MarginError("no margins to take the least of")
    key = min(margins, key=lambda key: margins[key].least)
    return key, margins[key].binding, margins[key].least


# cells

def kit_targets(names, path=None):
    """Kit cells with their inputs and output function, read from the kit's own Liberty."""
    try:
        path = Path(path) if path else kit_liberty()
        text = path.read_text()
        found = []
        for name in names:
            inputs, outputs = cell_pins(text, name, path.name)
            if len(outputs) != 1:
                raise MarginError(f"{path.name}: {name} has {len(outputs)} outputs with a function, where one is expected")
            found.append(Target(name, inputs, outputs))
    except KitError as error:
        raise MarginError(str(error)) from None
    return found


def find_targets(names, cells_folder="cells"):
    """Our cells by full name from their descriptions, and the kit's from its Liberty."""
    ours = {cell.full_name: cell for cell in load_all(cells_folder)}
    kit = [name for name in names if name.startswith(KIT_PREFIX)]
    theirs = {target.full_name: target for target in kit_targets(kit)} if kit else {}
    found = []
    for name in names:
        if name in ours:
            found.append(ours[name])
        elif name in theirs:
            found.append(theirs[name])
        else:
            raise MarginError(f"{name}: neither a cell of the library nor one of the kit")
    return found


def default_names(cells_folder="cells"):
    return [cell.full_name for cell in load_all(cells_folder)] + [KIT_PREFIX + name for name in KIT_CELLS]


# circuit

@dataclass(frozen=True, eq=False)
class Probe:
    target: object
    key: Key
    node: str


def curve_lines(targets, netlists):
    """One instance per curve, its moving input on the swept node, side inputs on the rails and the output open."""
    lines = [f"v{RAIL} {RAIL} 0 {{vdd}}", f"v{SWEEP} {SWEEP} 0 0"]
    probes = []
    for target in targets:
        keys = curve_keys(target)
        if not keys:
            raise MarginError(f"{target.full_name}: no input moves the output")
        ports = benches.subckt_ports(netlists[target.full_name], target.full_name)
        (output, _), = target.outputs.items()
        for key in keys:
            index = len(probes)
            node = f"curve{index}_{output.lower()}"
            lines += [f"* curve {index}: {target.full_name} {key.label}",
                      f"xcurve{index} {' '.join(port_nodes(target, ports, key, SWEEP, node))} {target.full_name}"]
            probes.append(Probe(target, key, node))
    return lines, probes


def port_nodes(target, ports, key, moving, node):
    supplies = {template.POWER: RAIL, template.NWELL_PIN: RAIL, template.GROUND: "0", template.PWELL_PIN: "0"}
    levels = dict(key.side)
    (output, _), = target.outputs.items()
    missing = [pin for pin in [*target.inputs, output] if pin not in ports]
    if missing:
        raise MarginError(f"{target.full_name}: the netlist has no port {', '.join(missing)}")
    names = []
    for port in ports:
        if port in supplies:
            names.append(supplies[port])
        elif port == key.pin:
            names.append(moving)
        elif port in levels:
            names.append(RAIL if levels[port] else "0")
        elif port == output:
            names.append(node)
        else:
            raise MarginError(f"{target.full_name}: port {port} is neither a supply nor a pin of its function")
    return names


def sweep_command(vdd):
    return f"dc v{SWEEP} 0 {vdd:.9g} {STEP:g}"


def curve_vectors(probes):
    return [f"v({SWEEP})"] + [f"v({probe.node})" for probe in probes]


def curves_from_table(table, probes, vdd, where):
    """Each probe's curve from the sweep table, after checking that the sweep ran from 0 V to vdd."""
    inputs = np.array(table[f"v({SWEEP})"])
    expected = round(vdd / STEP) + 1
    if len(inputs) != expected or abs(inputs[0]) > 1e-9 or abs(inputs[-1] - vdd) > 1e-6:
        raise MarginError(f"{where}: the sweep holds {len(inputs)} points from {inputs[0]:.6g} V to {inputs[-1]:.6g} V, "
                          f"where {expected} from 0 to {vdd:g} V are expected")
    return {probe: (inputs, np.array(table[f"v({probe.node})"])) for probe in probes}


def margins_of(probes, curves):
    """Margins of every target, as {full_name: {Key: Margins}}."""
    found = {}
    for target in dict.fromkeys(probe.target.full_name for probe in probes):
        mine = [probe for probe in probes if probe.target.full_name == target]
        found[target] = cell_margins(mine[0].target, {probe.key: curves[probe] for probe in mine})
    return found


# signoff bench: one cell in one ngspice batch run

def bench_environment(environment):
    missing = [name for name in BENCH_VARIABLES if not environment.get(name)]
    if missing:
        raise MarginError(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise MarginError(f"{name}: no file {environment[name]}")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise MarginError(f"SIGNOFF_DIR: no folder {folder}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise MarginError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MarginError(f"SIGNOFF_VDD {vdd:g} is not a positive voltage")
    return Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), folder, vdd


def run_batch(folder, deck, timeout=BENCH_TIMEOUT, binary="ngspice"):
    """ngspice -b on a deck in its folder; any error line or a non-zero exit raises."""
    (folder / ".spiceinit").write_text("\n".join([*spinit(), "set num_threads=1"]) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run([binary, "-b", deck], cwd=folder, env=environment, text=True, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        raise MarginError(f"cannot start {binary}: {error}") from None
    except subprocess.TimeoutExpired:
        raise MarginError(f"{folder / deck}: ngspice gave no result within {timeout} s") from None
    (folder / "ngspice.log").write_text(done.stdout)
    wrong = [line for line in done.stdout.splitlines() if ERROR.search(line) and not STEPPING.match(line)]
    if wrong:
        raise MarginError(f"{folder / deck}: ngspice said {wrong[0].strip()!r}")
    if done.returncode:
        raise MarginError(f"{folder / deck}: ngspice ended with status {done.returncode}")
    return done.stdout


def bench(name, environment, cells_folder="cells"):
    """Every curve of one cell at signoff's corner; returns the cell's margins by curve."""
    header, netlist, folder, vdd = bench_environment(environment)
    target, = find_targets([name], cells_folder)
    if not target.inputs:
        raise MarginError(f"{name}: no input, so no transfer curve and no margin")
    try:
        circuit, probes = curve_lines([target], {name: netlist})
    except BenchError as error:
        raise MarginError(str(error)) from None
    vectors = curve_vectors(probes)
    data = folder / "curves.txt"
    data.unlink(missing_ok=True)
    deck = [f"* dovik noise margins of {name} at {environment['SIGNOFF_CORNER']}",
            f'.include "{header.resolve()}"',
            f'.include "{netlist.resolve()}"',
            *circuit,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            sweep_command(vdd),
            f"wrdata {data.name} {' '.join(vectors)}",
            "quit",
            ".endc",
            ".end"]
    (folder / "margins.sp").write_text("\n".join(deck) + "\n")
    run_batch(folder, "margins.sp")
    try:
        table = read_table(data, vectors)
    except SpiceError as error:
        raise MarginError(str(error)) from None
    return margins_of(probes, curves_from_table(table, probes, vdd, str(data)))[name]


# sweep of many cells at one corner, in one ngspice session

@dataclass
class CornerResult:
    corner: object
    probes: list
    curves: dict
    margins: dict
    usage: dict = None        # cpu_s and peak_mb of a session of its own


def sweep_in(session, corner, probes):
    """The DC sweep and its curves in a running session whose circuit holds the lines of curve_lines."""
    vectors = curve_vectors(probes)
    path = session.folder / "curves.txt"
    path.unlink(missing_ok=True)
    session.command(sweep_command(corner.vdd), f"wrdata curves.txt {' '.join(vectors)}")
    curves = curves_from_table(read_table(path, vectors), probes, corner.vdd, str(path))
    return CornerResult(corner, probes, curves, margins_of(probes, curves))


def sweep_corner(corner, targets, netlists, folder, timeout=900):
    logic = [target for target in targets if target.inputs]
    circuit, probes = curve_lines(logic, netlists)
    circuit = benches.include_lines(netlists[target.full_name] for target in logic) + circuit
    with Session(corner, folder, circuit, timeout=timeout) as session:
        result = sweep_in(session, corner, probes)
    result.usage = session.usage()
    return result


def cell_record(target, result, netlist):
    record = {"cell": target.full_name, "function": dict(target.outputs), "inputs": list(target.inputs),
              "corner": vars(result.corner)}
    if not target.inputs:
        return record | {"curves": [], "min_margin_v": None, "binding": None, "note": "no input, so no transfer curve"}
    record |= {"netlist": str(netlist), "netlist_sha256": digest(netlist), "step_v": STEP}
    margins = result.margins[target.full_name]
    entries = []
    for probe in result.probes:
        if probe.target.full_name != target.full_name:
            continue
        inputs, outputs = result.curves[probe]
        entries.append({"pin": probe.key.pin, "side": dict(probe.key.side), "sense": probe.key.sense,
                        **margins[probe.key].figures(),
                        "input_v": np.round(inputs, 9).tolist(), "output_v": np.round(outputs, 9).tolist()})
    key, figure, value = least(margins)
    return record | {"curves": entries, "min_margin_v": value,
                     "binding": {"pin": key.pin, "side": dict(key.side), "figure": figure}}


def run_corner(corner, names, cells_folder, netlists, out, runs):
    targets = find_targets(names, cells_folder)
    result = sweep_corner(corner, targets, netlists, Path(runs) / f"sweep_{corner.name}")
    folder = Path(out) / "margins" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for target in targets:
        record = cell_record(target, result, netlists.get(target.full_name))
        (folder / f"{target.full_name}.json").write_text(json.dumps(record, indent=1) + "\n")
        figures[target.full_name] = record["min_margin_v"], record["binding"]
    return corner.name, figures


def summary(figures, order):
    """Least margin of every cell at every corner and the corner that binds; figures is {corner: {cell: (value, binding)}}."""
    cells = {}
    for name in dict.fromkeys(cell for corner in order for cell in figures[corner]):
        values = {corner: figures[corner][name][0] for corner in order}
        if any(value is None for value in values.values()):
            cells[name] = {"min_margin_v": values, "binding_corner": None, "note": "no input, so no transfer curve"}
            continue
        binding = min(order, key=lambda corner: values[corner])
        cells[name] = {"min_margin_v": values, "binding_corner": binding, "least_v": values[binding],
                       "binding": figures[binding][name][1]}
    return {"corners": list(order), "cells": cells}


# second computation: operating point and small-signal gain at each reported VIL and VIH

@dataclass(frozen=True)
class PointCheck:
    cell: str
    key: Key
    point: str            # VIL or VIH
    input_v: float
    curve_output_v: float
    output_v: float
    gain: float

    @property
    def passed(self):
        sign = -1 if self.key.sense == INVERTING else 1
        return (abs(sign * self.gain - 1) <= GAIN_TOLERANCE
                and abs(self.output_v - self.curve_output_v) <= OUTPUT_TOLERANCE)

    def __str__(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.cell} {self.key.label} at {self.point} {self.input_v:.5f} V: gain {self.gain:.4f}, output "
                f"{self.output_v:.5f} V against {self.curve_output_v:.5f} V on the curve, {verdict}")


def point_check(cell, key, point, input_v, curve_output_v, output_v, gain):
    for what, value in (("input", input_v), ("curve output", curve_output_v), ("output", output_v), ("gain", gain)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"{cell} {key.label} at {point}: the {what} {value!r} is not a finite number")
    return PointCheck(cell, key, point, float(input_v), float(curve_output_v), float(output_v), float(gain))


def cross_check(corner, targets, netlists, margins, folder, timeout=900):
    """A fresh circuit with each moving input held at a reported VIL or VIH: op for the output, ac for the gain."""
    points = []
    for target in targets:
        for key, found in margins[target.full_name].items():
            low_output, high_output = (found.voh, found.vol) if key.sense == INVERTING else (found.vol, found.voh)
            points += [(target, key, "VIL", found.vil, low_output), (target, key, "VIH", found.vih, high_output)]
    circuit = benches.include_lines(netlists[target.full_name] for target in targets) + [f"v{RAIL} {RAIL} 0 {{vdd}}"]
    for index, (target, key, point, level, _) in enumerate(points):
        ports = benches.subckt_ports(netlists[target.full_name], target.full_name)
        (output, _), = target.outputs.items()
        circuit += [f"* {target.full_name} {key.label} at {point}",
                    f"vp{index} p{index} 0 dc {level:.9g} ac 1",
                    f"x{index} {' '.join(port_nodes(target, ports, key, f'p{index}', f'q{index}'))} {target.full_name}"]
    outputs = [f"v(q{index})" for index in range(len(points))]
    gains = [f"gain{index}" for index in range(len(points))]
    with Session(corner, folder, circuit, timeout=timeout) as session:
        levels = session.op(outputs, "op")
        path = Path(folder) / "gain.txt"
        path.unlink(missing_ok=True)
        session.command(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                        *(f"let gain{index} = real(v(q{index}))" for index in range(len(points))),
                        f"wrdata gain.txt {' '.join(gains)}")
        table = read_table(path, gains)
    return [point_check(target.full_name, key, point, level, expected, levels[f"v(q{index})"], table[f"gain{index}"][-1])
            for index, (target, key, point, level, expected) in enumerate(points)]


# stored curves

def parse_side(words):
    side = []
    for word in words:
        match = re.fullmatch(r"([A-Z][A-Z0-9_]*)=([01])", word)
        if not match:
            raise MarginError(f"side {word!r} is not PIN=0 or PIN=1")
        side.append((match[1], int(match[2])))
    return tuple(side)


def find_key(target, pin, side):
    for key in curve_keys(target):
        if key.pin == pin and dict(key.side) == dict(side):
            return key
    raise MarginError(f"{target.full_name}: no curve of input {pin} with side {dict(side) or 'none'}")


@dataclass(frozen=True)
class StoredCurve:
    cell: str
    pin: str
    side: tuple
    corner: str
    inputs: list
    outputs: list


def write_curve(path, heading, inputs, outputs):
    rows = [f"{x:.9g} {y:.9g}" for x, y in zip(inputs, outputs)]
    Path(path).write_text("\n".join([heading, "# input_v output_v", *rows]) + "\n")


def read_curve(path):
    """A curve stored as text: its first line names the cell, input, side state and corner, then two columns."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no stored curve")
    lines = path.read_text().splitlines()
    match = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if not match:
        raise MarginError(f"{path}:1: the first line does not name the cell, input, side state and corner")
    side = () if match[3] == "none" else parse_side(match[3].split())
    inputs, outputs = [], []
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            x, y = (float(word) for word in words)
        except ValueError:
            raise MarginError(f"{path}:{number}: not a pair of numbers: {line.strip()!r}") from None
        inputs.append(x)
        outputs.append(y)
    return StoredCurve(match[1], match[2], side, match[4], inputs, outputs)


# command line

def netlist_paths(targets, extracted):
    found = {}
    for target in targets:
        if not target.inputs:
            continue
        path = Path(extracted) / f"{target.full_name}.spice"
        if not path.is_file():
            raise MarginError(f"{path}: no extracted netlist; run signoff extract first")
        found[target.full_name] = path
    return found


def chosen_corners(names):
    """The named corners, or every corner of the limits where none is named."""
    return named_corners(names or list(corners()))


def command_bench(args):
    margins = bench(args.cell, os.environ, args.cells)
    for key, found in margins.items():
        print(f"{args.cell} {key.label}: {found}")
    key, figure, value = least(margins)
    print(f"least: {figure} of {key.label}")
    print(f"min_margin = {value:.6f}")


def command_sweep(args):
    chosen = chosen_corners(args.corners)
    names = args.names or default_names(args.cells)
    netlists = netlist_paths(find_targets(names, args.cells), args.extracted)
    workers = max(1, min(len(chosen), len(os.sched_getaffinity(0))))
    figures, failed = {}, False
    with ProcessPoolExecutor(workers) as pool:
        jobs = {corner.name: pool.submit(run_corner, corner, names, args.cells, netlists, args.out, args.runs)
                for corner in chosen}
        for name, job in jobs.items():
            try:
                _, figures[name] = job.result()
            except (MarginError, SpiceError, BenchError, DescriptionError, KitError) as error:
                print(f"margins {name}: {error}", file=sys.stderr)
                failed = True
    if failed:
        raise MarginError("a corner failed, so no summary was written")
    found = summary(figures, [corner.name for corner in chosen])
    path = Path(args.out) / "margins" / "summary.json"
    path.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{'cell':32} " + " ".join(f"{name:>8}" for name in found["corners"]) + "  binding")
    for name, entry in found["cells"].items():
        values = " ".join(f"{'-':>8}" if value is None else f"{value * 1e3:8.2f}" for value in entry["min_margin_v"].values())
        print(f"{name:32} {values}  {entry['binding_corner'] or 'no input'}")
    print(f"margins in mV; wrote {path}")


def command_check(args):
    corner, = chosen_corners([args.corner])
    targets = [target for target in find_targets(args.names or default_names(args.cells), args.cells) if target.inputs]
    netlists = netlist_paths(targets, args.extracted)
    folder = Path(args.runs) / f"check_{corner.name}"
    result = sweep_corner(corner, targets, netlists, folder / "sweep")
    checks = cross_check(corner, targets, netlists, result.margins, folder / "points")
    for check in checks:
        print(check)
    if not all(check.passed for check in checks):
        raise MarginError(f"{sum(not check.passed for check in checks)} of {len(checks)} points disagree with the curves")


def command_curve(args):
    corner, = chosen_corners([args.corner])
    target, = find_targets([args.cell], args.cells)
    key = find_key(target, args.pin, parse_side(args.side))
    netlists = netlist_paths([target], args.extracted)
    result = sweep_corner(corner, [target], netlists, Path(args.runs) / f"curve_{corner.name}")
    probe, = [probe for probe in result.probes if probe.key == key]
    side = " ".join(f"{pin}={level}" for pin, level in key.side) or "none"
    command = " ".join(["python -m dovik.study.margins curve --corner", corner.name, "--cell", target.full_name, "--pin", key.pin,
                        *(["--side", side] if key.side else []), "--out", str(args.out)])
    heading = (f"# {target.full_name} input {key.pin}, side {side}, at {corner.name} "
               f"({corner.vdd:g} V, {corner.temp:g} C), made by {command}")
    write_curve(args.out, heading, *result.curves[probe])
    print(f"{target.full_name} {key.label} at {corner.name}: {result.margins[target.full_name][key]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.study.margins", description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("bench", help="one cell at signoff's corner, from the SIGNOFF_* variables")
    one.add_argument("--cell", required=True)
    one.set_defaults(run=command_bench)

    many = commands.add_parser("sweep", help="every cell at every corner, one ngspice process per corner")
    many.add_argument("--corners", nargs="+", help="corners of the limits by name; every one by default")
    many.add_argument("--names", nargs="+", help="cells by full name; ours and the kit's nearest by default")
    many.set_defaults(run=command_sweep)

    check = commands.add_parser("check", help="operating point and gain at every reported VIL and VIH")
    check.add_argument("--corner", default="tt")
    check.add_argument("--names", nargs="+")
    check.set_defaults(run=command_check)

    curve = commands.add_parser("curve", help="one curve written as text")
    curve.add_argument("--corner", required=True)
    curve.add_argument("--cell", required=True)
    curve.add_argument("--pin", required=True)
    curve.add_argument("--side", nargs="*", default=[], help="side inputs as PIN=0 or PIN=1")
    curve.add_argument("--out", required=True)
    curve.set_defaults(run=command_curve)

    for command in (many, check, curve):
        command.add_argument("--extracted", default="build/extracted")
        command.add_argument("--runs", default="build/runs/margins")
    many.add_argument("--out", default="build")

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MarginError, SpiceError, BenchError, DescriptionError, KitError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
