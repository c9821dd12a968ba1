"""Worst-arc selection from the stored characterisation results, and the Liberty files written from it."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from ..cell import DescriptionError, load_all
from ..kit import KitError
from ..spice.session import SpiceError, named_corners
from ..views.liberty import LibertyError, library_name, liberty_text
from .characterise import CharacterisationError

LIBERTY_CORNERS = ("tt", "ss")
TABLE_KEYS = ("delay_ns", "slew_ns", "energy_pj", "charge_pc")


class SelectionError(ValueError):
    pass


def _table(arc, key, shape, where):
    try:
        table = np.array(arc[key], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise SelectionError(f"{where}: {key} is missing or not a table of numbers") from None
    if table.shape != shape:
        raise SelectionError(f"{where}: {key} is {table.shape}, not {shape}")
    if not np.isfinite(table).all():
        raise SelectionError(f"{where}: {key} holds a value that is not finite")
    return table


def slowest(tables):
    """Each entry from the side state that is slowest there."""
    return np.max(np.stack(tables), axis=0)


def select(result):
    """One cell's Liberty content from its stored results: tables, capacitances and leakage."""
    name = result.get("cell")
    if not name:
        raise SelectionError("a result without a cell name")
    try:
        index = result["index"]
        shape = (len(index["slew_ns"]), len(index["load_pf"]))
        vdd = float(result["corner"]["vdd"])
        arcs = result["arcs"]
        leakage = result["leakage"]
    except (KeyError, TypeError, ValueError):
        raise SelectionError(f"{name}: the result lacks its index, corner, arcs or leakage") from None
    for axis in ("slew_ns", "load_pf"):
        try:
            values = np.array(index[axis], dtype=float)
        except (TypeError, ValueError):
            raise SelectionError(f"{name}: index {axis} is not a list of numbers") from None
        if values.ndim != 1 or not np.isfinite(values).all() or (values <= 0).any() or (np.diff(values) <= 0).any():
            raise SelectionError(f"{name}: index {axis} must be positive, finite and rising")
    if not np.isfinite(vdd) or vdd <= 0:
        raise SelectionError(f"{name}: supply {vdd} V")
    if not arcs:
        raise SelectionError(f"{name}: no arcs")

    groups = {}
    for number, arc in enumerate(arcs):
        where = f"{name} arc {number}"
        try:
            key = (arc["pin"], arc["output"])
            edge, sense, input_edge = arc["output_edge"], arc["sense"], arc["input_edge"]
        except KeyError as error:
            raise SelectionError(f"{where}: no {error.args[0]}") from None
        if edge not in ("rise", "fall") or input_edge not in ("rise", "fall"):
            raise SelectionError(f"{where}: edges {input_edge!r} to {edge!r}")
        tables = {table: _table(arc, table, shape, where) for table in TABLE_KEYS}
        group = groups.setdefault(key, {"senses": set(), "rise": [], "fall": [], "charge": {"rise": [], "fall": []}})
        group["senses"].add(sense)
        group[edge].append(tables)
        group["charge"][input_edge].append(abs(tables["charge_pc"][0, 0]) / vdd)

    timing, power, pins = [], [], {}
    for (pin, output), group in groups.items():
        for edge in ("rise", "fall"):
            if not group[edge]:
                raise SelectionError(f"{name}: {pin} never makes {output} {edge}")
        sense = group["senses"].pop() if len(group["senses"]) == 1 else "non_unate"
        timing.append({"pin": output, "related": pin, "sense": sense,
                       "cell_rise": slowest([t["delay_ns"] for t in group["rise"]]),
                       "rise_transition": slowest([t["slew_ns"] for t in group["rise"]]),
                       "cell_fall": slowest([t["delay_ns"] for t in group["fall"]]),
                       "fall_transition": slowest([t["slew_ns"] for t in group["fall"]])})
        power.append({"pin": output, "related": pin,
                      "rise_power": np.mean([t["energy_pj"] for t in group["rise"]], axis=0),
                      "fall_power": np.mean([t["energy_pj"] for t in group["fall"]], axis=0)})
        rise, fall = (float(np.mean(group["charge"][edge])) for edge in ("rise", "fall"))
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}

    states = []
    for entry in leakage:
        try:
            state = {"when": str(entry["when"]), "value": float(entry["power_pw"])}
        except (KeyError, TypeError, ValueError):
            raise SelectionError(f"{name}: a leakage entry lacks its when or power") from None
        if not np.isfinite(state["value"]) or state["value"] <= 0:
            raise SelectionError(f"{name}: leakage {state['value']} pW at {state['when']}")
        states.append(state)
    if not states:
        raise SelectionError(f"{name}: no leakage states")
    return {"name": name, "index": index, "timing": timing, "power": power, "pins": pins, "leakage": states,
            "cell_leakage": float(np.mean([state["value"] for state in states]))}


def select_tie(result):
    """A tie cell has no arcs; its Liberty entry is its leakage at rest."""
    name = result.get("cell")
    if not name:
        raise SelectionError("a result without a cell name")
    if result.get("arcs"):
        raise SelectionError(f"{name}: a tie cell with arcs")
    try:
        (entry,) = result["leakage"]
        value = float(entry["power_pw"])
    except (KeyError, TypeError, ValueError):
        raise SelectionError(f"{name}: a tie cell needs exactly one leakage figure") from None
    if not np.isfinite(value) or value < 0:
        raise SelectionError(f"{name}: leakage {value} pW")
    return {"name": name, "cell_leakage": value}


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise SelectionError(f"{path}: no characterisation result")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SelectionError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/liberty")
    parser.add_argument("--corners", nargs="*", default=list(LIBERTY_CORNERS))
    args = parser.parse_args(argv)
    try:
        cells = load_all(args.cells)
        chosen = named_corners(args.corners, "--corners names no corner")

        # every corner's text before any file, so that a bad result leaves no library behind
        texts = {}
        for corner in chosen:
            folder = Path(args.char) / corner.name
            selected = {}
            for cell in cells:
                if cell.kind == "logic":
                    selected[cell.full_name] = select(read_result(folder / f"{cell.full_name}.json"))
                elif cell.kind == "tie":
                    selected[cell.full_name] = select_tie(read_result(folder / f"{cell.full_name}.json"))
            path = Path(args.out) / f"{library_name(corner)}.lib"
            texts[path] = liberty_text(corner, cells, selected, Path(args.lef), source=f"{args.char}/{corner.name}")
    except (SelectionError, CharacterisationError, LibertyError, DescriptionError, SpiceError, KitError) as error:
        print(f"select: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
