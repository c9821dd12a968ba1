"""Logical effort, parasitic delay, switching energy and leakage of our cells and the kit's nearest cells."""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..characterisation.characterise import LEAKAGE_GMIN, STEPS_PER_RUN
from ..kit import KIT, KIT_LIBRARY, KitError, cell_pins, kit_liberty as kit_file
from ..layout import template
from ..spice import benches, waves
from ..spice.benches import BenchError, digest
from ..spice.session import Session, SpiceError, named_corners

GENERATOR = "dovik.study.testbed"
OURS = "dovik"

# our cells and the kit's nearest, inverters first
PAIRS = (("dovik__inv_1", "sky130_fd_sc_hd__inv_1"),
         ("dovik__nand2_1", "sky130_fd_sc_hd__nand2_1"),
         ("dovik__nor2_1", "sky130_fd_sc_hd__nor2_1"),
         ("dovik__aoi21_1", "sky130_fd_sc_hd__a21oi_1"),
         ("dovik__oai21_1", "sky130_fd_sc_hd__o21ai_1"),
         ("dovik__nand3_1", "sky130_fd_sc_hd__nand3_1"),
         ("dovik__nor3_1", "sky130_fd_sc_hd__nor3_1"),
         ("dovik__aoi22_1", "sky130_fd_sc_hd__a22oi_1"),
         ("dovik__oai22_1", "sky130_fd_sc_hd__o22ai_1"),
         ("dovik__inv_4", "sky130_fd_sc_hd__inv_4"),
         ("dovik__buf_2", "sky130_fd_sc_hd__buf_2"))
INVERTERS = {OURS: PAIRS[0][0], KIT_LIBRARY: PAIRS[0][1]}

FANOUTS = (1, 2, 4, 6)
FO4_FANOUT = 4
TAU_PER_FO4 = 5

# corners that run at the FO4 fanout alone, for the datasheet's delay beside the full run at tt
FO4_CORNERS = ("ss",)

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

START = 1e-9
RAMP = 20e-9
FIRST_STOP = 2e-6
DOUBLINGS = 8
OPTIONS = "noinit method=gear reltol=1e-4 trtol=0.1"

SUPPLY = "study_vdd"

# Testbed cases in one session, so that no ngspice session passes 1.5 GB. Peak memory (VmHWM) follows the
# transistors a case brings: at tt the testbed of aoi21_1 took 248 MB at 10 cases and 812 MB at 40 (19 MB a
# case), and that of aoi22_1 711 MB at 24 and 1914 MB at 72 (25 MB a case), so 48 aoi22_1 cases take about
# 1.31 GB.
CASE_LIMIT = 48

# testbed stages by the node they drive: 0 is the ramp, 3 the output of the cell under test
STAGES = ("shaping_1", "shaping_2", "under_test", "load_1", "load_2")
UNDER_TEST = 3


class StudyError(RuntimeError):
    pass


def side_key(side):
    """A side state as text, A1=0,A2=1, or - when there is none."""
    return ",".join(f"{pin}={level}" for pin, level in dict(side).items()) or "-"


def side_levels(key):
    return {} if key == "-" else {pin: int(level) for pin, level in (part.split("=") for part in key.split(","))}


# the cells

@dataclass(frozen=True)
class Gate:
    name: str
    library: str
    inputs: tuple
    output: str
    function: str
    netlist: Path

    @property
    def full_name(self):
        return self.name

    @property
    def outputs(self):
        return {self.output: self.function}


def netlist_of(name, extracted):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist; run signoff extract first")
    return path


def our_gates(folder, extracted, names=None):
    names = names or [ours for ours, _ in PAIRS]
    try:
        cells = {cell.full_name: cell for cell in load_all(folder)}
    except DescriptionError as error:
        raise StudyError(str(error)) from None
    gates = []
    for name in names:
        cell = cells.get(name)
        if cell is None or cell.kind != "logic":
            raise StudyError(f"{folder}: no logic cell {name}")
        if len(cell.outputs) != 1:
            raise StudyError(f"{name}: the testbed takes a cell with one output, not {len(cell.outputs)}")
        (output, function), = cell.outputs.items()
        gates.append(Gate(name, OURS, tuple(cell.inputs), output, function, netlist_of(name, extracted)))
    return gates


def kit_liberty(kit=KIT):
    try:
        return kit_file(kit)
    except KitError as error:
        raise StudyError(str(error)) from None


def kit_pins(text, name, where):
    """Inputs, output and the output's function of a kit cell, from the kit's Liberty."""
    try:
        inputs, outputs = cell_pins(text, name, where)
    except KitError as error:
        raise StudyError(str(error)) from None
    if len(outputs) != 1 or not inputs:
        raise StudyError(f"{where}: {name} has {len(inputs)} inputs and {len(outputs)} outputs, "
                         f"where the testbed needs inputs and one output")
    (output, function), = outputs.items()
    return tuple(inputs), output, function


