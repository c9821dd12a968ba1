"""Contact, fold and pad primitives on top of the rectangles."""

from .rules import RULES as R

CONTACT = R["licon.1"]
LICON_PITCH = R["licon.1"] + R["licon.2"]
PAD_HALF = R["licon.1"] // 2 + R["licon.8"]


class RoomError(ValueError):
    pass


def fold(start, other, fingers):
    """Node nets of one device folded into fingers that share diffusion, source and drain alternating."""
    if fingers < 1:
        raise ValueError(f"a device needs at least one finger, not {fingers}")
    return [start if k % 2 == 0 else other for k in range(fingers + 1)]


def contact_stack(layout, x, low, high, anchor="middle"):
    """Licons in a column at x, as many as fit between low and high (licon edges).

    Returns the li extent that covers them with the li.5 enclosure above and below.
    """
    number = (high - low + R["licon.2"]) // LICON_PITCH
    if number < 1:
        raise RoomError(f"no room for a licon between {low} and {high}")
    span = number * LICON_PITCH - R["licon.2"]
    if anchor == "low":
        start = low
    elif anchor == "high":
        start = high - span
    else:
        start = low + (high - low - span) // 10 * 5
    for k in range(number):
        y = start + k * LICON_PITCH
        layout.add("licon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    return start - R["li.5"], start + span + R["li.5"]


def poly_contact(layout, x, row, reach, net):
    """A poly pad centred at x on the licon row, joined to the poly lines within reach.

    row: (low, high) of the licon; reach: (left, right) of the poly lines it must meet.
    Returns the li rectangle over the licon.
    """
    low, high = row
    poly = (min(x - PAD_HALF, reach[0]), max(x + PAD_HALF, reach[1]))
    layout.add("poly", poly[0], low - R["licon.8a"], poly[1], high + R["licon.8a"])
    layout.add("licon", x - CONTACT // 2, low, x + CONTACT // 2, high)
    return (x - CONTACT // 2, low - R["li.5"], x + CONTACT // 2, high + R["li.5"])


def mcon_row(layout, y, xs):
    for x in xs:
        layout.add("mcon", x - R["ct.1"] // 2, y - R["ct.1"] // 2, x + R["ct.1"] // 2, y + R["ct.1"] // 2)
