# dovik

dovik is a SKY130 standard-cell library that runs at 0.5 V on a 12-track row (4.08 um high, 0.46 um site `dovik_12t`), together with the Python flow that draws its cells, extracts them, characterises them and tunes their transistor widths after layout. The cells use `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` at L = 0.15 um, and every figure we score comes from an extracted layout that is clean in DRC and LVS.

## Getting started

On a fresh machine with the tools below, from the root of a clone:

```sh
make lib     # builds every view into build/ and copies the committed ones to lib/
make test    # pytest, the build, and signoff run signoff/dovik.toml
```

Both create the virtual environment `.venv` in the clone on first use and keep pip's cache inside it, so an empty HOME is enough. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

Sign-off is the machine's `signoff` command (see `signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`, with its reason, and is not met yet.

## The row and the cells

Every cell sits on one template, held in `dovik/layout/template.py`. The rule values the generator uses are in `dovik/layout/rules.py` under the kit's rule names.

| Item | Value |
|---|---|
| Height | 4.08 um, 12 horizontal tracks of 0.34 um at y = 0.17 + 0.34 j |
| Site | `dovik_12t`, 0.46 um wide, vertical li1 tracks at x = 0.23 + 0.46 i |
| Rails | met1 0.48 um wide on li1 0.17 um wide, both centred on the bottom (VGND) and top (VPWR) edges |
| N-well and implant edge | y = 1.83 um, nsdm and lvtn below, psdm and n-well above |
| nfet band | diffusion from y = 0.29 to 1.36 um |
| Poly contact row | licon from y = 1.55 to 1.72 um, with one npc strip across the cell |
| pfet band | diffusion from y = 2.01 to 3.79 um |
| Taps | none in logic cells; `dovik__tap_1` ties the n-well to VPWR and the substrate to VGND |

The generator (`dovik/layout/generator.py`) reads a cell description from `cells/`, finds a gate order that both networks can follow on one strip of diffusion each, and places the gates 0.43 um apart where a contact sits between them, 0.36 um apart where none does and 0.48 um apart where the finger width steps. Each input gets one poly pad in the contact row, and its li1 pin covers a track crossing at y = 1.53 um. The output crosses the gap on li1 beside or between the pads. Nets that appear in several columns of a band are joined by li1 straps, either between the diffusion and the gap or between the diffusion and the rail. Everything is searched in a fixed order, so the same description always gives the same layout.

The rails and their mcons are centred on the cell edges, as in the kit's cells, so that a row and the flipped row above or below it share them. For that reason signoff measures each cell's drawn height as 4.56 um, and the rows `height_*` of the specification stay open under a `tool:` row in `signoff/pending`. The boundary, areaid.standardc and LEF SIZE are 4.08 um.

The widths below are those `python -m dovik.build` prints, and the areas are the `area_um2` figures of `signoff run signoff/dovik.toml`. The kit's cells are 2.72 um high, so at the same width ours take 1.5 times the area.

| Cell | Function | Sites | Area (um2) | Nearest sky130_fd_sc_hd cell | Its sites | Its area (um2) |
|---|---|---|---|---|---|---|
| `dovik__inv_1` | Y = !A | 3 | 5.630 | inv_1 | 3 | 3.754 |
| `dovik__nand2_1` | Y = !(A & B) | 3 | 5.630 | nand2_1 | 3 | 3.754 |
| `dovik__nor2_1` | Y = !(A \| B) | 3 | 5.630 | nor2_1 | 3 | 3.754 |
| `dovik__aoi21_1` | Y = !((A1 & A2) \| B1) | 4 | 7.507 | a21oi_1 | 4 | 5.005 |
| `dovik__oai21_1` | Y = !((A1 \| A2) & B1) | 4 | 7.507 | o21ai_1 | 4 | 5.005 |
| `dovik__tap_1` | well and substrate tap | 1 | 1.877 | tapvpwrvgnd_1 | 1 | 1.251 |

The starting widths keep one finger width per band in every cell, because a step in width costs a 0.48 um gate pitch and with it a site in aoi21_1 and oai21_1.

## Tools

| Tool | Use |
|---|---|
| `signoff` | Sign-off of every cell and view, configured in `signoff/dovik.toml` |
| Magic 8.3 | Extraction, and the DRC and LVS that signoff runs |
| netgen | LVS |
| ngspice 45 | Characterisation and benches |
| KLayout | The kit's DRC deck, and the `klayout` Python module |
| sky130A PDK | Found under `$PDK_ROOT` |
| Python 3.11 or later | With its `venv` module |
| GNU make | The targets above |

The machine provides these. The Python packages (numpy, scipy, gdstk, klayout and pytest) come from PyPI and are installed by pip into `.venv`, at the versions recorded in `constraints.txt`. Nothing is installed from Debian's packages.

## Folders

| Folder | Contents |
|---|---|
| `dovik/` | The Python package: row template, rule table, geometry core, generator and view writers |
| `cells/` | One Python description per cell |
| `lib/` | Committed views (CDL, .mag, LEF, Verilog), copied from `build/` by `make lib` |
| `signoff/` | `dovik.toml`, the locked `dovik.limits.toml` and the `pending` list |
| `tests/` | pytest files, with `cases/` for inputs we write, `fixtures/` for files taken from elsewhere and `faults/` for the patches that plant test bugs |
| `doc/` | The design review table and other documents |
| `build/` | Everything the build and signoff write (not committed) |
