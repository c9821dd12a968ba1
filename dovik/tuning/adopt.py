"""make adopt LOG=build/tuning/<cell>.jsonl: copy a finished tuning run into tuning/, where the build reads it."""

import argparse
import shutil
import sys
from pathlib import Path

from ..cell import DescriptionError, load_all
from .chosen import FOLDER, write_chosen
from .report import ReportError, read_log


class AdoptError(ValueError):
    pass


def adopt(log, cells="cells", folder=FOLDER, write=True):
    """Copy one log into folder. A cell's own log, <cell>.jsonl, also writes the chosen widths there from the log's
    chosen candidate; a log with a further name, as <cell>.margin60.jsonl, is copied alone."""
    log = Path(log)
    header, entries = read_log(log)
    if header.get("wall_s") is None or header.get("stopped") is None:
        raise AdoptError(f"{log}: the run did not finish")
    name = header.get("cell")
    described = {cell.name: cell for cell in load_all(cells)}
    if name not in described:
        raise AdoptError(f"{log}: no cell {name!r} in {cells}")
    stem = log.name.removesuffix(".jsonl")
    if stem != name and not stem.startswith(f"{name}."):
        raise AdoptError(f"{log}: the log is of {name}, and its name does not start with {name}")
    target = Path(folder) / log.name
    if log.resolve() == target.resolve():
        raise AdoptError(f"{log} is already in {folder}/")
    if stem == name:
        index = header.get("chosen")
        if index is None:
            raise AdoptError(f"{log}: no candidate was feasible, so there are no widths to adopt")
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(entries) \
                or entries[index].get("status") != "feasible":
            raise AdoptError(f"{log}: the chosen candidate {index!r} is not a feasible candidate of the log")
        cell = described[name]
        if not cell.tuned:
            raise AdoptError(f"{log}: {name} is not a tuned cell, so the build would not read its widths")
        if not write:
            return []
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(log, target)
        return [target, write_chosen(cell, index, entries[index]["widths"], target, folder)]
    if not write:
        return []
    Path(folder).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(log, target)
    return [target]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.tuning.adopt", description=__doc__)
    parser.add_argument("logs", nargs="+", help="finished tuning logs, as build/tuning/inv_1.jsonl")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--into", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        for log in args.logs:
            adopt(log, args.cells, args.into, write=False)
        for log in args.logs:
            for path in adopt(log, args.cells, args.into):
                print(f"adopt: wrote {path}")
    except (AdoptError, ReportError, DescriptionError) as error:
        print(f"adopt: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
