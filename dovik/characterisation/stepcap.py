"""The step cap checked against a run at half of it, on every arc of one cell of each kind."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..kit import KitError
from ..spice.benches import BenchError
from ..spice.session import SpiceError, corners
from ..spice.waves import WaveError
from .characterise import STEPS_PER_RUN, CharacterisationError, Run

# one cell of each kind: inverter, nand, nor, and-or-invert, or-and-invert and two-stage buffer
KINDS = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "buf_2")
CORNERS = ("tt", "ss")

# delay, slew and pin charge within a share, energy within the share or a floor, whichever is larger
SHARE = 0.005
ENERGY_FLOOR_PJ = 5e-6
KEYS = ("delay_ns", "slew_ns", "energy_pj", "charge_pc")

# The table's corners, its centre, and the slow-input, small-load entries where a buffer's output
# moves fastest against its run and the cap binds hardest.
SPOT_POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (4, 0), (5, 0))


GENERATOR = "dovik.characterisation.stepcap"


class StepCapError(RuntimeError):
    pass


def characterised(names, corner_name, steps, folder, points=None, cells_folder="cells", extracted="build/extracted",
                  timeout=1800):
    """Tables of the named cells at one corner and step cap, as characterisation's results by cell."""
    cells = [cell for cell in load_all(cells_folder) if cell.name in names]
    missing = sorted(set(names) - {cell.name for cell in cells})
    if missing:
        raise StepCapError(f"{cells_folder}: no cell {', '.join(missing)}")
    netlists = {cell.full_name: Path(extracted) / f"{cell.full_name}.spice" for cell in cells}
    for path in netlists.values():
        if not path.is_file():
            raise StepCapError(f"{path}: no extracted netlist; run signoff extract first")
    run = Run(cells, corners()[corner_name], netlists, folder, timeout, steps_per_run=steps)
    try:
        run.calibrate()
        run.probe()
        run.tables(points)
        entries = {}
        for fixture in run.fixtures:
            tables = run.found[fixture.index]
            entries.setdefault(fixture.cell, []).append({
                "pin": fixture.arc.pin, "side": dict(fixture.arc.side), "input_edge": fixture.arc.input_edge,
                "delay_ns": (tables["delay"] * 1e9).tolist(), "slew_ns": (tables["slew"] * 1e9).tolist(),
                "energy_pj": (tables["energy"] * 1e12).tolist(), "charge_pc": (tables["charge"] * 1e12).tolist()})
    finally:
        run.session.close()
    return entries


def differences(found, reference):
    """The largest difference of each kind of entry over every arc and table point that both hold, as a share
    of the reference, by cell. Energy differences within the floor count as none."""
    if found.keys() != reference.keys():
        raise StepCapError(f"cells {sorted(found)} against {sorted(reference)}")
    scores = {}
    for cell, arcs in found.items():
        others = reference[cell]
        if len(arcs) != len(others):
            raise StepCapError(f"{cell}: {len(arcs)} arcs against {len(others)}")
        for arc, other in zip(arcs, others):
            where = f"{cell} {arc['pin']} {arc['input_edge']}"
            if (arc["pin"], arc["side"], arc["input_edge"]) != (other["pin"], other["side"], other["input_edge"]):
                raise StepCapError(f"{where}: arcs in another order")
            for key in KEYS:
                ours, theirs = np.array(arc[key], float), np.array(other[key], float)
                held = ~np.isnan(theirs)
                if ours.shape != theirs.shape or not np.array_equal(held, ~np.isnan(ours)) or not held.any():
                    raise StepCapError(f"{where}: {key} was not measured at the same table points")
                if np.any(theirs[held] == 0):
                    raise StepCapError(f"{where}: a {key} entry of the reference is zero")
                gap = np.abs(ours[held] - theirs[held])
                if key == "energy_pj":
                    gap = np.where(gap <= ENERGY_FLOOR_PJ, 0.0, gap)
                score = float(np.max(gap / np.abs(theirs[held])))
                scores.setdefault(cell, {})[key] = max(scores.get(cell, {}).get(key, 0.0), score)
    return scores


