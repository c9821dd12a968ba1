"""make tune CELL=<cell>: tune one cell's widths and write its log and chosen widths under build/tuning."""

import argparse
import fcntl
import json
import os
import re
import shlex
import sys
import time
from pathlib import Path

from ..cell import DescriptionError
from ..kit import KitError
from ..spice.benches import BenchError
from ..spice.session import SpiceError
from ..study.margins import MarginError
from ..study.testbed import StudyError
from ..magic.extract import ExtractError
from .chosen import FOLDER, write_chosen
from .judge import JudgeError
from .tuner import BATCH, GENERATOR, TuneError, Tuner, chosen, lattice
from .workload import WorkloadError, read_workload

FAILURES = (TuneError, JudgeError, ExtractError, StudyError, MarginError, SpiceError, BenchError, DescriptionError,
            KitError, WorkloadError)


class claimed:
    """An exclusive lock on a run's name for as long as the run lasts, so that a second run that would write the
    same folders and log stops at once."""

    def __init__(self, path):
        self.path = Path(path)

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.file = open(self.path, "w")
        try:
            fcntl.flock(self.file, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.file.close()
            raise TuneError(f"another run holds {self.path}, and it writes the same log and run folders") from None
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.file, fcntl.LOCK_UN)
        self.file.close()


def write_log(path, header, entries):
    lines = [json.dumps(header)] + [json.dumps(entry) for entry in entries]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# a run writes here, and make adopt copies a finished run into tuning/
OUT = Path("build/tuning")


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} candidates: the limit counts one candidate at least")
    return value


def inside(path, folder):
    return Path(os.path.abspath(path)).is_relative_to(os.path.abspath(folder))


def run_name(log):
    """The name of a run's folders and signoff configurations, from its log: inv_1.margin60.jsonl gives
    inv_1-margin60."""
    return re.sub(r"[^A-Za-z0-9_]+", "-", Path(log).name.removesuffix(".jsonl"))


def adopt_command(cell, log):
    stem = Path(log).name.removesuffix(".jsonl")
    if Path(log).parent == OUT and stem == cell:
        return f"make adopt CELL={cell}"
    if Path(log).parent == OUT and stem.startswith(f"{cell}."):
        return f"make adopt CELL={cell} RUN={stem[len(cell) + 1:]}"
    return f"python -m dovik.tuning.adopt {shlex.quote(str(log))}"


def arguments():
    parser = argparse.ArgumentParser(prog="python -m dovik.tuning", description=__doc__)
    parser.add_argument("cell", help="short name, as inv_1")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--workload", default="workloads/study.toml")
    parser.add_argument("--limit", type=count, help="candidates at most, the start included; the whole lattice by default")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--batch", type=int, default=BATCH,
                        help="candidates at most in one ngspice session per corner, fewer where their testbed cases "
                             "pass the bound")
    parser.add_argument("--workers", type=int, default=max(1, len(os.sched_getaffinity(0)) // 4),
                        help="batches run side by side, no more than the cores")
    parser.add_argument("--margin-floor", type=float, help="least noise margin in mV, above the workload's")
    parser.add_argument("--no-delay-cap", action="store_true", help="set the delay cap aside")
    parser.add_argument("--log", help=f"default {OUT}/<cell>.jsonl")
    parser.add_argument("--widths", default=str(OUT), help="folder for <cell>.toml; '' writes none")
    parser.add_argument("--runs", default="build/runs/tune")
    return parser


def main(argv=None):
    parser = arguments()
    args = parser.parse_args(argv)
    log = Path(args.log or OUT / f"{args.cell}.jsonl")
    for what, path in (("the log", log), ("the widths", args.widths)):
        if path and inside(path, FOLDER):
            parser.error(f"{what} would be written into {FOLDER}/, which holds the adopted runs; write under {OUT} "
                         f"and adopt the finished run with make adopt")

    overrides = {}
    if args.margin_floor is not None:
        overrides["margin_floor_mv"] = args.margin_floor
    if args.no_delay_cap:
        overrides["delay_cap"] = None
    command = " ".join(["python -m dovik.tuning", shlex.join(argv if argv is not None else sys.argv[1:])])
    started = time.monotonic()
    name = run_name(log)
    try:
        workload = read_workload(args.workload, **overrides).for_cell(args.cell)
        tuner = Tuner(args.cell, workload, args.cells, args.runs, args.workers, args.limit, args.seed,
                      progress=lambda line: print(f"tune {name}: {line}", flush=True), batch=args.batch, name=name)
        with claimed(Path(args.runs) / f"{name}.lock"):
            entries = tuner.tune()
    except FAILURES as error:
        print(f"tune {name}: {error}", file=sys.stderr)
        return 1
    best = chosen(entries)
    header = {"generator": GENERATOR, "cell": args.cell, "command": command, "workload": workload.describe(),
              "method": tuner.method, "stopped": tuner.stopped, "seed": args.seed, "limit": tuner.limit, "batch": tuner.batch,
              "case_limit": tuner.case_limit, "workers": tuner.workers,
              "lattice_points": tuner.points,
              "lattice": dict(lattice(tuner.cell)), "fo4_ns": tuner.fo4_ns, "system_leakage_pw": tuner.system_pw,
              "start_delay_ns": tuner.start["delay_ns"], "sites_cap": tuner.sites_cap,
              "candidates": len(entries), "chosen": best["index"] if best else None,
              "wall_s": round(time.monotonic() - started)}
    write_log(log, header, entries)
    print(f"tune {name}: wrote {log}")
    if best is None:
        print(f"tune {name}: no candidate is feasible, so no widths are written", file=sys.stderr)
        return 1
    if args.widths:
        path = write_chosen(tuner.cell, best["index"], best["widths"], log, args.widths)
        print(f"tune {name}: candidate {best['index']}, E_op {best['e_op_fj']:.4f} fJ against "
              f"{entries[0]['e_op_fj']:.4f} fJ at the start; wrote {path}")
    print(f"tune {name}: {adopt_command(args.cell, log)} copies the run into {FOLDER}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
