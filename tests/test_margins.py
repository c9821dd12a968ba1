import math
import re
from pathlib import Path

import numpy as np
import pytest

from dovik.study import margins
from dovik.cell import evaluate, load_all
from dovik.study.margins import (INVERTING, NON_INVERTING, Key, MarginError, Target, cell_margins, cell_record, cross_check,
                           curve_keys, find_key, find_margins, find_targets, kit_targets, least, point_check,
                           read_curve, summary, sweep_corner)
from dovik.spice.session import corners, header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
STORED = CASES / "nand2_1_sf_a.txt"
BUFFER_CURVE = CASES / "buf_2_tt_a.txt"
EXTRACTED = ROOT / "build" / "extracted"

VDD = 0.5
GRID = np.linspace(0, VDD, 501)

# A tanh curve of steepness k has a slope of (VDD/2)·k·sech²(k·(x − centre)), 10·sech² at k = 40, so the
# unity-gain points lie where cosh = √10, at centre ± acosh(√10)/40 = centre ± 45.4612 mV, and there the
# output is VDD/2 ± (VDD/2)·√0.9 = 487.1708 mV or 12.8292 mV.
STEEPNESS = 40
OFFSET = 0.0454612
HIGH = 0.4871708
LOW = 0.0128292

NAND2 = Target("nand2", ["A", "B"], {"Y": "!(A & B)"})
BUFFER = Target("buffer", ["A"], {"X": "A"})


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # the locked limits and the cell descriptions are read relative to the project root
    monkeypatch.chdir(ROOT)


def curve(centre, sense=INVERTING, steepness=STEEPNESS, grid=GRID):
    half = VDD / 2
    sign = -1 if sense == INVERTING else 1
    return grid, half + sign * half * np.tanh(steepness * (grid - centre))


# unity-gain points

def test_inverting_curve():
    found = find_margins(*curve(0.25), INVERTING)
    assert found.vil == pytest.approx(0.25 - OFFSET, abs=2e-5)
    assert found.vih == pytest.approx(0.25 + OFFSET, abs=2e-5)
    assert found.voh == pytest.approx(HIGH, abs=2e-5)
    assert found.vol == pytest.approx(LOW, abs=2e-5)
    assert found.nml == pytest.approx(0.25 - OFFSET - LOW, abs=4e-5)
    assert found.nmh == pytest.approx(HIGH - 0.25 - OFFSET, abs=4e-5)


def test_non_inverting_curve_pairs_by_its_sense():
    found = find_margins(*curve(0.23, NON_INVERTING), NON_INVERTING)
    assert found.vil == pytest.approx(0.23 - OFFSET, abs=2e-5)
    assert found.vol == pytest.approx(LOW, abs=2e-5)
    assert found.vih == pytest.approx(0.23 + OFFSET, abs=2e-5)
    assert found.voh == pytest.approx(HIGH, abs=2e-5)
    assert found.nml == pytest.approx(0.1717096, abs=4e-5)
    assert found.nmh == pytest.approx(0.2117096, abs=4e-5)


def test_buffer_takes_its_sense_from_the_function():
    key, = curve_keys(BUFFER)
    assert key.sense == NON_INVERTING
    found = cell_margins(BUFFER, {key: curve(0.25, NON_INVERTING)})
    assert found[key].least == pytest.approx(0.25 - OFFSET - LOW, abs=4e-5)


def test_coarse_grid_still_finds_the_points():
    found = find_margins(*curve(0.25, grid=np.linspace(0, VDD, 101)), INVERTING)
    assert found.vil == pytest.approx(0.25 - OFFSET, abs=5e-4)
    assert found.vih == pytest.approx(0.25 + OFFSET, abs=5e-4)


@pytest.mark.parametrize("outputs, sense, message", [
    (VDD - 0.8 * GRID, INVERTING, "no unity-gain point"),
    (curve(0.25)[1], NON_INVERTING, "no unity-gain point"),
    (curve(0.25, NON_INVERTING)[1], INVERTING, "no unity-gain point"),
    (curve(0.49)[1], INVERTING, "no high unity-gain point"),
    (curve(0.01)[1], INVERTING, "no low unity-gain point"),
], ids=["gain 0.8", "inverting read as buffer", "buffer read as inverting", "one point at the top",
        "one point at the bottom"])
def test_curve_without_two_unity_gain_points_fails(outputs, sense, message):
    with pytest.raises(MarginError, match=message):
        find_margins(GRID, outputs, sense)


