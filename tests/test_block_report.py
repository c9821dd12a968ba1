import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dovik.block.check import read_netlist
from dovik.block.report import (BlockReportError, area_ratio, check_netlist, document, figures, main, measure,
                                netlist_faults, parse_measure, run_digest, worst_delays)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_report"
OURS = CASES / "ours.txt"
KIT = CASES / "kit.txt"
NETLIST = CASES / "ours.v"
STA = str(CASES / "sta_{corner}.rpt")
BUILT_ODB = ROOT / "build" / "block" / "6_final.odb"
BUILT_NETLIST = ROOT / "build" / "block" / "dovik_block.v"

# Worked out from ours.txt and kit.txt: cell width times height in um.
OURS_ADDER_AREA = 2 * 1.38 * 4.08 + 1.84 * 4.08
OURS_LOGIC_AREA = OURS_ADDER_AREA + 2 * 1.38 * 4.08
KIT_ADDER_AREA = (3.22 + 2.30) * 2.72


def ours_figures(text=None):
    return figures(parse_measure(text if text is not None else OURS.read_text()), "ours", "adder.")


def kit_figures(text=None):
    return figures(parse_measure(text if text is not None else KIT.read_text()), "kit")


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


# measurement

def test_hand_made_measurements():
    ours = ours_figures()
    assert (len(ours.logic), len(ours.adder), len(ours.taps), len(ours.fills)) == (5, 3, 1, 1)
    assert ours.adder_area == pytest.approx(OURS_ADDER_AREA)
    assert ours.logic_area == pytest.approx(OURS_LOGIC_AREA)
    assert ours.core_area == pytest.approx(11.04 * 8.16)
    assert ours.utilisation == pytest.approx(OURS_LOGIC_AREA / (11.04 * 8.16))
    assert ours.row_height == pytest.approx(4.08)

    # the kit's decap cell has no signal pin, so it counts as fill
    kit = kit_figures()
    assert (len(kit.logic), len(kit.adder), len(kit.taps), len(kit.fills)) == (2, 2, 1, 2)
    assert kit.adder_area == pytest.approx(KIT_ADDER_AREA)
    assert kit.core_area == pytest.approx(9.2 * 5.44)


def test_area_ratio_is_ours_over_the_kits_in_both_orders():
    ours, kit = ours_figures(), kit_figures()
    assert ours.adder_area > kit.adder_area
    assert area_ratio(ours.adder_area, kit.adder_area) == pytest.approx(1.25)
    assert area_ratio(kit.adder_area, ours.adder_area) == pytest.approx(0.8)
    assert area_ratio(ours.core_area, kit.core_area) == pytest.approx(90.0864 / 50.048)
    assert area_ratio(kit.core_area, ours.core_area) == pytest.approx(50.048 / 90.0864)

    paths = worst_delays(STA)
    assert "adder's cells take 1.25 times the area of the kit's" in document(ours, kit, paths, "abc1234")
    assert "adder's cells take 0.80 times the area of the kit's" in document(kit, ours, paths, "abc1234")


def test_area_ratio_of_a_zero_area_fails():
    with pytest.raises(BlockReportError):
        area_ratio(1.0, 0.0)
    with pytest.raises(BlockReportError):
        area_ratio(0.0, 1.0)


def test_cells_that_just_fill_the_core_pass_and_one_unit_less_fails():
    # 35.6592 um2 of cells: a core of 35659.2 units by 1000 holds them exactly
    text = edited(OURS, "core 0 0 11040 8160", "core 0 0 35659200 1")
    parse_measure(text.replace("dbu 1000", "dbu 1000000"))
    text = edited(OURS, "core 0 0 11040 8160", "core 0 0 35659199 1")
    with pytest.raises(BlockReportError, match="cells of"):
        parse_measure(text.replace("dbu 1000", "dbu 1000000"))


