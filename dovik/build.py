"""Build the layouts, LEF, .mag and CDL of every cell into build/."""

import argparse
import sys
from pathlib import Path

from .cell import DescriptionError, load_all
from .layout.generator import LayoutError, generate
from .layout.geometry import write_gds
from .layout.template import SITE
from .tuning.chosen import apply_chosen
from .views.cdl import write_cdl
from .views.lef import write_cell_lef, write_site_lef
from .views.mag import write_mag

VIEWS = ("gds", "mag", "lef", "cdl")


def build_cell(cell, out, source):
    layout = generate(cell)
    write_views(cell, layout, out, source)
    return layout


def write_views(cell, layout, out, source):
    name = cell.full_name
    ports = [(port, cell.direction(port)) for port in cell.ports]
    write_gds(layout, out / "gds" / f"{name}.gds")
    write_mag(layout, out / "mag" / f"{name}.mag", ports)
    write_cell_lef(layout, ports, out / "lef" / f"{name}.lef", source, kind=cell.kind)
    write_cdl(cell, out / "cdl" / f"{name}.cdl", source)


def named(cell, error):
    """The error with the cell's name in front, unless it already starts with it."""
    text = str(error)
    if text.startswith((f"{cell.name}:", f"{cell.full_name}:")):
        return text
    return f"{cell.name}: {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--out", default="build", help="folder the views are written to")
    parser.add_argument("--tuning", default="tuning", help="folder of the tuned cells' chosen widths")
    parser.add_argument("names", nargs="*", help="build only these cells (short names)")
    args = parser.parse_args(argv)

    try:
        cells = load_all(args.cells)
    except DescriptionError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    if args.names:
        unknown = [name for name in args.names if name not in {cell.name for cell in cells}]
        if unknown:
            print(f"build: no cell {', '.join(unknown)} in {args.cells}", file=sys.stderr)
            return 1
        cells = [cell for cell in cells if cell.name in args.names]

    # Every cell's widths and layout come first, so that a bad width file or a layout that does not fit stops
    # the build before anything is written.
    drawn = []
    for cell in cells:
        source = f"{Path(args.cells).name}/{cell.name}.py"
        if cell.tuned:
            source += f" and {Path(args.tuning).name}/{cell.name}.toml"
        try:
            cell = apply_chosen(cell, args.tuning)
            drawn.append((cell, generate(cell), source))
        except (LayoutError, DescriptionError, ValueError) as error:
            print(f"build: {named(cell, error)}", file=sys.stderr)
            return 1

    out = Path(args.out)
    for view in VIEWS:
        (out / view).mkdir(parents=True, exist_ok=True)
    write_site_lef(out / "lef" / f"{SITE}.lef")
    for cell, layout, source in drawn:
        try:
            write_views(cell, layout, out, source)
        except (DescriptionError, ValueError) as error:
            print(f"build: {named(cell, error)}", file=sys.stderr)
            return 1
        print(f"{cell.full_name}: {layout.width // 460} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