def kit_gates(extracted, kit=KIT, names=None):
    path = kit_liberty(kit)
    text = path.read_text()
    gates = []
    for name in names or [theirs for _, theirs in PAIRS]:
        inputs, output, function = kit_pins(text, name, path.name)
        gates.append(Gate(name, KIT_LIBRARY, inputs, output, function, netlist_of(name, extracted)))
    return gates


def instance_ports(gate):
    """Port order from the netlist, with every port known as a supply, an input or the output."""
    try:
        ports = benches.subckt_ports(gate.netlist, gate.name)
    except BenchError as error:
        raise StudyError(str(error)) from None
    known = {*template.SUPPLIES, *gate.inputs, gate.output}
    stray = [port for port in ports if port not in known]
    missing = [port for port in known if port not in ports]
    if stray or missing:
        raise StudyError(f"{gate.netlist}: {gate.name} has ports {' '.join(ports)}, "
                         f"where {' '.join(sorted(known))} are expected")
    return ports


def instance(name, gate, ports, supply, nodes, levels):
    """One X line: signal pins from nodes, side inputs to a rail by level."""
    rails = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0", template.PWELL_PIN: "0"}
    names = []
    for port in ports:
        if port in rails:
            names.append(rails[port])
        elif port in nodes:
            names.append(nodes[port])
        else:
            names.append(SUPPLY if levels[port] else "0")
    return f"{name} {' '.join(names)} {gate.name}"


# the testbed

@dataclass(frozen=True)
class Case:
    """The cell under test at one input, side state, fanout and input edge."""
    index: int
    gate: Gate
    pin: str
    side: tuple
    fanout: int
    input_edge: str
    output_edge: str

    def node(self, stage):
        return f"s{self.index}_{stage}"

    @property
    def supply(self):
        return f"vd{self.index}"

    def stage_edge(self, stage):
        """Edge of the node a stage drives. Every stage is the same cell in the same side state, so the
        even nodes, the ramp among them, carry the input edge and the odd ones the output edge."""
        return self.input_edge if stage % 2 == 0 else self.output_edge

    def describe(self):
        return f"{self.gate.name} {self.pin} ({side_key(self.side)}) fanout {self.fanout} input {self.input_edge}"

    def lines(self, ports, vdd):
        """Ramp, two shaping stages, the cell on its own supply, and two load stages, each node at fanout H.

        ngspice's m= on an instance of our cells scales the extracted capacitors but not the kit's
        transistors, which sit in subcircuits of their own, so m=4 gave an inverter 31% less delay than
        four copies did. Each driven pin is taken through a 0 V source instead, and a current-controlled
        source draws H-1 times its current from the node, which is exact for H identical copies.
        """
        first, last = (0.0, vdd) if self.input_edge == "rise" else (vdd, 0.0)
        levels = dict(self.side)
        k = self.index
        lines = [f"* case {k}: {self.describe()}",
                 f"vr{k} {self.node(0)} 0 pwl(0 {first:g} {START:.9g} {first:g} {START + RAMP:.9g} {last:g})",
                 f"{self.supply} {self.node('vdd')} 0 {vdd:g}"]
        for stage, role in enumerate(STAGES, 1):
            driven = self.node(stage - 1)
            if stage > 1:
                sensed = f"{driven}_pin"
                lines.append(f"vm{k}_{stage} {driven} {sensed} 0")
                if self.fanout > 1:
                    lines.append(f"fm{k}_{stage} {driven} 0 vm{k}_{stage} {self.fanout - 1}")
                driven = sensed
            supply = self.node("vdd") if stage == UNDER_TEST else SUPPLY
            nodes = {self.pin: driven, self.gate.output: self.node(stage)}
            lines.append(instance(f"x{k}_{role}", self.gate, ports, supply, nodes, levels))
        return lines

    def vectors(self):
        return [f"v({self.node(UNDER_TEST - 1)})", f"v({self.node(UNDER_TEST)})", f"v({self.node(UNDER_TEST + 1)})",
                f"i({self.supply})"]

    def watched(self):
        """The output of the cell under test and of the first load stage, with the edge each must end on."""
        return [(f"v({self.node(UNDER_TEST)})", self.output_edge),
                (f"v({self.node(UNDER_TEST + 1)})", self.stage_edge(UNDER_TEST + 1))]


def cases_of(gates, fanouts=FANOUTS):
    found = []
    for gate in gates:
        for arc in benches.arcs(gate):
            for fanout in fanouts:
                found.append(Case(len(found), gate, arc.pin, arc.side, fanout, arc.input_edge, arc.output_edge))
    return found


