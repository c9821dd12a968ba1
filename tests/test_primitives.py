import pytest

from dovik.layout.geometry import Layout
from dovik.layout.primitives import RoomError, contact_stack, fold, poly_contact
from dovik.layout.rules import RULES as R

X = 500
LOW = 300


def blank():
    return Layout("primitives", 1000, 4080)


def cuts(layout):
    return sorted(layout.on("licon"), key=lambda r: r.y0)


# fold

@pytest.mark.parametrize("fingers, expected", [
    (1, ["S", "D"]),
    (2, ["S", "D", "S"]),
    (3, ["S", "D", "S", "D"]),
    (4, ["S", "D", "S", "D", "S"]),
])
def test_fold_alternates(fingers, expected):
    assert fold("S", "D", fingers) == expected


@pytest.mark.parametrize("fingers", [0, -1])
def test_fold_refuses_no_fingers(fingers):
    with pytest.raises(ValueError, match="at least one finger"):
        fold("S", "D", fingers)


# contact stack

@pytest.mark.parametrize("window, count", [(170, 1), (171, 1), (509, 1), (510, 2), (849, 2), (850, 3), (1035, 3)])
def test_stack_fills_window(window, count):
    layout = blank()
    li = contact_stack(layout, X, LOW, LOW + window)
    stack = cuts(layout)
    size = R["licon.1"]

    assert len(stack) == count
    for cut in stack:
        assert cut.width == cut.height == size
        assert cut.x0 + cut.x1 == 2 * X
    for below, above in zip(stack, stack[1:]):
        assert above.y0 - below.y1 >= R["licon.2"]
    assert LOW <= stack[0].y0 and stack[-1].y1 <= LOW + window
    assert (count + 1) * size + count * R["licon.2"] > window
    assert li == (stack[0].y0 - R["li.5"], stack[-1].y1 + R["li.5"])


def test_stack_one_nm_short():
    layout = blank()
    with pytest.raises(RoomError):
        contact_stack(layout, X, LOW, LOW + R["licon.1"] - 1)
    assert not layout.rects


def test_stack_inverted_window():
    with pytest.raises(RoomError):
        contact_stack(blank(), X, LOW, LOW - 400)


def test_stack_anchor_low():
    layout = blank()
    contact_stack(layout, X, LOW, LOW + 625, anchor="low")
    assert cuts(layout)[0].y0 == LOW


def test_stack_anchor_high():
    layout = blank()
    contact_stack(layout, X, LOW, LOW + 625, anchor="high")
    assert cuts(layout)[-1].y1 == LOW + 625


@pytest.mark.parametrize("window", [510, 605, 620, 625, 629])
def test_stack_anchor_middle(window):
    layout = blank()
    contact_stack(layout, X, LOW, LOW + window)
    stack = cuts(layout)
    below = stack[0].y0 - LOW
    above = LOW + window - stack[-1].y1
    assert 0 <= above - below < 10


# poly pad

ROW = (1550, 1720)


@pytest.mark.parametrize("reach", [(425, 575), (100, 575), (425, 900), (100, 900)],
                         ids=["one line", "line to the left", "line to the right", "both"])
def test_poly_pad(reach):
    layout = blank()
    li = poly_contact(layout, X, ROW, reach, "A")
    (cut,) = layout.on("licon")
    (pad,) = layout.on("poly")

    assert cut.width == cut.height == R["licon.1"]
    assert (cut.x0 + cut.x1, cut.y0, cut.y1) == (2 * X, *ROW)
    sides = (cut.x0 - pad.x0, pad.x1 - cut.x1, cut.y0 - pad.y0, pad.y1 - cut.y1)
    assert min(sides) >= R["licon.8"]
    assert min(sides[:2]) >= R["licon.8a"] or min(sides[2:]) >= R["licon.8a"]
    assert pad.x0 <= reach[0] and pad.x1 >= reach[1]
    assert li[0] <= cut.x0 and li[2] >= cut.x1
    assert cut.y0 - li[1] >= R["li.5"] and li[3] - cut.y1 >= R["li.5"]
