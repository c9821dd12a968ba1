"""Ports and regions of a drawn layout, shared by the LEF and .mag writers."""

import klayout.db as db

from . import template

PORT_CLASSES = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}

# GDS input style: pwell is diffusion and tap outside the n-well grown by 0.13 um, joined with the
# substrate pins and closed by 0.42 um
PWELL_GROW = 130
PWELL_CLOSE = 420


def port_use(name):
    if name in (template.POWER, template.NWELL_PIN):
        return "POWER"
    if name in (template.GROUND, template.PWELL_PIN):
        return "GROUND"
    return "SIGNAL"


def port_list(layout, ports=None):
    """Ports as (name, direction) with direction INPUT, OUTPUT or INOUT, checked against the pins.

    Without ports, the order and directions are those of the pins' first appearance.
    """
    if ports is None:
        ports = []
        for pin in layout.pins:
            if pin.net not in [name for name, _ in ports]:
                ports.append((pin.net, pin.direction))
    checked = []
    for name, direction in ports:
        direction = str(direction).upper()
        if direction not in PORT_CLASSES:
            raise ValueError(f"{layout.name}: port {name} has direction {direction!r}, "
                             f"not one of {', '.join(PORT_CLASSES)}")
        if name in [n for n, _ in checked]:
            raise ValueError(f"{layout.name}: port {name} is listed twice")
        checked.append((name, direction))
    names = {name for name, _ in checked}
    for pin in layout.pins:
        if pin.net not in names:
            raise ValueError(f"{layout.name}: pin {pin.net} is not a port")
    for name in names:
        if not any(pin.net == name for pin in layout.pins):
            raise ValueError(f"{layout.name}: port {name} has no pin")
    return checked


def region(rects):
    return db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in rects])


def boxes(reg):
    """Non-overlapping rectangles of a region, as horizontal strips, sorted."""
    result = []
    for polygon in reg.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not polygon.is_box():
            raise ValueError(f"shape {polygon} is not Manhattan")
        box = polygon.bbox()
        result.append((box.left, box.bottom, box.right, box.top))
    return sorted(result, key=lambda b: (b[1], b[0], b[3], b[2]))


def within(box, reg):
    return (db.Region(box) - reg).is_empty()


def refuse(reg, layout, message):
    if not reg.is_empty():
        first = next(reg.merged().each()).bbox()
        raise ValueError(f"{layout.name}: {message}, at {first} nm")


def pwell_region(layout):
    """The substrate region Magic draws as pwell when it reads our GDS."""
    drawn = {name: region(layout.on(name)) for name in ("nwell", "diff", "tap")}
    pins = region([pin.rect for pin in layout.pins if pin.rect.layer == "pwell"])
    grown = ((drawn["diff"] + drawn["tap"]) - drawn["nwell"]).sized(PWELL_GROW) + pins
    return grown.sized(PWELL_CLOSE).sized(-PWELL_CLOSE) - drawn["nwell"]