@dataclass(frozen=True)
class Still:
    """A separate, unloaded instance of a cell held in one input state."""
    index: int
    gate: Gate
    state: dict

    @property
    def supply(self):
        return f"vl{self.index}"

    def lines(self, ports, vdd):
        nodes = {self.gate.output: f"l{self.index}_out"}
        return [f"* leakage {self.index}: {self.gate.name} {benches.when(self.state)}",
                f"{self.supply} l{self.index}_vdd 0 {vdd:g}",
                instance(f"xl{self.index}", self.gate, ports, f"l{self.index}_vdd", nodes, self.state)]


def partner_cases(cases):
    """Each case's twin with the other input edge. Every stage of the twin starts where the case ends, so the
    twin's supply current at the start is the DC leakage that the case settles to."""
    by_key = {(case.gate.name, case.pin, case.side, case.fanout, case.input_edge): case for case in cases}
    found = {}
    for case in cases:
        other = "fall" if case.input_edge == "rise" else "rise"
        twin = by_key.get((case.gate.name, case.pin, case.side, case.fanout, other))
        if twin is None:
            raise StudyError(f"{case.describe()}: no case with the input {other} to give the end state's leakage")
        found[case.index] = twin
    return found


def on_grid(stop):
    """The first energy window at or after stop: FIRST_STOP doubled as often as needed."""
    if not stop > 0:
        raise StudyError(f"a stop time of {stop!r} s is not positive")
    window = FIRST_STOP
    while window < stop * (1 - 1e-9):
        window *= 2
    return window


def energy_window(table, cases, vdd):
    """The end of a cell's energy window: the first of FIRST_STOP, 2 FIRST_STOP, 4 FIRST_STOP and so on at which
    every watched output of the cell's cases has settled. It depends on the cell alone, so neither a longer run
    nor a slower cell in the same session moves it."""
    time_ = np.array(table["time"])
    watched = [pair for case in cases for pair in case.watched()]
    if not watched:
        raise StudyError("no case to take an energy window from")
    window = FIRST_STOP
    while window <= time_[-1] * (1 + 1e-9):
        if all(waves.settled(np.interp([window], time_, table[vector]), vdd, edge) for vector, edge in watched):
            return min(window, time_[-1])
        window *= 2
    raise StudyError(f"{cases[0].gate.name}: outputs still moving at the end of the run, {time_[-1]:.4g} s")


class Study:
    """Testbeds and leakage instances in one circuit and one ngspice session."""

    def __init__(self, gates, corner, folder, timeout=1800, binary="ngspice", fanouts=FANOUTS, extra=(), includes=(),
                 with_leakage=True):
        self.gates = list(gates)
        self.corner = corner
        self.vdd = corner.vdd
        ports = {gate.name: instance_ports(gate) for gate in self.gates}
        self.cases = cases_of(self.gates, fanouts)
        self.stills = []
        for gate in self.gates if with_leakage else []:
            for state in benches.states(gate):
                self.stills.append(Still(len(self.stills), gate, state))
        circuit = benches.include_lines([*(gate.netlist for gate in self.gates), *includes])
        circuit.append(f"vstudy {SUPPLY} 0 {self.vdd:g}")
        for case in self.cases:
            circuit += case.lines(ports[case.gate.name], self.vdd)
        for still in self.stills:
            circuit += still.lines(ports[still.gate.name], self.vdd)
        circuit += list(extra)
        self.points = []
        self.session = Session(corner, folder, circuit, timeout=timeout, binary=binary, extra_options=OPTIONS)

    def close(self):
        self.session.close()

    def leakage(self):
        vectors = [f"i({still.supply})" for still in self.stills]
        values = self.session.op(vectors, "leakage", gmin=LEAKAGE_GMIN)
        found = {}
        for still in self.stills:
            watts = -values[f"i({still.supply})"] * self.vdd
            if not watts > 0:
                raise StudyError(f"{still.gate.name} {benches.when(still.state)}: the supply delivers {watts:.4g} W")
            found.setdefault(still.gate.name, []).append(
                {"state": still.state, "when": benches.when(still.state), "power_pw": watts * 1e12})
        return found

    def transient(self, first_stop=FIRST_STOP):
        """Every case switches at once; the stop time doubles until every watched output has settled. Stops lie
        on the grid of energy windows, so the run's stop is always one of them."""
        vectors = [vector for case in self.cases for vector in case.vectors()]
        watched = [pair for case in self.cases for pair in case.watched()]
        stop = on_grid(first_stop)
        for _ in range(DOUBLINGS + 1):
            # Step size is left to the truncation error, within a cap of a fixed share of the run.
            longest = stop / STEPS_PER_RUN
            table = self.session.tran(longest / 10, stop, vectors, "study", maximum=longest)
            self.points.append(len(table["time"]))
            moving = [vector for vector, edge in watched if not waves.settled(np.array(table[vector]), self.vdd, edge)]
            if not moving:
                self.stop = stop
                return table
            stop *= 2
        raise StudyError(f"{self.session.folder}: {len(moving)} outputs still moving after {DOUBLINGS} doublings "
                         f"of the stop time, {moving[0]} first")

    def measure(self, table):
        time_ = np.array(table["time"])
        records = {}
        partners = partner_cases(self.cases)
        windows = {}
        for case in self.cases:
            volts_in = np.array(table[case.vectors()[0]])
            volts_out = np.array(table[case.vectors()[1]])
            try:
                delay, slew = waves.transition(time_, volts_in, volts_out, self.vdd, case.input_edge, case.output_edge,
                                               LOWER, UPPER, MIDDLE)
                low = waves.last_crossing(time_, volts_in, LOWER * self.vdd, case.input_edge, "the input")
                high = waves.last_crossing(time_, volts_in, UPPER * self.vdd, case.input_edge, "the input")
                middle = waves.last_crossing(time_, volts_out, MIDDLE * self.vdd, case.output_edge, "the output")
                if case.gate.name not in windows:
                    mine = [other for other in self.cases if other.gate.name == case.gate.name]
                    windows[case.gate.name] = energy_window(table, mine, self.vdd)
                window = windows[case.gate.name]
                supplied = -np.array(table[f"i({case.supply})"])
                ending = -table[f"i({partners[case.index].supply})"][0]
                drawn = self.vdd * waves.charge(time_, supplied, 0.0, window)
                leaking = self.vdd * waves.leakage_charge(supplied[0], ending, middle, window)
            except waves.WaveError as error:
                raise StudyError(f"{case.describe()}: {error}") from None
            records.setdefault(case.gate.name, []).append({
                "pin": case.pin, "side": dict(case.side), "fanout": case.fanout,
                "input_edge": case.input_edge, "output_edge": case.output_edge,
                "delay_ns": delay * 1e9, "output_slew_ns": slew * 1e9, "input_slew_ns": abs(high - low) * 1e9,
                "energy_fj": (drawn - leaking) * 1e15, "window_s": window})
        return records

    def stats(self):
        usage = self.session.usage()
        return {"transients": self.session.transients, "cpu_s": usage["cpu_s"], "peak_mb": usage["peak_mb"],
                "cases": len(self.cases), "leakage_instances": len(self.stills), "stop_s": self.stop,
                "points": self.points}


