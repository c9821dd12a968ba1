import pytest

from dovik.layout import template as T
from dovik.cell import BAND_PM
from dovik.layout.rules import RULES, half_space, rule


# gap between the bands

@pytest.mark.parametrize("low, high, name", [
    (T.NBAND[1], T.POLY_CONTACT_ROW[0], "licon.14"),
    (T.POLY_CONTACT_ROW[1], T.PBAND[0], "licon.9+psd.5a"),
    (T.POLY_CONTACT_ROW[1], T.WELL_EDGE, "licon.9"),
    (T.WELL_EDGE, T.PBAND[0], "difftap.8"),
    (T.NBAND[1], T.WELL_EDGE, "difftap.9"),
    (T.NBAND[1], T.WELL_EDGE, "nsd.5a"),
    (T.WELL_EDGE, T.PBAND[0], "nsd.5a"),
    (T.NBAND[1], T.PBAND[0], "lvtn.3a"),
], ids=["poly licon to nfet band", "poly licon to pfet band", "poly licon to psdm edge", "nwell around pfet band",
        "nwell to nfet band", "nsdm around nfet band", "psdm around pfet band", "lvt gate to pfet gate"])
def test_gap_keeps_rule(low, high, name):
    assert high - low >= rule(name)


def test_poly_contact_row_holds_one_licon():
    low, high = T.POLY_CONTACT_ROW
    assert high - low == rule("licon.1")
    assert T.NBAND[1] < low and high < T.PBAND[0]


def test_lvtn_edge_lies_between_the_bands():
    # one edge serves the n-well, both implants and lvtn
    assert T.NBAND[1] < T.WELL_EDGE < T.PBAND[0]


def test_well_edge():
    assert T.WELL_EDGE == 1830


# bands and tracks

def test_finger_limits_follow_from_bands():
    assert T.NBAND[1] - T.NBAND[0] == 1070
    assert T.PBAND[1] - T.PBAND[0] == 1780
    assert BAND_PM == {"n": 1070 * 1000, "p": 1780 * 1000}


def test_row_height():
    assert T.TRACKS == 12 and T.TRACK_PITCH == 340
    assert T.HEIGHT == T.TRACKS * T.TRACK_PITCH == 4080
    assert T.SITE_WIDTH == 460


def test_h_tracks():
    tracks = T.h_tracks()
    assert tracks == [170 + 340 * j for j in range(12)]
    assert tracks[0] <= T.RAIL_M1_WIDTH // 2
    assert T.HEIGHT - tracks[-1] <= T.RAIL_M1_WIDTH // 2


@pytest.mark.parametrize("sites", [1, 2, 3, 4, 5])
def test_v_tracks(sites):
    assert T.v_tracks(T.cell_width(sites)) == [230 + 460 * i for i in range(sites)]


def test_rails():
    assert T.RAIL_LI_WIDTH == 170 >= rule("li.1")
    assert T.RAIL_M1_WIDTH == 480 >= rule("m1.1")


# nm

@pytest.mark.parametrize("value, expected", [(0.46, 460), (4.08, 4080), (0.001, 1), (-0.19, -190), (0.0, 0)])
def test_nm(value, expected):
    assert T.nm(value) == expected
    assert isinstance(T.nm(value), int)


@pytest.mark.parametrize("value", [0.0005, 1.2345, 0.4601])
def test_nm_refuses_off_grid(value):
    with pytest.raises(ValueError, match="not on the 1 nm grid"):
        T.nm(value)


# rule table

@pytest.mark.parametrize("value, expected", [
    (270, 135), (271, 140), (261, 135), (260, 130), (251, 130), (210, 105), (170, 85), (140, 70), (1, 5),
])
def test_half_space_rounds_up(monkeypatch, value, expected):
    monkeypatch.setitem(RULES, "made.up", value)
    assert half_space("made.up") == expected


def test_half_space_of_difftap():
    assert half_space("difftap.3") == 135


def test_half_space_is_least_grid_point_over_half(monkeypatch):
    for value in range(1, 1001):
        monkeypatch.setitem(RULES, "made.up", value)
        half = half_space("made.up")
        assert half % 5 == 0 and half >= value / 2 > half - 5, value


def test_rule_values_are_positive_whole_nanometres():
    for name, value in RULES.items():
        assert type(value) is int and value > 0, name


def test_unknown_rule():
    with pytest.raises(KeyError):
        rule("nokit.1")
