import os
import subprocess
import sys
from collections import Counter
from functools import cache
from pathlib import Path

import klayout.db as db
import pytest

from dovik.views.lef import write_cell_lef, write_site_lef
from dovik.layout import template as T
from dovik.cell import Cell, DescriptionError, load_all, load_cell, nfet, pfet, transistors, with_widths
from dovik.layout import generator
from dovik.layout.generator import LayoutError, generate
from dovik.layout.rules import RULES as R, half_space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generator"

# row figures as the architecture states them
SITE = 460
HEIGHT = 4080
WELL_EDGE = 1830
PAD_ROW = (1550, 1720)
TAP_WELL_OVERHANG = 190

CELLS = {cell.name: cell for cell in load_all(ROOT / "cells")}
FOLDED = load_cell(CASES / "inv_folded.py")
NAND4 = load_cell(CASES / "nand4.py")
SWEEP = {**CELLS, FOLDED.name: FOLDED, NAND4.name: NAND4}
LOGIC = [name for name, cell in SWEEP.items() if cell.kind == "logic"]


@cache
def generated(name):
    return generate(SWEEP[name])


def region(rects):
    result = db.Region()
    for r in rects:
        result.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return result


def layer(layout, name):
    return region(layout.on(name))


def nets_over(layout, box):
    """Nets whose li covers the box."""
    return {net for net, rects in layout.nets.items()
            for r in rects if r.layer == "li" and r.x0 <= box.left and box.right <= r.x1
            and r.y0 <= box.bottom and box.top <= r.y1}


def poly_contacts(layout):
    return list(layer(layout, "licon").inside(layer(layout, "poly")).each())


def diff_contacts(layout):
    return [c.bbox() for c in layer(layout, "licon").interacting(layer(layout, "diff")).each()]


def band(box):
    return "n" if box.top <= WELL_EDGE else "p"


def gates(layout):
    """(input, band, box) of every gate, found as poly over diffusion and traced to its pad."""
    diff = layer(layout, "diff")
    found = []
    for line in layer(layout, "poly").each_merged():
        poly = db.Region(line)
        pads = [c for c in poly_contacts(layout) if not (db.Region(c) & poly).is_empty()]
        nets = set().union(*(nets_over(layout, pad.bbox()) for pad in pads))
        channels = list((poly & diff).each())
        if channels:
            assert len(nets) == 1, f"poly with gates reaches pads of {nets}"
        for channel in channels:
            assert channel.is_box()
            found.append((*nets, band(channel.bbox()), channel.bbox()))
    return found


def is_rail(layout, rect):
    return rect.layer in ("li", "met1") and (rect.x0, rect.x1) == (0, layout.width) \
        and rect.y0 + rect.y1 in (0, 2 * HEIGHT)


# size

@pytest.mark.parametrize("name", SWEEP)
def test_size_and_height(name, tmp_path):
    layout = generated(name)
    assert layout.width % SITE == 0 and layout.width > 0
    assert layout.height == HEIGHT
    assert [(r.x0, r.y0, r.x1, r.y1) for r in layout.on("boundary")] == [(0, 0, layout.width, HEIGHT)]
    assert [(r.x0, r.y0, r.x1, r.y1) for r in layout.on("areaid.sc")] == [(0, 0, layout.width, HEIGHT)]
    ports = sorted({(pin.net, pin.direction) for pin in layout.pins})
    write_cell_lef(layout, ports, tmp_path / "cell.lef", "test", kind="tap" if name == "tap_1" else "logic")
    assert f"SIZE {layout.width / 1000:.3f} BY 4.080 ;" in (tmp_path / "cell.lef").read_text()


@pytest.mark.parametrize("name, sites", [
    ("inv_1", 3), ("nand2_1", 3), ("nor2_1", 3), ("aoi21_1", 4), ("oai21_1", 4), ("nand3_1", 4), ("nor3_1", 4),
    ("aoi22_1", 5), ("oai22_1", 5), ("inv_4", 5), ("buf_2", 4), ("tap_1", 1), ("tie_1", 3), ("nand4", 6),
    ("fill_1", 1), ("fill_2", 2), ("fill_4", 4),
])
def test_sites(name, sites):
    assert generated(name).width == sites * SITE


# devices

@pytest.mark.parametrize("name", SWEEP)
def test_diffusion_in_bands(name):
    for rect in generated(name).on("diff"):
        assert any(low <= rect.y0 and rect.y1 <= high for low, high in (T.NBAND, T.PBAND)), rect