# figures

def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise StudyError(f"{what}: {value!r} is not a finite number")
    return float(value)


def edges(records):
    """Rise and fall delays and energies by pin, side state and fanout."""
    table = {}
    for record in records:
        key = (record["pin"], side_key(record["side"]))
        entry = table.setdefault(key, {}).setdefault(record["fanout"], {})
        what = f"{record['pin']} ({key[1]}) fanout {record['fanout']} output {record['output_edge']}"
        if record["output_edge"] not in ("rise", "fall"):
            raise StudyError(f"{what}: output edge {record['output_edge']!r} is neither rise nor fall")
        if record["output_edge"] in entry:
            raise StudyError(f"{what}: measured twice")
        entry[record["output_edge"]] = {"delay": _finite(record["delay_ns"], f"{what} delay"),
                                        "energy": _finite(record["energy_fj"], f"{what} energy")}
    for (pin, side), fanouts in table.items():
        for fanout, entry in fanouts.items():
            if set(entry) != {"rise", "fall"}:
                raise StudyError(f"{pin} ({side}) fanout {fanout}: only the {' and '.join(entry)} edge was measured")
    return table


def average(entry, what="delay"):
    return (entry["rise"][what] + entry["fall"][what]) / 2


def at_fanout(table, key, fanout):
    if fanout not in table[key]:
        raise StudyError(f"{key[0]} ({key[1]}): nothing measured at fanout {fanout}")
    return table[key][fanout]


def slowest_sides(table, fanout=FO4_FANOUT):
    """For each pin, the side state with the largest average delay at the fanout; a tie keeps the first."""
    chosen = {}
    for key in table:
        pin = key[0]
        value = average(at_fanout(table, key, fanout))
        if pin not in chosen or value > chosen[pin][1]:
            chosen[pin] = (key, value)
    return {pin: key for pin, (key, _) in chosen.items()}


def worst_input(table, fanout=FO4_FANOUT):
    """The pin with the largest average delay at the fanout, in its slowest side state; a tie keeps the first."""
    sides = slowest_sides(table, fanout)
    if not sides:
        raise StudyError("no input was measured")
    worst = None
    for pin, key in sides.items():
        value = average(at_fanout(table, key, fanout))
        if worst is None or value > worst[1]:
            worst = (key, value)
    return worst[0], sides


