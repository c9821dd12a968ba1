"""Rectangles on SKY130 layers, and the GDS writer."""

from dataclasses import dataclass, field

import gdstk

# name: (GDS layer, GDS datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "areaid.sc": (81, 4),
    "boundary": (235, 4),
}

# pin purpose and label purpose of each drawn layer that carries a port
PIN_LAYERS = {
    "li": ("li.pin", "li.label"),
    "met1": ("met1.pin", "met1.label"),
    "nwell": ("nwell.pin", "nwell.label"),
    "pwell": ("pwell.pin", "pwell.label"),
}


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS and self.layer != "pwell":
            raise ValueError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % 5:
                raise ValueError(f"{self} is off the 5 nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Pin:
    """A port: its net, the layer it is drawn on and the shape that carries it."""
    net: str
    rect: Rect
    use: str = "SIGNAL"
    direction: str = "INPUT"


@dataclass
class Layout:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=None):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        if net is not None:
            self.nets.setdefault(net, []).append(rect)
        return rect

    def pin(self, net, layer, x0, y0, x1, y1, use="SIGNAL", direction="INPUT"):
        rect = Rect(layer, x0, y0, x1, y1)
        self.pins.append(Pin(net, rect, use, direction))
        return rect

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for rect in layout.rects:
        if rect.layer == "pwell":
            continue
        layer, datatype = LAYERS[rect.layer]
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                 layer=layer, datatype=datatype))
    for pin in layout.pins:
        pin_layer, label_layer = PIN_LAYERS[pin.rect.layer]
        r = pin.rect
        layer, datatype = LAYERS[pin_layer]
        cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                 layer=layer, datatype=datatype))
        layer, texttype = LAYERS[label_layer]
        cell.add(gdstk.Label(pin.net, ((r.x0 + r.x1) / 2000, (r.y0 + r.y1) / 2000),
                             layer=layer, texttype=texttype))
    library.write_gds(str(path))
