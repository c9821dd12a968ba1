"""Magic .mag writer for the sky130A technology."""

import zlib

import klayout.db as db

from ..kit import KIT
from ..layout import template
from ..layout.regions import (PORT_CLASSES, boxes, pwell_region, port_list, port_use, refuse, region,
                              within)

# one internal unit at magscale 1 2
UNIT = 5

TECH = KIT
GENERATOR = "dovik.views.mag"

# Magic's long type names, in the tech file's order, which is the order Magic saves them in
TYPE_ORDER = (
    "nwell", "pwell",
    "nmos", "scnmos", "pmos", "scpmos", "pmoslvt", "nmoslvt",
    "ndiff", "pdiff", "ndiffc", "pdiffc",
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
    "poly", "polycont",
    "locali", "viali",
    "metal1",
)

PLANES = {
    "well": ("nwell", "pwell"),
    "active": ("nmos", "scnmos", "pmos", "scpmos", "pmoslvt", "nmoslvt", "ndiff", "pdiff", "ndiffc",
               "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "poly", "polycont"),
    "locali": ("locali", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"),
    "metal1": ("metal1", "viali"),
}

LICON_TYPES = ("ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont")

LABEL_TYPES = {"li": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}

# mask-hint name in the gdsii output style, and the drawn layer it carries
HINTS = (("LVTN", "lvtn"), ("NPC", "npc"), ("NSDM", "nsdm"), ("PSDM", "psdm"), ("STDCELL", "areaid.sc"))


# Magic's reader keeps 2048 characters of a line
LINE_LIMIT = 2000

def magic_types(layout):
    """Regions in nm of every Magic type the layout needs, keyed by Magic's long type name."""
    names = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "lvtn",
             "areaid.sc")
    drawn = {name: region(layout.on(name)) for name in names}
    nwell, diff, tap, poly = drawn["nwell"], drawn["diff"], drawn["tap"], drawn["poly"]
    nsdm, psdm, lvtn, stdcell = drawn["nsdm"], drawn["psdm"], drawn["lvtn"], drawn["areaid.sc"]
    active = diff + tap

    # implants
    refuse(diff & tap, layout, "diff and tap overlap")
    refuse(active & nsdm & psdm, layout, "diffusion under both nsdm and psdm")
    refuse(active - nsdm - psdm, layout, "diffusion under neither nsdm nor psdm")
    refuse(tap & poly, layout, "poly over tap")

    # transistors, split as Magic's GDS reader splits them
    gate = diff & poly
    ngate = gate & nsdm
    pgate = gate & psdm
    standard = stdcell - nwell
    types = {
        "nmoslvt": ngate & lvtn,
        "scnmos": (ngate - lvtn) & standard,
        "nmos": (ngate - lvtn) - standard,
        "pmoslvt": pgate & lvtn,
        "scpmos": (pgate - lvtn) & stdcell,
        "pmos": (pgate - lvtn) - stdcell,
    }

    # licon, each cut on exactly one kind of ground
    grounds = (
        ("ndiffc", diff & nsdm),
        ("pdiffc", diff & psdm),
        ("nsubdiffcont", tap & nsdm),
        ("psubdiffcont", tap & psdm),
        ("polycont", poly - active),
    )
    cuts = {name: [] for name, _ in grounds}
    for rect in layout.on("licon"):
        box = db.Box(rect.x0, rect.y0, rect.x1, rect.y1)
        if not within(box, drawn["li"]):
            raise ValueError(f"{layout.name}: licon {rect} is not covered by li")
        kinds = [name for name, ground in grounds if within(box, ground)]
        if len(kinds) != 1:
            raise ValueError(f"{layout.name}: licon {rect} does not sit wholly on one diffusion, "
                             "tap or field poly")
        if not (db.Region(box) & gate).is_empty():
            raise ValueError(f"{layout.name}: licon {rect} touches a gate")
        cuts[kinds[0]].append(rect)
    for name in LICON_TYPES:
        types[name] = region(cuts[name])
    licon = drawn["licon"]

    # mcon, each cut between li and met1
    for rect in layout.on("mcon"):
        box = db.Box(rect.x0, rect.y0, rect.x1, rect.y1)
        if not (within(box, drawn["li"]) and within(box, drawn["met1"])):
            raise ValueError(f"{layout.name}: mcon {rect} is not covered by li and met1")
    mcon = drawn["mcon"]

    # diffusion, tap and poly outside gates and cuts
    types["ndiff"] = ((diff - poly) & nsdm) - licon
    types["pdiff"] = ((diff - poly) & psdm) - licon
    types["nsubdiff"] = (tap & nsdm) - licon
    types["psubdiff"] = (tap & psdm) - licon
    types["poly"] = poly - diff - licon

    # wells and wiring
    types["nwell"] = nwell
    types["pwell"] = pwell_region(layout)
    types["locali"] = drawn["li"] - licon - mcon
    types["viali"] = mcon
    types["metal1"] = drawn["met1"] - mcon
    return {name: types[name].merged() for name in TYPE_ORDER}


def _units(value, layout):
    if value % UNIT:
        raise ValueError(f"{layout.name}: {value} nm is off Magic's {UNIT} nm grid")
    return value // UNIT


def _fixed_bbox(layout):
    cell = db.Region(db.Box(0, 0, layout.width, layout.height))
    boundary = region(layout.on("boundary"))
    if boundary.is_empty() or not (boundary ^ cell).is_empty():
        raise ValueError(f"{layout.name}: the boundary must be exactly the cell box, "
                         "which the .mag carries as FIXED_BBOX")
    return (0, 0, layout.width, layout.height)


def _labels(layout, ports):
    index = {name: number for number, (name, _) in enumerate(ports, start=1)}
    direction = dict(ports)
    lines = []
    pins = sorted(layout.pins, key=lambda p: (index[p.net], p.rect.layer, p.rect.x0, p.rect.y0,
                                              p.rect.x1, p.rect.y1))
    for pin in pins:
        rect = pin.rect
        # Magic writes the label text at the centre of the rectangle, in whole units
        if (rect.x0 + rect.x1) % (2 * UNIT) or (rect.y0 + rect.y1) % (2 * UNIT):
            raise ValueError(f"{layout.name}: pin {pin.net} at {rect} has its centre off the "
                             f"{UNIT} nm grid, where Magic cannot put its label")
        x0, y0, x1, y1 = (_units(v, layout) for v in (rect.x0, rect.y0, rect.x1, rect.y1))
        use = port_use(pin.net).lower()
        rail = pin.net in (template.POWER, template.GROUND) and rect.layer == "met1"
        shape = " abutment" if rail else ""
        lines.append(f"rlabel {LABEL_TYPES[rect.layer]} s {x0} {y0} {x1} {y1} 0 {pin.net}")
        lines.append(f"port {index[pin.net]} nsew {use} {PORT_CLASSES[direction[pin.net]]}{shape}")
    return lines


def _properties(layout):
    x0, y0, x1, y1 = (_units(v, layout) for v in _fixed_bbox(layout))
    lines = [f"string FIXED_BBOX {x0} {y0} {x1} {y1}", f"string GENERATOR {GENERATOR}"]
    for hint, layer in HINTS:
        rects = boxes(region(layout.on(layer)))
        if not rects:
            continue
        values = " ".join(str(_units(v, layout)) for box in rects for v in box)
        line = f"string MASKHINTS_{hint} {values}"
        if len(line) > LINE_LIMIT:
            raise ValueError(f"{layout.name}: {layer} needs {len(rects)} rectangles, more than one "
                             "property line of Magic holds")
        lines.append(line)
    return lines


def mag_text(layout, ports=None):
    ports = port_list(layout, ports)
    body = []
    for name, reg in magic_types(layout).items():
        rects = boxes(reg)
        if not rects:
            continue
        body.append(f"<< {name} >>")
        body.extend("rect " + " ".join(str(_units(v, layout)) for v in box) for box in rects)
    labels = _labels(layout, ports)
    if labels:
        body.append("<< labels >>")
        body.extend(labels)
    body.append("<< properties >>")
    body.extend(_properties(layout))
    body.append("<< end >>")
    text = "\n".join(body) + "\n"

    # A timestamp taken from the content keeps the file reproducible and still changes with the
    # cell, which is what Magic compares it for. Magic warns about a zero timestamp.
    stamp = zlib.crc32(text.encode()) & 0x7FFFFFFF or 1
    return f"magic\ntech {TECH}\nmagscale 1 2\ntimestamp {stamp}\n" + text


def write_mag(layout, path, ports=None):
    """Write the layout as a Magic .mag.

    ports: (name, direction) pairs in port order, direction INPUT, OUTPUT or INOUT; by default the
    pins' nets in order of first appearance with their own directions.
    """
    text = mag_text(layout, ports)
    with open(path, "w") as handle:
        handle.write(text)
