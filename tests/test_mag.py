import importlib.util
import random
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

import dovik.views.mag
from dovik.kit import KitError, magicrc
from dovik.layout.geometry import Layout, write_gds
from dovik.views.mag import LICON_TYPES, PLANES, magic_types, mag_text, region, write_mag

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# A hung Magic fails the test; no cell needs more than a few seconds.
MAGIC_TIMEOUT = 600

# node assignments tried before the netlist comparison gives up and fails
MATCH_LIMIT = 100000


def _handmade():
    spec = importlib.util.spec_from_file_location("handmade", ROOT / "tests" / "cases" / "layout" / "handmade.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


handmade = _handmade()
HANDMADE = {"buffer": (handmade.buffer, handmade.BUFFER_PORTS), "tap": (handmade.tap, handmade.TAP_PORTS)}


def _build_cells():
    names = {p.stem for p in (BUILD / "gds").glob("dovik__*.gds")}
    names |= {p.stem for p in (BUILD / "mag").glob("dovik__*.mag")}
    return sorted(names)


CASES = [f"handmade:{name}" for name in HANDMADE] + [f"build:{name}" for name in _build_cells()]


# Magic in batch

def run_magic(folder, commands):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    try:
        rcfile = magicrc()
    except KitError as error:
        pytest.fail(str(error))

    # Magic stops a script at its first error and still exits with 0, so a marker written by the
    # last command shows that every command ran.
    marker = folder / "magic.done"
    script = folder / "run.tcl"
    script.write_text("\n".join([*commands, f"close [open {marker.name} w]", "quit -noprompt"]) + "\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic ran over {MAGIC_TIMEOUT} s in {folder}")
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0 or not marker.exists():
        pytest.fail(f"Magic failed (exit {result.returncode}) in {folder}:\n{log[-3000:]}")
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if errors:
        pytest.fail(f"Magic reported errors in {folder}:\n" + "\n".join(errors))
    return log


# GDS contents in nm

def gds_contents(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    scale = layout.dbu / 0.001
    if abs(scale - round(scale)) > 1e-9:
        raise ValueError(f"{path} has a database unit of {layout.dbu} um, not a whole number of nm")
    trans = db.ICplxTrans(round(scale))
    shapes, texts = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        shapes[key] = db.Region(top.begin_shapes_rec(index)).transformed(trans)
        shapes_iter = top.begin_shapes_rec(index)
        while not shapes_iter.at_end():
            shape = shapes_iter.shape()
            if shape.is_text():
                text = shape.text.transformed(trans * db.ICplxTrans(shapes_iter.trans()))
                texts.add((key, text.string, text.x, text.y))
            shapes_iter.next()
    return top.name, shapes, texts


def gds_differences(first, second):
    """Layers whose XOR is not empty, and labels found in one file only."""
    name1, shapes1, texts1 = gds_contents(first)
    name2, shapes2, texts2 = gds_contents(second)
    problems = []
    if name1 != name2:
        problems.append(f"top cell {name1} against {name2}")
    for key in sorted(set(shapes1) | set(shapes2)):
        xor = shapes1.get(key, db.Region()) ^ shapes2.get(key, db.Region())
        if not xor.is_empty():
            where = ", ".join(str(p.bbox()) for p in list(xor.merged().each())[:4])
            problems.append(f"layer {key[0]}/{key[1]} differs by {xor.area()} nm2 at {where}")
    for text in sorted(texts1 ^ texts2):
        (layer, datatype), string, x, y = text
        side = "first" if text in texts1 else "second"
        problems.append(f"label {string} on {layer}/{datatype} at ({x}, {y}) only in the {side}")
    return problems


# extracted netlists

def read_netlist(path):
    """(subcircuit name, ports, devices) of an ext2spice netlist holding one subcircuit."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, devices, state = None, None, [], "outside"
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and state == "outside" and name is None and len(words) >= 2:
            name, ports, state = words[1], words[2:], "inside"
        elif keyword == ".ends" and state == "inside":
            state = "done"
        elif keyword == ".end" and state == "done":
            continue
        elif keyword.startswith("x") and state == "inside" and len(words) >= 6:
            devices.append(_device(words, line))
        else:
            raise ValueError(f"{path}: unparsed line: {line}")
    if state != "done":
        raise ValueError(f"{path}: no complete subcircuit")
    return name, ports, devices


def _device(words, line):
    drain, gate, source, bulk, model = words[1:6]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unparsed device parameter {word!r} in: {line}")
        params[key.lower()] = round(float(value), 6)
    missing = {"w", "l", "ad", "as", "pd", "ps"} - set(params)
    if missing:
        raise ValueError(f"device without {', '.join(sorted(missing))}: {line}")
    diffusion = tuple(sorted([(params["ad"], params["pd"]), (params["as"], params["ps"])]))
    return (model, gate, frozenset((drain, source)), bulk, params["w"], params["l"], diffusion)


def _nodes(device):
    return {device[1], device[3], *device[2]}


def _renamed(device, mapping):
    model, gate, channel, bulk, *sizes = device
    return (model, mapping.get(gate, gate), frozenset(mapping.get(n, n) for n in channel),
            mapping.get(bulk, bulk), *sizes)


def _signature(node, devices):
    roles = Counter()
    for device in devices:
        sizes = (device[0], *device[4:])
        if device[1] == node:
            roles["gate", sizes] += 1
        if node in device[2]:
            roles["channel", sizes] += 1
        if device[3] == node:
            roles["bulk", sizes] += 1
    return roles


def same_circuit(first, second):
    """Whether two (ports, devices) netlists are equal up to the names of their inner nodes."""
    ports1, devices1 = first
    ports2, devices2 = second
    if sorted(ports1) != sorted(ports2) or len(devices1) != len(devices2):
        return False
    inner1 = sorted(set().union(*map(_nodes, devices1)) - set(ports1)) if devices1 else []
    inner2 = sorted(set().union(*map(_nodes, devices2)) - set(ports2)) if devices2 else []
    if len(inner1) != len(inner2):
        return False
    target = Counter(devices2)
    candidates = {node: [other for other in inner2 if _signature(other, devices2) == _signature(node, devices1)]
                  for node in inner1}
    order = sorted(inner1, key=lambda node: len(candidates[node]))
    tried = 0

    def search(position, mapping):
        nonlocal tried
        if position == len(order):
            tried += 1
            if tried > MATCH_LIMIT:
                raise RuntimeError(f"no decision after {MATCH_LIMIT} node assignments")
            return Counter(_renamed(d, mapping) for d in devices1) == target
        node = order[position]
        for other in candidates[node]:
            if other not in mapping.values():
                mapping[node] = other
                if search(position + 1, mapping):
                    return True
                del mapping[node]
        return False

    return search(0, {})


# cases

def _prepare(case, folder):
    """Our GDS and .mag for one case in folder, and the port order meant, if known."""
    source, name = case.split(":")
    if source == "handmade":
        build, ports = HANDMADE[name]
        layout = build()
        write_gds(layout, folder / f"{layout.name}.gds")
        write_mag(layout, folder / f"{layout.name}.mag", ports)
        return layout.name, [port for port, _ in ports]
    for view in ("gds", "mag"):
        path = BUILD / view / f"{name}.{view}"
        if not path.is_file():
            pytest.fail(f"{path} is missing, though the build has the other view of {name}")
        shutil.copy(path, folder / path.name)
    return name, None


@pytest.mark.parametrize("case", CASES)
def test_mag_writes_our_gds_and_extracts_alike(case, tmp_path):
    magic_side = tmp_path / "mag"
    gds_side = tmp_path / "gds"
    magic_side.mkdir()
    gds_side.mkdir()
    name, ports = _prepare(case, tmp_path)
    shutil.copy(tmp_path / f"{name}.mag", magic_side)
    shutil.copy(tmp_path / f"{name}.gds", gds_side / "ours.gds")

    extraction = ["extract all", "ext2spice lvs", "ext2spice -o netlist.spice"]
    run_magic(magic_side, [f"load {name}", "gds write magic.gds", *extraction])
    run_magic(gds_side, ["gds read ours.gds", f"load {name}", *extraction])

    # every layer and label
    problems = gds_differences(tmp_path / f"{name}.gds", magic_side / "magic.gds")
    assert not problems, "\n".join(problems)

    # extraction
    name_mag, ports_mag, devices_mag = read_netlist(magic_side / "netlist.spice")
    name_gds, ports_gds, devices_gds = read_netlist(gds_side / "netlist.spice")
    assert name_mag == name_gds == name
    if ports is not None:
        assert ports_mag == ports
    assert same_circuit((ports_mag, devices_mag), (ports_gds, devices_gds))


# the comparisons themselves

NETLIST = """* NGSPICE file created from c.ext - technology: sky130A

.subckt c A VGND VNB VPB VPWR Y
X0 Y n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84
+ l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
.ends
"""


def _netlist(tmp_path, text):
    path = tmp_path / "c.spice"
    path.write_text(text)
    _, ports, devices = read_netlist(path)
    return ports, devices


def test_netlists_equal_under_renaming(tmp_path):
    first = _netlist(tmp_path, NETLIST)
    renamed = NETLIST.replace("n1", "a_153_58#").replace("X0 Y a_153_58# VGND", "X0 VGND a_153_58# Y")
    second = _netlist(tmp_path, renamed)
    assert same_circuit(first, second)


@pytest.mark.parametrize("change", [
    ("X2 n1 A VGND", "X2 n1 Y VGND"),
    ("w=0.84\n", "w=0.845\n"),
    ("l=0.15\nX2", "l=0.16\nX2"),
    ("X0 Y n1 VGND VNB", "X0 Y n1 VGND VPB"),
    ("ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15\nX1", "ad=0.11 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15\nX1"),
    ("sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15",
     "sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15"),
], ids=["gate", "width", "length", "bulk", "drain area", "model"])
def test_netlists_differ(tmp_path, change):
    first = _netlist(tmp_path, NETLIST)
    second = _netlist(tmp_path, NETLIST.replace(*change))
    assert NETLIST.replace(*change) != NETLIST
    assert not same_circuit(first, second)
    assert not same_circuit(second, first)


def test_netlist_with_extra_port_differs(tmp_path):
    first = _netlist(tmp_path, NETLIST)
    second = _netlist(tmp_path, NETLIST.replace("VPWR Y\n", "VPWR Y Z\n"))
    assert not same_circuit(first, second)


@pytest.mark.parametrize("text", [
    NETLIST.replace("X0 Y", "R0 Y"),
    NETLIST.replace("w=0.42 l=0.15\nX3", "w=0.42\nX3"),
    NETLIST.replace("ps=1.4 w=0.42 l=0.15\nX3", "ps=1.4 w=wide l=0.15\nX3"),
    NETLIST.replace(".ends\n", ""),
    "",
], ids=["resistor", "no length", "garbled width", "no ends", "empty"])
def test_garbled_netlist_is_refused(tmp_path, text):
    assert text != NETLIST
    with pytest.raises(ValueError):
        _netlist(tmp_path, text)


def test_gds_comparison_sees_a_shift_and_a_label(tmp_path):
    layout = handmade.buffer()
    write_gds(layout, tmp_path / "a.gds")
    assert gds_differences(tmp_path / "a.gds", tmp_path / "a.gds") == []

    moved = handmade.buffer()
    moved.rects = [r.moved(5, 0) if r.layer == "poly" else r for r in moved.rects]
    write_gds(moved, tmp_path / "b.gds")
    problems = gds_differences(tmp_path / "a.gds", tmp_path / "b.gds")
    assert len(problems) == 1 and problems[0].startswith("layer 66/20 differs")

    relabelled = handmade.buffer()
    relabelled.pins = [replace(p, net="B") if p.net == "A" else p for p in relabelled.pins]
    write_gds(relabelled, tmp_path / "c.gds")
    problems = gds_differences(tmp_path / "a.gds", tmp_path / "c.gds")
    assert sorted(problems) == ["label A on 67/5 at (495, 1635) only in the first",
                                "label B on 67/5 at (495, 1635) only in the second"]


# the .mag text

def test_mag_header_and_properties():
    text = mag_text(handmade.buffer(), handmade.BUFFER_PORTS)
    lines = text.splitlines()
    assert lines[:3] == ["magic", "tech sky130A", "magscale 1 2"]
    assert lines[3].startswith("timestamp ") and int(lines[3].split()[1]) > 0
    assert "string GENERATOR dovik.views.mag" in lines
    assert "string FIXED_BBOX 0 0 460 816" in lines
    assert "string MASKHINTS_STDCELL 0 0 460 816" in lines
    assert "string MASKHINTS_LVTN 0 -38 460 309" in lines
    assert "string MASKHINTS_NPC 64 290 138 364 264 290 338 364" in lines
    assert lines[-1] == "<< end >>"


def test_mag_ports_in_order():
    lines = mag_text(handmade.buffer(), handmade.BUFFER_PORTS).splitlines()
    labels = lines[lines.index("<< labels >>") + 1:lines.index("<< properties >>")]
    assert labels == [
        "rlabel locali s 68 294 130 360 0 A", "port 1 nsew signal input",
        "rlabel metal1 s 0 -48 460 48 0 VGND", "port 2 nsew ground bidirectional abutment",
        "rlabel pwell s 29 -17 63 17 0 VNB", "port 3 nsew ground bidirectional",
        "rlabel nwell s 29 799 63 833 0 VPB", "port 4 nsew power bidirectional",
        "rlabel metal1 s 0 768 460 864 0 VPWR", "port 5 nsew power bidirectional abutment",
        "rlabel metal1 s 358 198 404 256 0 X", "port 6 nsew signal output",
    ]


def test_mag_is_reproducible():
    layout = handmade.buffer()
    shuffled = handmade.buffer()
    random.Random(7).shuffle(shuffled.rects)
    random.Random(7).shuffle(shuffled.pins)
    assert mag_text(layout, handmade.BUFFER_PORTS) == mag_text(shuffled, handmade.BUFFER_PORTS)
    changed = handmade.buffer()
    changed.rects = [r.moved(0, 5) if r.layer == "met1" and r.y0 == 990 else r for r in changed.rects]
    stamp = mag_text(layout, handmade.BUFFER_PORTS).splitlines()[3]
    assert mag_text(changed, handmade.BUFFER_PORTS).splitlines()[3] != stamp


@pytest.mark.parametrize("build", [handmade.buffer, handmade.tap])
def test_types_fill_each_plane_without_overlap(build):
    layout = build()
    types = magic_types(layout)
    for plane, names in PLANES.items():
        for position, name in enumerate(names):
            for other in names[position + 1:]:
                # a licon type and viali share the li plane where an mcon is stacked on a licon
                if plane == "locali" and {name, other} <= {*LICON_TYPES, "viali"} and "viali" in (name, other):
                    continue
                assert (types[name] & types[other]).is_empty(), (plane, name, other)
    drawn = {name: region(layout.on(name)) for name in ("diff", "tap", "poly", "li", "met1", "nwell")}
    planes = {plane: db.Region() for plane in PLANES}
    for plane, names in PLANES.items():
        for name in names:
            planes[plane] += types[name]
    assert (planes["active"] ^ (drawn["diff"] + drawn["tap"] + drawn["poly"])).is_empty()
    assert (planes["locali"] ^ drawn["li"]).is_empty()
    assert (planes["metal1"] ^ drawn["met1"]).is_empty()
    assert (types["nwell"] ^ drawn["nwell"]).is_empty()
    assert (types["pwell"] & drawn["nwell"]).is_empty()


def test_buffer_types():
    types = magic_types(handmade.buffer())
    gates = [(615, 290, 765, 710), (1615, 290, 1765, 710)]
    assert (types["nmoslvt"] ^ db.Region([db.Box(*g) for g in gates])).is_empty()
    assert (types["scpmos"] ^ db.Region([db.Box(x0, 2010, x1, 2850) for x0, _, x1, _ in gates])).is_empty()
    for name in ("nmos", "scnmos", "pmos", "pmoslvt", "psubdiff", "nsubdiff"):
        assert types[name].is_empty(), name
    assert types["polycont"].count() == 2
    assert types["ndiffc"].count() == 4 and types["pdiffc"].count() == 8


def test_tap_types():
    types = magic_types(handmade.tap())
    assert (types["psubdiff"] + types["psubdiffcont"]).merged().count() == 1
    assert (types["nsubdiff"] + types["nsubdiffcont"]).merged().count() == 1
    assert types["psubdiffcont"].count() == 2 and types["nsubdiffcont"].count() == 2
    assert (types["viali"] & types["nsubdiffcont"]).area() == 170 * 170


# what the .mag cannot carry

def _without(layout, rect):
    layout.rects.remove(rect)
    return layout


def _broken(kind):
    layout = handmade.buffer()
    first = {layer: layout.on(layer)[0] for layer in ("licon", "li", "boundary", "nsdm", "met1")}
    if kind == "licon off li":
        layout.add("licon", 1120, 2130, 1290, 2300)
    elif kind == "licon on diff and poly":
        layout.add("licon", 500, 1000, 670, 1170)
        layout.add("diff", 330, 1000, 560, 1170)
        layout.add("nsdm", 330, 1000, 560, 1170)
        layout.add("li", 500, 1000, 670, 1170, net="n9")
        layout.add("poly", 560, 1000, 765, 1170)
    elif kind == "licon on a gate":
        layout.add("licon", 600, 415, 770, 585)
        layout.add("li", 600, 415, 770, 585, net="n9")
    elif kind == "mcon off met1":
        layout.add("mcon", 820, 2300, 990, 2470)
    elif kind == "no implant":
        _without(layout, first["nsdm"])
    elif kind == "two implants":
        layout.add("psdm", 330, 290, 400, 710)
    elif kind == "no boundary":
        _without(layout, first["boundary"])
    elif kind == "boundary not the cell":
        _without(layout, first["boundary"])
        layout.add("boundary", 0, 0, 2300, 4085)
    elif kind == "pin centre off grid":
        layout.pin("A", "li", 340, 1470, 645, 1800)
    elif kind == "pin of no port":
        layout.pin("B", "li", 340, 1470, 650, 1800)
    return layout


@pytest.mark.parametrize("kind, message", [
    ("licon off li", "is not covered by li"),
    ("licon on diff and poly", "does not sit wholly on one diffusion"),
    ("licon on a gate", "touches a gate"),
    ("mcon off met1", "is not covered by li and met1"),
    ("no implant", "diffusion under neither nsdm nor psdm"),
    ("two implants", "diffusion under both nsdm and psdm"),
    ("no boundary", "the boundary must be exactly the cell box"),
    ("boundary not the cell", "the boundary must be exactly the cell box"),
    ("pin centre off grid", "has its centre off the 5 nm grid"),
    ("pin of no port", "pin B is not a port"),
])
def test_mag_refuses(kind, message):
    with pytest.raises(ValueError, match=message):
        mag_text(_broken(kind), handmade.BUFFER_PORTS)


@pytest.mark.parametrize("ports, message", [
    ([*handmade.BUFFER_PORTS, ("B", "INPUT")], "port B has no pin"),
    ([("A", "sideways"), *handmade.BUFFER_PORTS[1:]], "port A has direction 'SIDEWAYS'"),
    ([*handmade.BUFFER_PORTS, ("A", "INPUT")], "port A is listed twice"),
])
def test_mag_refuses_ports(ports, message):
    with pytest.raises(ValueError, match=message):
        mag_text(handmade.buffer(), ports)


def test_mag_ports_default_to_pins():
    layout = Layout("dovik_case__wire", 460, 4080)
    layout.add("boundary", 0, 0, 460, 4080)
    layout.add("li", 100, 100, 300, 300, net="A")
    layout.pin("A", "li", 100, 100, 300, 300, direction="output")
    assert "port 1 nsew signal output" in mag_text(layout).splitlines()


def test_write_mag(tmp_path):
    layout = handmade.tap()
    write_mag(layout, tmp_path / "t.mag", handmade.TAP_PORTS)
    assert (tmp_path / "t.mag").read_text() == mag_text(layout, handmade.TAP_PORTS)


def test_klayout_reads_the_mag(tmp_path):
    layout = handmade.buffer()
    write_mag(layout, tmp_path / f"{layout.name}.mag", handmade.BUFFER_PORTS)
    view = db.Layout()
    view.read(str(tmp_path / f"{layout.name}.mag"))
    assert [cell.name for cell in view.top_cells()] == [layout.name]


def test_hint_line_limit(monkeypatch):
    layout = handmade.buffer()
    lines = mag_text(layout, handmade.BUFFER_PORTS).splitlines()
    line = next(text for text in lines if text.startswith("string MASKHINTS_NPC"))
    monkeypatch.setattr(dovik.views.mag, "LINE_LIMIT", len(line))
    mag_text(layout, handmade.BUFFER_PORTS)
    monkeypatch.setattr(dovik.views.mag, "LINE_LIMIT", len(line) - 1)
    with pytest.raises(ValueError, match="npc needs 2 rectangles"):
        mag_text(layout, handmade.BUFFER_PORTS)


def test_netlist_match_limit(tmp_path, monkeypatch):
    first = _netlist(tmp_path, NETLIST)
    monkeypatch.setattr(sys.modules[__name__], "MATCH_LIMIT", 1)
    assert same_circuit(first, first)
    monkeypatch.setattr(sys.modules[__name__], "MATCH_LIMIT", 0)
    with pytest.raises(RuntimeError, match="no decision after 0 node assignments"):
        same_circuit(first, first)


def test_magic_script_error_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="Magic failed"):
        run_magic(tmp_path, ["nosuchcommand"])


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH"):
        run_magic(tmp_path, ["load nothing"])
