"""Characterisation of the library at its Liberty corners, from the netlists that signoff extract writes."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..kit import KitError
from ..spice import benches, waves
from ..spice.benches import BenchError, Fixture, digest
from ..spice.session import Session, SpiceError, named_corners
from ..spice.waves import WaveError

GENERATOR = "dovik.characterisation.characterise"
LIBERTY_CORNERS = ("tt", "ss")

# table indices as multiples of the FO4 slew and of inv_1's input capacitance
SLEW_STEPS = (0.125, 0.25, 0.5, 1, 2, 4, 8)
LOAD_STEPS = (0.5, 1, 2, 4, 8, 16, 32)

# library thresholds
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
RAMP_PER_SLEW = 1 / (UPPER - LOWER)

START = 1e-9
FIRST_STOP = 2e-6
DOUBLINGS = 6
STEPS_PER_RUN = 500
TAIL_FO4 = 4
CALIBRATION_RAMP = 20e-9
CALIBRATION_LOAD = 2e-15

# At ss a state may leak 9 fA, and gmin 1e-15 adds 0.5 to 1.1 fA across the junctions, so the operating
# points for leakage run at gmin 1e-18 (1e-21 gives the same figures within 0.05%).
LEAKAGE_GMIN = 1e-18

# 0.1 fW, a ninetieth of the least leakage of any logic cell's state at ss
TIE_FLOOR = 1e-16


class CharacterisationError(RuntimeError):
    pass


def round_to(value, digits=4):
    return float(f"{value:.{digits}g}")



def partners(fixtures):
    """Each arc's fixture with the same pin and side state and the other input edge. It starts in the arc's
    end state, so its supply current at the start is the DC leakage that the arc settles to."""
    by_key = {(fixture.cell, fixture.arc.pin, fixture.arc.side, fixture.arc.input_edge): fixture for fixture in fixtures}
    found = {}
    for fixture in fixtures:
        other = "fall" if fixture.arc.input_edge == "rise" else "rise"
        partner = by_key.get((fixture.cell, fixture.arc.pin, fixture.arc.side, other))
        if partner is None:
            raise CharacterisationError(f"{fixture.cell} {fixture.arc.pin}: the {fixture.arc.input_edge} arc has no "
                                        f"{other} arc in the same side state")
        found[fixture.index] = partner
    return found


class Run:
    """The characterisation circuit of one corner and its session."""

    def __init__(self, cells, corner, netlists, folder, timeout, steps_per_run=None, progress=None):
        self.corner = corner
        self.progress = progress
        self.vdd = corner.vdd
        self.steps_per_run = steps_per_run or STEPS_PER_RUN
        self.cells = [cell for cell in cells if cell.kind == "logic"]
        self.ties = [cell for cell in cells if cell.kind == "tie"]
        if not any(cell.full_name == benches.INVERTER for cell in self.cells):
            raise CharacterisationError(f"the FO4 chain needs {benches.INVERTER}")
        for cell in self.cells + self.ties:
            if cell.full_name not in netlists:
                raise CharacterisationError(f"{cell.full_name}: no extracted netlist")
        benches.check_inverter_ports(netlists[benches.INVERTER])
        self.fixtures = []
        for cell in self.cells:
            ports = benches.subckt_ports(netlists[cell.full_name], cell.full_name)
            for arc in benches.arcs(cell):
                fixture = Fixture(len(self.fixtures), cell.full_name, ports, list(cell.inputs), arc.output, arc)
                self.fixtures.append(fixture)
        self.partners = partners(self.fixtures)
        circuit = benches.include_lines(netlists[cell.full_name] for cell in self.cells + self.ties)
        circuit += self.fo4_lines()
        for fixture in self.fixtures:
            circuit += self.fixture_lines(fixture)
        self.still = {}
        for number, cell in enumerate(self.ties):
            ports = benches.subckt_ports(netlists[cell.full_name], cell.full_name)
            self.still[cell.full_name] = f"vt{number}"
            circuit += benches.still_lines(f"t{number}", cell.full_name, ports)
        self.session = Session(corner, folder, circuit, timeout=timeout, extra_options="noinit method=gear reltol=1e-4 trtol=0.1")

        # what the circuit holds now: every source flat at 0 V and every load at the calibration load
        held = benches.pwl_points(0.0, 0.0, START, CALIBRATION_RAMP)
        self.applied = {fixture.source(pin): held for fixture in self.fixtures for pin in fixture.inputs}
        self.applied[benches.FO4_SOURCE] = held
        self.levels = {source: (0.0, 0.0) for source in self.applied}
        self.ramp, self.load = CALIBRATION_RAMP, CALIBRATION_LOAD
        self.points = []
        self.session.save(self.saved())

    def fo4_lines(self):
        return benches.fo4_chain(self.vdd, START, CALIBRATION_RAMP)

    def fixture_lines(self, fixture):
        return fixture.lines(self.vdd, CALIBRATION_LOAD, START, CALIBRATION_RAMP)

    @staticmethod
    def start_level(arc):
        return 0 if arc.input_edge == "rise" else 1

    def drive(self, levels=None, ramp=None, load=None):
        """Set source levels, the ramp and the fixtures' load in place, altering only what changes. A held
        source keeps whatever ramp it had, since both its levels are the same."""
        self.levels |= levels or {}
        self.ramp = ramp or self.ramp
        changed = {}
        for source, (first, last) in self.levels.items():
            wanted = benches.pwl_points(first, last, START, self.ramp)
            applied = self.applied[source]
            if applied == wanted or (first == last and applied[1] == applied[5] == first):
                continue
            changed[f"@{source}[pwl]"] = wanted
            self.applied[source] = wanted
        if load is not None and load != self.load:
            changed |= {fixture.load: load for fixture in self.fixtures}
            self.load = load
        self.session.alter(changed)

    def moving(self, fixtures):
        """Levels that make these fixtures switch and hold every other one still."""
        levels = {}
        for fixture in self.fixtures:
            arc = fixture.arc
            moving = arc.pin if fixture in fixtures else None
            levels |= fixture.set_state(arc.state(self.start_level(arc)), self.vdd, moving)
        return levels

    def saved(self):
        """Every vector a measurement or a settling check reads, for the session's save list."""
        return ["v(fo4_2)", "v(fo4_3)", "v(fo4_4)", *self.vectors(), *(f"i({source})" for source in self.still.values())]

    def transient(self, name, stop, vectors, outputs):
        """Run, doubling the stop time until every watched output has settled; outputs are (vector, edge)."""
        for attempt in range(DOUBLINGS + 1):
            # Step size is left to the truncation error, within a cap of a fixed share of the run.
            longest = stop / self.steps_per_run
            table = self.session.tran(longest / 10, stop, vectors, name, maximum=longest)
            self.points.append(len(table["time"]))
            if all(waves.settled(np.array(table[vector]), self.vdd, edge) for vector, edge in outputs):
                return table, stop
            stop *= 2
        raise CharacterisationError(f"{name}: outputs still moving after {DOUBLINGS} doublings of the stop time")

    # FO4 and the table indices

    def calibrate(self):
        inverters = [fixture for fixture in self.fixtures if fixture.cell == benches.INVERTER]
        delays, slews, charges = [], [], []
        for edge in ("rise", "fall"):
            low, high = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
            self.drive(self.moving(inverters) | {benches.FO4_SOURCE: (low, high)}, CALIBRATION_RAMP, CALIBRATION_LOAD)
            # the inverter under test is the third stage, so its output moves against the source
            out_edge = "fall" if edge == "rise" else "rise"
            in_edge = edge
            vectors = ["v(fo4_2)", "v(fo4_3)", "v(fo4_4)"] + [vector for fixture in inverters for vector in fixture.vectors()]
            watched = [("v(fo4_4)", in_edge)] + [(f"v({fixture.node(fixture.output)})", fixture.arc.output_edge) for fixture in inverters]
            table, _ = self.transient(f"fo4_{edge}", FIRST_STOP, vectors, watched)
            time_ = np.array(table["time"])
            delay, slew = waves.transition(time_, table["v(fo4_2)"], table["v(fo4_3)"], self.vdd, in_edge, out_edge, LOWER, UPPER, MIDDLE)
            delays.append(delay)
            slews.append(slew)
            for fixture in inverters:
                pin = fixture.arc.pin
                charges.append(abs(waves.charge(time_, -np.array(table[f"i({fixture.source(pin)})"]))))
        self.drive({benches.FO4_SOURCE: (0.0, 0.0)})
        fo4 = sum(delays) / 2
        fo4_slew = sum(slews) / 2
        capacitance = sum(charges) / len(charges) / self.vdd
        self.index = {"slew_ns": [round_to(fo4_slew * step * 1e9) for step in SLEW_STEPS],
                      "load_pf": [round_to(capacitance * step * 1e12) for step in LOAD_STEPS]}
        self.figures = {"fo4_ns": fo4 * 1e9, "fo4_rise_ns": delays[1] * 1e9, "fo4_fall_ns": delays[0] * 1e9,
                        "fo4_slew_ns": fo4_slew * 1e9, "inv_1_capacitance_pf": capacitance * 1e12}

    # arcs over the whole table

    def watched(self):
        return [(f"v({fixture.node(fixture.output)})", fixture.arc.output_edge) for fixture in self.fixtures]

    def vectors(self):
        return [vector for fixture in self.fixtures for vector in fixture.vectors()]

    def probe(self):
        """The slowest corner of the table, to learn how long the runs must last."""
        ramp = self.index["slew_ns"][-1] * 1e-9 * RAMP_PER_SLEW
        self.drive(self.moving(self.fixtures), ramp, self.index["load_pf"][-1] * 1e-12)
        _, stop = self.transient("probe", START + ramp + FIRST_STOP, self.vectors(), self.watched())
        self.tail = stop - START - ramp

    def tails(self):
        """A first guess of how long each load's runs must last after the ramp: the probe's tail scaled by the
        load, but at least a few FO4. A short guess costs one more run, and the longer tail it finds is kept
        for that load; a long one would coarsen the step cap, which is a share of the run."""
        largest = self.index["load_pf"][-1]
        shortest = TAIL_FO4 * self.figures["fo4_ns"] * 1e-9
        return [max(self.tail * load / largest, shortest) for load in self.index["load_pf"]]

    def measure(self, fixture, table, ramp, load, stop):
        arc, time_ = fixture.arc, np.array(table["time"])
        volts_in = np.array(table[f"v({fixture.node(arc.pin)})"])
        volts_out = np.array(table[f"v({fixture.node(arc.output)})"])
        delay, slew = waves.transition(time_, volts_in, volts_out, self.vdd, arc.input_edge, arc.output_edge, LOWER, UPPER, MIDDLE)
        supplied = -np.array(table[f"i({fixture.supply})"])
        ending = -table[f"i({self.partners[fixture.index].supply})"][0]
        middle = waves.last_crossing(time_, volts_out, MIDDLE * self.vdd, arc.output_edge, "the output")
        drawn = self.vdd * waves.charge(time_, supplied)
        leaking = self.vdd * waves.leakage_charge(supplied[0], ending, middle, stop)
        load_energy = load * self.vdd ** 2 if arc.output_edge == "rise" else 0.0
        charge = waves.charge(time_, -np.array(table[f"i({fixture.source(arc.pin)})"]))
        return {"delay": delay, "slew": slew, "energy": drawn - leaking - load_energy, "charge": charge}

    def tables(self, points=None):
        """Every fixture at each table point, or at the (slew, load) index pairs given."""
        size = (len(SLEW_STEPS), len(LOAD_STEPS))
        points = points or [(i, j) for i in range(size[0]) for j in range(size[1])]
        found = {fixture.index: {key: np.full(size, np.nan) for key in ("delay", "slew", "energy", "charge")}
                 for fixture in self.fixtures}
        self.drive(self.moving(self.fixtures))
        tails = self.tails()
        for number, (i, j) in enumerate(points, 1):
            slew, load = self.index["slew_ns"][i], self.index["load_pf"][j]
            ramp, load = slew * 1e-9 * RAMP_PER_SLEW, load * 1e-12
            self.drive(ramp=ramp, load=load)
            table, stop = self.transient(f"point_{i}_{j}", START + ramp + tails[j], self.vectors(), self.watched())
            tails[j] = stop - START - ramp
            (self.session.folder / f"point_{i}_{j}.txt").unlink()
            for fixture in self.fixtures:
                try:
                    values = self.measure(fixture, table, ramp, load, stop)
                except WaveError as error:
                    raise CharacterisationError(f"{fixture.cell} {fixture.arc.pin} {fixture.arc.input_edge} "
                                                f"at slew {slew} ns, load {load * 1e12:.4g} pF: {error}") from None
                for key, value in values.items():
                    found[fixture.index][key][i, j] = value
            if self.progress:
                self.progress(f"table point {number} of {len(points)}, {self.session.cpu_seconds():.0f} s CPU")
        self.found = found

    # leakage of every input state

    def leakage(self):
        self.leaks = {}
        if self.ties:
            vectors = [f"i({source})" for source in self.still.values()]
            result = self.session.op(vectors, "leakage_ties", gmin=LEAKAGE_GMIN)
            for name, source in self.still.items():
                # Both devices of a tie are on with no voltage across them, so what the supply shows is the
                # simulator's noise; a figure within the floor either way is recorded as zero.
                watts = -result[f"i({source})"] * self.vdd
                if abs(watts) < TIE_FLOOR:
                    watts = 0.0
                elif watts < 0:
                    raise CharacterisationError(f"{name}: the supply takes {-watts:.4g} W at rest")
                self.leaks[name] = [{"state": {}, "when": "", "power_pw": watts * 1e12}]
        for cell in self.cells:
            mine = [fixture for fixture in self.fixtures if fixture.cell == cell.full_name]
            todo = benches.states(cell)
            self.leaks[cell.full_name] = []
            for start in range(0, len(todo), len(mine)):
                batch = list(zip(mine, todo[start:start + len(mine)]))
                levels = {}
                for fixture, state in batch:
                    levels |= fixture.set_state(state, self.vdd)
                self.drive(levels)
                vectors = [f"i({fixture.supply})" for fixture, _ in batch]
                result = self.session.op(vectors, f"leakage_{benches.safe_name(cell.name)}_{start}", gmin=LEAKAGE_GMIN)
                for fixture, state in batch:
                    watts = -result[f"i({fixture.supply})"] * self.vdd
                    if watts <= 0:
                        raise CharacterisationError(f"{cell.full_name} {benches.when(state)}: the supply delivers {watts:.4g} W")
                    self.leaks[cell.full_name].append({"state": state, "when": benches.when(state), "power_pw": watts * 1e12})
        self.drive(self.moving(self.fixtures))

    # results

    def complete(self, netlists):
        """FO4, the tables, every leakage state and the results, closing the session whatever happens."""
        try:
            self.calibrate()
            self.probe()
            self.tables()
            self.leakage()
            return self.results(netlists)
        finally:
            self.session.close()

    def results(self, netlists):
        accounting = self.session.accounting()
        usage = self.session.usage()
        stats = {"transients": self.session.transients, "cpu_s": usage["cpu_s"], "peak_mb": usage["peak_mb"],
                 "fixtures": len(self.fixtures), "steps_per_run": self.steps_per_run,
                 "points_per_transient": round(sum(self.points) / len(self.points), 1),
                 "cpu_by_command_s": {word: round(value, 2) for word, value in sorted(self.session.split.items())},
                 "ngspice": accounting}
        results = {}
        for cell in self.cells + self.ties:
            entries = []
            for fixture in self.fixtures:
                if fixture.cell != cell.full_name:
                    continue
                arc, tables = fixture.arc, self.found[fixture.index]
                if any(np.isnan(table).any() for table in tables.values()):
                    raise CharacterisationError(f"{cell.full_name} {arc.pin} {arc.input_edge}: the table was not "
                                                f"measured at every point")
                entries.append({"pin": arc.pin, "output": arc.output, "side": dict(arc.side), "sense": arc.sense,
                                "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                                "delay_ns": (tables["delay"] * 1e9).round(6).tolist(),
                                "slew_ns": (tables["slew"] * 1e9).round(6).tolist(),
                                "energy_pj": (tables["energy"] * 1e12).round(9).tolist(),
                                "charge_pc": (tables["charge"] * 1e12).round(9).tolist()})
            results[cell.full_name] = {
                "generator": GENERATOR, "cell": cell.full_name, "kind": cell.kind, "function": dict(cell.outputs),
                "inputs": list(cell.inputs),
                "corner": vars(self.corner), "netlist": str(netlists[cell.full_name]), "netlist_sha256": digest(netlists[cell.full_name]),
                "thresholds": {"lower": LOWER, "middle": MIDDLE, "upper": UPPER},
                "index": self.index, "figures": self.figures, "arcs": entries, "leakage": self.leaks[cell.full_name],
                "session": stats}
        return results, stats


