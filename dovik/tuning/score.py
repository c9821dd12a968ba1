"""Figures of a batch of candidates: the study testbed at the workload's corner and the noise margins at all five."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..magic.extract import extract, total_capacitance
from ..spice.benches import digest
from ..study import testbed
from ..study.margins import least, sweep_corner
from ..study.testbed import FIRST_STOP, Gate, StudyError, average, edges, slowest_sides


@dataclass(frozen=True)
class Figures:
    """What one candidate scored: delay and energy by input, leakage by state and margins by corner."""
    netlist: str
    netlist_sha256: str
    capacitance_ff: float
    inputs: dict            # pin -> side, rise_ns, fall_ns, delay_ns, energy_fj
    leakage: list           # when, power_pw
    margins: dict           # corner -> least_mv, pin, side, figure

    @property
    def delay_ns(self):
        """d: the largest of the inputs' average delays, each in its slowest side state."""
        return max(entry["delay_ns"] for entry in self.inputs.values())

    @property
    def switching_fj(self):
        """E_sw: the mean over the inputs of the average rise and fall energy."""
        return sum(entry["energy_fj"] for entry in self.inputs.values()) / len(self.inputs)

    @property
    def leakage_pw(self):
        """P_leak: the mean over every input state."""
        return sum(entry["power_pw"] for entry in self.leakage) / len(self.leakage)

    @property
    def least_margin_mv(self):
        return min(entry["least_mv"] for entry in self.margins.values())


def input_figures(records, fanout, where):
    """Each input at the fanout, in the side state with the largest average delay."""
    table = edges(records)
    try:
        sides = slowest_sides(table, fanout)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None
    found = {}
    for pin, key in sides.items():
        entry = table[key][fanout]
        found[pin] = {"side": testbed.side_levels(key[1]), "rise_ns": entry["rise"]["delay"],
                      "fall_ns": entry["fall"]["delay"], "delay_ns": average(entry),
                      "rise_fj": entry["rise"]["energy"], "fall_fj": entry["fall"]["energy"],
                      "energy_fj": average(entry, "energy")}
    return found


def extract_all(candidates, views, folder):
    """Each candidate's GDS through the Magic driver; candidates are Cells at their drawn widths."""
    return {cell.full_name: extract(Path(views) / "gds" / f"{cell.full_name}.gds", cell.full_name,
                                    Path(folder) / cell.full_name)
            for cell in candidates}


def gates_of(candidates, netlists):
    found = []
    for cell in candidates:
        (output, function), = cell.outputs.items()
        found.append(Gate(cell.full_name, "dovik", tuple(cell.inputs), output, function, netlists[cell.full_name]))
    return found


def run_sessions(gates, targets, netlists, workload, corners, folder, fanouts, timeout, first_stop, sessions):
    """The testbed at the workload's corner and the transfer curves at every corner, each in a session of its
    own, at most sessions of them at once.

    The tt curves are not swept inside the testbed's circuit: there every Newton iteration of the DC sweep
    solves the whole testbed too, and one aoi22_1 candidate took 498 CPU s where a session of its own, model
    load included, took 19.7."""
    main = corners[workload.corner]
    with ThreadPoolExecutor(max(1, min(sessions or len(corners) + 1, len(corners) + 1))) as pool:
        # The step cap follows the stop time, so a rebuild that must repeat these figures starts from this stop.
        bench = pool.submit(testbed.run, gates, main, folder / f"testbed_{main.name}", first_stop, timeout, fanouts)
        sweeps = {name: pool.submit(sweep_corner, corner, targets, netlists, folder / f"margins_{name}", timeout)
                  for name, corner in corners.items()}
        records, leakage, stats = bench.result()
        swept = {name: job.result() for name, job in sweeps.items()}

    # session cost
    stats["cost"] = {"testbed_cpu_s": stats["cpu_s"],
                     "margins_cpu_s": round(sum(result.usage["cpu_s"] for result in swept.values()), 2),
                     "peak_mb": max([stats["peak_mb"], *(result.usage["peak_mb"] for result in swept.values())])}
    return records, leakage, stats, swept


def score(candidates, netlists, workload, corners, folder, fanouts=None, timeout=1800, first_stop=FIRST_STOP,
          sessions=None):
    """Figures of every candidate, with one ngspice session per corner for the whole batch and at most sessions of
    them running at once."""
    fanouts = tuple(fanouts or (workload.fanout,))
    gates = gates_of(candidates, netlists)
    records, leakage, stats, swept = run_sessions(gates, candidates, netlists, workload, corners, Path(folder),
                                                  fanouts, timeout, first_stop, sessions)

    found = {}
    for cell in candidates:
        name = cell.full_name
        margins = {}
        for corner in corners:
            key, figure, value = least(swept[corner].margins[name])
            margins[corner] = {"least_mv": value * 1e3, "pin": key.pin, "side": dict(key.side), "figure": figure}
        netlist = netlists[name]
        found[name] = Figures(str(netlist), digest(netlist), total_capacitance(netlist, name) * 1e15,
                              input_figures(records[name], workload.fanout, name), leakage[name], margins)
    return found, records, stats