@pytest.mark.parametrize("name", SWEEP)
def test_gate_length_and_width(name):
    expected = Counter()
    for device in transistors(SWEEP[name]):
        expected[device.gate, device.kind] += device.w_nm * device.fingers
    found = Counter()
    for net, kind, box in gates(generated(name)):
        assert box.width() == R["poly.1a"]
        found[net, kind] += box.height()
    assert found == expected


@pytest.mark.parametrize("name", LOGIC)
def test_gate_pitch(name):
    layout = generated(name)
    contacts = diff_contacts(layout)
    contacted = R["poly.1a"] + 2 * R["licon.11"] + R["licon.1"]
    uncontacted = R["poly.1a"] + R["poly.2"]
    for kind in ("n", "p"):
        row = sorted((box for _, b, box in gates(layout) if b == kind), key=lambda box: box.left)
        for left, right in zip(row, row[1:]):
            shared = any(left.center().x < c.center().x < right.center().x and band(c) == kind for c in contacts)
            pitch = right.center().x - left.center().x
            assert pitch >= (contacted if shared else uncontacted), (kind, left, right)


# side edges

KEEP_OFF = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "li": "li.3", "met1": "m1.2"}


@pytest.mark.parametrize("name", SWEEP)
def test_half_spacing_from_side_edges(name):
    layout = generated(name)
    for layer_name, rule_name in KEEP_OFF.items():
        margin = half_space(rule_name)
        for rect in layout.on(layer_name):
            if not is_rail(layout, rect):
                assert margin <= rect.x0 and rect.x1 <= layout.width - margin, rect


@pytest.mark.parametrize("name", SWEEP)
def test_wells_and_implants_run_to_side_edges(name):
    layout = generated(name)
    for layer_name in ("nwell", "nsdm", "psdm", "lvtn", "areaid.sc"):
        expected = (0, layout.width)
        if SWEEP[name].kind == "tap" and layer_name == "nwell":
            # the tap's well runs past its sides so it is enclosed at the end of a row
            expected = (-TAP_WELL_OVERHANG, layout.width + TAP_WELL_OVERHANG)
        rects = layout.on(layer_name)
        assert rects, layer_name
        for rect in rects:
            assert (rect.x0, rect.x1) == expected, rect


@pytest.mark.parametrize("name", LOGIC)
def test_well_and_implant_edge(name):
    layout = generated(name)
    assert layer(layout, "nwell").bbox().bottom == WELL_EDGE
    assert layer(layout, "psdm").bbox().bottom == WELL_EDGE
    assert layer(layout, "nsdm").bbox().top == WELL_EDGE
    assert layer(layout, "lvtn").bbox().top == WELL_EDGE


# gap row and pins

@pytest.mark.parametrize("name", LOGIC)
def test_poly_contacts_in_row(name):
    layout = generated(name)
    contacts = poly_contacts(layout)
    assert len(contacts) >= len(SWEEP[name].inputs)
    for contact in contacts:
        box = contact.bbox()
        assert PAD_ROW[0] <= box.bottom and box.top <= PAD_ROW[1], box


@pytest.mark.parametrize("name", LOGIC)
def test_signal_pins_on_track_crossings(name):
    cell, layout = SWEEP[name], generated(name)
    half = R["ct.1"] // 2
    for net in [*cell.inputs, *cell.outputs]:
        pins = [pin for pin in layout.pins if pin.net == net]
        assert pins, net
        li = region(r for r in layout.nets[net] if r.layer == "li")
        for pin in pins:
            r = pin.rect
            assert r.layer == "li"
            assert pin.direction == ("OUTPUT" if net in cell.outputs else "INPUT")
            assert any(r.x0 <= x - half and x + half <= r.x1 and r.y0 <= y - half and y + half <= r.y1
                       for x in range(230, layout.width, 460) for y in range(170, HEIGHT, 340)), pin
            assert (region([r]) - li).is_empty(), pin


# the router's li-to-met1 via on a pin (sky130 L1M1_PR), in either orientation
ACCESS = ((145, 115), (115, 145))


def accessible(x, y, met1):
    """Whether a via landing centred at x, y keeps met1 spacing from the other nets' met1 in some orientation."""
    landings = [db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)) for dx, dy in ACCESS]
    return any((landing.sized(R["m1.2"] - 1) & met1).is_empty() for landing in landings)


