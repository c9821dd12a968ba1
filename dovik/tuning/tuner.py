"""Post-layout width tuning of one cell against the study's energy per operation."""

import itertools
import math
import multiprocessing
import os
import resource
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ..build import build_cell
from ..cell import load_all, start_widths, with_widths
from ..layout.generator import generate
from ..layout.template import HEIGHT, SITE, SITE_WIDTH
from ..spice.benches import arcs
from ..spice.session import corners as limit_corners
from ..study.testbed import CASE_LIMIT, fo4
from ..views.lef import write_site_lef
from . import judge
from .score import extract_all, score

GENERATOR = "dovik.tuning"
BATCH = 8


EXHAUSTIVE_LIMIT = 64
REFERENCE = "inv_1"
TAP = "tap_1"
FO4_FANOUT = 4

# differential evolution: population per width group, and a bound on generations besides the count
POPULATION = 8
GENERATIONS = 200
PENALTY = 10.0

# neighbours drawn at most to fill a short batch, since most of them may be over the area cap
FILL_DRAWS = 64


class TuneError(RuntimeError):
    pass


class LimitReached(Exception):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    cells: str
    candidates: tuple      # (index, widths) pairs
    batch: int
    root: str
    workload: object
    sites_cap: int
    reference: bool = False
    sessions: int = 1      # ngspice sessions the worker may run at once
    run: str = ""          # the run's name, which its signoff configurations carry


# workers

_worker = None


def _start_worker(counter):
    global _worker
    with counter.get_lock():
        _worker = counter.value
        counter.value += 1


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def cores():
    return len(os.sched_getaffinity(0))


def case_count(cell, fanouts):
    """Cases the study testbed runs for one cell: every arc at every fanout."""
    return len(arcs(cell)) * len(fanouts)


def drawn_sites(cell, point):
    return generate(with_widths(cell, dict(point))).width // SITE_WIDTH


def candidate_name(cell, index):
    return f"{cell.name}__t{index}"


def draw(cell, views, source):
    return build_cell(cell, views, source).width // SITE_WIDTH


def run_batch(job):
    """Draw, judge, extract and score one batch; returns one entry per candidate."""
    worker = _worker if _worker is not None else 0
    folder = Path(job.root) / f"w{worker}" / f"b{job.batch}"
    shutil.rmtree(folder, ignore_errors=True)
    views = folder / "views"
    for view in ("gds", "mag", "lef", "cdl"):
        (views / view).mkdir(parents=True, exist_ok=True)
    write_site_lef(views / "lef" / f"{SITE}.lef")
    descriptions = {cell.name: cell for cell in load_all(job.cells)}
    cell = descriptions[job.cell]
    started = _cpu_seconds()

    # drawing and the area cap
    entries, drawn = {}, {}
    for index, widths in job.candidates:
        candidate = with_widths(cell, dict(widths), candidate_name(cell, index))
        sites = draw(candidate, views, f"{Path(job.cells).name}/{cell.name}.py")
        entry = {"index": index, "widths": dict(widths), "batch": job.batch, "worker": worker, "sites": sites,
                 "area_um2": round(sites * SITE_WIDTH * HEIGHT / 1e6, 4), "verdicts": {}}
        if sites > job.sites_cap:
            entry["verdicts"]["area"] = f"over: {sites} sites against {job.sites_cap}"
            entry["status"] = "over area"
        else:
            entry["verdicts"]["area"] = "pass"
            drawn[candidate.full_name] = candidate
        entries[candidate.full_name] = entry
    reference = None
    if job.reference:
        reference = with_widths(descriptions[REFERENCE], start_widths(descriptions[REFERENCE]), f"{REFERENCE}__fo4")
        draw(reference, views, f"{Path(job.cells).name}/{REFERENCE}.py")
    draw(descriptions[TAP], views, f"{Path(job.cells).name}/{TAP}.py")

    # DRC and LVS by signoff
    judged = [*drawn.values(), *([reference] if reference else [])]
    found = {}
    if judged:
        name = judge.configuration_name(job.run or cell.name, worker, job.batch)
        configuration = judge.write_configuration(folder / "signoff.toml", name, [c.full_name for c in judged], views,
                                                  descriptions[TAP].full_name)
        found = judge.verdicts(judge.run_signoff(configuration, name), [c.full_name for c in judged],
                               str(configuration))
    if reference and any(verdict != "pass" for verdict in found[reference.full_name].values()):
        raise TuneError(f"the starting {REFERENCE}, drawn for FO4, fails {found[reference.full_name]}")
    clean = []
    for full_name, candidate in drawn.items():
        entries[full_name]["verdicts"] |= found[full_name]
        if all(found[full_name][check] == "pass" for check in judge.CHECKS):
            clean.append(candidate)
        else:
            entries[full_name]["status"] = "rejected"
    judged_cpu = _cpu_seconds()

    # extraction and scoring
    scored = [*clean, *([reference] if reference else [])]
    fo4_ns = None
    extracted_cpu = judged_cpu
    cost = {"testbed_cpu_s": 0.0, "margins_cpu_s": 0.0, "peak_mb": None}
    cases = None
    if scored:
        netlists = extract_all(scored, views, folder / "extracted")
        extracted_cpu = _cpu_seconds()
        fanouts = reference_fanouts(job.workload) if reference else None
        figures, records, stats = score(scored, netlists, job.workload, limit_corners(), folder / "score", fanouts,
                                        sessions=job.sessions)
        cost, cases = stats["cost"], stats["cases"]
        if reference:
            fo4_ns = fo4(records[reference.full_name])
        for candidate in clean:
            entries[candidate.full_name]["figures"] = figures[candidate.full_name]
            entries[candidate.full_name]["stop_s"] = stats["stop_s"]
            entries[candidate.full_name]["window_s"] = records[candidate.full_name][0]["window_s"]

    # cost, shared over the candidates of each stage
    judge_share = (judged_cpu - started) / max(len(judged), 1)
    shares = {"extraction": (extracted_cpu - judged_cpu) / max(len(scored), 1),
              "testbed": cost["testbed_cpu_s"] / max(len(scored), 1),
              "margins": cost["margins_cpu_s"] / max(len(scored), 1)}
    for entry in entries.values():
        ran = "figures" in entry
        entry["cpu_s"] = {"judge": round(judge_share, 2) if entry.get("status") != "over area" else 0.0}
        entry["cpu_s"] |= {stage: round(share, 2) if ran else 0.0 for stage, share in shares.items()}
        entry["peak_mb"] = cost["peak_mb"]
        entry["testbed_cases"] = cases
    return list(entries.values()), fo4_ns