def failures(scores, share=SHARE):
    return [f"{cell} {key} {100 * score:.2f}%" for cell, found in scores.items()
            for key, score in found.items() if not score <= share]


def compare_corner(corner_name, steps, folder, names=KINDS, points=None, workers=2):
    """The cap and half of it side by side, with the differences of the first against the second."""
    with ProcessPoolExecutor(workers) as pool:
        capped = pool.submit(characterised, names, corner_name, steps, Path(folder) / f"{corner_name}_{steps}", points)
        halved = pool.submit(characterised, names, corner_name, 2 * steps, Path(folder) / f"{corner_name}_{2 * steps}",
                             points)
        return differences(capped.result(), halved.result())


def page(report, command):
    """doc/step_cap.md from a report of main."""
    lines = [f"<!-- Generated by {GENERATOR} ({command}) -->", "", "# Step cap", "",
             f"Every transient of characterisation and of the study testbed caps its time step at the run's length "
             f"over {report['steps_per_run']}, so the step follows the stop time of each table point. The cap is "
             f"held to a run at half of it (length over {report['half']}) on every arc of one cell of each kind, at "
             f"{'every entry of the table' if report['points'] == 'every' else 'the spot points of the table'}. "
             f"Delays, slews and pin charges must agree within {100 * SHARE:g}%, and internal energies within "
             f"{100 * SHARE:g}% or {ENERGY_FLOOR_PJ * 1e3:g} fJ, whichever is larger. The figures below are the "
             f"largest difference of each kind over every arc and entry of the cell.", ""]
    for corner, scores in report["corners"].items():
        lines += [f"## {corner}", "", "| Cell | Delay (%) | Slew (%) | Energy (%) | Pin charge (%) |",
                  "|---|---|---|---|---|"]
        for cell, found in scores.items():
            lines.append(f"| {cell} | " + " | ".join(f"{100 * found[key]:.2f}" for key in KEYS) + " |")
        lines.append("")
    failed = [f"{corner} {text}" for corner, scores in report["corners"].items() for text in failures(scores)]
    lines.append("Every figure is within its limit." if not failed else
                 "Past the limit: " + ", ".join(failed) + ".")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_RUN, help="the cap is the run's length over this")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--spots", action="store_true", help="only the spot points, not the whole table")
    parser.add_argument("--out", default="build/stepcap")
    parser.add_argument("--doc", help="also write the report page here, as doc/step_cap.md")
    args = parser.parse_args(argv)
    if args.steps < 1:
        print(f"stepcap: --steps {args.steps} is not a positive count", file=sys.stderr)
        return 1
    points = list(SPOT_POINTS) if args.spots else None
    report = {"steps_per_run": args.steps, "half": 2 * args.steps, "cells": list(KINDS),
              "points": "spots" if args.spots else "every", "corners": {}}
    try:
        for name in args.corners:
            if name not in corners():
                raise StepCapError(f"no corner {name} in the limits")
            report["corners"][name] = compare_corner(name, args.steps, Path(args.out) / "runs", points=points)
    except (StepCapError, CharacterisationError, SpiceError, BenchError, WaveError, KitError, DescriptionError) as error:
        print(f"stepcap: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "stepcap.json").write_text(json.dumps(report, indent=1) + "\n")
    if args.doc:
        command = " ".join(["python -m dovik.characterisation.stepcap", *(argv if argv is not None else sys.argv[1:])])
        Path(args.doc).write_text(page(report, command))
    failed = []
    for name, scores in report["corners"].items():
        for cell, found in scores.items():
            print(f"{name} {cell}: " + ", ".join(f"{key} {100 * value:.2f}%" for key, value in found.items()))
        failed += [f"{name} {text}" for text in failures(scores)]
    if failed:
        print(f"stepcap: past {100 * SHARE:g}% at stop/{args.steps} against stop/{2 * args.steps}: "
              + "; ".join(failed), file=sys.stderr)
        return 1
    print(f"stepcap: stop/{args.steps} is within {100 * SHARE:g}% of stop/{2 * args.steps} everywhere")
    return 0


if __name__ == "__main__":
    sys.exit(main())
