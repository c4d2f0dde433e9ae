GRID = 0.005

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16)}

# contacts and enclosures, in um
CONTACT = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.055
LICON_DIFF_END = 0.06
LICON_POLY_DIFF = 0.19
LI_END = 0.08
MCON_SPACE = 0.19
MET1_MCON_END = 0.06
MET1_MCON_SIDE = 0.03
VIA = 0.15
VIA_SPACE = 0.17
VIA_PAD = 0.32
NPC_MARGIN = 0.10
TAP_HEIGHT = 0.41

# widths and spacings
POLY_END = 0.13
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
IMPLANT = 0.125
NWELL_DIFF = 0.18
NWELL_SPACE = 1.27
NWELL_NDIFF = 0.34
MET_SPACE = 0.14
MET1_TRACK = 0.32
TRACK_PITCH = 0.50

# deep n-well: ring overlap and spacing to other n-wells
DNWELL_RING_INSIDE = 1.5
DNWELL_RING_OUTSIDE = 0.5
DNWELL_NWELL_SPACE = 4.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