def fit(delays, fanouts=FANOUTS):
    """Least-squares line of delay against fanout: slope, intercept and the residual at each fanout."""
    given = sorted(delays)
    if given != sorted(fanouts):
        raise StudyError(f"a fit needs delays at fanouts {', '.join(map(str, fanouts))}, "
                         f"and has them at {', '.join(map(str, given)) or 'none'}")
    if len(given) < 2:
        raise StudyError("a fit needs two fanouts at least")
    x = np.array(given, float)
    y = np.array([_finite(delays[fanout], f"delay at fanout {fanout}") for fanout in given])
    slope, intercept = np.polyfit(x, y, 1)
    residuals = y - (slope * x + intercept)
    return {"slope_ns": float(slope), "intercept_ns": float(intercept),
            "residuals_ns": {int(fanout): float(value) for fanout, value in zip(given, residuals)}}


def fo4(records):
    """The inverter's average delay at fanout 4, from its one input."""
    table = edges(records)
    if len(table) != 1:
        raise StudyError(f"the inverter has {len(table)} inputs and side states, where one is expected")
    key, = table
    return average(at_fanout(table, key, FO4_FANOUT))


def at_fo4(table, key, sides):
    """The delays and switching energy of input key at fanout 4, and each input's slowest side state there."""
    loaded = at_fanout(table, key, FO4_FANOUT)
    states = [{"pin": pin, "side": side_levels(side), "average_delay_ns": average(at_fanout(table, (pin, side), FO4_FANOUT)),
               "slowest": sides[pin] == (pin, side)} for pin, side in table]
    return {"delay_rise_ns": loaded["rise"]["delay"], "delay_fall_ns": loaded["fall"]["delay"],
            "delay_average_ns": average(loaded),
            "energy_rise_fj": loaded["rise"]["energy"], "energy_fall_fj": loaded["fall"]["energy"],
            "energy_fj": average(loaded, "energy"),
            "side_states": states}


def delay_table(table, key):
    return {str(fanout): {"rise": entry["rise"]["delay"], "fall": entry["fall"]["delay"], "average": average(entry)}
            for fanout, entry in sorted(table[key].items())}


def cell_figures(records, tau_ns):
    """g and p of the worst input, its delays and switching energy at fanout 4."""
    tau_ns = _finite(tau_ns, "tau")
    if tau_ns <= 0:
        raise StudyError(f"tau {tau_ns} ns is not positive")
    table = edges(records)
    key, sides = worst_input(table)
    fits = {}
    for name in ("rise", "fall", "average"):
        points = {fanout: (average(entry) if name == "average" else entry[name]["delay"])
                  for fanout, entry in table[key].items()}
        fits[name] = fit(points)
    return {"pin": key[0], "side": side_levels(key[1]),
            "g": fits["average"]["slope_ns"] / tau_ns, "p": fits["average"]["intercept_ns"] / tau_ns,
            "fit": fits, "delay_ns": delay_table(table, key), **at_fo4(table, key, sides)}


def loaded_figures(records):
    """The worst input at fanout 4 alone, in its slowest side state, with its delays and energy there."""
    table = edges(records)
    key, sides = worst_input(table)
    return {"pin": key[0], "side": side_levels(key[1]), "delay_ns": delay_table(table, key),
            **at_fo4(table, key, sides)}


def delays_by_fanout(worst, what="the worst input"):
    """The worst input's rise and fall delay at each fanout, from a record's delay_ns table."""
    table = worst.get("delay_ns") if isinstance(worst, dict) else None
    if not isinstance(table, dict) or not table:
        raise StudyError(f"{what}: no delay_ns table")
    found = {}
    for fanout, entry in table.items():
        if not isinstance(entry, dict) or not str(fanout).isdigit():
            raise StudyError(f"{what}: delay_ns entry {fanout!r} is not a fanout with its edges")
        missing = [edge for edge in ("rise", "fall") if edge not in entry]
        if missing:
            raise StudyError(f"{what}: fanout {fanout} has no {' or '.join(missing)} delay")
        found[int(fanout)] = {edge: _finite(entry[edge], f"{what} {edge} delay at fanout {fanout}")
                              for edge in ("rise", "fall")}
    return dict(sorted(found.items()))


def highest_leakage(states):
    if not states:
        raise StudyError("no leakage state was measured")
    worst = states[0]
    for state in states[1:]:
        if state["power_pw"] > worst["power_pw"]:
            worst = state
    return worst


def library_fo4(gates, records):
    """FO4 of each library in the study, from its own inverter."""
    found = {}
    for library, inverter in INVERTERS.items():
        if any(gate.library == library for gate in gates):
            if inverter not in records:
                raise StudyError(f"the {library} figures need {inverter} in the study")
            found[library] = fo4(records[inverter])
    return found