@pytest.mark.parametrize("name", LOGIC)
def test_every_input_pin_has_an_access_point(name):
    cell, layout = SWEEP[name], generated(name)
    for net in cell.inputs:
        others = region(r for other, rects in layout.nets.items() if other != net for r in rects if r.layer == "met1")
        for pin in (pin for pin in layout.pins if pin.net == net):
            assert accessible((pin.rect.x0 + pin.rect.x1) // 2, (pin.rect.y0 + pin.rect.y1) // 2, others), (net, pin.rect)


def test_access_check_sees_met1_beside_a_pin():
    # the narrow landing is 0.115 um from its centre, so met1 0.37 um away keeps the 0.14 um spacing
    x, y = 690, 1530
    for offset, expected in ((370, True), (365, False), (-370, True), (-365, False)):
        wire = db.Region(db.Box(x + offset - 115, 600, x + offset + 115, 2200))
        assert accessible(x, y, wire) is expected, offset


# four pads on close gates

@pytest.mark.parametrize("name", ["aoi22_1", "oai22_1", "nand4"])
def test_four_pads_keep_their_pitch(name):
    layout = generated(name)
    centres = sorted(contact.bbox().center().x for contact in poly_contacts(layout))
    assert len(centres) == 4
    pad_pitch = R["licon.1"] + 2 * R["licon.8"] + R["poly.2"]
    assert all(right - left >= pad_pitch for left, right in zip(centres, centres[1:])), centres
    pitches = []
    for kind in ("n", "p"):
        row = sorted(box.center().x for _, b, box in gates(layout) if b == kind)
        pitches.append([right - left for left, right in zip(row, row[1:])])
    assert pitches[0] == pitches[1]
    # four gates at 0.43 um span 1.29 um, and the two inner pads need 1.32 um between the outer gate lines
    assert sum(pitches[0]) >= 1320


@pytest.mark.parametrize("name", ["aoi22_1", "oai22_1"])
def test_output_crosses_the_gap_on_met1(name):
    layout = generated(name)
    inner = [rect for rect in layout.nets["Y"] if rect.layer == "met1"]
    assert inner and min(r.y0 for r in inner) < PAD_ROW[0] and max(r.y1 for r in inner) > PAD_ROW[1]
    assert all(not is_rail(layout, rect) for rect in inner)


# nets and repeatability

@pytest.mark.parametrize("name", SWEEP)
def test_every_li_and_met1_shape_has_one_net(name):
    layout = generated(name)
    for rect in layout.rects:
        if rect.layer in ("li", "met1"):
            owners = [net for net, rects in layout.nets.items() if any(r is rect for r in rects)]
            assert len(owners) == 1, rect


@pytest.mark.parametrize("name", SWEEP)
def test_same_layout_twice(name):
    first, second = generate(SWEEP[name]), generate(SWEEP[name])
    assert first.rects == second.rects and first.pins == second.pins


SNAPSHOT = """
from dovik.cell import load_all
from dovik.layout.generator import generate
for cell in load_all("cells"):
    layout = generate(cell)
    print(cell.name, layout.rects, layout.pins, sorted(layout.nets))
"""


def test_same_layout_under_other_hash_seeds():
    runs = [subprocess.run([sys.executable, "-c", SNAPSHOT], cwd=ROOT, capture_output=True, text=True, check=True,
                           env={**os.environ, "PYTHONHASHSEED": seed}).stdout
            for seed in ("1", "2")]
    assert runs[0].count("\n") == len(CELLS)
    assert runs[0] == runs[1]


# folded devices

def test_folded_inverter():
    layout = generated("inv_folded")
    assert len(poly_contacts(layout)) == 1
    assert layer(layout, "poly").merged().count() == 1
    assert sorted((net, kind) for net, kind, _ in gates(layout)) == [("A", "n"), ("A", "n"), ("A", "p"), ("A", "p")]

    for kind, rail in (("n", T.GROUND), ("p", T.POWER)):
        columns = {}
        for contact in diff_contacts(layout):
            if band(contact) == kind:
                columns.setdefault(contact.center().x, set()).update(nets_over(layout, contact))
        nets = [columns[x] for x in sorted(columns)]
        assert all(len(owners) == 1 for owners in nets), nets
        nets = [owners.pop() for owners in nets]
        assert len(nets) == 3 and nets[0] == nets[2] != nets[1]
        assert set(nets) == {rail, "Y"}


def test_buffer_joins_its_first_stage_to_its_second():
    layout = generated("buf_2")
    assert sorted((net, kind) for net, kind, _ in gates(layout)) == [
        ("A", "n"), ("A", "p"), ("a_n", "n"), ("a_n", "n"), ("a_n", "p"), ("a_n", "p")]
    drains = {band(contact) for contact in diff_contacts(layout) if nets_over(layout, contact) == {"a_n"}}
    assert drains == {"n", "p"}
    assert len(poly_contacts(layout)) == 2
    assert {pin.net for pin in layout.pins} == {"A", "X", "VGND", "VPWR", "VNB", "VPB"}


# cells that need more room or cannot fit

def test_width_step_takes_five_sites():
    layout = generate(load_cell(CASES / "aoi21_step.py"))
    assert layout.width == 5 * SITE


def test_nand4_draws_clean(tmp_path):
    from dovik.build import build_cell
    from dovik.tuning import judge
    views = tmp_path / "views"
    for view in ("gds", "mag", "lef", "cdl"):
        (views / view).mkdir(parents=True)
    write_site_lef(views / "lef" / f"{T.SITE}.lef")
    build_cell(NAND4, views, "tests/cases/generator/nand4.py")
    build_cell(CELLS["tap_1"], views, "cells/tap_1.py")
    name = "test-generator-nand4"
    configuration = judge.write_configuration(tmp_path / "signoff.toml", name, [NAND4.full_name], views,
                                              CELLS["tap_1"].full_name)
    found = judge.verdicts(judge.run_signoff(configuration, name, root=ROOT), [NAND4.full_name], str(configuration))
    assert found[NAND4.full_name] == {"drc": "pass", "lvs": "pass"}


def test_cell_that_cannot_fit(monkeypatch):
    def refuse(self, aligns=None, bridges=False):
        raise LayoutError("nothing fits here")
    monkeypatch.setattr(generator.Attempt, "build", refuse)
    with pytest.raises(LayoutError, match=r"^nand4: no layout fits \(nothing fits here\)"):
        generate(NAND4)


def test_unmatched_fingers():
    cell = Cell("inv_unmatched", ["A"], {"Y": "!A"}, pulldown=nfet("A", 0.42, fingers=2), pullup=pfet("A", 0.96))
    with pytest.raises(LayoutError, match=r"^inv_unmatched: every input needs the same fingers"):
        generate(cell)


def test_garbled_description():
    cell = Cell("inv_garbled", ["A"], {"Y": "!A"}, pulldown=nfet("A", 0.42), pullup=nfet("A", 0.42))
    with pytest.raises(DescriptionError, match="inv_garbled"):
        generate(cell)


# tie and fill cells

def test_tie_pins_on_track_crossings():
    layout = generated("tie_1")
    pins = {pin.net: pin.rect for pin in layout.pins if pin.net in ("HI", "LO")}
    half = 85
    for net, rect in pins.items():
        x, y = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
        assert (x - 230) % SITE == 0 and (y - 170) % 340 == 0, net
        assert rect.x1 - rect.x0 == 2 * half and rect.y1 - rect.y0 == 2 * half, net
    assert pins["HI"].y0 > WELL_EDGE - 300 > pins["LO"].y1


def test_fill_holds_only_rails_wells_and_implants():
    for name in ("fill_1", "fill_2", "fill_4"):
        layers = {rect.layer for rect in generated(name).rects}
        assert layers <= {"boundary", "areaid.sc", "nwell", "nsdm", "psdm", "lvtn", "met1", "li", "mcon"}, name
        assert not generated(name).on("diff") and not generated(name).on("poly"), name


def test_bridged_output_without_a_track_is_refused_early(monkeypatch):
    # at 6 sites in gate order B1 A1 A2 B2 the bridge fits, but neither output contact column sits on a track
    cell = with_widths(CELLS["oai22_1"], {"nfet_a": 0.42, "nfet_b": 0.48, "pfet_a": 0.42, "pfet_b": 0.42})
    plan = next(plan for plan in generator.plans(cell) if plan.gates == ["B1", "A1", "A2", "B2"])
    monkeypatch.setattr(generator.Attempt, "place_gap", lambda self, bridges=False: pytest.fail("gap row placed"))
    for offset in range(135, 180, 5):
        with pytest.raises(LayoutError, match="output Y covers no track crossing"):
            generator.Attempt(cell, plan, 6, offset).build(bridges=True)
    monkeypatch.undo()
    assert generate(cell).width == 7 * SITE