def garbled(kind):
    x, y = curve(0.25)
    x, y = x.copy(), y.copy()
    if kind == "input falls":
        x[200], x[201] = x[201], x[200]
    elif kind == "input repeats":
        x[300] = x[299]
    elif kind == "nan":
        y[250] = math.nan
    elif kind == "inf":
        x[-1] = math.inf
    elif kind == "few points":
        x, y = x[::60], y[::60]
    elif kind == "lengths":
        y = y[:-1]
    elif kind == "words":
        y = ["high"] * len(x)
    return x, y


@pytest.mark.parametrize("kind, message", [
    ("input falls", "does not rise"),
    ("input repeats", "does not rise"),
    ("nan", "not finite"),
    ("inf", "not finite"),
    ("few points", "9 points, fewer than the 10"),
    ("lengths", "501 input values against 500"),
    ("words", "not made of numbers"),
])
def test_garbled_curve_fails(kind, message):
    with pytest.raises(MarginError, match=message):
        find_margins(*garbled(kind), INVERTING)


def test_unknown_sense_fails():
    with pytest.raises(MarginError, match="neither"):
        find_margins(*curve(0.25), "non_unate")


# least margin

@pytest.mark.parametrize("centre, figure, value", [(0.22, "NML", 0.1617096), (0.28, "NMH", 0.1617096)],
                         ids=["NML least", "NMH least"])
def test_least_of_one_curve(centre, figure, value):
    found = find_margins(*curve(centre), INVERTING)
    assert found.binding == figure
    assert found.least == pytest.approx(value, abs=4e-5)
    assert max(found.nml, found.nmh) == pytest.approx(0.2217096, abs=4e-5)


@pytest.mark.parametrize("centres, pin", [({"A": 0.22, "B": 0.25}, "A"), ({"A": 0.25, "B": 0.22}, "B")],
                         ids=["input A least", "input B least"])
def test_least_over_inputs(centres, pin):
    curves = {key: curve(centres[key.pin]) for key in curve_keys(NAND2)}
    key, figure, value = least(cell_margins(NAND2, curves))
    assert key.pin == pin
    assert figure == "NML"
    assert value == pytest.approx(0.1617096, abs=4e-5)


def test_least_of_nothing_fails():
    with pytest.raises(MarginError, match="no margins"):
        least({})


def test_missing_curve_fails():
    keys = curve_keys(NAND2)
    with pytest.raises(MarginError, match="no curve for input B with A high"):
        cell_margins(NAND2, {keys[0]: curve(0.25)})
    with pytest.raises(MarginError, match="no curve for input A with B high"):
        cell_margins(NAND2, {keys[0]: None, keys[1]: curve(0.25)})


def test_cell_without_input_has_no_curve():
    tap, = [cell for cell in load_all("cells") if cell.kind == "tap"]
    assert curve_keys(tap) == []
    with pytest.raises(MarginError, match="no input, so no transfer curve"):
        cell_margins(tap, {})


