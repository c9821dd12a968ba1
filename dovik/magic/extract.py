"""Magic in batch mode: one GDS in, one flat netlist with parasitic capacitance out."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from ..kit import KitError, magicrc
from ..spice.second import SecondError, spice_number, subcircuit

SCRIPT = Path(__file__).with_name("extract.tcl")
TIMEOUT = 300

# Magic prints these on a failed read, a bad layer or an extraction that went wrong. A missing
# label is not an error for it, so the netlist is checked for the expected ports afterwards.
ERROR = re.compile(r"error|cannot|can't|couldn't|not found|unknown|failed|no such|abort", re.I)


class ExtractError(RuntimeError):
    pass


def tcl_string(value):
    return "{" + str(value) + "}"


def extract(gds, cell, folder, timeout=TIMEOUT, binary="magic"):
    """Extract cell from gds in folder; returns the path of folder/<cell>.spice."""
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise ExtractError(f"{cell}: no GDS at {gds}")
    try:
        rcfile = magicrc()
    except KitError as error:
        raise ExtractError(f"{cell}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    run = folder / "run.tcl"
    run.write_text(f"set gds_file {tcl_string(gds.resolve())}\n"
                   f"set cell_name {tcl_string(cell)}\n"
                   f"set netlist_file {tcl_string(netlist.name)}\n"
                   f"source {tcl_string(SCRIPT)}\n")
    try:
        done = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), run.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except OSError as error:
        raise ExtractError(f"{cell}: cannot start {binary}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: Magic gave no netlist within {timeout} s") from None
    (folder / "magic.log").write_text(done.stdout)
    wrong = [line for line in done.stdout.splitlines() if ERROR.search(line)]
    if wrong:
        raise ExtractError(f"{cell}: Magic said {wrong[0].strip()!r}")
    if done.returncode or "dovik-extract done" not in done.stdout:
        raise ExtractError(f"{cell}: Magic stopped before the netlist was written (status {done.returncode})")
    check_netlist(netlist, cell)
    return netlist


def check_netlist(path, cell):
    """The netlist holds the cell's subcircuit with at least one element in it."""
    path = Path(path)
    if not path.is_file() or not path.stat().st_size:
        raise ExtractError(f"{cell}: Magic wrote an empty netlist")
    try:
        _, body = subcircuit(path, cell)
    except SecondError:
        raise ExtractError(f"{cell}: {path} holds no subcircuit {cell}") from None
    if not body:
        raise ExtractError(f"{cell}: the subcircuit in {path} is empty")
    return path


def elements(path, cell):
    """Ports, transistors as (name, drain, gate, source, bulk), capacitors and resistors as (first, second, value)."""
    try:
        ports, body = subcircuit(path, cell)
    except SecondError as error:
        raise ExtractError(f"{cell}: {error}") from None
    devices, passives = [], {"c": [], "r": []}
    for words in body:
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 6:
            devices.append((words[0], *words[1:5]))
        elif kind in passives and len(words) >= 4:
            try:
                passives[kind].append((words[1], words[2], spice_number(words[3])))
            except SecondError as error:
                raise ExtractError(f"{cell}: {path}: {words[0]}: {error}") from None
        else:
            raise ExtractError(f"{cell}: {path}: cannot read {' '.join(words)!r}")
    return ports, devices, passives["c"], passives["r"]


def net_capacitance(path, cell):
    """Total capacitance on each net in farads; a capacitor counts on both of its nets."""
    ports, devices, capacitors, _ = elements(path, cell)
    totals = {net: 0.0 for net in ports}
    for device in devices:
        for net in device[1:]:
            totals.setdefault(net, 0.0)
    for first, second, value in capacitors:
        if first != second:
            totals[first] = totals.get(first, 0.0) + value
            totals[second] = totals.get(second, 0.0) + value
    return totals


def total_capacitance(path, cell):
    """Sum of every parasitic capacitor of the netlist, in farads."""
    return sum(value for first, second, value in elements(path, cell)[2] if first != second)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.magic.extract", description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS files")
    parser.add_argument("--out", default="build/runs/magic", help="run folder; one folder a cell below it")
    parser.add_argument("cells", nargs="+", help="cells by full name")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            netlist = extract(Path(args.gds) / f"{cell}.gds", cell, Path(args.out) / cell)
        except ExtractError as error:
            print(f"extract: {error}", file=sys.stderr)
            return 1
        print(f"wrote {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
