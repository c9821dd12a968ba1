import json
import math
from pathlib import Path

import numpy as np
import pytest

from dovik.study import margins
from dovik.study import testbed as study
from dovik.cell import evaluate
from dovik.layout import template
from dovik.spice import waves
from dovik.spice.benches import include_lines
from dovik.spice.second import (Parameters, gate_capacitance, liberty_capacitance, net_capacitors, read_liberty,
                                read_measures, spice_number, subcircuit)
from dovik.spice.session import Session, corners
from dovik.study.testbed import FANOUTS, Case, Gate, StudyError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
STUDY = ROOT / "build/study/tt"
LIBERTY = ROOT / "build/liberty/dovik_tt_025C_0v50.lib"
CASES = ROOT / "tests/cases/study"

# Two separate runs at H = 1 and 6 put g and p of each edge within 0.8% of the study's least-squares
# figures for inv_1 and nand2_1, and the hand line at H = 4 within 0.4% of the study's FO4. The rise and
# fall figures differ by 14% (inv_1) and 28% (nand2_1), so 5% still fails a swap of the edges or a factor
# of 2, and leaves room for the copies drawn out to two levels where the study mirrors every level.
FIT_TOLERANCE = 0.05

# At 0.5 V both devices of inv_1 are below threshold, so the device that is turning off carries a current
# that falls by e for every n*kT/q (about 35 mV) of input swing. Over an input ramp as long as the output's
# own transition it passes of the order of n*kT/q / VDD, about 7%, of the charge the other device delivers,
# and we allow 10% for it on top of the capacitance.
SHORT_CIRCUIT = 0.10


def study_result(cell):
    path = STUDY / f"{cell}.json"
    assert path.is_file(), f"{path}: run python -m dovik.study.testbed first"
    return json.loads(path.read_text())


# records of made-up delays

def line(g, p, tau=2.0, spread=0.1, fanouts=FANOUTS):
    """Rise and fall delays on g*H + p in tau, rise below and fall above by the same share."""
    return {fanout: (tau * (g * fanout + p) * (1 - spread), tau * (g * fanout + p) * (1 + spread)) for fanout in fanouts}


def records(delays, energy=(3.0, -0.1)):
    found = []
    for (pin, side), fanouts in delays.items():
        for fanout, pair in fanouts.items():
            for edge, delay, joules in zip(("rise", "fall"), pair, energy):
                found.append({"pin": pin, "side": dict(side), "fanout": fanout,
                              "input_edge": "fall" if edge == "rise" else "rise", "output_edge": edge,
                              "delay_ns": delay, "energy_fj": joules})
    return found


# fit

def test_fit_through_exact_points():
    found = study.cell_figures(records({("A", ()): line(1.7, 2.3, tau=3.0)}), 3.0)
    assert found["g"] == pytest.approx(1.7, rel=1e-12)
    assert found["p"] == pytest.approx(2.3, rel=1e-12)
    assert all(abs(value) < 1e-12 for value in found["fit"]["average"]["residuals_ns"].values())
    assert found["fit"]["rise"]["slope_ns"] == pytest.approx(3.0 * 1.7 * 0.9, rel=1e-12)
    assert found["fit"]["fall"]["intercept_ns"] == pytest.approx(3.0 * 2.3 * 1.1, rel=1e-12)


def test_fit_residuals_of_a_bent_line():
    found = study.fit({1: 1.0, 2: 2.0, 4: 4.0, 6: 7.0})
    assert sum(found["residuals_ns"].values()) == pytest.approx(0, abs=1e-12)
    assert found["residuals_ns"][6] > 0 > found["residuals_ns"][4]


@pytest.mark.parametrize("fanouts", [(1, 4, 6), (2, 4, 6), (1, 2, 4), (1, 2, 3, 4, 6), (1, 2, 5, 6)])
def test_fit_with_a_missing_or_stray_fanout_fails(fanouts):
    with pytest.raises(StudyError, match="fanouts 1, 2, 4, 6"):
        study.fit({fanout: 2.0 * fanout + 1 for fanout in fanouts})
    if 4 in fanouts:
        with pytest.raises(StudyError, match="fanouts 1, 2, 4, 6"):
            study.cell_figures(records({("A", ()): line(1, 1, fanouts=fanouts)}), 2.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "12.0"])
def test_fit_with_a_non_finite_delay_fails(bad):
    delays = {1: 3.0, 2: 5.0, 4: 9.0, 6: bad}
    with pytest.raises(StudyError, match="not a finite number"):
        study.fit(delays)
    entries = records({("A", ()): line(1, 1)})
    entries[-1]["delay_ns"] = bad
    with pytest.raises(StudyError, match="not a finite number"):
        study.cell_figures(entries, 2.0)


def test_missing_edge_or_repeated_record_fails():
    entries = records({("A", ()): line(1, 1)})
    with pytest.raises(StudyError, match="only the rise edge"):
        study.cell_figures([entry for entry in entries if not (entry["fanout"] == 2 and entry["output_edge"] == "fall")], 2.0)
    with pytest.raises(StudyError, match="measured twice"):
        study.cell_figures(entries + entries[:1], 2.0)


def test_tau_must_be_positive():
    for tau in (0.0, -1.0, math.nan):
        with pytest.raises(StudyError):
            study.cell_figures(records({("A", ()): line(1, 1)}), tau)


# worst input and slowest side state

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_input_in_either_order(order):
    slow, fast = line(1.4, 2.0), line(1.1, 2.0)
    delays = {("A", (("B", 1),)): slow, ("B", (("A", 1),)): fast}
    if order == "worst last":
        delays = {("A", (("B", 1),)): fast, ("B", (("A", 1),)): slow}
    found = study.cell_figures(records(delays), 2.0)
    assert found["pin"] == ("A" if order == "worst first" else "B")
    assert found["g"] == pytest.approx(1.4, rel=1e-12)