def library_figures(gates, records, leakage):
    """FO4 and tau of each library from its own inverter, and every cell's figures relative to that inverter."""
    results, libraries = {}, {}
    for library, fo4_ns in library_fo4(gates, records).items():
        inverter = INVERTERS[library]
        mine = [gate for gate in gates if gate.library == library]
        tau_ns = fo4_ns / TAU_PER_FO4
        base = cell_figures(records[inverter], tau_ns)
        base_leakage = highest_leakage(leakage[inverter])
        libraries[library] = {"inverter": inverter, "fo4_ns": fo4_ns, "tau_ns": tau_ns,
                              "energy_fj": base["energy_fj"], "leakage_pw": base_leakage["power_pw"]}
        for gate in mine:
            figures = cell_figures(records[gate.name], tau_ns)
            worst = highest_leakage(leakage[gate.name])
            figures |= {"leakage_pw": worst["power_pw"], "leakage_state": worst["when"],
                        "energy_relative": figures["energy_fj"] / base["energy_fj"],
                        "leakage_relative": worst["power_pw"] / base_leakage["power_pw"]}
            results[gate.name] = figures
    return results, libraries


def nor2_states(gates, leakage):
    """nor2 leakage at AB = 00 against AB = 11 in each library, as the reference study compares them."""
    found = {}
    for gate in gates:
        if not re.search(r"__nor2_1$", gate.name):
            continue
        by_state = {tuple(sorted(entry["state"].items())): entry["power_pw"] for entry in leakage[gate.name]}
        low = by_state.get((("A", 0), ("B", 0)))
        high = by_state.get((("A", 1), ("B", 1)))
        if low is None or high is None:
            raise StudyError(f"{gate.name}: no leakage at AB = 00 or AB = 11")
        found[gate.library] = {"cell": gate.name, "ab00_pw": low, "ab11_pw": high, "ratio": low / high}
    return found


# one corner

def run(gates, corner, folder, first_stop=FIRST_STOP, timeout=1800, fanouts=FANOUTS, with_leakage=True):
    """Leakage states and testbeds of the gates in one session: records and leakage by gate, and its figures."""
    started = time.monotonic()
    study = Study(gates, corner, folder, timeout, fanouts=fanouts, with_leakage=with_leakage)
    try:
        leakage = study.leakage() if with_leakage else {gate.name: [] for gate in gates}
        records = study.measure(study.transient(first_stop))
        stats = study.stats()
    finally:
        study.close()
    stats["wall_s"] = round(time.monotonic() - started, 1)
    return records, leakage, stats


def fanout_groups(gate, fanouts=FANOUTS, limit=CASE_LIMIT):
    """The fanouts of one cell in groups whose cases fit one session."""
    each = len(benches.arcs(gate))
    if not 0 < each <= limit:
        raise StudyError(f"{gate.name}: {each} arcs a fanout, where a session holds 1 to {limit} cases")
    size = limit // each
    return [tuple(fanouts[start:start + size]) for start in range(0, len(fanouts), size)]


def simulate(gate, corner, folder, first_stop, timeout, fanouts=FANOUTS, with_leakage=True):
    """The testbeds and leakage states of one cell at some fanouts, in a session of its own."""
    records, leakage, stats = run([gate], corner, folder, first_stop, timeout, fanouts, with_leakage)
    return records[gate.name], leakage[gate.name], stats


def joined(parts):
    """One cell's sessions at its fanout groups as one result; every session gives the same leakage states."""
    records = [record for part in parts for record in part[0]]
    stats = {"sessions": len(parts), "transients": sum(part[2]["transients"] for part in parts),
             "cpu_s": round(sum(part[2]["cpu_s"] for part in parts), 2),
             "peak_mb": max(part[2]["peak_mb"] for part in parts), "cases": sum(part[2]["cases"] for part in parts),
             "stop_s": max(part[2]["stop_s"] for part in parts), "points": [part[2]["points"] for part in parts]}
    return records, parts[0][1], stats


