"""SKY130 rule values used by the generator, in nm, each under the kit's rule name.

Where the kit's KLayout manufacturing-rule deck and Magic's sky130A tech file differ,
the stricter value is kept.
"""

RULES = {
    # diffusion and tap
    "difftap.1": 150,      # diff width
    "difftap.3": 270,      # diff and tap spacing
    "difftap.8": 180,      # nwell enclosure of pdiff
    "difftap.9": 340,      # ndiff to nwell
    "difftap.10": 180,     # nwell enclosure of ntap
    "difftap.11": 130,     # ptap to nwell
    "standardc.w": 420,    # least finger width: no model bin below it, though the rule is 0.36 um
    # poly
    "poly.1a": 150,        # poly width, also the gate length
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # poly (not gate) to diff
    "poly.7": 250,         # diff extension past a gate
    "poly.8": 130,         # poly endcap past diff
    # contacts
    "licon.1": 170,        # licon size
    "licon.2": 170,        # licon spacing
    "licon.5a": 40,        # diff enclosure of licon
    "licon.5c": 60,        # diff enclosure of licon in one direction
    "licon.7": 120,        # tap enclosure of licon in one direction
    "licon.8": 50,         # poly enclosure of licon
    "licon.8a": 80,        # poly enclosure of licon in one direction
    "licon.9": 110,        # poly licon to psdm
    "licon.11": 55,        # diff licon to gate; Magic has no standard-cell exception for lvt gates
    "licon.14": 190,       # poly licon to diff
    "licon.9+psd.5a": 235, # poly licon to pdiff, Magic's combined rule
    "licon.4": 90,         # diff licon to npc
    "npc.enclosure": 100,  # npc around a poly licon, as Magic grows it
    # local interconnect
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of licon on two opposite sides
    "li.6": 56100,         # li area, nm2
    # mcon and met1
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon on two opposite sides
    # implants and markers
    "nsd.5a": 125,         # implant enclosure of diff or tap
    "nsd.2": 380,          # implant width
    "npc.1": 270,          # npc width
    "npc.2": 270,          # npc spacing
    "lvtn.1a": 380,        # lvtn width
    "lvtn.3a": 360,        # lvt gate to a regular gate
    "nwell.1": 840,        # nwell width
}


def rule(name):
    return RULES[name]


def half_space(name):
    """Distance a shape keeps from a side edge so that any two cells abut."""
    value = RULES[name]
    return (value + 9) // 10 * 5
