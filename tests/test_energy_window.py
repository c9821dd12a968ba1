from pathlib import Path

import pytest

from dovik.spice.session import corners
from dovik.study import testbed

ROOT = Path(__file__).resolve().parent.parent
CELL = "dovik__nor3_1"

WINDOW_MISS = ("miss:energy-window-nor3_1: the testbed takes leakage out of E_sw as the supply current at the stop "
               "times the time after the output's 50% point, and nor3_1's supply current is still falling at 2 us, "
               "so its E_sw read at a 4 us stop is 0.45% higher (the energy of input C rising, 0.103 fJ, by 13%)")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def energies(folder, stop):
    gate, = testbed.our_gates(ROOT / "cells", ROOT / "build" / "extracted", [CELL])
    records, _, stats = testbed.run([gate], corners()["tt"], folder, stop, fanouts=(4,))
    assert stats["stop_s"] == stop
    return {(record["pin"], record["input_edge"]): record["energy_fj"] for record in records[CELL]}


# Switching energy belongs to the cell, not to how long the session ran, so a longer stop must not move it.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=WINDOW_MISS)
def test_switching_energy_does_not_follow_the_stop(tmp_path):
    short = energies(tmp_path / "short", 2e-6)
    long = energies(tmp_path / "long", 4e-6)
    assert short.keys() == long.keys()
    assert switching(long) == pytest.approx(switching(short), rel=1e-3)


def switching(found):
    """E_sw as the tuner takes it: each input's rise and fall averaged, then the mean over the inputs."""
    pins = sorted({pin for pin, _ in found})
    return sum((found[pin, "rise"] + found[pin, "fall"]) / 2 for pin in pins) / len(pins)


def test_switching_by_hand():
    found = {("A", "rise"): 1.0, ("A", "fall"): 3.0, ("B", "rise"): 0.0, ("B", "fall"): 8.0}
    assert switching(found) == pytest.approx(3.0)