def test_worst_input_is_taken_at_fanout_4():
    # A is slower at H = 1 and 2, B at H = 4 and 6
    delays = {("A", ()): line(0.5, 4.0), ("B", ()): line(1.5, 0.5)}
    found = study.cell_figures(records(delays), 2.0)
    assert found["pin"] == "B"
    assert (found["g"], found["p"]) == (pytest.approx(1.5), pytest.approx(0.5))


@pytest.mark.parametrize("slowest", [0, 2])
def test_slowest_side_state_in_either_order(slowest):
    sides = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    delays = {("B1", side): line(1.2 if index == slowest else 1.0, 2.0) for index, side in enumerate(sides)}
    delays[("A1", (("A2", 1), ("B1", 0)))] = line(0.8, 2.0)
    found = study.cell_figures(records(delays), 2.0)
    assert found["pin"] == "B1"
    assert found["side"] == dict(sides[slowest])
    assert found["g"] == pytest.approx(1.2)
    chosen = [state for state in found["side_states"] if state["slowest"]]
    assert [(state["pin"], state["side"]) for state in chosen] == [("B1", dict(sides[slowest])),
                                                                    ("A1", {"A2": 1, "B1": 0})]


def test_energy_is_the_mean_of_both_edges_of_the_worst_input():
    delays = {("A", ()): line(1.0, 1.0), ("B", ()): line(1.3, 1.0)}
    entries = records(delays)
    for entry in entries:
        entry["energy_fj"] = {("B", 4, "rise"): 2.0, ("B", 4, "fall"): 0.2}.get(
            (entry["pin"], entry["fanout"], entry["output_edge"]), 50.0)
    found = study.cell_figures(entries, 2.0)
    assert found["energy_fj"] == pytest.approx(1.1)
    assert (found["energy_rise_fj"], found["energy_fall_fj"]) == (2.0, 0.2)


# the delay-against-fanout table that the plots read

def measured(entries, pin, side):
    """Rise and fall delay by fanout, straight from the records of one pin and side state."""
    found = {}
    for entry in entries:
        if entry["pin"] == pin and entry["side"] == side:
            found.setdefault(entry["fanout"], {})[entry["output_edge"]] = entry["delay_ns"]
    return found


def test_delay_table_keeps_both_edges_at_every_fanout():
    entries = records({("A", (("B", 1),)): line(1.2, 2.0), ("B", (("A", 1),)): line(1.6, 2.5, spread=0.2)})
    found = study.cell_figures(entries, 2.0)
    expected = measured(entries, "B", {"A": 1})
    assert sorted(expected) == list(FANOUTS)
    assert all(pair["rise"] != pair["fall"] for pair in expected.values())
    for fanout, pair in expected.items():
        assert found["delay_ns"][str(fanout)]["rise"] == pair["rise"]
        assert found["delay_ns"][str(fanout)]["fall"] == pair["fall"]
    assert study.delays_by_fanout(found) == expected


def test_built_delay_tables_match_their_measurements():
    for ours, theirs in study.PAIRS:
        for cell in (ours, theirs):
            result = study_result(cell)
            worst = result["worst"]
            expected = measured(result["measurements"], worst["pin"], worst["side"])
            assert sorted(expected) == list(FANOUTS), cell
            assert study.delays_by_fanout(worst, cell) == expected, cell


@pytest.mark.parametrize("garble, message", [
    (lambda table: table["4"].pop("fall"), "fanout 4 has no fall delay"),
    (lambda table: table["1"].pop("rise"), "fanout 1 has no rise delay"),
    (lambda table: table["2"].update(fall="slow"), "fall delay at fanout 2: 'slow' is not a finite number"),
    (lambda table: table.update(four=table.pop("4")), "entry 'four' is not a fanout"),
    (lambda table: table.clear(), "no delay_ns table"),
], ids=["no fall", "no rise", "word", "stray key", "empty"])
def test_delay_table_with_a_lost_edge_or_garbled_entry_fails(garble, message):
    found = study.cell_figures(records({("A", ()): line(1, 1)}), 2.0)
    garble(found["delay_ns"])
    with pytest.raises(StudyError, match=message):
        study.delays_by_fanout(found)
    with pytest.raises(StudyError, match="no delay_ns table"):
        study.delays_by_fanout({"pin": "A"})


def test_highest_leakage_in_either_order():
    low, high = {"when": "A", "power_pw": 0.1}, {"when": "!A", "power_pw": 4.2}
    assert study.highest_leakage([low, high]) is high
    assert study.highest_leakage([high, low]) is high
    with pytest.raises(StudyError, match="no leakage state"):
        study.highest_leakage([])


