"""Verilog models of the cells, with path delays from the tt Liberty."""

import argparse
import math
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from ..cell import DescriptionError, load_all, parse_expression, validate

GENERATOR = "dovik.views.verilog"
LIBERTY = "build/liberty/dovik_tt_025C_0v50.lib"
TIME_UNIT = "1ns"
SLEW_INDEX = 2
LOAD_INDEX = 2
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
EDGES = ("cell_rise", "cell_fall")


class DelayError(ValueError):
    pass


# Liberty reading

def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise DelayError(f"{where}: {len(values)} {key} attributes where one is expected")
    return values[0]


def _one_group(parent, kind, name, where):
    groups = parent.get_groups(kind, name)
    if not groups:
        raise DelayError(f"{where}: no {kind} {name}")
    if len(groups) > 1:
        raise DelayError(f"{where}: {len(groups)} groups {kind} ({name}) where one is expected")
    return groups[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DelayError(f"{path}: cannot read the Liberty file ({error})") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        # The parser counts lines from zero.
        line = getattr(error, "line_num", None)
        detail = f"line {line + 1}: {error.e!r}" if line is not None else str(error)
        raise DelayError(f"{path}: not a Liberty file ({detail})") from error
    if library.group_name != "library":
        raise DelayError(f"{path}: the top group is {library.group_name}, not library")
    unit = _text(_attribute(library, "time_unit", str(path)))
    if unit != TIME_UNIT:
        raise DelayError(f"{path}: time_unit is {unit}, and the models are written in ns")
    return library


def _rows(values, where):
    if not isinstance(values, list) or not values:
        raise DelayError(f"{where}: values is not a list of rows")
    rows = []
    for row in values:
        text = _text(row).replace("\\\n", "")
        try:
            rows.append([float(entry) for entry in text.split(",")])
        except ValueError:
            raise DelayError(f"{where}: a row that is not a list of numbers ({text!r})") from None
    if any(not math.isfinite(entry) for row in rows for entry in row):
        raise DelayError(f"{where}: an entry that is not finite")
    if len({len(row) for row in rows}) != 1:
        raise DelayError(f"{where}: rows of unequal length")
    if len(rows) <= SLEW_INDEX or len(rows[0]) <= LOAD_INDEX:
        raise DelayError(f"{where}: {len(rows)} by {len(rows[0])} entries, too few for "
                         f"[{SLEW_INDEX}][{LOAD_INDEX}]")
    return rows


def _delay(library, timing, kind, where):
    where = f"{where}: {kind}"
    tables = timing.get_groups(kind)
    if not tables:
        raise DelayError(f"{where}: no such table")
    if len(tables) > 1:
        raise DelayError(f"{where}: {len(tables)} tables where one is expected")
    table = tables[0]

    # slew must be the first index and load the second
    if len(table.args) != 1:
        raise DelayError(f"{where}: the table names no template")
    name = _text(table.args[0])
    template = _one_group(library, "lu_table_template", name, where)
    variables = tuple(_text(_attribute(template, key, f"{where}: template {name}"))
                      for key in ("variable_1", "variable_2"))
    if variables != VARIABLES:
        raise DelayError(f"{where}: template {name} is {' by '.join(variables)}, "
                         f"expected {' by '.join(VARIABLES)}")

    rows = _rows(_attribute(table, "values", where), where)
    delay = rows[SLEW_INDEX][LOAD_INDEX]
    if delay < 0:
        raise DelayError(f"{where}: negative delay {delay!r}")
    return delay


def cell_delays(library, path, cell):
    """(rise, fall) in ns for every input to output path of the cell."""
    where = f"{path}: {cell.full_name}"
    found = _one_group(library, "cell", cell.full_name, str(path))
    delays = {}
    for output in cell.outputs:
        pin = _one_group(found, "pin", output, where)
        for input_pin in cell.inputs:
            arc = f"{where}: {input_pin} to {output}"
            timings = [timing for timing in pin.get_groups("timing")
                       if input_pin in _text(_attribute(timing, "related_pin", f"{where}: pin {output}")).split()]
            if not timings:
                raise DelayError(f"{arc}: no timing group with related_pin {input_pin}")
            if len(timings) > 1:
                raise DelayError(f"{arc}: {len(timings)} timing groups where one is expected")
            delays[input_pin, output] = tuple(_delay(library, timings[0], edge, arc) for edge in EDGES)
    return delays


# model text

def verilog_expression(tree, inner=False):
    """An expression tree in Verilog, fully bracketed below the top operator."""
    if isinstance(tree, str):
        return tree
    if isinstance(tree, int):
        return f"1'b{tree}"
    if tree[0] == "!":
        return "~" + verilog_expression(tree[1], inner=True)
    text = f" {tree[0]} ".join(verilog_expression(term, inner=True) for term in tree[1])
    return f"({text})" if inner else text


def verilog_text(cell, source, liberty, delays):
    for label, path in (("description", source), ("Liberty", liberty)):
        if Path(path).is_absolute():
            raise ValueError(f"{path}: give the {label}'s path relative to the project root")
    validate(cell)
    declarations = [f"    {cell.direction(port).lower()} {port}" for port in cell.ports]
    lines = [
        f"// Generated by {GENERATOR} from {source} and {liberty}",
        "",
        "`timescale 1ns / 1ps",
        "",
        "`celldefine",
        f"module {cell.full_name} (",
        ",\n".join(declarations),
        ");",
    ]
    if cell.outputs:
        lines.append("")
        for output, expression in cell.outputs.items():
            lines.append(f"    assign {output} = {verilog_expression(parse_expression(expression))};")

        lines.append("")

    # repr gives the shortest text that reads back as the same float
    if cell.outputs and cell.inputs:
        lines += ["    specify"]
        for output in cell.outputs:
            for input_pin in cell.inputs:
                if (input_pin, output) not in delays:
                    raise DelayError(f"{cell.full_name}: no delays for {input_pin} to {output}")
                rise, fall = delays[input_pin, output]
                lines.append(f"        ({input_pin} => {output}) = ({float(rise)!r}, {float(fall)!r});")
        lines += ["    endspecify", ""]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_verilog(cell, path, source, liberty, delays):
    path = Path(path)
    text = verilog_text(cell, source, liberty, delays)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--liberty", default=LIBERTY, help="tt Liberty file the delays are read from")
    parser.add_argument("--out", default="build/verilog", help="folder the models are written to")
    args = parser.parse_args(argv)

    # every model is made before any is written
    models = {}
    try:
        cells = load_all(args.cells)
        library = read_liberty(args.liberty)
        for cell in cells:
            source = f"{Path(args.cells).name}/{cell.name}.py"
            delays = cell_delays(library, args.liberty, cell)
            models[cell.full_name] = verilog_text(cell, source, args.liberty, delays)
    except (DescriptionError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in models.items():
        (out / f"{name}.v").write_text(text)
        print(out / f"{name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
