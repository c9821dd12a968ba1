"""Hand-drawn layouts for the LEF and .mag writer tests, independent of the generator."""

from dovik.layout.geometry import Layout

HEIGHT = 4080

BUFFER_PORTS = [("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT"),
                ("X", "OUTPUT")]
TAP_PORTS = [("VGND", "INOUT"), ("VPWR", "INOUT")]


def _frame(layout, lower_implant, upper_implant):
    w = layout.width
    layout.add("boundary", 0, 0, w, HEIGHT)
    layout.add("areaid.sc", 0, 0, w, HEIGHT)
    layout.add("nwell", 0, 1830, w, HEIGHT + 190)
    layout.add(lower_implant, 0, -190, w, 1830)
    layout.add(upper_implant, 0, 1830, w, HEIGHT + 190)


def _rails(layout):
    w = layout.width
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        layout.add("li", 0, y - 85, w, y + 85, net=net)
        layout.add("met1", 0, y - 240, w, y + 240, net=net)
        for x in range(145, w - 170, 460):
            layout.add("mcon", x, y - 85, x + 170, y + 85)
        layout.pin(net, "met1", 0, y - 240, w, y + 240, use="POWER" if net == "VPWR" else "GROUND",
                   direction="INOUT")


def _inverter(layout, dx, input_net, output_net):
    """One nfet_01v8_lvt of 0.42 um and one pfet_01v8 of 0.84 um, gate at x = dx + 615 nm."""
    add = layout.add

    # diffusion and gate
    add("diff", dx + 330, 290, dx + 1050, 710)
    add("diff", dx + 330, 2010, dx + 1050, 2850)
    add("poly", dx + 615, 160, dx + 765, 2980)
    add("poly", dx + 370, 1470, dx + 765, 1800)
    add("npc", dx + 320, 1450, dx + 690, 1820)

    # diffusion contacts
    for x in (dx + 390, dx + 820):
        add("licon", x, 415, x + 170, 585)
        for y in (2130, 2470):
            add("licon", x, y, x + 170, y + 170)
    add("licon", dx + 420, 1550, dx + 590, 1720)

    # local interconnect
    add("li", dx + 390, 0, dx + 560, 665, net="VGND")
    add("li", dx + 390, 2050, dx + 560, HEIGHT, net="VPWR")
    add("li", dx + 820, 335, dx + 990, 2720, net=output_net)
    add("li", dx + 340, 1470, dx + 650, 1800, net=input_net)
    add("mcon", dx + 820, 1050, dx + 990, 1220)


def buffer():
    """Two inverters in a row of 5 sites, the inner net n1 on li1 and met1."""
    layout = Layout("dovik_case__buf_1", 2300, HEIGHT)
    _frame(layout, "nsdm", "psdm")
    layout.add("lvtn", 0, -190, layout.width, 1545)
    _rails(layout)
    _inverter(layout, 0, "A", "n1")
    _inverter(layout, 1000, "n1", "X")

    # n1 reaches the second gate on met1, through an mcon stacked on the poly contact
    layout.add("mcon", 1420, 1550, 1590, 1720)
    layout.add("met1", 790, 990, 1020, 1780, net="n1")
    layout.add("met1", 790, 1490, 1620, 1780, net="n1")
    layout.add("met1", 1790, 990, 2020, 1280, net="X")

    layout.pin("A", "li", 340, 1470, 650, 1800, direction="INPUT")
    layout.pin("X", "met1", 1790, 990, 2020, 1280, direction="OUTPUT")
    layout.pin("VPB", "nwell", 145, 3995, 315, 4165, use="POWER", direction="INOUT")
    layout.pin("VNB", "pwell", 145, -85, 315, 85, use="GROUND", direction="INOUT")
    return layout


def tap():
    """A p tap to VGND and an n tap to VPWR, two sites wide, with an mcon stacked on a tap contact.

    Each tap keeps 0.125 um from the side edges, because Magic grows the implant that far around it.
    """
    layout = Layout("dovik_case__tap_1", 920, HEIGHT)
    _frame(layout, "psdm", "nsdm")
    _rails(layout)
    add = layout.add

    add("tap", 335, 200, 585, 950)
    add("tap", 335, 3130, 585, 3880)
    for y in (320, 660, 3250, 3590):
        add("licon", 375, y, 545, y + 170)
    add("li", 375, 0, 545, 910, net="VGND")
    add("li", 375, 3170, 545, HEIGHT, net="VPWR")
    add("mcon", 375, 3590, 545, 3760)
    add("met1", 345, 3530, 575, HEIGHT, net="VPWR")
    return layout
