import copy

import numpy as np
import pytest

from dovik.characterisation.characterise import STEPS_PER_RUN
from dovik.characterisation.stepcap import (ENERGY_FLOOR_PJ, SHARE, SPOT_POINTS, StepCapError, compare_corner,
                                            differences, failures)


# The whole table of the six cells was compared at tt with python -m dovik.characterisation.stepcap; here
# the table's spot points are run at both Liberty corners, every arc of every cell.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cap_agrees_with_half_of_it(corner, tmp_path):
    scores = compare_corner(corner, STEPS_PER_RUN, tmp_path, points=list(SPOT_POINTS))
    assert set(scores) == {f"dovik__{name}" for name in ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "buf_2")}
    assert failures(scores) == []


# the comparison itself

def table(value, points=((0, 0), (6, 6))):
    found = np.full((7, 7), np.nan)
    for point in points:
        found[point] = value
    return found.tolist()


def arcs(delay=100.0, slew=10.0, energy=1e-3, charge=8e-4):
    return {"dovik__inv_1": [{"pin": "A", "side": {}, "input_edge": "rise", "delay_ns": table(delay),
                              "slew_ns": table(slew), "energy_pj": table(energy), "charge_pc": table(charge)}]}


@pytest.mark.parametrize("key, value", [("delay", 100.0), ("slew", 10.0), ("charge", 8e-4)])
@pytest.mark.parametrize("factor, fails", [(1.0049, False), (1.0051, True), (0.9951, False), (0.9949, True)])
def test_a_share_just_past_the_limit_fails_in_either_direction(key, value, factor, fails):
    moved = arcs(**{key: value * factor})
    for found, reference in ((moved, arcs()), (arcs(), moved)):
        assert bool(failures(differences(found, reference))) is fails


def test_energy_within_its_floor_passes_and_past_it_fails():
    small = 1e-4
    assert failures(differences(arcs(energy=small + 0.99 * ENERGY_FLOOR_PJ), arcs(energy=small))) == []
    assert failures(differences(arcs(energy=small + 1.01 * ENERGY_FLOOR_PJ), arcs(energy=small)))
    assert failures(differences(arcs(energy=1.0051e-2), arcs(energy=1e-2)))
    assert not failures(differences(arcs(energy=1.0049e-2), arcs(energy=1e-2)))


def test_the_worst_of_several_points_counts():
    found = arcs()
    found["dovik__inv_1"][0]["delay_ns"][6][6] = 101.0
    assert differences(found, arcs())["dovik__inv_1"]["delay_ns"] == pytest.approx(0.01)
    assert differences(arcs(), found)["dovik__inv_1"]["delay_ns"] == pytest.approx(1 / 101)


def test_points_measured_in_one_run_only_fail():
    found = arcs()
    found["dovik__inv_1"][0]["slew_ns"][3][3] = 10.0
    with pytest.raises(StepCapError, match="not measured at the same table points"):
        differences(found, arcs())


def test_garbled_or_missing_arcs_fail():
    other = arcs()
    other["dovik__inv_1"][0]["input_edge"] = "fall"
    with pytest.raises(StepCapError, match="arcs in another order"):
        differences(arcs(), other)
    with pytest.raises(StepCapError, match="1 arcs against 0"):
        differences(arcs(), {"dovik__inv_1": []})
    with pytest.raises(StepCapError, match="cells"):
        differences(arcs(), {})
    zero = copy.deepcopy(arcs(delay=0.0))
    with pytest.raises(StepCapError, match="zero"):
        differences(arcs(), zero)