def simulate_all(gates, chosen, out, timeout, workers, fanouts=None):
    """Each cell of each corner in a session of its own. The inverters go first, so that every other cell of their
    library starts from the stop time its inverter needed, and the cells with the most arcs go last, starting
    from the longest stop of their library so far, because each doubling of the stop runs the whole transient
    again and theirs are the costliest (the kit's a22oi_1 needed three runs up to 64 us, 817 CPU s). fanouts
    maps a corner's name to the fanouts it runs, FANOUTS where it is not named. A corner named there gives delays
    alone, so its sessions hold no leakage instances."""
    # The kit defines the model bins inside each transistor's subcircuit, so every transistor carries a
    # copy of them (about 0.7 MB). One circuit of all ten cells took 4.7 GB and 11 minutes for its first
    # transient, against about 50 CPU s for the largest cell on its own, so the cells are run apart.
    fanouts = fanouts or {}
    found = {}
    inverters = [gate for gate in gates if gate.name in INVERTERS.values()]
    most = max(len(benches.arcs(gate)) for gate in gates)
    largest = [gate for gate in gates if gate not in inverters and len(benches.arcs(gate)) == most]
    others = [gate for gate in gates if gate not in inverters and gate not in largest]
    with ProcessPoolExecutor(workers) as pool:
        try:
            for group in (inverters, others, largest):
                jobs = {}
                for corner in chosen:
                    for gate in group:
                        first_stop = max([FIRST_STOP, *(stats["stop_s"] for (name, cell), (_, _, stats) in found.items()
                                                        if name == corner.name and library_of(gates, cell) == gate.library
                                                        and (group is largest or cell == INVERTERS[gate.library]))])
                        for group_fanouts in fanout_groups(gate, fanouts.get(corner.name, FANOUTS)):
                            runs = Path(out) / "runs" / f"study_{corner.name}" / gate.name
                            folder = runs / ("h" + "_".join(map(str, group_fanouts)))
                            jobs.setdefault((corner.name, gate.name), []).append(
                                pool.submit(simulate, gate, corner, folder, first_stop, timeout, group_fanouts,
                                            corner.name not in fanouts))
                for key, parts in jobs.items():
                    found[key] = joined([job.result() for job in parts])
        except BrokenProcessPool:
            raise StudyError("a study session ended without a result") from None
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return found


def library_of(gates, name):
    return next(gate.library for gate in gates if gate.name == name)


