"""Row template of the 12-track dovik_12t site. Lengths are integer nanometres."""

SITE = "dovik_12t"
PREFIX = "dovik__"

TRACK_PITCH = 340
TRACKS = 12
HEIGHT = TRACK_PITCH * TRACKS
SITE_WIDTH = 460

# supply rails
RAIL_M1_WIDTH = 480
RAIL_LI_WIDTH = 170

# routing grid
H_TRACK_OFFSET = 170
V_TRACK_OFFSET = 230
M1_V_PITCH = 340
M1_V_OFFSET = 170

# wells, implants and bands
WELL_EDGE = 1830
WELL_OVERHANG = 190
IMPLANT_OVERHANG = 190
NBAND = (290, 1360)
PBAND = (2010, 3790)
POLY_CONTACT_ROW = (1550, 1720)

# supplies as the kit labels them
POWER = "VPWR"
GROUND = "VGND"
NWELL_PIN = "VPB"
PWELL_PIN = "VNB"
SUPPLIES = (POWER, GROUND, NWELL_PIN, PWELL_PIN)


def h_tracks():
    return [H_TRACK_OFFSET + TRACK_PITCH * j for j in range(TRACKS)]


def v_tracks(width):
    return [x for x in range(V_TRACK_OFFSET, width, SITE_WIDTH)]


def cell_width(sites):
    return sites * SITE_WIDTH


def um(value_nm):
    return value_nm / 1000.0


def nm(value_um):
    """Convert um to integer nm, refusing values off the 1 nm grid."""
    scaled = round(value_um * 1000)
    if abs(scaled - value_um * 1000) > 1e-6:
        raise ValueError(f"{value_um} um is not on the 1 nm grid")
    return int(scaled)
