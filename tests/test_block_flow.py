import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dovik.block.timing import TOLERANCE, Library, TimingError, check, read_report, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pnr"
REPORT = CASES / "small.rpt"
LIBERTY = CASES / "small.lib"
GDS = ROOT / "block" / "gds.py"


# The report was written by OpenSTA (small.tcl) on the small netlist small.v and the
# two-by-two tables of small.lib. Each stage below is worked out from those tables,
# the y path with slew and load both beyond the table.
HAND = {
    "z": [("u3", "rise", 30.0), ("u4", "fall", 45.0)],
    "y": [("u1", "rise", 37.5), ("u2", "fall", 27.3125)],
}


def paths_of(text):
    """The report's units and its paths, as separate blocks of text."""
    head, *paths = re.split(r"(?m)^(?=Startpoint:)", text)
    return head, paths


def swapped(tmp_path):
    head, paths = paths_of(REPORT.read_text())
    path = tmp_path / "swapped.rpt"
    path.write_text(head + "".join(reversed(paths)))
    return path


def with_z(tmp_path, stage_delay=None, wire_delay=None):
    """The report with the z path's last stage or its output wire made slower; every time
    after it moves with it, so the report stays consistent."""
    text = REPORT.read_text()
    head, paths = paths_of(text)
    z = paths[0]
    assert "Endpoint: z " in z
    stage = stage_delay if stage_delay is not None else 44.999996
    wire = wire_delay if wire_delay is not None else 0.0
    arrival = 30.0 + stage + wire
    replacements = [
        ("   44.999996   75.000000 v u4/Y", f"{stage:12.6f}{30.0 + stage:12.6f} v u4/Y"),
        ("    0.000000   75.000000 v z (out)", f"{wire:12.6f}{arrival:12.6f} v z (out)"),
        ("   75.000000   data arrival time", f"{arrival:12.6f}   data arrival time"),
        ("  -75.000000   data arrival time", f"{-arrival:12.6f}   data arrival time"),
        (" 124.999992   slack (MET)", f"{200.0 - arrival:11.6f}   slack (MET)"),
    ]
    for old, new in replacements:
        assert z.count(old) == 1, old
        z = z.replace(old, new)
    path = tmp_path / "slower.rpt"
    path.write_text(head + z + "".join(paths[1:]))
    return path


def garbled(tmp_path, old, new):
    text = REPORT.read_text()
    assert old in text
    path = tmp_path / "garbled.rpt"
    path.write_text(text.replace(old, new, 1))
    return path


# sum of the Liberty delays

def test_worst_path_is_the_sum_of_its_liberty_delays():
    path = check(REPORT, LIBERTY, "tt")
    assert (path.startpoint, path.endpoint, path.corner) == ("b", "z", "tt")
    assert [(stage.instance, stage.edge) for stage in path.stages] == \
        [(instance, edge) for instance, edge, _ in HAND["z"]]
    assert [stage.liberty_delay for stage in path.stages] == pytest.approx(
        [delay for _, _, delay in HAND["z"]], abs=1e-9)
    assert path.liberty_delay == pytest.approx(75.0, abs=1e-9)
    assert path.delay == pytest.approx(75.0, abs=1e-6)


def test_every_path_of_the_report_matches_the_hand_sums():
    library = Library(LIBERTY)
    paths = {path.endpoint: path for path in read_report(REPORT)}
    assert set(paths) == set(HAND)
    for endpoint, stages in HAND.items():
        delays = [library.delay(stage) for stage in paths[endpoint].stages]
        assert delays == pytest.approx([delay for _, _, delay in stages], abs=1e-9)
        assert paths[endpoint].delay == pytest.approx(sum(delays), abs=1e-5)


