"""Row template."""

# All lengths are integer nanometres, the GDS database unit.
DBU_UM = 0.001
GRID = 5

SITE = "monopitch"
SITE_DOUBLE = "monopitch_double"
SITE_WIDTH = 460
ROW_HEIGHT = 2380

# supply rails, centred on the row edges
RAIL_WIDTH = 480
LI_RAIL_WIDTH = 170

# routing tracks
MET1_TRACK_OFFSET = 170
MET1_TRACK_PITCH = 340
VERTICAL_TRACK_OFFSET = 230
VERTICAL_TRACK_PITCH = 460
FREE_MET1_TRACKS = (510, 850, 1190, 1530, 1870)

# device band
NDIFF_BOTTOM = 235
PDIFF_TOP = ROW_HEIGHT - 235
NFET_MAX_FINGER = 520
PFET_MAX_FINGER = 790
NFET_MIN_WIDTH = 420
SPECIAL_NFET_MIN_WIDTH = 360
PFET_MIN_WIDTH = 420
GATE_LENGTH = 150
MIDDLE_GAP = 595
CONTACTED_GATE_PITCH = 480

# poly contact row, between the n and p diffusions
POLY_CONTACT_BOTTOM = NDIFF_BOTTOM + NFET_MAX_FINGER + 190
POLY_CONTACT_TOP = POLY_CONTACT_BOTTOM + 170

# diffusion contact rows
N_CONTACT_ROWS = (345,)
P_CONTACT_ROWS = (1865, 1525)

# wells and implants
NWELL_BOTTOM = 1135
NSDM_TOP = 1040
PSDM_BOTTOM = 1230
IMPLANT_PAST_RAIL = 190
NPC_BOTTOM = POLY_CONTACT_BOTTOM - 100
NPC_TOP = POLY_CONTACT_TOP + 100

# kit layers, GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "hvtp": (78, 44),
    "areaid.sc": (81, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "prBoundary": (235, 4),
}


def vertical_track(index):
    return VERTICAL_TRACK_OFFSET + VERTICAL_TRACK_PITCH * index


def met1_track(index):
    return MET1_TRACK_OFFSET + MET1_TRACK_PITCH * index


def on_grid(value):
    return value % GRID == 0
