import os
import re
from pathlib import Path

NAME = "sky130A"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# manufacturing grid and smallest drawn sizes of the 1.8 V devices, in um
GRID = 0.005                     # x.1b
MIN_L = {"nfet": 0.15, "pfet": 0.15}
MIN_W = {"nfet": 0.42, "pfet": 0.42}

# finger widths in um that the generators draw
FINGER = 2.0
PASS_N_FINGER = 7.0              # the model's wide bins give 2 to 3 times the current density of 2 um
DRAWN = {"nfet": (FINGER, PASS_N_FINGER), "pfet": (FINGER,)}

# drain and source junctions at zero bias, from bin 1 of each model card: capacitance per um2 of area
# and per um of field and gate edge, each with its built-in voltage and grading
JUNCTION = {
    "nfet": {"area": (1.35e-15, 0.729, 0.44), "field": (3.67e-17, 0.2, 0.0009), "gate": (2.38e-16, 0.956, 0.8)},
    "pfet": {"area": (7.41e-16, 0.659, 0.346), "field": (9.89e-17, 0.742, 0.298), "gate": (2.39e-16, 1.434, 0.927)},
}

# threshold ladder bars; the kit names each xhigh_po model after its width
LADDER_WIDTH = 0.35
LADDER_MODEL = "sky130_fd_pr__res_xhigh_po_" + f"{LADDER_WIDTH:.2f}".replace(".", "p")

# model loading as the sign-off decks do it
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")

# the sign-off's mismatch samples load tt with the mismatch switch on and draw from each run's seed
MISMATCH_SWITCHES = ("MC_MM_SWITCH=1",) + SWITCHES[1:]
MISMATCH_CORNER = "tt"
CONTINUOUS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# each resistor corner moves the capacitors with it, as in the sign-off
RESCAP = {
    "nom": ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"),
    "high": ("parameters_res_high", "parameters_cap_high", "res_high__cap_high"),
    "low": ("parameters_res_low", "parameters_cap_low", "res_low__cap_low"),
}
RES_CORNERS = tuple(RESCAP)


class KitError(ValueError):
    pass


def root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / NAME


def model_folder():
    return root() / "libs.tech" / "combined"


def model_files(corner, res="nom"):
    if corner not in CORNERS:
        raise KitError(f"unknown process corner '{corner}'; the kit's are {', '.join(CORNERS)}")
    if res not in RESCAP:
        raise KitError(f"unknown resistor corner '{res}'; the kit's are {', '.join(RESCAP)}")
    resistors, capacitors, rescap = RESCAP[res]
    names = [f"continuous/parameters_fet_{corner}", f"continuous/{resistors}", f"continuous/{capacitors}"]
    names += [f"continuous/{name}" for name in CONTINUOUS]
    names += [f"corners/{corner}", f"corners/{corner}/specialized_cells", f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    folder = model_folder()
    return [folder / f"{name}.spice" for name in names]


def _includes(corner, res):
    return [f".include {path}" for path in model_files(corner, res)]


def model_lines(corner, res="nom", mismatch=False):
    """Switches and includes that load the models of one process and resistor corner."""
    if mismatch and (corner, res) != (MISMATCH_CORNER, "nom"):
        raise KitError(f"mismatch samples are drawn at {MISMATCH_CORNER}, res nom only, not at {corner}, res {res}")
    missing = [path for path in model_files(corner, res) if not path.is_file()]
    if missing:
        raise KitError(f"model file not found: {missing[0]} (is PDK_ROOT the folder that holds {NAME}?)")
    switches = MISMATCH_SWITCHES if mismatch else SWITCHES
    return [f".param {switch}" for switch in switches] + _includes(corner, res)


def check_deck(text):
    """The process and resistor corner whose models a deck includes.

    A .lib line fails, and so does a deck that does not set every switch ahead of one corner's whole
    set of includes.
    """
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if re.match(r"\.lib(\s|$)", line, re.IGNORECASE):
            raise KitError(f"deck loads the models through a library ('{line}'); include the model files instead")

    # switches ahead of the first model file
    prefix = f".include {model_folder()}/"
    included = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if not included:
        raise KitError(f"deck includes none of the kit's model files from {model_folder()}")
    head = lines[:included[0]]
    mismatch = f".param {MISMATCH_SWITCHES[0]}" in head
    if mismatch and f".param {SWITCHES[0]}" in head:
        raise KitError(f"deck sets both {SWITCHES[0]} and {MISMATCH_SWITCHES[0]}")
    switches = MISMATCH_SWITCHES if mismatch else SWITCHES
    missing = [switch for switch in switches if f".param {switch}" not in head]
    if missing:
        raise KitError(f"deck does not set {missing[0]} ahead of the model files")

    # one corner's files, each once and in the kit's order
    loaded = [lines[index] for index in included]
    nearest = None
    for corner in CORNERS:
        for res in RESCAP:
            wanted = _includes(corner, res)
            if loaded == wanted:
                model_lines(corner, res, mismatch)
                return corner, res
            shared = len(set(loaded) & set(wanted))
            if nearest is None or shared > nearest[0]:
                nearest = (shared, corner, res, wanted)
    _, corner, res, wanted = nearest
    absent = [line for line in wanted if line not in loaded]
    extra = [line for line in loaded if line not in wanted]
    if absent:
        problem = f"lacks '{absent[0]}'"
    elif extra:
        problem = f"also has '{extra[0]}'"
    else:
        problem = "repeats or reorders them"
    raise KitError(f"deck's model files are not the kit's set for {corner}, res {res}: it {problem}")