def test_worst_path_found_in_either_order(tmp_path):
    # z is worse in total although y has the larger first stage (37.5 against 30)
    forward = read_report(REPORT)
    backward = read_report(swapped(tmp_path))
    assert [path.endpoint for path in forward] == ["z", "y"]
    assert [path.endpoint for path in backward] == ["y", "z"]
    assert worst(forward).endpoint == worst(backward).endpoint == "z"
    assert check(swapped(tmp_path), LIBERTY, "tt").endpoint == "z"


# the tolerance

def test_stage_just_within_tolerance_passes(tmp_path):
    assert TOLERANCE == 0.01
    path = check(with_z(tmp_path, stage_delay=45.0 * 1.0095), LIBERTY, "tt")
    assert path.endpoint == "z"


def test_stage_just_past_tolerance_fails(tmp_path):
    with pytest.raises(TimingError, match="u4 .*is 45.5175 in the report but 45.0000"):
        check(with_z(tmp_path, stage_delay=45.0 * 1.0115), LIBERTY, "tt")


def test_path_just_within_tolerance_passes(tmp_path):
    # the output wire counts in the reported path and not in the Liberty sum
    assert check(with_z(tmp_path, wire_delay=0.74), LIBERTY, "tt").wire_delay == pytest.approx(0.74)


def test_path_just_past_tolerance_fails(tmp_path):
    with pytest.raises(TimingError, match="worst path b to z .*1.02% apart"):
        check(with_z(tmp_path, wire_delay=0.77), LIBERTY, "tt")


# missing or garbled input

def test_missing_report_fails(tmp_path):
    with pytest.raises(TimingError, match="missing timing report"):
        check(tmp_path / "sta_tt.rpt", LIBERTY, "tt")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(TimingError, match="missing Liberty"):
        check(REPORT, tmp_path / "dovik_tt_025C_0v50.lib", "tt")


@pytest.mark.parametrize("old, new, message", [
    ("   37.500000 ^ u1/Y", "   37.5x0000 ^ u1/Y", "0.002000 is not in the Slew column"),
    ("   30.000000   30.000000 ^ u3/Y", "   30.000000   31.000000 ^ u3/Y", "is not 0.0 \\+ 30.0"),
    ("              30.000000    0.000000   30.000000 ^ u4/A (dovik__nand2_1)\n", "",
     "u4/Y .*drives a load but no input pin comes before it"),
    ("Corner: tt\n", "", "path without Corner"),
    (" capacitance 1pF", " capacitance 1fF", "capacitance unit is 1ff"),
    ("slack (MET)", "slack (OK)", "unexpected row"),
    ("dovik__inv_1)\n", "dovik__inv_1)\n  (net)\n", "unreadable row"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=message):
        check(garbled(tmp_path, old, new), LIBERTY, "tt")


def test_truncated_report_fails(tmp_path):
    text = REPORT.read_text()
    path = tmp_path / "truncated.rpt"
    end = text.index("data arrival time") + len("data arrival time\n")
    path.write_text(text[:end])
    with pytest.raises(TimingError, match="ends before its slack"):
        check(path, LIBERTY, "tt")


def test_report_without_paths_fails(tmp_path):
    head, _ = paths_of(REPORT.read_text())
    path = tmp_path / "empty.rpt"
    path.write_text(head)
    with pytest.raises(TimingError, match="no path"):
        check(path, LIBERTY, "tt")


def test_report_of_another_corner_fails():
    with pytest.raises(TimingError, match="path to z is timed at corner tt, not ss"):
        check(REPORT, LIBERTY, "ss")


def test_liberty_without_time_unit_fails(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "small.lib"
    path.write_text(text.replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(TimingError, match="time unit is None, not 1ns"):
        check(REPORT, path, "tt")


def test_cell_missing_from_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "small.lib"
    path.write_text(text.replace("cell (dovik__nand2_1)", "cell (dovik__nor2_1)"))
    with pytest.raises(TimingError, match="no cell dovik__nand2_1"):
        check(REPORT, path, "tt")


# the flow's own input checks

def run(command, tmp_path, **settings):
    environment = dict(os.environ, **{name: str(value) for name, value in settings.items()})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def openroad(step, tmp_path, **settings):
    return run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "pnr" / f"{step}.tcl")],
               tmp_path, **settings)


def test_floorplan_stops_on_missing_liberty(tmp_path):
    missing = tmp_path / "dovik_tt_025C_0v50.lib"
    result = openroad("floorplan", tmp_path, BLOCK_DIR=tmp_path, LIBERTY_TT=missing)
    assert result.returncode != 0
    assert f"dovik: missing tt Liberty: {missing}" in result.stdout + result.stderr
    assert not (tmp_path / "2_floorplan.odb").exists()


def test_floorplan_stops_on_missing_lef(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    result = openroad("floorplan", tmp_path, BLOCK_DIR=tmp_path, LEF_DIR=lef)
    assert result.returncode != 0
    assert f"missing site LEF: {lef}/dovik_12t.lef" in result.stdout + result.stderr


def test_place_stops_without_the_floorplan_database(tmp_path):
    result = openroad("place", tmp_path, BLOCK_DIR=tmp_path)
    assert result.returncode != 0
    assert f"no database {tmp_path}/2_floorplan.odb: the floorplan step did not write it" \
        in result.stdout + result.stderr
    assert not (tmp_path / "3_place.odb").exists()


def test_sta_stops_on_missing_parasitics(tmp_path):
    (tmp_path / "6_final.v").write_text("module dovik_block; endmodule\n")
    result = run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], tmp_path,
                 BLOCK_DIR=tmp_path)
    assert result.returncode != 0
    assert f"missing routed parasitics: {tmp_path}/6_final.spef" in result.stdout + result.stderr