def write_corner(gates, corner, found, out):
    records = {gate.name: found[corner.name, gate.name][0] for gate in gates}
    leakage = {gate.name: found[corner.name, gate.name][1] for gate in gates}
    cells = {gate.name: found[corner.name, gate.name][2] for gate in gates}
    stats = corner_stats(cells)
    figures, libraries = library_figures(gates, records, leakage)

    target = Path(out) / "study" / corner.name
    target.mkdir(parents=True, exist_ok=True)
    rows = []
    for gate in gates:
        library = libraries[gate.library]
        mine = figures[gate.name]
        result = {"generator": GENERATOR, "cell": gate.name, "library": gate.library, "function": gate.outputs,
                  "inputs": list(gate.inputs), "corner": vars(corner), "netlist": str(gate.netlist),
                  "netlist_sha256": digest(gate.netlist), "fanouts": list(FANOUTS),
                  "thresholds": {"lower": LOWER, "middle": MIDDLE, "upper": UPPER},
                  "fo4_ns": library["fo4_ns"], "tau_ns": library["tau_ns"],
                  "worst": {key: value for key, value in mine.items() if key != "side_states"},
                  "side_states": mine["side_states"],
                  "measurements": records[gate.name], "leakage": leakage[gate.name], "session": cells[gate.name]}
        (target / f"{gate.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        rows.append({"cell": gate.name, "library": gate.library, "worst_input": mine["pin"], "side": mine["side"],
                     "g": mine["g"], "p": mine["p"],
                     "delay_rise_ns": mine["delay_rise_ns"], "delay_fall_ns": mine["delay_fall_ns"],
                     "delay_ns": mine["delay_average_ns"],
                     "energy_fj": mine["energy_fj"], "energy_relative": mine["energy_relative"],
                     "leakage_pw": mine["leakage_pw"], "leakage_state": mine["leakage_state"],
                     "leakage_relative": mine["leakage_relative"]})
    summary = {"generator": GENERATOR, "corner": vars(corner), "fanouts": list(FANOUTS), "fo4_fanout": FO4_FANOUT,
               "libraries": libraries, "pairs": [list(pair) for pair in PAIRS], "cells": rows,
               "nor2_leakage": nor2_states(gates, leakage), "session": stats}
    (target / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def corner_stats(cells):
    return {"sessions": sum(entry["sessions"] for entry in cells.values()),
            "transients": sum(entry["transients"] for entry in cells.values()),
            "cpu_s": round(sum(entry["cpu_s"] for entry in cells.values()), 2), "cells": cells}


def write_at_fo4(gates, corner, found, out):
    """A corner run at the FO4 fanout alone: each cell's worst input there and each library's FO4. g and p need
    the other fanouts and leakage its own instances, so this corner has neither."""
    records = {gate.name: found[corner.name, gate.name][0] for gate in gates}
    cells = {gate.name: found[corner.name, gate.name][2] for gate in gates}
    libraries = {library: {"inverter": INVERTERS[library], "fo4_ns": fo4_ns}
                 for library, fo4_ns in library_fo4(gates, records).items()}

    target = Path(out) / "study" / corner.name
    target.mkdir(parents=True, exist_ok=True)
    rows = []
    for gate in gates:
        mine = loaded_figures(records[gate.name])
        result = {"generator": GENERATOR, "cell": gate.name, "library": gate.library, "function": gate.outputs,
                  "inputs": list(gate.inputs), "corner": vars(corner), "netlist": str(gate.netlist),
                  "netlist_sha256": digest(gate.netlist), "fanouts": [FO4_FANOUT],
                  "thresholds": {"lower": LOWER, "middle": MIDDLE, "upper": UPPER},
                  "fo4_ns": libraries[gate.library]["fo4_ns"],
                  "worst": {key: value for key, value in mine.items() if key != "side_states"},
                  "side_states": mine["side_states"],
                  "measurements": records[gate.name], "session": cells[gate.name]}
        (target / f"{gate.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        rows.append({"cell": gate.name, "library": gate.library, "worst_input": mine["pin"], "side": mine["side"],
                     "delay_rise_ns": mine["delay_rise_ns"], "delay_fall_ns": mine["delay_fall_ns"],
                     "delay_ns": mine["delay_average_ns"], "energy_fj": mine["energy_fj"]})
    summary = {"generator": GENERATOR, "corner": vars(corner), "fanouts": [FO4_FANOUT], "fo4_fanout": FO4_FANOUT,
               "libraries": libraries, "pairs": [list(pair) for pair in PAIRS], "cells": rows,
               "session": corner_stats(cells)}
    (target / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def fo4_table_lines(summary):
    """The table of a corner run at fanout 4 alone, which has no g, p or leakage."""
    lines = [f"{'cell':28} {'input':6} {'rise ns':>9} {'fall ns':>9} {'E_sw fJ':>9}"]
    for row in summary["cells"]:
        lines.append(f"{row['cell']:28} {row['worst_input']:6} {row['delay_rise_ns']:9.2f} {row['delay_fall_ns']:9.2f} "
                     f"{row['energy_fj']:9.4f}")
    for name, library in summary["libraries"].items():
        lines.append(f"{name}: FO4 {library['fo4_ns']:.2f} ns")
    return lines


def table_lines(summary):
    lines = [f"{'cell':28} {'input':6} {'g':>6} {'p':>6} {'rise ns':>9} {'fall ns':>9} {'E_sw fJ':>9} {'rel':>6} "
             f"{'leak pW':>9} {'rel':>6}"]
    for row in summary["cells"]:
        lines.append(f"{row['cell']:28} {row['worst_input']:6} {row['g']:6.3f} {row['p']:6.3f} {row['delay_rise_ns']:9.2f} "
                     f"{row['delay_fall_ns']:9.2f} {row['energy_fj']:9.4f} {row['energy_relative']:6.3f} "
                     f"{row['leakage_pw']:9.4g} {row['leakage_relative']:6.3f}")
    for name, library in summary["libraries"].items():
        lines.append(f"{name}: FO4 {library['fo4_ns']:.2f} ns, tau {library['tau_ns']:.2f} ns")
    return lines


def chosen_corners(full, loaded):
    """The corners of the limits run at every fanout and at FO4 alone; each may be named once, in either list."""
    try:
        found = named_corners([*full, *loaded], "no corner to run")
    except SpiceError as error:
        raise StudyError(str(error)) from None
    return found[:len(full)], found[len(full):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build")
    parser.add_argument("--corners", nargs="*", default=["tt"], help="corners run at every fanout")
    parser.add_argument("--fo4-corners", nargs="*", default=list(FO4_CORNERS),
                        help=f"corners run at fanout {FO4_FANOUT} alone")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--timeout", type=float, default=1800, help="seconds one ngspice command may take")
    args = parser.parse_args(argv)
    try:
        gates = our_gates(args.cells, args.extracted) + kit_gates(args.extracted, args.kit)
        for gate in gates:
            instance_ports(gate)
        full, loaded = chosen_corners(args.corners, args.fo4_corners)
    except (StudyError, SpiceError, KitError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    chosen = full + loaded
    fanouts = {corner.name: (FO4_FANOUT,) for corner in loaded}
    workers = max(1, min(len(chosen) * len(gates), len(os.sched_getaffinity(0))))
    started = time.monotonic()
    try:
        found = simulate_all(gates, chosen, args.out, args.timeout, workers, fanouts)
        summaries = [(write_corner(gates, corner, found, args.out), table_lines) for corner in full]
        summaries += [(write_at_fo4(gates, corner, found, args.out), fo4_table_lines) for corner in loaded]
    except (StudyError, SpiceError, BenchError, waves.WaveError, KitError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for summary, lines in summaries:
        stats = summary["session"]
        print(f"study {summary['corner']['name']}: {stats['sessions']} sessions, {stats['transients']} transients, "
              f"{stats['cpu_s']} CPU s, {time.monotonic() - started:.0f} s")
        for line in lines(summary):
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
