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