# the search

def reference_fanouts(workload):
    return tuple(sorted({workload.fanout, FO4_FANOUT}))


def lattice(cell):
    return [(group.name, group.steps) for group in cell.lattice]


def widths_at(cell, indices):
    return tuple((name, steps[index]) for (name, steps), index in zip(lattice(cell), indices))


def start_indices(cell):
    start = start_widths(cell)
    return tuple(steps.index(next(step for step in steps if math.isclose(step, start[name], abs_tol=1e-9)))
                 for name, steps in lattice(cell))


class Tuner:
    def __init__(self, cell_name, workload, cells="cells", root="build/runs/tune", workers=1, limit=None, seed=1,
                 sites_cap=None, progress=print, batch=BATCH, case_limit=CASE_LIMIT, name=None):
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, int) or limit < 1):
            raise TuneError(f"the count limit must be a whole number of candidates above 0, not {limit!r}")
        if isinstance(batch, bool) or not isinstance(batch, int) or batch < 1:
            raise TuneError(f"a batch holds at least one candidate, not {batch!r}")
        if isinstance(case_limit, bool) or not isinstance(case_limit, int) or case_limit < 1:
            raise TuneError(f"the bound on testbed cases in a batch must be a whole number above 0, not {case_limit!r}")
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise TuneError(f"a run takes at least one worker, not {workers!r}")
        if workers > cores():
            raise TuneError(f"{workers} workers, where this run may use {cores()} cores; every worker runs one "
                            f"ngspice session at least")
        cells_found = {cell.name: cell for cell in load_all(cells)}
        if cell_name not in cells_found:
            raise TuneError(f"no cell {cell_name} in {cells}")
        if REFERENCE not in cells_found:
            raise TuneError(f"no cell {REFERENCE} in {cells}, which gives FO4")
        self.cell = cells_found[cell_name]
        if not self.cell.lattice:
            raise TuneError(f"{cell_name}: the description states no lattice")
        self.workload = workload
        self.cells = cells
        # runs of one cell with other logs, as tune and tune-margin, keep apart by the log's name
        self.name = name or cell_name
        self.root = Path(root) / self.name
        self.workers = workers
        # ngspice sessions a worker runs at once, so that the workers never hold more than the cores
        self.sessions = cores() // workers
        self.seed = seed
        self.sites_cap = sites_cap
        self.points = math.prod(len(steps) for _, steps in lattice(self.cell))
        self.limit = min(limit or self.points, self.points)
        self.progress = progress
        self.batch = batch
        self.case_limit = case_limit
        self.cases = case_count(self.cell, (workload.fanout,))
        fanouts = reference_fanouts(workload)
        self.first_cases = (case_count(self.cell, fanouts), case_count(cells_found[REFERENCE], fanouts))
        if not self.cases:
            raise TuneError(f"{cell_name}: no arc, so nothing for the study testbed to run")
        self.batch_size(reference=True)
        self.batch_size()
        self.entries = {}           # widths -> entry
        self.drawn = {}             # widths -> sites
        self.batches = 0
        self.start = None
        self.stopped = None
        self.fo4_ns = None
        self.system_pw = None

    # bookkeeping

    def batch_size(self, reference=False):
        """Candidates in one batch: at most self.batch, and no more than the case bound allows. The batch of
        the start also carries the reference inverter, and both run at the workload's fanout and at 4."""
        each, extra = self.first_cases if reference else (self.cases, 0)
        size = min(self.batch, (self.case_limit - extra) // each)
        if size < 1:
            raise TuneError(f"{self.cell.name}: one candidate" + (f" with {REFERENCE} beside it" if extra else "")
                            + f" takes {each + extra} testbed cases, more than the bound of {self.case_limit}")
        return size

    def batch_cases(self, size, reference=False):
        each, extra = self.first_cases if reference else (self.cases, 0)
        return size * each + extra

    def best(self):
        feasible = [entry for entry in self.entries.values() if entry.get("status") == "feasible"]
        return min(feasible, key=lambda entry: (entry["e_op_fj"], entry["index"])) if feasible else None

    def judge_entry(self, entry):
        """E_op and feasibility of a scored entry, against the start."""
        figures = entry.pop("figures")
        entry |= {"netlist": {"path": figures.netlist, "sha256": figures.netlist_sha256,
                              "capacitance_ff": round(figures.capacitance_ff, 5)},
                  "inputs": figures.inputs, "delay_ns": figures.delay_ns, "switching_fj": figures.switching_fj,
                  "leakage": figures.leakage, "leakage_pw": figures.leakage_pw, "margins": figures.margins,
                  "least_margin_mv": figures.least_margin_mv}
        entry["e_op_fj"] = self.workload.energy_fj(figures.delay_ns, figures.switching_fj, figures.leakage_pw,
                                                   self.fo4_ns, self.system_pw)
        floor = self.workload.margin_floor_mv
        entry["verdicts"]["margin"] = ("pass" if entry["least_margin_mv"] > floor else
                                       f"least margin {entry['least_margin_mv']:.2f} mV, not above {floor:g} mV")
        cap = self.workload.delay_cap
        if cap is None:
            entry["verdicts"]["delay"] = "no cap"
        elif entry["delay_ns"] <= cap * self.start["delay_ns"]:
            entry["verdicts"]["delay"] = "pass"
        else:
            entry["verdicts"]["delay"] = f"{entry['delay_ns']:.3f} ns over the cap of {cap * self.start['delay_ns']:.3f} ns"
        passed = all(verdict in ("pass", "no cap") for verdict in entry["verdicts"].values())
        entry["status"] = "feasible" if passed else "infeasible"

    def run(self, batches, pool, reference=False):
        """Run batches of (index, widths) through the workers; the entries land in self.entries."""
        jobs = [pool.submit(run_batch, Job(self.cell.name, self.cells, tuple(batch), self.batches + number,
                                             str(self.root), self.workload, self.sites_cap, reference and number == 0,
                                             self.sessions, self.name))
                for number, batch in enumerate(batches)]
        self.batches += len(jobs)
        for number, job in enumerate(jobs):
            entries, fo4_ns = job.result()
            if reference and number == 0:
                self.begin(entries, fo4_ns)
            for entry in entries:
                if "figures" in entry:
                    self.judge_entry(entry)
                if entry["index"] == 0:
                    self.start["e_op_fj"] = entry["e_op_fj"]
                self.entries[tuple(entry["widths"].items())] = entry
            self.progress(self.line(self.batches - len(jobs) + number))

    def begin(self, entries, fo4_ns):
        """Figures of the start, which every later candidate is held to: the delay cap, P_sys and the area cap."""
        entry = next((entry for entry in entries if entry["index"] == 0), None)
        if entry is None or "figures" not in entry:
            raise TuneError(f"{self.cell.name}: the starting point was not scored "
                            f"({entry['verdicts'] if entry else 'it is missing from its batch'})")
        if fo4_ns is None:
            raise TuneError(f"{self.cell.name}: no FO4 came back with the starting point")
        self.fo4_ns = fo4_ns
        self.system_pw = self.workload.system_leakage_pw(entry["figures"].leakage_pw)
        self.start = {"delay_ns": entry["figures"].delay_ns}

    def line(self, batch):
        best = self.best()
        over = len(self.entries) - self.judged()
        return (f"batch {batch}: {self.judged()} of {self.limit} candidates judged, {over} over area, best E_op "
                + (f"{best['e_op_fj']:.4f} fJ (candidate {best['index']})" if best else "none feasible yet"))

    def indices_of(self, point):
        return tuple(steps.index(value) for (_, steps), (_, value) in zip(lattice(self.cell), point))

    def steps_in_band(self, indices):
        """Width steps between groups of one band, in um; each costs a wider gate pitch."""
        groups = self.cell.lattice
        return sum(abs(groups[a].steps[indices[a]] - groups[b].steps[indices[b]])
                   for a, b in itertools.combinations(range(len(groups)), 2) if groups[a].kind == groups[b].kind)

    def neighbours(self, centre, taken):
        """Untried lattice points in a fixed order: fewest width steps inside a band first, as those are the points
        that can fit the area cap, then nearest to centre."""
        sizes = [len(steps) for _, steps in lattice(self.cell)]
        middle = self.indices_of(centre)
        found = []
        for indices in itertools.product(*map(range, sizes)):
            point = widths_at(self.cell, indices)
            if point in self.entries or point in taken:
                continue
            offsets = [abs(a - b) for a, b in zip(indices, middle)]
            found.append((round(self.steps_in_band(indices), 6), max(offsets), sum(offsets), indices, point))
        return [point for *_, point in sorted(found)]

    def judged(self):
        """Candidates that went to a worker; the count limit applies to these, as a cell drawn over the area cap
        costs a fraction of a second and no tool."""
        return sum(entry["status"] != "over area" for entry in self.entries.values())

    def sites(self, point):
        """Sites of the cell drawn at point; drawing takes a fraction of a second and needs no tool."""
        if point not in self.drawn:
            self.drawn[point] = drawn_sites(self.cell, point)
        return self.drawn[point]

    def draw_all(self, points):
        """Sites of many points, drawn side by side on the run's cores. A point with a width step inside a band
        can take 1.5 to 2.3 s to draw, and a generation of oai22_1 holds thirty such points, while the workers
        wait for the generation."""
        todo = list(dict.fromkeys(point for point in points if point not in self.drawn))
        if len(todo) < 2:
            return
        with ProcessPoolExecutor(min(len(todo), cores())) as pool:
            for point, sites in zip(todo, pool.map(drawn_sites, [self.cell] * len(todo), todo)):
                self.drawn[point] = sites

    def over_area(self, point):
        sites = self.sites(point)
        return {"index": len(self.entries), "widths": dict(point), "batch": None, "worker": None, "sites": sites,
                "area_um2": round(sites * SITE_WIDTH * HEIGHT / 1e6, 4),
                "verdicts": {"area": f"over: {sites} sites against {self.sites_cap}"}, "status": "over area",
                "cpu_s": {"judge": 0.0, "extraction": 0.0, "testbed": 0.0, "margins": 0.0}, "peak_mb": None,
                "testbed_cases": None}

    def score_points(self, points, pool, reference=False):
        """Untried points. Those over the area cap are logged at once, and the rest go to the workers in batches
        of batch_size. The batches are filled with untried points within the cap nearest the best feasible point
        so far, up to one full batch for every worker, because a batch costs its model loads whatever its size
        and a worker left without one waits for the generation."""
        fresh = []
        for point in points:
            if point not in self.entries and point not in fresh:
                fresh.append(point)
        fitting = []
        self.draw_all(fresh)
        for point in fresh:
            if self.sites(point) > self.sites_cap:
                self.entries[point] = self.over_area(point)
            else:
                fitting.append(point)
        room = self.limit - self.judged()
        fitting = fitting[:room]
        # A generation whose points mostly fall over the area cap, as oai22_1's do, would leave workers idle,
        # so its batches are filled until every worker has one.
        group = self.batch_size(reference) * (1 if reference else self.workers)
        short = min(-len(fitting) % group, room - len(fitting))
        if fitting and short:
            best = self.best()
            centre = tuple(best["widths"].items()) if best else fitting[0]
            for point in self.neighbours(centre, fitting)[:FILL_DRAWS]:
                if len(fitting) % group == 0 or len(fitting) >= room:
                    break
                if self.sites(point) <= self.sites_cap:
                    fitting.append(point)
        indexed = [(len(self.entries) + number, point) for number, point in enumerate(fitting)]
        batches, taken = [], 0
        while taken < len(indexed):
            size = self.batch_size(reference and not batches)
            batches.append(indexed[taken:taken + size])
            taken += size
        self.run(batches, pool, reference)

    def first(self, pool):
        """Candidate 0 is the start, scored with the starting inv_1 beside it for FO4, and with the untried
        points nearest to it in the rest of its batch."""
        start = widths_at(self.cell, start_indices(self.cell))
        if self.sites_cap is None:
            self.sites_cap = generate(self.cell).width // SITE_WIDTH
        self.score_points([start], pool, reference=True)

    def objective(self, entry):
        """E_op for a feasible point, more for a scored infeasible one, and most for one that was never scored.

        An unscored point's figure grows with its sites over the cap, the width steps between groups of one band
        (each step costs a wider gate pitch) and its distance from the start, so that the search is drawn back
        towards cells that fit, and a population stuck on such points still differs and is not taken as converged.
        """
        start_energy = self.start["e_op_fj"]
        if entry.get("e_op_fj") is None:
            point = tuple(entry["widths"].items())
            distance = sum(abs(a - b) for a, b in zip(self.indices_of(point), start_indices(self.cell)))
            steps = self.steps_in_band(self.indices_of(point))
            excess = max(entry["sites"] - self.sites_cap, 0)
            return 100 * PENALTY * start_energy * (1 + excess + steps + distance / 100)
        if entry["status"] == "feasible":
            return entry["e_op_fj"]
        return entry["e_op_fj"] + PENALTY * start_energy

    def search(self, pool):
        sizes = [len(steps) for _, steps in lattice(self.cell)]
        if self.points <= EXHAUSTIVE_LIMIT:
            self.method = "exhaustive"
            points = [widths_at(self.cell, indices) for indices in itertools.product(*map(range, sizes))]
            self.score_points(points, pool)
            tried = sum(point in self.entries for point in points)
            self.stopped = ("every point was tried" if tried == len(points) else
                            f"the count limit of {self.limit} candidates judged, with {tried} of the "
                            f"{len(points)} points tried")
            return

        self.method = "differential evolution"

        def evaluate(population):
            columns = np.atleast_2d(population).T if population.ndim == 1 else population.T
            points = [widths_at(self.cell, tuple(int(round(value)) for value in column)) for column in columns]
            self.score_points(points, pool)
            values = [self.objective(self.entries[point]) if point in self.entries else math.inf for point in points]
            if self.judged() >= self.limit:
                raise LimitReached
            return np.array(values)

        bounds = [(0, size - 1) for size in sizes]
        try:
            result = differential_evolution(evaluate, bounds, integrality=[True] * len(sizes), seed=self.seed,
                                            popsize=POPULATION, maxiter=GENERATIONS, polish=False, tol=0, atol=0,
                                            x0=np.array(start_indices(self.cell), float), vectorized=True,
                                            updating="deferred", init="latinhypercube")
        except LimitReached:
            self.stopped = f"the count limit of {self.limit} candidates judged"
        else:
            self.stopped = (f"convergence after {result.nit} generations, with every member of the population on "
                            f"one point" if result.success else f"{result.nit} generations: {result.message}")

    def tune(self):
        counter = multiprocessing.Value("i", 0)
        with ProcessPoolExecutor(self.workers, initializer=_start_worker, initargs=(counter,)) as pool:
            self.first(pool)
            self.search(pool)
        entries = sorted(self.entries.values(), key=lambda entry: entry["index"])
        mark_pareto(entries)
        return entries


def dominated(entry, other):
    keys = ("delay_ns", "e_op_fj", "area_um2")
    return all(other[key] <= entry[key] for key in keys) and any(other[key] < entry[key] for key in keys)


def mark_pareto(entries):
    """Scored entries that pass the margin floor and that no other such entry dominates in d, E_op and area."""
    legal = [entry for entry in entries if entry.get("verdicts", {}).get("margin") == "pass"]
    for entry in entries:
        entry["pareto"] = entry in legal and not any(dominated(entry, other) for other in legal if other is not entry)
    return entries


def chosen(entries):
    feasible = [entry for entry in entries if entry.get("status") == "feasible"]
    if not feasible:
        return None
    return min(feasible, key=lambda entry: (entry["e_op_fj"], entry["index"]))
