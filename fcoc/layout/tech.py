from ..kit import GRID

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
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16)}

# contacts and enclosures, in um
CONTACT = 0.17                   # licon.1, mcon.1
LICON_SPACE = 0.17               # licon.2
LICON_GATE = 0.055               # licon.11
LICON_DIFF_END = 0.06            # licon.5c
LICON_POLY_DIFF = 0.19           # licon.14
LI_END = 0.08                    # li.5
MCON_SPACE = 0.19                # mcon.2
MET1_MCON_END = 0.06             # met1.5
MET1_MCON_SIDE = 0.03            # met1.4
VIA = 0.15                       # via.1a
VIA_SPACE = 0.17                 # via.2
VIA_PAD = 0.32                   # via.1a with via.5a and met2.5 on each side
NPC_MARGIN = 0.10
TAP_HEIGHT = 0.41                # licon.1 with licon.7 on each side

# widths and spacings
POLY_END = 0.13                  # poly.8
POLY_SPACE = 0.21                # poly.2
DIFF_SPACE = 0.27                # diff/tap.3
IMPLANT = 0.125                  # nsd.5a, psd.5a
NWELL_DIFF = 0.18                # diff/tap.8, diff/tap.10
NWELL_SPACE = 1.27               # nwell.2a
NWELL_NDIFF = 0.34               # diff/tap.9
MET_SPACE = 0.14                 # met1.2, met2.2
MET1_TRACK = 0.32
TRACK_PITCH = 0.50

# via2, via3 and the MIM capacitor
VIA2 = 0.20                      # via2.1a
VIA2_MET2 = 0.085                # via2.4a on two opposite sides
VIA2_MET3 = 0.065                # met3.4
VIA3 = 0.20                      # via3.1
VIA3_SPACE = 0.20                # via3.2
VIA3_MET3 = 0.09                 # via3.5 on two opposite sides, via3.4 asks 0.06 elsewhere
VIA3_MET4 = 0.065                # met4.3
CAPM_MIN = 1.0                   # capm.1
CAPM_SPACE = 0.84                # capm.2a
CAPM_MET3 = 0.14                 # capm.3
CAPM_VIA3 = 0.14                 # capm.4 holds 0.08 to the contact, which Magic grows 0.06 past the cut
CAPM_VIA2 = 0.14                 # capm.8 with via2.4
CAPM_MET3_SPACE = 1.34           # capm.11
MET3_WIDE_SPACE = 0.40           # met3.3d

# deep n-well: ring overlap and spacing to other n-wells
DNWELL_RING_INSIDE = 1.5         # nwell.6 asks 1.03
DNWELL_RING_OUTSIDE = 0.5        # nwell.5 asks 0.4
DNWELL_NWELL_SPACE = 4.5         # nwell.7


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