def run_corner(cells, corner, netlists, out, timeout):
    folder = Path(out) / "runs" / f"char_{corner.name}"

    # Each line is flushed at once, because the worker's output is usually a pipe and would wait for the run's end.
    def progress(line):
        print(f"characterise {corner.name}: {line}", flush=True)

    started = time.monotonic()
    results, stats = Run(cells, corner, netlists, folder, timeout, progress=progress).complete(netlists)
    stats["wall_s"] = round(time.monotonic() - started, 1)
    target = Path(out) / "char" / corner.name
    target.mkdir(parents=True, exist_ok=True)
    for name, result in results.items():
        (target / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    (target / "session.json").write_text(json.dumps({"corner": corner.name, **stats}, indent=1) + "\n")
    return corner.name, stats


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build")
    parser.add_argument("--corners", nargs="*", default=list(LIBERTY_CORNERS))
    parser.add_argument("--timeout", type=float, default=1800, help="seconds one ngspice command may take")
    args = parser.parse_args(argv)
    try:
        cells = load_all(args.cells)
        chosen = named_corners(args.corners, "--corners names no corner")
    except (DescriptionError, SpiceError, KitError, CharacterisationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    netlists = {}
    for cell in cells:
        path = Path(args.extracted) / f"{cell.full_name}.spice"
        if cell.kind in ("logic", "tie"):
            if not path.is_file():
                print(f"characterise: {path}: no extracted netlist; run signoff extract first", file=sys.stderr)
                return 1
            netlists[cell.full_name] = path
    workers = max(1, min(len(chosen), len(os.sched_getaffinity(0))))
    failed = False
    with ProcessPoolExecutor(workers) as pool:
        jobs = [pool.submit(run_corner, cells, corner, netlists, args.out, args.timeout) for corner in chosen]
        for job in jobs:
            try:
                name, stats = job.result()
            except (CharacterisationError, SpiceError, BenchError, WaveError, KitError) as error:
                print(f"characterise: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"characterise {name}: {stats['transients']} transients, {stats['cpu_s']} CPU s, {stats['wall_s']} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