@pytest.mark.parametrize("old, new, message", [
    ("block_report: core 0 0 11040 8160\n", "", "no core"),
    ("block_report: instances 7", "block_report: instances 8", "count says"),
    ("block_report: instances 7\n", "", "no instance count"),
    ("CORE PLACED 1380 4080 3", "CORE PLACED 1380 4O80 3", "not a number"),
    ("CORE PLACED 1380 4080 3", "CORE PLACED 1380 4080", "unreadable"),
    ("CORE PLACED 1380 4080 3", "BLOCK PLACED 1380 4080 3", "class BLOCK"),
    ("CORE PLACED 1380 4080 3", "CORE UNPLACED 1380 4080 3", "not placed"),
    ("block_report: dbu 1000", "block_report: dbu 1000\nblock_report: dbu 2000", "unreadable"),
    ("core 0 0 11040 8160", "core 11040 0 0 8160", "empty core"),
])
def test_garbled_measurement_fails(old, new, message):
    with pytest.raises(BlockReportError, match=message):
        parse_measure(edited(OURS, old, new))


def test_empty_measurement_fails():
    with pytest.raises(BlockReportError, match="no top"):
        parse_measure("OpenROAD 26Q2\n")


def test_adder_prefix_that_names_no_cell_fails():
    with pytest.raises(BlockReportError, match="no logic cell"):
        figures(parse_measure(OURS.read_text()), "ours", "nosuch.")


def test_logic_cells_of_two_heights_fail():
    with pytest.raises(BlockReportError, match="heights"):
        ours_figures(edited(OURS, "CORE PLACED 1840 4080 4", "CORE PLACED 1840 2720 4"))


def test_missing_database_fails(tmp_path):
    with pytest.raises(BlockReportError, match="missing database"):
        measure(tmp_path / "none.odb", tmp_path / "run", "none")


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database\n")
    with pytest.raises(BlockReportError, match="openroad failed"):
        measure(garbled, tmp_path / "run", "garbled")


def test_measurement_of_a_hand_made_database(tmp_path):
    # tiny.def on the kit's cells, which are read where the flow keeps them
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    odb = tmp_path / "tiny.odb"
    environment = dict(os.environ, TINY_DEF=str(CASES / "tiny.def"), TINY_ODB=str(odb))
    subprocess.run([shutil.which("openroad") or "openroad", "-no_init", "-no_splash", "-exit",
                    str(CASES / "tiny.tcl")], cwd=tmp_path, env=environment, check=True,
                   capture_output=True, timeout=120)

    layout = measure(odb, tmp_path / "run", "tiny")
    assert layout.top == "tiny"
    assert layout.core_area == pytest.approx(9.2 * 5.44)
    kinds = {instance.name: instance.kind for instance in layout.instances}
    assert kinds == {"u1": "logic", "u2": "logic", "tap": "tap", "fill": "fill", "decap": "fill"}
    tiny = figures(layout, "tiny")
    assert tiny.logic_area == pytest.approx(2 * 1.38 * 2.72)


# placed cells against the mapped netlist

def netlist_file(tmp_path, old, new):
    path = tmp_path / "ours.v"
    path.write_text(edited(NETLIST, old, new))
    return path


def test_placed_cells_are_those_of_the_netlist():
    instances = check_netlist(ours_figures(), NETLIST)
    assert sorted(instance.name for instance in instances) == [
        "adder.u1", "adder.u2", "adder.u3", "extra_inv", "high_dovik__tie_1_HI"]


def test_cell_left_out_of_the_database_fails():
    text = edited(OURS, "block_report: instance extra_inv dovik__inv_1 CORE PLACED 1380 4080 2\n", "")
    text = text.replace("instances 7", "instances 6")
    with pytest.raises(BlockReportError, match=r"extra_inv \(dovik__inv_1\) is in the netlist but not placed"):
        check_netlist(ours_figures(text), NETLIST)


def test_cell_left_out_of_the_netlist_fails(tmp_path):
    netlist = netlist_file(tmp_path, "  dovik__inv_1 extra_inv (\n    .A(c),\n    .Y(z)\n  );\n", "")
    with pytest.raises(BlockReportError, match=r"extra_inv \(dovik__inv_1\) is placed but not in the netlist"):
        check_netlist(ours_figures(), netlist)


