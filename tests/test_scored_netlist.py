from pathlib import Path

import pytest

from dovik.cell import load_cell, start_widths
from dovik.magic.extract import elements, extract, total_capacitance
from dovik.spice.benches import digest
from dovik.tuning.tuner import Job, run_batch
from dovik.tuning.workload import read_workload

ROOT = Path(__file__).resolve().parent.parent

# signoff names its folder after the configuration, so this batch number keeps clear of any tuning run's
BATCH = 900


def test_scored_netlist_is_the_magic_extraction(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    cell = load_cell(ROOT / "cells" / "inv_1.py")
    root = Path("build/runs/tests/scored_netlist")
    job = Job("inv_1", "cells", ((0, tuple(start_widths(cell).items())),), BATCH, str(root), read_workload(), 3)
    entries, _ = run_batch(job)
    entry, = entries
    assert entry["verdicts"] == {"area": "pass", "drc": "pass", "lvs": "pass"}
    figures = entry["figures"]

    folder = root / "w0" / f"b{BATCH}"
    assert figures.netlist_sha256 == digest(figures.netlist)

    # Magic writes the same capacitors in another order from one run to the next, so the scored netlist is
    # compared with a fresh extraction element by element, not by digest.
    name = "dovik__inv_1__t0"
    fresh = extract(folder / "views" / "gds" / f"{name}.gds", name, tmp_path / "fresh")
    scored = elements(figures.netlist, name)
    again = elements(fresh, name)
    for part in range(3):
        assert sorted(scored[part]) == sorted(again[part]), "the scored netlist is not the Magic extraction"
    capacitance = total_capacitance(fresh, name) * 1e15
    assert capacitance > 1.0
    assert figures.capacitance_ff == pytest.approx(capacitance, rel=1e-9), "the scored netlist is not the Magic extraction"
    for session in ("testbed_tt", "margins_tt", "margins_fs"):
        circuit = (folder / "score" / session / "circuit.sp").read_text()
        assert str(Path(figures.netlist).resolve()) in circuit, f"{session} did not simulate the Magic extraction"
