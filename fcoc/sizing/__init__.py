import json
import math
from pathlib import Path

from .. import design as design_module
from .. import kit
from . import block_sizing, predict, rules, servo
from .rules import SizingError

LADDER_PITCH = 1.0
LADDER_CONTACT_ROOM = 2.0
# each of servo, bias and start-up until they are drawn
CELL_AREA = 400.0
PLACEMENT_OVERHEAD = 1.2


# the output capacitor in square MIM units, repeated rather than multiplied
OUTPUT_UNIT = 25.0


def output_capacitor(capacitance):
    units = math.ceil(capacitance / servo.mim_capacitance(OUTPUT_UNIT) - 1e-9)
    return {"w": OUTPUT_UNIT, "l": OUTPUT_UNIT, "units": units}


def block_areas(record):
    """Bounding-box area of each block as the generator draws it."""
    from ..layout import block as block_layout

    areas = {}
    for name, block in record.blocks.items():
        _, cell = block_layout.block_layout(record, block)
        (x0, y0), (x1, y1) = cell.bounding_box()
        areas[name] = round((x1 - x0) * (y1 - y0), 1)
    return areas


def core_area(drawn, ladder):
    """Core area from the drawn cells, the ladder's bars and an estimate of each cell not yet drawn."""
    areas = dict(drawn)
    bars = sum(section.bars * (section.length + LADDER_CONTACT_ROOM) for section in ladder.sections)
    areas["ladder"] = round(bars * LADDER_PITCH, 1)
    for name in ("servo", "bias", "startup"):
        areas.setdefault(name, CELL_AREA)
    total = sum(areas.values()) * PLACEMENT_OVERHEAD
    return {"parts_um2": areas, "overhead": PLACEMENT_OVERHEAD, "core_um2": round(total, 1)}


def design(spec, loaded):
    """The record of sizes with its ladder, the report of predictions, and the sized ladder."""
    nfets, pfets, passes = loaded
    stacks = block_sizing.corner_stacks(nfets, pfets, passes)
    ladder, blocks, report = block_sizing.size(spec, None, loaded, stacks)
    generated = f"fcoc size {spec.source}"
    record = {
        "generated": generated,
        "name": spec.name,
        "kit": spec.kit,
        "finger_width": block_sizing.FINGER,
        "vset": spec.vset,
        "ladder": {
            "width": kit.LADDER_WIDTH,
            "current": ladder.current,
            "taps": list(ladder.taps),
            "sections": [{"bottom": s.bottom, "top": s.top, "bars": s.bars, "length": s.length,
                          "target_ohm": round(s.target, 1), "ohm": round(s.resistance(), 1)} for s in ladder.sections],
        },
        "block": blocks,
    }
    cells, cell_report, _ = servo.size(spec, loaded, ladder, blocks, report)
    record["ladder"]["tap_load_ff"] = cell_report["servo"]["tap_load_ff"]
    record["ladder"]["wiring"] = {name: {"vlow": f"low_{name}", "vhigh": f"high_{name}"} for name in blocks}
    record.update(cells)
    record["output_capacitor"] = output_capacitor(spec.capacitance)
    design_module.parse(record, f"sizing of {spec.source}")

    quiescent = predict.quiescent(spec, ladder, blocks, report)
    highest = max(quiescent, key=lambda row: row["iq_ua"])
    rules.budget(highest["iq_ua"] * 1e-6, spec.quiescent_max, f"res {highest['res']}, {highest['temperature']} C")
    result = {
        "generated": generated,
        "margins": {
            "mn": block_sizing.MN_MARGIN, "mp": block_sizing.MP_MARGIN, "gate_headroom_v": block_sizing.GATE_HEADROOM,
            "regulation_error_v": block_sizing.REGULATION_ERROR, "sink_gate_v": block_sizing.SINK_GATE,
            "cgd_share": block_sizing.CGD_SHARE, "slew_v_per_us": block_sizing.SLEW * 1e-6,
            "headroom_vt": block_sizing.HEADROOM_VT, "dead_band_share": block_sizing.DEAD_BAND_SHARE,
            "pass_n_finger": block_sizing.PASS_N_FINGER, "phase_margin_deg": block_sizing.PHASE_MARGIN, "i_nl_ua": block_sizing.I_NL * 1e6,
            "gm_over_gate_min": block_sizing.GM_OVER_GATE, "rest_above_v": block_sizing.REST_ABOVE,
        },
        "blocks": report["blocks"],
        "servo": cell_report["servo"],
        "bias": cell_report["bias"],
        "startup": cell_report["startup"],
        "quiescent": {"rows": quiescent, "highest": highest,
                      "nominal_ua": next(r["iq_ua"] for r in quiescent if r["res"] == "nom" and r["temperature"] == 27),
                      "target_ua": spec.quiescent_target * 1e6},
        "thresholds": predict.thresholds(spec, ladder, blocks, report, stacks[0], stacks[1]),
        "quarter_width": predict.quarter_width(spec, blocks, passes),
        "dead_band": dead_band(spec, blocks),
    }
    return record, result, ladder


def dead_band(spec, blocks):
    """Block A's input pairs hold three sigma of their offset difference within a share of its dead band,
    so the rest is the least dead band that any sample may show."""
    inner = next(iter(blocks))
    nominal = (spec.high[0] - spec.low[0]) * spec.vset
    return {"block": inner, "nominal_v": round(nominal, 6),
            "least_v": round(nominal * (1 - block_sizing.DEAD_BAND_SHARE), 6)}


def report_path(record_path):
    return Path(record_path).with_name("report.json")


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def run(spec, tables_dir, out_path):
    """Sizes into out_path (the record) and report.json beside it; nothing is written on a refusal."""
    record, report, ladder = design(spec, block_sizing.load_tables(tables_dir))
    write_json(report_path(out_path), report)
    write_json(out_path, record)
    return record, report, ladder