def test_cell_of_another_type_fails_both_ways(tmp_path):
    netlist = netlist_file(tmp_path, "dovik__nand2_1 \\adder.u2", "dovik__nor2_1 \\adder.u2")
    with pytest.raises(BlockReportError, match="adder.u2 is a dovik__nand2_1 in the database but a dovik__nor2_1"):
        check_netlist(ours_figures(), netlist)
    placed = ours_figures(edited(OURS, "adder.u2 dovik__nand2_1", "adder.u2 dovik__nor2_1"))
    with pytest.raises(BlockReportError, match="adder.u2 is a dovik__nor2_1 in the database but a dovik__nand2_1"):
        check_netlist(placed, NETLIST)


def test_every_difference_is_listed():
    instances = read_netlist(NETLIST, "small_block")
    placed = ours_figures(edited(OURS, "adder.u3 dovik__aoi21_1", "adder.u4 dovik__aoi21_1"))
    assert netlist_faults(placed, instances) == [
        "adder.u3 (dovik__aoi21_1) is in the netlist but not placed",
        "adder.u4 (dovik__aoi21_1) is placed but not in the netlist"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockReportError, match="no such netlist"):
        check_netlist(ours_figures(), tmp_path / "dovik_block.v")


def test_garbled_netlist_fails(tmp_path):
    netlist = netlist_file(tmp_path, "    .B1(c),\n", "    .B1(c) c,\n")
    with pytest.raises(BlockReportError, match="unparsed connection"):
        check_netlist(ours_figures(), netlist)


def test_netlist_of_another_top_level_fails(tmp_path):
    netlist = netlist_file(tmp_path, "module small_block(", "module other_block(")
    with pytest.raises(BlockReportError, match="no module small_block"):
        check_netlist(ours_figures(), netlist)


def test_routed_block_counts_are_the_netlists(tmp_path):
    # the block that make block built, measured as the report measures it
    ours = figures(measure(BUILT_ODB, tmp_path / "run", "ours"), "ours", "adder.")
    instances = check_netlist(ours, BUILT_NETLIST)
    counts = {}
    for instance in instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    text = document(ours, kit_figures(), worst_delays(STA), "abc1234")
    for cell, count in counts.items():
        adder = sum(instance.cell == cell and instance.name.startswith("adder.") for instance in instances)
        assert f"| ours | `{cell}` | {adder} | {count - adder} |" in text
    assert f"| ours | all | {len(ours.adder)} | {len(instances) - len(ours.adder)} |" in text


# timing

def test_worst_path_at_each_corner_in_both_orders():
    # tt lists its worst path first, ss lists it second
    paths = worst_delays(STA)
    assert (paths["tt"].startpoint, paths["tt"].endpoint, paths["tt"].delay) == ("a", "y", 40.0)
    assert (paths["ss"].startpoint, paths["ss"].endpoint, paths["ss"].delay) == ("a", "y", 120.0)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(BlockReportError, match="missing timing report"):
        worst_delays(str(tmp_path / "sta_{corner}.rpt"))


def test_garbled_timing_report_fails(tmp_path):
    for corner in ("tt", "ss"):
        text = (CASES / f"sta_{corner}.rpt").read_text()
        if corner == "ss":
            text = text.replace("data arrival time", "data arival time", 1)
        (tmp_path / f"sta_{corner}.rpt").write_text(text)
    with pytest.raises(BlockReportError, match="sta_ss.rpt"):
        worst_delays(str(tmp_path / "sta_{corner}.rpt"))


