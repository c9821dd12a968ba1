from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from dovik.cell import load_all
from dovik.characterisation import characterise
from dovik.characterisation.stepcap import KEYS, differences, failures
from dovik.spice import benches
from dovik.spice.session import corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("inv_1", "nand2_1")


class ResetRun(characterise.Run):
    """The table's earlier method: every source level, the ramp and the load are .param entries, and each
    change rebuilds the circuit with alterparam and reset."""

    def fo4_lines(self):
        lines = [f".param ramp={characterise.CALIBRATION_RAMP:.9g} cl={characterise.CALIBRATION_LOAD:.9g}",
                 *super().fo4_lines()]
        return [self.source_line(benches.FO4_SOURCE, "fo4_0") if line.startswith(f"{benches.FO4_SOURCE} ") else line
                for line in lines]

    def fixture_lines(self, fixture):
        lines = []
        for line in super().fixture_lines(fixture):
            words = line.split()
            if words and words[0] == fixture.load:
                lines.append(f"{fixture.load} {words[1]} 0 {{cl}}")
            elif words and words[0] in [fixture.source(pin) for pin in fixture.inputs]:
                lines.append(self.source_line(words[0], words[1]))
            else:
                lines.append(line)
        return lines

    def source_line(self, source, node):
        return (f".param {source}_0=0 {source}_1=0\n"
                f"{source} {node} 0 pwl(0 {{{source}_0}} {characterise.START:.9g} {{{source}_0}} "
                f"{{{characterise.START:.9g}+ramp}} {{{source}_1}})")

    def drive(self, levels=None, ramp=None, load=None):
        if not hasattr(self, "params"):
            self.params = {"ramp": characterise.CALIBRATION_RAMP, "cl": characterise.CALIBRATION_LOAD}
            self.params |= {f"{source}_{end}": 0.0 for source in self.applied for end in (0, 1)}
        wanted = dict(self.params)
        for source, (first, last) in (levels or {}).items():
            wanted[f"{source}_0"], wanted[f"{source}_1"] = first, last
        wanted["ramp"] = ramp or wanted["ramp"]
        wanted["cl"] = load if load is not None else wanted["cl"]
        changed = {name: value for name, value in wanted.items() if self.params[name] != value}
        self.params = wanted
        if changed:
            self.session.alterparam(**changed)


def characterised(method, folder):
    cells = [cell for cell in load_all(ROOT / "cells") if cell.name in CELLS]
    netlists = {cell.full_name: ROOT / "build" / "extracted" / f"{cell.full_name}.spice" for cell in cells}
    results, _ = method(cells, corners()["tt"], netlists, folder, 900).complete(netlists)
    return results


def tables(results):
    return {name: [{key: arc[key] for key in ("pin", "side", "input_edge", *KEYS)} for arc in result["arcs"]]
            for name, result in results.items()}


def test_alter_repeats_the_reset_method(tmp_path):
    with ProcessPoolExecutor(2) as pool:
        ours = pool.submit(characterised, characterise.Run, tmp_path / "alter")
        theirs = pool.submit(characterised, ResetRun, tmp_path / "reset")
        found, reference = ours.result(), theirs.result()
    assert found.keys() == reference.keys() == {f"dovik__{name}" for name in CELLS}
    assert failures(differences(tables(found), tables(reference))) == []
    for name, result in found.items():
        assert [entry["power_pw"] for entry in result["leakage"]] == pytest.approx(
            [entry["power_pw"] for entry in reference[name]["leakage"]], rel=1e-6)