def test_flow_without_fill_cells_stops_at_placement(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    for view in (ROOT / "build" / "lef").glob("*.lef"):
        if not view.name.startswith("dovik__fill_"):
            (lef / view.name).write_bytes(view.read_bytes())
    settings = dict(BLOCK_DIR=tmp_path, PNR_RUN_DIR=tmp_path, LEF_DIR=lef,
                    BLOCK_NETLIST=CASES / "chain.v")
    result = openroad("floorplan", tmp_path, **settings)
    assert result.returncode == 0, result.stdout + result.stderr
    result = openroad("place", tmp_path, **settings)
    assert result.returncode != 0
    assert "no LEF for dovik__fill_1, dovik__fill_2, dovik__fill_4" in result.stdout + result.stderr
    assert not (tmp_path / "3_place.odb").exists()


def merge(tmp_path, gds_dir):
    out = tmp_path / "block.gds"
    result = run([sys.executable, str(GDS), "--def", str(CASES / "one_cell.def"),
                  "--out", str(out), "--gds-dir", str(gds_dir)], tmp_path)
    return result, out


def test_gds_merge_places_each_cell_layout(tmp_path):
    result, out = merge(tmp_path, ROOT / "build" / "gds")
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "dovik_block"
    placed = {layout.cell(instance.cell_index).name: instance.trans.disp.x
              for instance in top.each_inst()}
    assert placed == {"dovik__tap_1": 0, "dovik__inv_1": 460}
    drawn = db.Layout()
    drawn.read(str(ROOT / "build" / "gds" / "dovik__inv_1.gds"))
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        merged = layout.cell("dovik__inv_1").shapes(layout.layer(info)).size()
        assert merged == drawn.cell("dovik__inv_1").shapes(index).size(), info


def test_gds_merge_stops_on_missing_cell_gds(tmp_path):
    cells = tmp_path / "gds"
    cells.mkdir()
    (cells / "dovik__tap_1.gds").write_bytes((ROOT / "build" / "gds" / "dovik__tap_1.gds").read_bytes())
    result, out = merge(tmp_path, cells)
    assert result.returncode == 1
    assert f"missing GDS of dovik__inv_1: {cells}/dovik__inv_1.gds" in result.stdout + result.stderr
    assert not out.exists()