def test_fo4_tau_and_figures_relative_to_the_inverter():
    inverter = Gate("dovik__inv_1", study.OURS, ("A",), "Y", "!A", Path("none"))
    nand = Gate("dovik__nand2_1", study.OURS, ("A", "B"), "Y", "!(A&B)", Path("none"))
    inverter_delays = {fanout: (4.0 + 1.5 * fanout, 6.0 + 1.5 * fanout) for fanout in FANOUTS}
    entries = {inverter.name: records({("A", ()): inverter_delays}, energy=(2.0, 0.0)),
               nand.name: records({("A", (("B", 1),)): line(1.3, 1.9, tau=2.2)}, energy=(3.0, 0.0))}
    leakage = {inverter.name: [{"when": "!A", "power_pw": 0.5}, {"when": "A", "power_pw": 4.0}],
               nand.name: [{"when": "A&B", "power_pw": 8.0}, {"when": "!A&!B", "power_pw": 0.1}]}
    figures, libraries = study.library_figures([inverter, nand], entries, leakage)
    assert libraries[study.OURS]["fo4_ns"] == pytest.approx(11.0)
    assert libraries[study.OURS]["tau_ns"] == pytest.approx(2.2)
    assert figures[nand.name]["g"] == pytest.approx(1.3) and figures[nand.name]["p"] == pytest.approx(1.9)
    assert figures[inverter.name]["g"] == pytest.approx(1.5 / 2.2)
    assert figures[inverter.name]["p"] == pytest.approx(5.0 / 2.2)
    assert figures[nand.name]["energy_relative"] == pytest.approx(1.5)
    assert figures[nand.name]["leakage_relative"] == pytest.approx(2.0)
    assert figures[nand.name]["leakage_state"] == "A&B"
    assert figures[inverter.name]["energy_relative"] == figures[inverter.name]["leakage_relative"] == 1.0


def test_library_without_its_inverter_fails():
    nand = Gate("dovik__nand2_1", study.OURS, ("A", "B"), "Y", "!(A&B)", Path("none"))
    with pytest.raises(StudyError, match="need dovik__inv_1"):
        study.library_figures([nand], {nand.name: records({("A", ()): line(1, 1)})}, {nand.name: []})


def test_output_that_never_switches_fails():
    gate, = study.our_gates(ROOT / "cells", EXTRACTED, ["dovik__inv_1"])
    bench = object.__new__(study.Study)
    bench.vdd = 0.5
    bench.cases = [Case(0, gate, "A", (), 1, "rise", "fall"), Case(1, gate, "A", (), 1, "fall", "rise")]
    table = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(s0_2)": [0.0, 0.1, 0.4, 0.5], "v(s0_3)": [0.5, 0.5, 0.45, 0.4],
             "v(s0_4)": [0.0] * 4, "i(vd0)": [-1e-12] * 4,
             "v(s1_2)": [0.5, 0.4, 0.1, 0.0], "v(s1_3)": [0.0, 0.1, 0.4, 0.5], "v(s1_4)": [0.5] * 4, "i(vd1)": [-1e-12] * 4}
    with pytest.raises(StudyError, match="dovik__inv_1 A .* the output never crosses"):
        bench.measure(table)