def test_report_of_the_wrong_corner_fails(tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(CASES / "sta_tt.rpt", tmp_path / f"sta_{corner}.rpt")
    with pytest.raises(BlockReportError, match="not ss"):
        worst_delays(str(tmp_path / "sta_{corner}.rpt"))


# document

def test_document_names_its_generator_and_figures():
    text = document(ours_figures(), kit_figures(), worst_delays(STA), "0123456789ab")
    assert text.splitlines()[0].startswith("<!-- Generated by dovik.block.report")
    assert "| tt | `a` to `y` | 40.0 |" in text
    assert "| ss | `a` to `y` | 120.0 |" in text
    assert "| Logic cells | 5 | 2 |" in text
    assert "| Tap cells | 1 | 1 |" in text
    assert "| Fill cells | 1 | 2 |" in text
    assert "| ours | `dovik__inv_1` | 1 | 1 | 5.630 |" in text
    assert "| ours | `dovik__tie_1` | 0 | 1 | 0.000 |" in text
    assert "| ours | all | 3 | 2 | 18.768 |" in text
    assert "| kit | `sky130_fd_sc_hd__xor2_1` | 1 | 0 | 8.758 |" in text
    assert "Our adder uses none of `dovik__tie_1`, which stand only beside it." in text
    assert "no Liberty at 0.5 V" in text
    assert "`0123456789ab`" in text


def test_cells_beside_the_adder_alone_are_named():
    ours = ours_figures(edited(OURS, "instance extra_inv dovik__inv_1", "instance extra_inv dovik__inv_4"))
    text = document(ours, kit_figures(), worst_delays(STA), "abc1234")
    assert "Our adder uses none of `dovik__inv_4` and `dovik__tie_1`, which stand only beside it." in text
    assert "| ours | `dovik__inv_1` | 1 | 0 | 5.630 |" in text
    assert "| ours | `dovik__inv_4` | 0 | 1 | 0.000 |" in text
    text = document(kit_figures(), ours, worst_delays(STA), "abc1234")
    assert "uses none of" not in text


# the page's digest

def digest_of(ours_text=None, netlist=NETLIST, sta=STA):
    ours = parse_measure(ours_text if ours_text is not None else OURS.read_text())
    return run_digest(ours, parse_measure(KIT.read_text()), netlist, sta)


def test_same_inputs_give_the_same_page():
    digest = digest_of()
    assert len(digest) == 12 and digest == digest_of()
    first = document(ours_figures(), kit_figures(), worst_delays(STA), digest)
    again = document(ours_figures(), kit_figures(), worst_delays(STA), digest_of())
    assert first.encode() == again.encode()
    assert f"from inputs of digest `{digest}`" in first
    assert "dirty" not in first


def test_a_changed_input_changes_the_digest(tmp_path):
    digest = digest_of()
    assert digest_of(edited(OURS, "instance extra_inv dovik__inv_1", "instance extra_inv dovik__inv_4")) != digest
    netlist = tmp_path / "ours.v"
    netlist.write_text(NETLIST.read_text() + "\n")
    assert digest_of(netlist=netlist) != digest
    for corner in ("tt", "ss"):
        shutil.copy(CASES / f"sta_{corner}.rpt", tmp_path / f"sta_{corner}.rpt")
    assert digest_of(sta=str(tmp_path / "sta_{corner}.rpt")) == digest
    (tmp_path / "sta_ss.rpt").write_text((CASES / "sta_ss.rpt").read_text().replace("120.0", "121.0", 1))
    assert digest_of(sta=str(tmp_path / "sta_{corner}.rpt")) != digest


def test_digest_of_a_missing_timing_report_fails(tmp_path):
    shutil.copy(CASES / "sta_tt.rpt", tmp_path / "sta_tt.rpt")
    with pytest.raises(BlockReportError, match="sta_ss.rpt: missing"):
        digest_of(sta=str(tmp_path / "sta_{corner}.rpt"))


def test_main_fails_without_the_kits_database_and_writes_nothing(tmp_path):
    out = tmp_path / "block.md"
    status = main(["--ours", str(tmp_path / "ours.odb"), "--kit", str(tmp_path / "kit.odb"),
                   "--sta", STA, "--run-dir", str(tmp_path / "run"), "--out", str(out)])
    assert status == 1
    assert not out.exists()
