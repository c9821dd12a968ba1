from pathlib import Path

import pytest

from dovik.spice.session import corners
from dovik.study import testbed

ROOT = Path(__file__).resolve().parent.parent
CELL = "dovik__nor3_1"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def energies(folder, stop):
    gate, = testbed.our_gates(ROOT / "cells", ROOT / "build" / "extracted", [CELL])
    records, _, stats = testbed.run([gate], corners()["tt"], folder, stop, fanouts=(4,))
    assert stats["stop_s"] == stop
    found = {(record["pin"], record["input_edge"]): record["energy_fj"] for record in records[CELL]}
    return found, {record["window_s"] for record in records[CELL]}


# Switching energy belongs to the cell, not to how long the session ran, so a longer stop must not move it.
# nor3_1's inner pfet nodes reach their leakage level microseconds after its output has settled.
def test_switching_energy_does_not_follow_the_stop(tmp_path):
    short, short_window = energies(tmp_path / "short", 2e-6)
    long, long_window = energies(tmp_path / "long", 4e-6)
    assert short_window == long_window == {2e-6}
    assert short.keys() == long.keys()
    assert switching(long) == pytest.approx(switching(short), rel=1e-3)


def switching(found):
    """E_sw as the tuner takes it: each input's rise and fall averaged, then the mean over the inputs."""
    pins = sorted({pin for pin, _ in found})
    return sum((found[pin, "rise"] + found[pin, "fall"]) / 2 for pin in pins) / len(pins)


def test_switching_by_hand():
    found = {("A", "rise"): 1.0, ("A", "fall"): 3.0, ("B", "rise"): 0.0, ("B", "fall"): 8.0}
    assert switching(found) == pytest.approx(3.0)
