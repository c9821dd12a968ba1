"""Stream out the routed block with every cell instance replaced by its drawn layout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from dovik.kit import KitError, kit_root

TOP = "dovik_block"


class MergeError(RuntimeError):
    pass


def kit_files():
    root = kit_root()
    return (
        root / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef",
        root / "libs.tech" / "klayout" / "tech" / "sky130A.map",
    )


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"missing {what}: {path}")
    if path.stat().st_size == 0:
        raise MergeError(f"empty {what}: {path}")
    return path


def reader_options(tech_lef, lefs, layer_map):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in [tech_lef, *lefs]]
    config.read_lef_with_def = False
    config.dbu = 0.001

    # wires, vias, pins and their labels only; outlines, regions and blockages are no mask layers
    config.produce_routing = True
    config.produce_special_routing = True
    config.produce_via_geometry = True
    config.produce_pins = True
    config.produce_labels = True
    config.produce_lef_pins = True
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_fills = False
    config.create_other_layers = False
    return options


def merge(def_path, out_path, lef_dir, gds_dir, tech_lef=None, layer_map=None):
    """Read the DEF over the LEF views, put each used cell's GDS in place of its LEF
    abstract and write the block's GDS. Returns the names of the cells placed."""
    if tech_lef is None or layer_map is None:
        kit_lef, kit_map = kit_files()
        tech_lef = tech_lef or kit_lef
        layer_map = layer_map or kit_map
    def_path = need(def_path, "DEF")
    tech_lef = need(tech_lef, "technology LEF")
    layer_map = need(layer_map, "KLayout layer map")
    lefs = sorted(Path(lef_dir).glob("*.lef"))
    if not lefs:
        raise MergeError(f"missing LEF: no *.lef in {lef_dir}")

    layout = db.Layout()
    layout.read(str(def_path), reader_options(tech_lef, lefs, layer_map))
    top = layout.cell(TOP)
    if top is None:
        raise MergeError(f"{def_path} holds no design {TOP}")

    # cells the block places
    used = sorted({layout.cell(instance.cell_index).name for instance in top.each_inst()})
    masters = [name for name in used if not name.startswith("VIA_")]
    if not masters:
        raise MergeError(f"{def_path} places no cell")
    for name in masters:
        lef = Path(lef_dir) / f"{name}.lef"
        need(lef, f"LEF of {name}")

    # drawn layout in place of each abstract
    for name in masters:
        gds = need(Path(gds_dir) / f"{name}.gds", f"GDS of {name}")
        layout.cell(name).clear()
        layout.read(str(gds))
        if layout.cell(name).is_empty():
            raise MergeError(f"{gds} has no cell {name}")

    # Only the block's tree is written, so unused cells of the GDS files drop out.
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(TOP).copy_tree(top)
    for cell in result.each_cell():
        if cell.name != TOP and cell.is_empty():
            raise MergeError(f"cell {cell.name} is empty in the merged layout")

    # no time stamps, so the same DEF always gives the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out_path), options)
    return masters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    parser.add_argument("--out", default="build/block/6_final.gds")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--tech-lef")
    parser.add_argument("--layer-map")
    args = parser.parse_args(argv)
    try:
        masters = merge(args.def_path, args.out, args.lef_dir, args.gds_dir,
                        args.tech_lef, args.layer_map)
    except (MergeError, KitError) as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1
    print(f"gds: wrote {args.out} with {', '.join(masters)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