# cells, netlists and the kit's Liberty

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.our_gates(ROOT / "cells", tmp_path)
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.kit_gates(tmp_path)
    assert study.main(["--cells", str(ROOT / "cells"), "--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    message = capsys.readouterr().err
    assert message.startswith("study: ") and "no extracted netlist" in message
    assert message.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_kit_cell_not_in_the_kits_liberty_fails():
    with pytest.raises(StudyError, match="0 cells named sky130_fd_sc_hd__nokit_1"):
        study.kit_gates(EXTRACTED, names=["sky130_fd_sc_hd__nokit_1"])


def test_unknown_kit_fails(capsys):
    with pytest.raises(StudyError, match="no process kit nokit"):
        study.kit_gates(EXTRACTED, kit="nokit")
    assert study.main(["--kit", "nokit", "--out", "unused"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert study.main(["--corners", "nokit", "--out", "unused"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_kit_functions_match_ours():
    ours = study.our_gates(ROOT / "cells", EXTRACTED)
    theirs = study.kit_gates(EXTRACTED)
    assert [gate.name for gate in theirs] == [kit for _, kit in study.PAIRS]
    for mine, kit in zip(ours, theirs):
        assert sorted(mine.inputs) == sorted(kit.inputs), kit.name
        for state in study.benches.states(mine):
            assert evaluate(mine.function, state) == evaluate(kit.function, state), (kit.name, state)


# buf_2, the one non-inverting cell

def test_new_cells_and_their_kit_cells_are_paired():
    assert study.PAIRS[5:] == (("dovik__nand3_1", "sky130_fd_sc_hd__nand3_1"), ("dovik__nor3_1", "sky130_fd_sc_hd__nor3_1"),
                               ("dovik__aoi22_1", "sky130_fd_sc_hd__a22oi_1"), ("dovik__oai22_1", "sky130_fd_sc_hd__o22ai_1"),
                               ("dovik__inv_4", "sky130_fd_sc_hd__inv_4"), ("dovik__buf_2", "sky130_fd_sc_hd__buf_2"))
    assert study.INVERTERS == {study.OURS: "dovik__inv_1", study.KIT_LIBRARY: "sky130_fd_sc_hd__inv_1"}


@pytest.mark.parametrize("name", ["dovik__buf_2", "sky130_fd_sc_hd__buf_2"])
def test_buffer_cases_carry_one_edge_through_every_stage(name):
    gates = study.our_gates(ROOT / "cells", EXTRACTED, [name]) if name.startswith("dovik__") else \
        study.kit_gates(EXTRACTED, names=[name])
    cases = study.cases_of(gates)
    assert len(cases) == 2 * len(FANOUTS)
    assert sorted({(case.input_edge, case.output_edge) for case in cases}) == [("fall", "fall"), ("rise", "rise")]
    for case in cases:
        assert {case.stage_edge(stage) for stage in range(len(study.STAGES) + 1)} == {case.input_edge}
        assert [edge for _, edge in case.watched()] == [case.input_edge, case.input_edge]
    inverter, = study.our_gates(ROOT / "cells", EXTRACTED, ["dovik__inv_1"])
    flipped = study.cases_of([inverter])[0]
    assert flipped.stage_edge(3) != flipped.stage_edge(2)


@pytest.mark.parametrize("name", ["dovik__buf_2", "sky130_fd_sc_hd__buf_2"])
def test_built_buffer_records_rise_on_rise(name):
    result = study_result(name)
    assert {(entry["input_edge"], entry["output_edge"]) for entry in result["measurements"]} == {("rise", "rise"),
                                                                                                 ("fall", "fall")}
    worst = result["worst"]
    assert worst["pin"] == "A" and worst["side"] == {}
    assert all(entry["delay_ns"] > 0 for entry in result["measurements"])
    assert worst["g"] > 0 and worst["p"] > 0


@pytest.mark.parametrize("name", ["dovik__buf_2", "sky130_fd_sc_hd__buf_2"])
def test_built_buffer_margins_pair_by_a_positive_slope(name):
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        path = ROOT / "build" / "margins" / corner / f"{name}.json"
        assert path.is_file(), f"{path}: run python -m dovik.study.margins sweep first"
        record = json.loads(path.read_text())
        curve, = record["curves"]
        vdd = record["corner"]["vdd"]
        assert curve["sense"] == "positive_unate"
        assert curve["vol_v"] < curve["vil_v"] < curve["vih_v"] < curve["voh_v"], corner
        output = np.array(curve["output_v"])
        assert output[0] < 0.1 * vdd and output[-1] > 0.9 * vdd, corner
        # VOL is read at VIL and VOH at VIH, from the rising curve
        assert curve["vol_v"] == pytest.approx(np.interp(curve["vil_v"], curve["input_v"], output), abs=1e-6)
        assert curve["voh_v"] == pytest.approx(np.interp(curve["vih_v"], curve["input_v"], output), abs=1e-6)


@pytest.fixture(scope="module")
def buffer_checks(tmp_path_factory):
    """Operating point and gain at every VIL and VIH of both buffers at tt, from one sweep."""
    folder = tmp_path_factory.mktemp("buffers")
    names = ["dovik__buf_2", "sky130_fd_sc_hd__buf_2"]
    targets = margins.find_targets(names, ROOT / "cells")
    netlists = {name: EXTRACTED / f"{name}.spice" for name in names}
    result = margins.sweep_corner(corners()["tt"], targets, netlists, folder / "sweep")
    return margins.cross_check(corners()["tt"], targets, netlists, result.margins, folder / "points")


@pytest.mark.parametrize("name", ["dovik__buf_2", "sky130_fd_sc_hd__buf_2"])
def test_buffer_margins_hold_at_each_vil_and_vih(buffer_checks, name):
    checks = [check for check in buffer_checks if check.cell == name]
    assert sorted(check.point for check in checks) == ["VIH", "VIL"]
    assert all(check.key.sense == margins.NON_INVERTING for check in checks)
    failures = [str(check) for check in checks if not check.passed]
    assert not failures, "\n".join(failures)


def test_liberty_cell_is_cut_out_past_braces_in_comments_and_strings():
    text = (CASES / "cells.lib").read_text()
    assert study.kit_pins(text, "case__braces", "cells.lib") == (("A", "B"), "Y", "(!A) | (!B)")
    assert study.kit_pins(text, "case__inv", "cells.lib") == (("A",), "Y", "(!A)")


@pytest.mark.parametrize("name, message", [("case__two_outputs", "1 inputs and 2 outputs"),
                                           ("case__no_function", "has no function"),
                                           ("case__nand3", "0 cells named")])
def test_unusable_liberty_cell_fails(name, message):
    with pytest.raises(StudyError, match=message):
        study.kit_pins((CASES / "cells.lib").read_text(), name, "cells.lib")


def test_garbled_liberty_fails():
    with pytest.raises(StudyError, match="never closed"):
        study.kit_pins((CASES / "garbled.lib").read_text(), "case__open", "garbled.lib")
    with pytest.raises(StudyError, match="cannot be read"):
        study.kit_pins('cell ("case__x") { pin ("A") { direction "input" } }', "case__x", "inline")


def test_stray_port_fails(tmp_path):
    netlist = tmp_path / "dovik__inv_1.spice"
    netlist.write_text((EXTRACTED / "dovik__inv_1.spice").read_text().replace("VPWR Y", "VPWR Y EXTRA", 1))
    gate = Gate("dovik__inv_1", study.OURS, ("A",), "Y", "!A", netlist)
    with pytest.raises(StudyError, match="where A VGND VNB VPB VPWR Y are expected"):
        study.instance_ports(gate)


# the mirrored load against copies drawn out

def copy_line(name, gate, ports, supply, pin, driven, out):
    rails = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0", template.PWELL_PIN: "0"}
    return f"{name} {' '.join(rails.get(port) or {pin: driven, gate.output: out}[port] for port in ports)} {gate.name}"


def test_mirrored_fanout_matches_copies(tmp_path):
    """At H = 2 every node of the testbed drawn out as a tree of copies: 1, 2, 4, 8 and 16 instances."""
    gate, = study.our_gates(ROOT / "cells", EXTRACTED, ["dovik__inv_1"])
    ports = study.instance_ports(gate)
    vdd = corners()["tt"].vdd
    fanout = 2
    cases = [Case(index, gate, "A", (), fanout, edge, "fall" if edge == "rise" else "rise")
             for index, edge in enumerate(("rise", "fall"))]
    lines = include_lines([gate.netlist]) + [f"vstudy {study.SUPPLY} 0 {vdd:g}"]
    for case in cases:
        lines += case.lines(ports, vdd)
        k = case.index
        first, last = (0, vdd) if case.input_edge == "rise" else (vdd, 0)
        lines += [f"vt{k} t{k}_0 0 pwl(0 {first:g} {study.START:g} {first:g} {study.START + study.RAMP:g} {last:g})",
                  f"vtd{k} t{k}_dut 0 {vdd:g}"]
        level = [f"t{k}_0"]
        for stage in range(1, 6):
            copies = 1 if stage == 1 else fanout
            following = []
            for node in level:
                for copy in range(copies):
                    out = f"{node}_{copy}"
                    supply = f"t{k}_dut" if stage == study.UNDER_TEST and not following else study.SUPPLY
                    lines.append(copy_line(f"x{out}", gate, ports, supply, "A", node, out))
                    following.append(out)
            level = following
    vectors = [vector for case in cases for vector in case.vectors()]
    vectors += [vector for k in (0, 1) for vector in (f"v(t{k}_0_0_0)", f"v(t{k}_0_0_0_0)", f"i(vtd{k})")]
    with Session(corners()["tt"], tmp_path, lines, extra_options=study.OPTIONS) as session:
        table = session.tran(0.1e-9, 2e-6, vectors, "mirror", maximum=1e-9)
    time_ = np.array(table["time"])
    for case in cases:
        k = case.index
        mirrored = [np.array(table[vector]) for vector in case.vectors()]
        copied = [np.array(table[vector]) for vector in (f"v(t{k}_0_0_0)", f"v(t{k}_0_0_0_0)")]
        delay_mirrored, _ = waves.transition(time_, *mirrored[:2], vdd, case.input_edge, case.output_edge)
        delay_copied, _ = waves.transition(time_, *copied, vdd, case.input_edge, case.output_edge)
        assert delay_mirrored == pytest.approx(delay_copied, rel=1e-3)
        charge_mirrored = waves.charge(time_, -np.array(table[f"i({case.supply})"]))
        charge_copied = waves.charge(time_, -np.array(table[f"i(vtd{k})"]))
        assert charge_mirrored == pytest.approx(charge_copied, rel=1e-3, abs=1e-19)


# g and p against a two-point fit from separate runs

def hand_lines(jobs, fanout, vdd):
    """The reference study's testbed with every copy drawn out to two levels: each shaping stage and the
    cell under test drive H copies, and each of those drives H unloaded copies.

    The extra copies beside a shaping stage must be loaded too. Left unloaded, they bent the tail of the
    input to the cell under test and made inv_1's fall delay at H = 6 7% longer, because below threshold
    the last 50 mV of the input sets the pull-down current.
    """
    lines = include_lines([job["gate"].netlist for job in jobs]) + [f"vrail rail 0 {vdd:g}"]
    measures = []
    for k, job in enumerate(jobs):
        gate, ports, pin, side = job["gate"], job["ports"], job["pin"], job["side"]
        first, last = (0, vdd) if job["input_edge"] == "rise" else (vdd, 0)

        def place(name, driven, out, supply="rail"):
            nodes = {template.POWER: supply, template.NWELL_PIN: supply, template.GROUND: "0",
                     template.PWELL_PIN: "0", pin: driven, gate.output: out}
            nodes |= {other: ("rail" if level else "0") for other, level in side.items()}
            return f"{name} {' '.join(nodes[port] for port in ports)} {gate.name}"

        lines += [f"vin{k} h{k}_0 0 pwl(0 {first:g} 1n {first:g} 21n {last:g})", f"vdut{k} h{k}_dut 0 {vdd:g}",
                  place(f"xh{k}_1", f"h{k}_0", f"h{k}_1")]
        for stage in (2, 3):
            lines.append(place(f"xh{k}_{stage}", f"h{k}_{stage - 1}", f"h{k}_{stage}", f"h{k}_dut" if stage == 3 else "rail"))
            for copy in range(1, fanout):
                lines.append(place(f"xh{k}_{stage}_{copy}", f"h{k}_{stage - 1}", f"h{k}_{stage}_{copy}"))
                lines += [place(f"xh{k}_{stage}_{copy}_{load}", f"h{k}_{stage}_{copy}", f"h{k}_{stage}_{copy}_{load}")
                          for load in range(fanout)]
        for copy in range(fanout):
            lines.append(place(f"xh{k}_4_{copy}", f"h{k}_3", f"h{k}_4_{copy}"))
            lines += [place(f"xh{k}_5_{copy}_{load}", f"h{k}_4_{copy}", f"h{k}_5_{copy}_{load}") for load in range(fanout)]
        measures.append(f"meas tran d{k} trig v(h{k}_2) val={vdd / 2:g} {job['input_edge']}=1 "
                        f"targ v(h{k}_3) val={vdd / 2:g} {job['output_edge']}=1")
    return lines, measures


def hand_delays(jobs, fanout, folder):
    corner = corners()["tt"]
    lines, measures = hand_lines(jobs, fanout, corner.vdd)
    with Session(corner, folder, lines, extra_options="reltol=1e-4") as session:
        printed = session.command("tran 0.2n 1.2u 0 2n", *measures)
    values = read_measures(printed, [f"d{k}" for k in range(len(jobs))])
    return [values[f"d{k}"] * 1e9 for k in range(len(jobs))]


def within(first, second, tolerance=FIT_TOLERANCE):
    return abs(first / second - 1) <= tolerance


FIT_CELLS = ("dovik__inv_1", "dovik__nand2_1")

# The tuned inv_1 has rise and fall parasitic delays 1.3% apart (0.913 and 0.925 tau), so a swap of its edges
# lies inside the 5% that the hand fit is held to, and that case cannot fail.
INV_P_MISS = ("miss:g-p-swap-inv_1: the tuned inv_1's rise and fall p differ by less than the 5% tolerance, "
              "so a swapped edge is not seen on it; nand2_1 catches the swap")


@pytest.fixture(scope="module")
def two_point_fits(tmp_path_factory):
    """For each cell, the study's g and p by edge and the same from separate runs at H = 1 and 6."""
    folder = tmp_path_factory.mktemp("fits")
    jobs, results = [], {}
    for cell in FIT_CELLS:
        result = results[cell] = study_result(cell)
        gate, = study.our_gates(ROOT / "cells", EXTRACTED, [cell])
        worst = result["worst"]
        for input_edge, output_edge in (("fall", "rise"), ("rise", "fall")):
            jobs.append({"gate": gate, "ports": study.instance_ports(gate), "pin": worst["pin"], "side": worst["side"],
                         "input_edge": input_edge, "output_edge": output_edge})
    low = hand_delays(jobs, 1, folder / "h1")
    high = hand_delays(jobs, 6, folder / "h6")

    fits = {}
    for index, cell in enumerate(results):
        worst, tau = results[cell]["worst"], results[cell]["tau_ns"]
        hand = {}
        for offset, edge in enumerate(("rise", "fall")):
            d1, d6 = low[2 * index + offset], high[2 * index + offset]
            slope = (d6 - d1) / 5
            hand[edge] = {"g": slope / tau, "p": (d1 - slope) / tau}
        hand["average"] = {key: (hand["rise"][key] + hand["fall"][key]) / 2 for key in ("g", "p")}
        found = {edge: {"g": worst["fit"][edge]["slope_ns"] / tau, "p": worst["fit"][edge]["intercept_ns"] / tau}
                 for edge in ("rise", "fall")}
        found["average"] = {"g": worst["g"], "p": worst["p"]}
        fits[cell] = (found, hand, results[cell])
    return fits


@pytest.mark.parametrize("cell", FIT_CELLS)
def test_g_and_p_against_a_two_point_fit_of_separate_runs(two_point_fits, cell):
    found, hand, result = two_point_fits[cell]
    for edge in ("rise", "fall", "average"):
        for key in ("g", "p"):
            assert within(found[edge][key], hand[edge][key]), (cell, edge, key)
            assert not within(2 * found[edge][key], hand[edge][key])
            assert not within(found[edge][key] / 2, hand[edge][key])
    if cell == "dovik__inv_1":
        # the hand line at H = 4 against the study's FO4
        tau = result["tau_ns"]
        hand_fo4 = tau * (4 * hand["average"]["g"] + hand["average"]["p"])
        assert within(result["fo4_ns"], hand_fo4)
        assert not within(2 * result["fo4_ns"], hand_fo4)


@pytest.mark.parametrize("cell, key", [
    ("dovik__inv_1", "g"),
    pytest.param("dovik__inv_1", "p", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=INV_P_MISS)),
    ("dovik__nand2_1", "g"),
    ("dovik__nand2_1", "p"),
])
def test_swapped_edges_of_g_and_p_would_be_seen(two_point_fits, cell, key):
    found, hand, _ = two_point_fits[cell]
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert not within(found[edge][key], hand[other][key]), (cell, "swapped", edge, key)


# switching energy against C*V^2

def junction(parameters, model, sizes, area, perimeter, reverse):
    """Zero-bias junction capacitance of one diffusion, and its value at a reverse bias, from the model bin."""
    _, _, params = parameters.binned_model(model, sizes["w"], sizes["l"])
    value = {key: parameters.evaluate(params[key]) for key in
             ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs")}
    scale = parameters.scale
    parts = ((value["cjs"] * sizes[area] * scale ** 2, value["pbs"], value["mjs"]),
             (value["cjsws"] * (sizes[perimeter] - sizes["w"]) * scale, value["pbsws"], value["mjsws"]),
             (value["cjswgs"] * sizes["w"] * scale, value["pbswgs"], value["mjswgs"]))
    return (sum(zero for zero, _, _ in parts),
            sum(zero * (1 + reverse / potential) ** -grading for zero, potential, grading in parts))


def switched_capacitance(netlist, cell, pin, output, load, process, vdd):
    """Bounds of the capacitance the cell's own supply charges once per cycle through its output.

    Every capacitor on the output to a fixed node costs C*V per cycle, and one to the input, which moves
    the other way, 2*C*V. The loads cost their pin capacitance. The cell's own drain overlaps sit between
    the output and the input, and its drain junctions between the output and a rail; each junction
    charges with less than its zero-bias value and more than its value at VDD of reverse bias.
    """
    _, body = subcircuit(netlist, cell)
    where = f"{cell} {output}"
    wiring = 0.0
    for net, value in net_capacitors(body, output, where).items():
        if net in template.SUPPLIES:
            wiring += value
        elif net == pin:
            wiring += 2 * value
        else:
            raise AssertionError(f"{where}: a capacitor to {net}, which this estimate does not cover")
    parameters = Parameters(process)
    overlap, junctions = [0.0, 0.0], [0.0, 0.0]
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        drain, gate, source, bulk, model = words[1:6]
        sizes = {key: spice_number(value) for key, value in (word.lower().split("=", 1) for word in words[6:])}
        for terminal, side, area, perimeter in ((drain, "drain", "ad", "pd"), (source, "source", "as", "ps")):
            if terminal != output:
                continue
            assert gate == pin and bulk in template.SUPPLIES, f"{where}: {words[0]} is not an inverter's device"
            low, high = gate_capacitance(parameters, model, sizes["w"], sizes["l"])[side]
            overlap = [overlap[0] + 2 * low, overlap[1] + 2 * high]
            zero, reversed_ = junction(parameters, model, sizes, area, perimeter, vdd)
            junctions = [junctions[0] + reversed_, junctions[1] + zero]
    low = wiring + overlap[0] + junctions[0] + load
    high = wiring + overlap[1] + junctions[1] + load
    return low, high, {"wiring": wiring, "overlap": overlap, "junctions": junctions, "load": load}


def test_switching_energy_of_inv_1_against_cv2():
    cell, fanout = "dovik__inv_1", 4
    result = study_result(cell)
    assert result["worst"]["pin"] == "A"
    measured = result["worst"]["energy_fj"] * 1e-15
    corner = corners()["tt"]
    vdd = corner.vdd
    pin_capacitance = liberty_capacitance(read_liberty(LIBERTY), cell, "A")
    low, high, parts = switched_capacitance(EXTRACTED / f"{cell}.spice", cell, "A", "Y", fanout * pin_capacitance,
                                            corner.process, vdd)
    floor = low * vdd ** 2 / 2
    ceiling = high * vdd ** 2 / 2 * (1 + SHORT_CIRCUIT)
    print(f"E_sw {measured:.4g} J, estimate {floor:.4g} to {ceiling:.4g} J", parts)
    assert floor <= measured <= ceiling
    assert not floor <= 2 * measured <= ceiling
    assert not floor <= measured / 2 <= ceiling


# order of the study's sessions

STOPS = {"dovik__inv_1": 2e-6, "dovik__nand2_1": 2e-6, "dovik__aoi22_1": 2e-6,
         "sky130_fd_sc_hd__inv_1": 16e-6, "sky130_fd_sc_hd__nor3_1": 64e-6, "sky130_fd_sc_hd__nand2_1": 16e-6,
         "sky130_fd_sc_hd__a22oi_1": 64e-6}


def settling(gate, corner, folder, first_stop, timeout, fanouts, with_leakage=True):
    """Stand-in for a session: the stop each cell needs, or the first stop where that is longer."""
    stats = {"stop_s": max(first_stop, STOPS[gate.name]), "transients": 1, "cpu_s": 1.0, "peak_mb": 10.0,
             "cases": len(fanouts), "points": [500]}
    leakage = [{"when": "A", "power_pw": 1.0}] if with_leakage else []
    return [{"fanout": fanout, "first_stop": first_stop} for fanout in fanouts], leakage, stats


def test_largest_cells_start_from_their_librarys_longest_stop(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "simulate", settling)
    gates = [Gate(name, "dovik" if name.startswith("dovik") else "sky130_fd_sc_hd", inputs, "Y", "x", Path("n"))
             for name, inputs in (("sky130_fd_sc_hd__a22oi_1", ("A1", "A2", "B1", "B2")),
                                  ("dovik__aoi22_1", ("A1", "A2", "B1", "B2")), ("dovik__nand2_1", ("A", "B")),
                                  ("sky130_fd_sc_hd__nor3_1", ("A", "B", "C")), ("dovik__inv_1", ("A",)),
                                  ("sky130_fd_sc_hd__nand2_1", ("A", "B")), ("sky130_fd_sc_hd__inv_1", ("A",)))]
    # arcs by input count, so the four-input cells have the most
    monkeypatch.setattr(study.benches, "arcs", lambda gate: [None] * len(gate.inputs) * 2)
    found = study.simulate_all(gates, [corners()["tt"]], tmp_path, 60, 1)
    first = {name: records[0]["first_stop"] for (_, name), (records, _, _) in found.items()}
    assert all(stats["sessions"] == 1 for _, _, stats in found.values())
    assert first == {"dovik__inv_1": 2e-6, "sky130_fd_sc_hd__inv_1": 2e-6, "dovik__nand2_1": 2e-6,
                     "sky130_fd_sc_hd__nand2_1": 16e-6, "sky130_fd_sc_hd__nor3_1": 16e-6, "dovik__aoi22_1": 2e-6,
                     "sky130_fd_sc_hd__a22oi_1": 64e-6}


def test_fanouts_split_to_fit_a_session(monkeypatch):
    gate = Gate("dovik__aoi22_1", "dovik", ("A1", "A2", "B1", "B2"), "Y", "x", Path("n"))
    for arcs, groups in ((24, [(1, 2), (4, 6)]), (10, [(1, 2, 4, 6)]), (13, [(1, 2, 4), (6,)]), (48, [(1,), (2,), (4,), (6,)])):
        monkeypatch.setattr(study.benches, "arcs", lambda gate: [None] * arcs)
        assert study.fanout_groups(gate) == groups
    for arcs in (49, 0):
        monkeypatch.setattr(study.benches, "arcs", lambda gate: [None] * arcs)
        with pytest.raises(StudyError, match="where a session holds 1 to 48 cases"):
            study.fanout_groups(gate)


def test_split_sessions_join_into_one_result():
    parts = [([{"fanout": 1}], ["leak"], {"transients": 1, "cpu_s": 10.0, "peak_mb": 900.0, "cases": 24,
                                          "stop_s": 2e-6, "points": [500]}),
             ([{"fanout": 4}], ["leak"], {"transients": 2, "cpu_s": 25.5, "peak_mb": 1100.0, "cases": 24,
                                          "stop_s": 4e-6, "points": [500, 520]})]
    records, leakage, stats = study.joined(parts)
    assert [record["fanout"] for record in records] == [1, 4] and leakage == ["leak"]
    assert stats == {"sessions": 2, "transients": 3, "cpu_s": 35.5, "peak_mb": 1100.0, "cases": 48, "stop_s": 4e-6,
                     "points": [[500], [500, 520]]}
    swapped = study.joined(parts[::-1])[2]
    assert (swapped["peak_mb"], swapped["stop_s"]) == (1100.0, 4e-6)


# the slow corner at FO4 fanout alone

def test_a_corner_at_fo4_alone_runs_one_fanout(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "simulate", settling)
    gates = [Gate(name, "dovik" if name.startswith("dovik") else "sky130_fd_sc_hd", inputs, "Y", "x", Path("n"))
             for name, inputs in (("dovik__aoi22_1", ("A1", "A2", "B1", "B2")), ("dovik__inv_1", ("A",)),
                                  ("sky130_fd_sc_hd__inv_1", ("A",)))]
    # 24 arcs a fanout, as aoi22_1 has, take two sessions at four fanouts and one at fanout 4 alone
    monkeypatch.setattr(study.benches, "arcs", lambda gate: [None] * (24 if len(gate.inputs) == 4 else 2))
    found = study.simulate_all(gates, [corners()["tt"], corners()["ss"]], tmp_path, 60, 1, {"ss": (4,)})
    fanouts = {key: [record["fanout"] for record in records] for key, (records, _, _) in found.items()}
    assert fanouts[("tt", "dovik__aoi22_1")] == [1, 2, 4, 6] and found[("tt", "dovik__aoi22_1")][2]["sessions"] == 2
    assert fanouts[("ss", "dovik__aoi22_1")] == [4] and found[("ss", "dovik__aoi22_1")][2]["sessions"] == 1
    assert fanouts[("ss", "sky130_fd_sc_hd__inv_1")] == [4] and fanouts[("tt", "sky130_fd_sc_hd__inv_1")] == list(FANOUTS)
    # the corner at fanout 4 alone holds no leakage instances, the full one does
    assert all(found[("ss", gate.name)][1] == [] and found[("tt", gate.name)][1] for gate in gates)


@pytest.mark.parametrize("full, loaded, message", [
    ([], [], "no corner to run"),
    (["tt"], ["tt"], "corner tt is named more than once"),
    (["tt", "tt"], [], "corner tt is named more than once"),
    (["tt"], ["nokit"], "no corner nokit in the limits"),
])
def test_unusable_corner_lists_fail(full, loaded, message):
    with pytest.raises(StudyError, match=message):
        study.chosen_corners(full, loaded)


def test_corner_lists_keep_their_order():
    full, loaded = study.chosen_corners(["tt"], ["ss"])
    assert [corner.name for corner in full] == ["tt"] and [corner.name for corner in loaded] == ["ss"]
    assert study.chosen_corners([], ["ss"])[0] == []


def test_the_same_corner_twice_fails_in_main(capsys):
    assert study.main(["--corners", "ss", "--fo4-corners", "ss", "--out", "unused"]) == 1
    assert "corner ss is named more than once" in capsys.readouterr().err


@pytest.mark.parametrize("slowest", ["A", "B"])
def test_worst_input_at_fo4_alone_in_either_order(slowest):
    slow, fast = (6.0, 8.0), (4.0, 5.0)
    delays = {("A", (("B", 1),)): {4: slow if slowest == "A" else fast},
              ("B", (("A", 1),)): {4: slow if slowest == "B" else fast}}
    figures = study.loaded_figures(records(delays, energy=(2.0, 1.0)))
    assert figures["pin"] == slowest
    assert figures["delay_average_ns"] == pytest.approx(7.0)
    assert (figures["delay_rise_ns"], figures["delay_fall_ns"]) == (6.0, 8.0)
    assert figures["energy_fj"] == pytest.approx(1.5)
    assert figures["delay_ns"] == {"4": {"rise": 6.0, "fall": 8.0, "average": 7.0}}


def test_worst_input_at_fo4_alone_needs_that_fanout():
    with pytest.raises(StudyError, match="nothing measured at fanout 4"):
        study.loaded_figures(records({("A", ()): {6: (6.0, 8.0)}}))


def fo4_run(names):
    gates = [Gate(name, "dovik" if name.startswith("dovik") else "sky130_fd_sc_hd",
                  ("A",) if "inv" in name else ("A", "B"), "Y", "x", Path("n")) for name in names]
    found = {}
    for gate in gates:
        delays = {("A", ()): {4: (10.0, 14.0)}} if "inv" in gate.name else {("A", (("B", 1),)): {4: (20.0, 30.0)},
                                                                           ("B", (("A", 1),)): {4: (22.0, 24.0)}}
        stats = {"sessions": 1, "transients": 2, "cpu_s": 3.5, "peak_mb": 90.0, "cases": 4, "stop_s": 4e-6,
                 "points": [[500, 510]]}
        found[("ss", gate.name)] = (records(delays), [], stats)
    return gates, found


def test_fo4_run_is_written_beside_the_full_one(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "digest", lambda path: "made up")
    gates, found = fo4_run(["dovik__inv_1", "dovik__nand2_1", "sky130_fd_sc_hd__inv_1"])
    summary = study.write_at_fo4(gates, corners()["ss"], found, tmp_path)
    assert summary["fanouts"] == [4] and summary["corner"]["name"] == "ss"
    assert summary["libraries"]["dovik"] == {"inverter": "dovik__inv_1", "fo4_ns": 12.0}
    rows = {row["cell"]: row for row in summary["cells"]}
    assert (rows["dovik__nand2_1"]["worst_input"], rows["dovik__nand2_1"]["delay_ns"]) == ("A", 25.0)
    assert "g" not in rows["dovik__nand2_1"] and "leakage_pw" not in rows["dovik__nand2_1"]
    assert summary["session"]["cpu_s"] == 10.5
    written = json.loads((tmp_path / "study" / "ss" / "dovik__nand2_1.json").read_text())
    assert written["fo4_ns"] == 12.0 and written["worst"]["pin"] == "A"
    assert json.loads((tmp_path / "study" / "ss" / "summary.json").read_text()) == summary
    assert any("E_sw fJ" in line for line in study.fo4_table_lines(summary))


def test_fo4_run_without_its_inverter_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "digest", lambda path: "made up")
    gates, found = fo4_run(["dovik__nand2_1"])
    with pytest.raises(StudyError, match="the dovik figures need dovik__inv_1"):
        study.write_at_fo4(gates, corners()["ss"], found, tmp_path)