def test_every_side_state_that_moves_the_output():
    aoi21 = Target("aoi21", ["A1", "A2", "B1"], {"Y": "!((A1 & A2) | B1)"})
    found = [(key.pin, dict(key.side)) for key in curve_keys(aoi21)]
    assert found == [("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}), ("B1", {"A1": 0, "A2": 0}),
                     ("B1", {"A1": 0, "A2": 1}), ("B1", {"A1": 1, "A2": 0})]


# summary over corners

@pytest.mark.parametrize("values, corner", [({"tt": 0.14, "fs": 0.03}, "fs"), ({"tt": 0.03, "fs": 0.14}, "tt")],
                         ids=["fs least", "tt least"])
def test_binding_corner(values, corner):
    figures = {name: {"dovik__inv_1": (value, {"pin": "A"}), "dovik__tap_1": (None, None)}
               for name, value in values.items()}
    found = summary(figures, ["tt", "fs"])
    assert found["cells"]["dovik__inv_1"]["binding_corner"] == corner
    assert found["cells"]["dovik__inv_1"]["least_v"] == 0.03
    assert found["cells"]["dovik__tap_1"]["binding_corner"] is None


# cells of the kit

def test_kit_function_from_its_liberty():
    target, = kit_targets(["sky130_fd_sc_hd__a21oi_1"])
    assert target.inputs == ["A1", "A2", "B1"]
    (output, function), = target.outputs.items()
    assert output == "Y"
    for bits in range(8):
        values = {"A1": bits & 1, "A2": bits >> 1 & 1, "B1": bits >> 2 & 1}
        assert evaluate(function, values) == (not ((values["A1"] and values["A2"]) or values["B1"]))


def test_kit_cell_missing_from_liberty_fails():
    with pytest.raises(MarginError, match="no cell sky130_fd_sc_hd__nokit_1"):
        kit_targets(["sky130_fd_sc_hd__nokit_1"])


def test_kit_cell_without_function_fails(tmp_path):
    path = tmp_path / "nofunction.lib"
    path.write_text('library (nokit) {\n cell ("sky130_fd_sc_hd__inv_1") {\n  pin ("A") { direction : "input"; }\n'
                    '  pin ("Y") { direction : "output"; }\n }\n}\n')
    with pytest.raises(MarginError, match="output Y has no function"):
        kit_targets(["sky130_fd_sc_hd__inv_1"], path)


def test_unknown_cell_fails():
    with pytest.raises(MarginError, match="neither a cell of the library nor one of the kit"):
        find_targets(["dovik__nokit_1"])


# the stored sf case

def stored_margins():
    stored = read_curve(STORED)
    target, = find_targets([stored.cell])
    key = find_key(target, stored.pin, stored.side)
    return stored, key


def test_stored_sf_case():
    stored, key = stored_margins()
    assert stored.corner == "sf"
    assert len(stored.inputs) == 501
    found = find_margins(stored.inputs, stored.outputs, key.sense, str(STORED))
    assert found.nml > 0 and found.nmh > 0, (f"stored sf case {stored.cell} {key.label}: NML {found.nml * 1e3:.2f} mV, "
                                             f"NMH {found.nmh * 1e3:.2f} mV; both must be positive")


@pytest.mark.parametrize("rows, positive", [(141, True), (142, False)])
def test_stored_case_moved_just_past_zero(rows, positive):
    stored, key = stored_margins()
    outputs = stored.outputs[rows:] + [stored.outputs[-1]] * rows
    found = find_margins(stored.inputs, outputs, key.sense)
    assert (found.nml > 0) is positive
    assert abs(found.nml) < 1e-3


# the stored buf_2 curve, a real tt run: the low unity-gain point pairs with VOL and the high one with VOH

def test_stored_buffer_curve_pairs_by_its_sense():
    stored = read_curve(BUFFER_CURVE)
    target, = find_targets([stored.cell])
    key = find_key(target, stored.pin, stored.side)
    assert (stored.cell, stored.corner, key.sense) == ("dovik__buf_2", "tt", NON_INVERTING)
    found = find_margins(stored.inputs, stored.outputs, key.sense, str(BUFFER_CURVE))
    # Around VIL the gain roughly doubles from one 1 mV step to the next (0.821 at 0.2885 V, 1.564 at 0.2895 V),
    # so on the logarithm of the gain the crossing lies ln(1/0.821)/ln(1.564/0.821) = 0.31 mV above 0.2885 V.
    assert found.vil == pytest.approx(0.2885 + 0.31e-3, abs=1e-5)
    assert (found.vih, found.vol, found.voh) == pytest.approx((0.30094, 0.00167, 0.49823), abs=1e-5)
    assert found.nml == pytest.approx(found.vil - found.vol) and found.nmh == pytest.approx(found.voh - found.vih)
    assert found.vol < found.vil < found.vih < found.voh


def test_stored_buffer_curve_read_as_inverting_fails():
    stored = read_curve(BUFFER_CURVE)
    with pytest.raises(MarginError, match="no unity-gain point"):
        find_margins(stored.inputs, stored.outputs, INVERTING, str(BUFFER_CURVE))


@pytest.mark.parametrize("text, message", [
    (None, "no stored curve"),
    ("0 0.5\n", "first line does not name"),
    ("# dovik__nand2_1 input A, side B=1, at sf (0.5 V, 25 C), made by this test\n0 0.5\n0.001 high\n", "not a pair of numbers"),
    ("# dovik__nand2_1 input A, side B=1, at sf (0.5 V, 25 C), made by this test\n0 0.5 0.1\n", "not a pair of numbers"),
    ("# dovik__nand2_1 input A, side B=high, at sf (0.5 V, 25 C), made by this test\n0 0.5\n", "not PIN=0 or PIN=1"),
], ids=["missing", "no first line", "word", "three columns", "side level"])
def test_garbled_stored_curve_fails(tmp_path, text, message):
    path = tmp_path / "case.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MarginError, match=message):
        read_curve(path)


# second computation at each VIL and VIH

SECOND = Key("A", (("B", 1),), INVERTING)


@pytest.mark.parametrize("gain, output, passes", [
    (-1.0, 0.480, True), (-1.049, 0.480, True), (-1.051, 0.480, False), (-0.951, 0.480, True), (-0.949, 0.480, False),
    (1.0, 0.480, False), (-1.0, 0.4849, True), (-1.0, 0.4851, False), (-1.0, 0.4751, True), (-1.0, 0.4749, False),
])
def test_point_check_limits(gain, output, passes):
    assert point_check("nand2", SECOND, "VIL", 0.25, 0.480, output, gain).passed is passes


def test_point_check_of_a_buffer_wants_a_positive_gain():
    key = Key("A", (), NON_INVERTING)
    assert point_check("buffer", key, "VIH", 0.3, 0.48, 0.48, 1.02).passed
    assert not point_check("buffer", key, "VIH", 0.3, 0.48, 0.48, -1.02).passed


def test_point_check_of_nan_fails():
    with pytest.raises(MarginError, match="gain nan is not a finite number"):
        point_check("nand2", SECOND, "VIL", 0.25, 0.48, 0.48, math.nan)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """One session sweeping inv_1, nand2_1 and the kit's inv_1 at tt, shared by the tests below."""
    folder = tmp_path_factory.mktemp("margins")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        targets = find_targets(["dovik__inv_1", "dovik__nand2_1", "sky130_fd_sc_hd__inv_1"])
        netlists = {target.full_name: EXTRACTED / f"{target.full_name}.spice" for target in targets}
        return targets, netlists, sweep_corner(corners()["tt"], targets, netlists, folder / "sweep"), folder


def test_margins_hold_at_each_vil_and_vih(swept):
    targets, netlists, result, folder = swept
    ours = targets[:2]
    checks = cross_check(corners()["tt"], ours, netlists, result.margins, folder / "points")
    assert len(checks) == 2 * (1 + 2)
    assert {check.point for check in checks} == {"VIL", "VIH"}
    failures = [str(check) for check in checks if not check.passed]
    assert not failures, "\n".join(failures)


def test_sweep_record(swept):
    targets, netlists, result, _ = swept
    inverter = targets[0]
    record = cell_record(inverter, result, netlists[inverter.full_name])
    curve_entry, = record["curves"]
    assert len(curve_entry["input_v"]) == len(curve_entry["output_v"]) == 501
    assert record["binding"] == {"pin": "A", "side": {}, "figure": "NMH"}
    assert record["min_margin_v"] == pytest.approx(curve_entry["nmh_v"])
    assert 0.05 < record["min_margin_v"] < 0.25
    tap, = [cell for cell in load_all("cells") if cell.kind == "tap"]
    assert cell_record(tap, result, None)["min_margin_v"] is None


def test_sweep_keeps_its_session_usage(swept):
    _, _, result, _ = swept
    assert set(result.usage) == {"cpu_s", "peak_mb"}
    assert result.usage["cpu_s"] > 0 and result.usage["peak_mb"] > 0


# the signoff bench

@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    header_path = tmp_path / "header.spice"
    header_path.write_text("\n".join(header(corners()["tt"])) + "\n")
    folder = tmp_path / "bench"
    folder.mkdir()
    values = {"SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(EXTRACTED / "dovik__inv_1.spice"),
              "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "0.5", "SIGNOFF_CORNER": "tt"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_bench_prints_one_figure(bench_environment, swept, capsys):
    assert margins.main(["bench", "--cell", "dovik__inv_1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = [line for line in printed if "=" in line]
    assert len(figures) == 1
    name, value = (word.strip() for word in figures[0].split("="))
    assert name == "min_margin"
    _, _, result, _ = swept
    key, _, expected = least(result.margins["dovik__inv_1"])
    assert float(value) == pytest.approx(expected, abs=5e-5)


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_NETLIST": "build/extracted/dovik__nokit_1.spice"}, "SIGNOFF_NETLIST: no file"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR not set"),
    ({"SIGNOFF_VDD": "half"}, "is not a number"),
    ({"SIGNOFF_NETLIST": str(EXTRACTED / "dovik__nand2_1.spice")}, "no subcircuit dovik__inv_1"),
], ids=["no netlist variable", "no netlist file", "no folder variable", "vdd word", "other cell's netlist"])
def test_bench_without_its_inputs_fails(bench_environment, monkeypatch, capsys, change, message):
    for name, value in change.items():
        if value is None:
            monkeypatch.delenv(name)
        else:
            monkeypatch.setenv(name, value)
    assert margins.main(["bench", "--cell", "dovik__inv_1"]) == 1
    out, error = capsys.readouterr()
    assert message in error
    assert "min_margin" not in out


def test_bench_on_an_ngspice_error_fails(bench_environment, tmp_path, capsys):
    Path(bench_environment["SIGNOFF_HEADER"]).write_text('.include "nokit/models.spice"\n.param vdd=0.5\n')
    assert margins.main(["bench", "--cell", "dovik__inv_1"]) == 1
    out, error = capsys.readouterr()
    assert re.search(r"ngspice said .*include file", error)
    assert "min_margin" not in out


def test_bench_of_a_cell_without_input_fails(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED / "dovik__tap_1.spice"))
    assert margins.main(["bench", "--cell", "dovik__tap_1"]) == 1
    assert "no input, so no transfer curve" in capsys.readouterr().err
