import math

import pytest

from dovik.tuning.workload import Workload, WorkloadError, read_workload

STUDY = dict(stages=6, fanout=4, fo4_per_cycle=10, system_multiple=100, corner="tt", delay_cap=1.0,
             margin_floor_mv=1.0)


def test_the_study_workload():
    assert read_workload().describe() == STUDY


def test_fanout_of_one_cell():
    workload = read_workload()
    assert workload.for_cell("buf_2").fanout == 8
    assert workload.for_cell("inv_4").describe() == STUDY
    assert workload.for_cell("buf_2").describe() == STUDY | {"fanout": 8}


def test_energy_per_operation_by_hand():
    workload = Workload(**STUDY)
    # d = 120 ns, E_sw = 1.2 fJ, P_leak = 2.0 pW, FO4 = 126 ns, and a start that leaks 2.2 pW
    system = workload.system_leakage_pw(2.2)
    assert system == pytest.approx(100 * 6 * 2.2)
    cycle = 6 * 120 + 10 * 126
    assert workload.cycle_ns(120, 126) == pytest.approx(cycle)
    expected = 6 * 1.2 + cycle * 1e-9 * (6 * 2.0 + 1320) * 1e-12 / 1e-15
    assert workload.energy_fj(120, 1.2, 2.0, 126, system) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(9.83736, rel=1e-6)


def own_leakage_energy(workload, delay, switching, leakage, fo4):
    """The rejected formula: the system leaks m times the candidate's own path."""
    cycle = workload.cycle_ns(delay, fo4)
    return workload.stages * switching + cycle * (1 + workload.system_multiple) * workload.stages * leakage * 1e-6


@pytest.mark.parametrize("order", ["start first", "faster first"])
def test_fixed_system_leakage_flips_the_choice(order):
    # a candidate 4.9% faster with 10% more leakage and the same switching energy
    workload = Workload(**STUDY)
    start = {"delay": 167.0, "switching": 1.3, "leakage": 2.0}
    faster = {"delay": 167.0 * 0.951, "switching": 1.3, "leakage": 2.2}
    pair = [start, faster] if order == "start first" else [faster, start]
    system = workload.system_leakage_pw(start["leakage"])
    fixed = [workload.energy_fj(c["delay"], c["switching"], c["leakage"], 126.0, system) for c in pair]
    own = [own_leakage_energy(workload, c["delay"], c["switching"], c["leakage"], 126.0) for c in pair]
    best_fixed = pair[fixed.index(min(fixed))]
    best_own = pair[own.index(min(own))]
    assert best_fixed is faster
    assert best_own is start


def test_other_multiple_and_no_delay_cap():
    workload = read_workload(delay_cap=None, margin_floor_mv=60.0).with_multiple(10)
    assert (workload.delay_cap, workload.margin_floor_mv, workload.system_multiple) == (None, 60.0, 10)


@pytest.mark.parametrize("text, message", [
    ("stages = 6\ncorner = \"tt\"\n", "no fanout"),
    ('stages = 6.5\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\n', "stages = 6.5 is not a whole number"),
    ('stages = 0\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\n', "stages = 0 is not positive"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = -1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\n', "system_multiple = -1 is negative"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 0\n'
     'margin_floor_mv = 1\n', "delay_cap = 0 is not positive"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\nseed = 3\n', "unknown key seed"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = "ten"\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\n', "fo4_per_cycle = 'ten' is not a number"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\n[fanout_by_cell]\nbuf_2 = 0\n', "buf_2 = 0 is not positive"),
    ('stages = 6\nfanout = 4\nfo4_per_cycle = 10\nsystem_multiple = 1\ncorner = "tt"\ndelay_cap = 1\n'
     'margin_floor_mv = 1\nfanout_by_cell = 8\n', "fanout_by_cell is not a table"),
    ("stages = [6\n", "Unclosed array"),
], ids=["missing key", "fraction", "zero", "negative", "zero cap", "stray key", "word", "zero fanout", "not a table",
        "garbled"])
def test_bad_workload_fails(tmp_path, text, message):
    path = tmp_path / "workload.toml"
    path.write_text(text)
    with pytest.raises(WorkloadError, match=message):
        read_workload(path)


def test_missing_workload_fails(tmp_path):
    with pytest.raises(WorkloadError, match="no workload file"):
        read_workload(tmp_path / "none.toml")
    with pytest.raises(WorkloadError, match="unknown workload setting"):
        read_workload(seed=3)
    assert math.isfinite(read_workload().energy_fj(1, 1, 1, 1, 1))
