"""make tune CELL=<cell>: tune one cell's widths and write its log and chosen widths."""

import argparse
import json
import os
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


def write_log(path, header, entries):
    lines = [json.dumps(header)] + [json.dumps(entry) for entry in entries]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovik.tuning", description=__doc__)
    parser.add_argument("cell", help="short name, as inv_1")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--workload", default="workloads/study.toml")
    parser.add_argument("--limit", type=int, help="candidates at most, the start included; the whole lattice by default")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--batch", type=int, default=BATCH,
                        help="candidates at most in one ngspice session per corner, fewer where their testbed cases "
                             "pass the bound")
    parser.add_argument("--workers", type=int, default=max(1, len(os.sched_getaffinity(0)) // 4),
                        help="batches run side by side, no more than the cores")
    parser.add_argument("--margin-floor", type=float, help="least noise margin in mV, above the workload's")
    parser.add_argument("--no-delay-cap", action="store_true", help="set the delay cap aside")
    parser.add_argument("--log", help="default tuning/<cell>.jsonl")
    parser.add_argument("--widths", default=str(FOLDER), help="folder for <cell>.toml; '' writes none")
    parser.add_argument("--runs", default="build/runs/tune")
    args = parser.parse_args(argv)

    overrides = {}
    if args.margin_floor is not None:
        overrides["margin_floor_mv"] = args.margin_floor
    if args.no_delay_cap:
        overrides["delay_cap"] = None
    command = " ".join(["python -m dovik.tuning", shlex.join(argv if argv is not None else sys.argv[1:])])
    log = Path(args.log or Path(FOLDER) / f"{args.cell}.jsonl")
    started = time.monotonic()
    try:
        workload = read_workload(args.workload, **overrides).for_cell(args.cell)
        tuner = Tuner(args.cell, workload, args.cells, args.runs, args.workers, args.limit, args.seed,
                      progress=lambda line: print(f"tune {args.cell}: {line}", flush=True), batch=args.batch)
        entries = tuner.tune()
    except FAILURES as error:
        print(f"tune {args.cell}: {error}", file=sys.stderr)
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
    print(f"tune {args.cell}: wrote {log}")
    if best is None:
        print(f"tune {args.cell}: no candidate is feasible, so no widths are written", file=sys.stderr)
        return 1
    if args.widths:
        path = write_chosen(tuner.cell, best["index"], best["widths"], log, args.widths)
        print(f"tune {args.cell}: candidate {best['index']}, E_op {best['e_op_fj']:.4f} fJ against "
              f"{entries[0]['e_op_fj']:.4f} fJ at the start; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
