"""Checks of the mapped block netlist before placement."""

import argparse
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

NETLIST = "build/block/dovik_block.v"
LIBERTY = "build/liberty/dovik_tt_025C_0v50.lib"
LEF = "build/lef"
TOP = "dovik_block"
WIDTH = 8

OPERATOR = re.compile(r"adder\.level(\d+)_(black|grey)(\d+)\..+")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\d+\])?"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({NET})?\s*\)")
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s*)?{IDENTIFIER}")
ASSIGN = re.compile(rf"assign\s+{NET}\s*=\s*(?:{NET}|\d+'[bh][01xz]+)")
RESULT = re.compile(r"(\w+): (\d+) passed, (\d+) failed")


class BlockError(RuntimeError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


def _name(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


# Liberty cells

def liberty_cells(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise BlockError(f"{path}: unreadable Liberty ({error})") from None
    names = {str(group.args[0]).strip('"') for group in library.get_groups("cell")}
    if not names:
        raise BlockError(f"{path}: no cells")
    return names


# netlist reading

def read_netlist(path, top=TOP):
    """Every cell instance of the flat module, from the Verilog that Yosys writes."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    statements = [statement.strip() for statement in text.split(";")]
    header = re.fullmatch(rf"module\s+{top}\s*\(.*\)", statements[0], re.S)
    if not header:
        raise BlockError(f"{path}: no module {top} at the top")
    if statements[-1] != "endmodule":
        raise BlockError(f"{path}: the module does not end in endmodule")

    instances = []
    names = set()
    for statement in statements[1:-1]:
        if DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        found = INSTANCE.fullmatch(statement)
        if not found:
            raise BlockError(f"{path}: unparsed statement {statement[:80]!r}")
        body = found[3].strip()
        pins = {}
        for connection in [part.strip() for part in body.split(",")] if body else []:
            pin = CONNECTION.fullmatch(connection)
            if not pin or pin[1] in pins:
                raise BlockError(f"{path}: unparsed connection {connection!r} of {_name(found[2])}")
            pins[pin[1]] = _name(pin[2]) if pin[2] else None
        name = _name(found[2])
        if name in names:
            raise BlockError(f"{path}: two instances named {name}")
        names.add(name)
        instances.append(Instance(found[1], name, pins))
    if not instances:
        raise BlockError(f"{path}: no cell instances")
    return instances


# views of every cell

def check_views(instances, liberty, lef):
    """Cell counts of the netlist, once every cell is in the Liberty and has its LEF."""
    known = liberty_cells(liberty)
    counts = Counter(instance.cell for instance in instances)
    faults = []
    for cell in sorted(counts):
        if cell not in known:
            faults.append(f"{cell}: no such cell in {liberty}")
        if not (Path(lef) / f"{cell}.lef").is_file():
            faults.append(f"{cell}: {Path(lef) / f'{cell}.lef'} is missing")
    if faults:
        raise BlockError("\n".join(faults))
    return counts


# prefix levels

def prefix_operators(instances):
    """{level: {"black": columns, "grey": columns}} from the instance names."""
    operators = {}
    for instance in instances:
        if not instance.name.startswith("adder.level"):
            continue
        found = OPERATOR.fullmatch(instance.name)
        if not found:
            raise BlockError(f"{instance.name}: unparsed prefix operator name")
        level = operators.setdefault(int(found[1]), {"black": set(), "grey": set()})
        level[found[2]].add(int(found[3]))
    return operators


def sklansky(width=WIDTH):
    """The valency-2 Sklansky tree with the carry in folded into bit 0.

    At level k every column with bit k-1 of its index set takes the block of 2^(k-1)
    columns below it, and the operator is grey when its span then reaches bit 0.
    """
    levels = width.bit_length() - 1
    if width != 1 << levels:
        raise BlockError(f"a Sklansky tree of width {width}: the width must be a power of two")
    operators = {}
    for level in range(1, levels + 1):
        span = 1 << level
        columns = [column for column in range(width) if column & (span >> 1)]
        operators[level] = {"black": {column for column in columns if column >= span},
                            "grey": {column for column in columns if column < span}}
    return operators


def prefix_faults(found, expected):
    faults = []
    for level in sorted(set(found) | set(expected)):
        for kind in ("black", "grey"):
            have = found.get(level, {}).get(kind, set())
            want = expected.get(level, {}).get(kind, set())
            if have != want:
                faults.append(f"level {level}: {kind} operators in columns {sorted(have)}, expected {sorted(want)}")
    return faults


# vector check

def simulate(netlist, models, testbench, folder):
    """The testbench's output on the netlist, compiled by iverilog and run by vvp."""
    files = [Path(testbench), Path(netlist), *map(Path, models)]
    for path in files:
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "block.vvp"

    # Specify delays are left out (no -gspecify), so every vector settles in zero time.
    _run(["iverilog", "-g2005", "-o", str(program), *map(str, files)], netlist)
    return _run(["vvp", "-n", str(program)], netlist)


def _run(command, netlist):
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BlockError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{command[0]} timed out on {netlist}") from None
    if run.returncode != 0:
        raise BlockError(f"{command[0]} failed on {netlist}:\n{run.stdout}{run.stderr}")
    return run.stdout


def read_results(text, expected, where):
    """{group: (passed, failed)} from lines "group: N passed, M failed".

    Every group in expected must be reported exactly once, over exactly its count of
    vectors, and no other group may appear.
    """
    results = {}
    for line in text.splitlines():
        found = RESULT.fullmatch(line.strip())
        if not found:
            continue
        if found[1] in results:
            raise BlockError(f"{where}: {found[1]} reported twice")
        results[found[1]] = (int(found[2]), int(found[3]))
    for group, count in expected.items():
        if group not in results:
            raise BlockError(f"{where}: no result for {group}")
        if sum(results[group]) != count:
            raise BlockError(f"{where}: {group} ran {sum(results[group])} vectors, expected {count}")
    extra = set(results) - set(expected)
    if extra:
        raise BlockError(f"{where}: unexpected results for {', '.join(sorted(extra))}")
    return results


def vector_faults(results):
    return [f"{group}: {failed} of {passed + failed} vectors failed"
            for group, (passed, failed) in sorted(results.items()) if failed]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--lef", default=LEF, help="folder of cell LEF files")
    args = parser.parse_args(argv)
    try:
        instances = read_netlist(args.netlist)
        counts = check_views(instances, args.liberty, args.lef)
        operators = prefix_operators(instances)
        faults = prefix_faults(operators, sklansky())
        if faults:
            raise BlockError(f"{args.netlist}: not a Sklansky tree\n" + "\n".join(faults))
    except BlockError as error:
        print(f"block_check: {error}", file=sys.stderr)
        return 1

    for cell, count in sorted(counts.items()):
        print(f"{cell:16} {count:4}")
    print(f"{'total':16} {sum(counts.values()):4}")
    for level, kinds in sorted(operators.items()):
        print(f"level {level}: {len(kinds['black'])} black, {len(kinds['grey'])} grey")
    return 0


if __name__ == "__main__":
    sys.exit(main())
