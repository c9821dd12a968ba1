from pathlib import Path

import numpy as np
import pytest

from dovik.cell import load_cell
from dovik.characterisation.characterise import CharacterisationError, partners
from dovik.spice.benches import Fixture, arcs
from dovik.study.testbed import Case, Gate, StudyError, cases_of, energy_window, on_grid, partner_cases

ROOT = Path(__file__).resolve().parent.parent
NOR2 = Gate("dovik__nor2_1", "dovik", ("A", "B"), "Y", "!(A|B)", ROOT / "build/extracted/dovik__nor2_1.spice")


def fixtures(name):
    cell = load_cell(ROOT / "cells" / f"{name}.py")
    ports = [*cell.inputs, "VGND", "VNB", "VPB", "VPWR", "Y"]
    return [Fixture(index, cell.full_name, ports, list(cell.inputs), arc.output, arc)
            for index, arc in enumerate(arcs(cell))]


# twins in the characterisation circuit

def test_every_arc_is_paired_with_its_other_edge():
    found = fixtures("aoi21_1")
    pairs = partners(found)
    assert len(pairs) == len(found) == 10
    for fixture in found:
        twin = pairs[fixture.index]
        assert (twin.arc.pin, twin.arc.side) == (fixture.arc.pin, fixture.arc.side)
        assert {twin.arc.input_edge, fixture.arc.input_edge} == {"rise", "fall"}
        assert pairs[twin.index] is fixture


def test_an_arc_without_its_other_edge_fails():
    found = fixtures("nand2_1")
    lone = [fixture for fixture in found if not (fixture.arc.pin == "B" and fixture.arc.input_edge == "fall")]
    with pytest.raises(CharacterisationError, match="B: the rise arc has no fall arc"):
        partners(lone)


# twins in the study testbed

def test_every_case_is_paired_at_its_own_fanout():
    cases = cases_of([NOR2], fanouts=(1, 4))
    twins = partner_cases(cases)
    for case in cases:
        twin = twins[case.index]
        assert (twin.pin, twin.side, twin.fanout) == (case.pin, case.side, case.fanout)
        assert twin.input_edge != case.input_edge


def test_a_case_without_its_other_edge_fails():
    cases = [case for case in cases_of([NOR2], fanouts=(4,)) if not (case.pin == "A" and case.input_edge == "rise")]
    with pytest.raises(StudyError, match="A .* fanout 4 input fall: no case with the input rise"):
        partner_cases(cases)


# the energy window

def pair():
    rise = Case(0, NOR2, "A", (("B", 0),), 4, "rise", "fall")
    fall = Case(1, NOR2, "A", (("B", 0),), 4, "fall", "rise")
    return rise, fall


def waveforms(fall_settles, rise_settles, stop=8e-6):
    """Outputs of the pair, each ending on its rail at the time given and 10% short of it before."""
    time = np.linspace(0, stop, 801)
    falling = np.where(time < fall_settles, 0.05, 0.001)
    rising = np.where(time < rise_settles, 0.45, 0.499)
    # each case's second stage moves the other way and settles with it
    return {"time": time, "v(s0_3)": falling, "v(s0_4)": 0.5 - falling, "v(s1_3)": rising, "v(s1_4)": 0.5 - rising}


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_window_is_the_first_grid_time_every_output_has_settled(first, second):
    assert energy_window(waveforms(first, second), pair(), 0.5) == pytest.approx(4e-6)
    early = min(first, second)
    assert energy_window(waveforms(early, early), pair(), 0.5) == pytest.approx(2e-6)


def test_window_past_the_run_fails():
    with pytest.raises(StudyError, match="still moving at the end of the run"):
        energy_window(waveforms(1e-6, 9e-6), pair(), 0.5)


@pytest.mark.parametrize("stop, grid", [(1e-6, 2e-6), (2e-6, 2e-6), (2.1e-6, 4e-6), (16e-6, 16e-6), (17e-6, 32e-6)])
def test_stops_on_the_window_grid(stop, grid):
    assert on_grid(stop) == pytest.approx(grid)


@pytest.mark.parametrize("stop", [0.0, -1e-6])
def test_stop_not_positive_fails(stop):
    with pytest.raises(StudyError, match="not positive"):
        on_grid(stop)
