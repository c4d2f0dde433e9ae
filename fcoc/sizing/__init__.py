import json
from pathlib import Path

from .. import design as design_module
from ..devices import table
from . import core, predict, rules
from .core import SizingError

LADDER_PITCH = 1.0
LADDER_CONTACT_ROOM = 2.0
SERVO_AREA = 400.0
BIAS_AREA = 400.0
PLACEMENT_OVERHEAD = 1.2


def core_area(record, ladder):
    from ..layout import block as block_layout

    areas = {}
    for name, block in record.blocks.items():
        _, cell = block_layout.block_layout(record, block)
        (x0, y0), (x1, y1) = cell.bounding_box()
        areas[f"block_{name}"] = round((x1 - x0) * (y1 - y0), 1)
    bars = sum(section.bars * (section.length + LADDER_CONTACT_ROOM) for section in ladder.sections)
    areas["ladder"] = round(bars * LADDER_PITCH, 1)
    areas["servo_estimate"] = SERVO_AREA
    areas["bias_estimate"] = BIAS_AREA
    total = sum(areas.values()) * PLACEMENT_OVERHEAD
    return {"parts_um2": areas, "overhead": PLACEMENT_OVERHEAD, "core_um2": round(total, 1)}


def run(spec, tables_dir, out_path):
    ladder, blocks, report = core.size(spec, tables_dir)
    data = {"name": spec.name, "kit": spec.kit, "finger_width": core.FINGER, "block": blocks}
    record = design_module.parse(data, f"sizing of {spec.source}")

    nfets = table.load_all(tables_dir, "nfet", core.FINGER)
    pfets = table.load_all(tables_dir, "pfet", core.FINGER)
    passes = table.load_all(tables_dir, "nfet", core.PASS_N_FINGER)
    quiescent = predict.quiescent(spec, ladder, blocks, report)
    highest = max(quiescent, key=lambda row: row["iq_ua"])
    rules.budget(highest["iq_ua"] * 1e-6, spec.quiescent_max, f"res {highest['res']}, {highest['temperature']} C")
    result = {
        "generated": f"fcoc size {spec.source}",
        "vset": spec.vset,
        "design": data,
        "ladder": {
            "width": 0.35,
            "current": ladder.current,
            "taps": list(ladder.taps),
            "sections": [{"bottom": s.bottom, "top": s.top, "bars": s.bars, "length": s.length,
                          "target_ohm": round(s.target, 1), "ohm": round(s.resistance(), 1)} for s in ladder.sections],
        },
        "margins": {
            "mn": core.MN_MARGIN, "mp": core.MP_MARGIN, "gate_headroom_v": core.GATE_HEADROOM,
            "regulation_error_v": core.REGULATION_ERROR, "sink_gate_v": core.SINK_GATE,
            "cgd_share": core.CGD_SHARE, "slew_v_per_us": core.SLEW * 1e-6,
            "headroom_vt": core.HEADROOM_VT, "dead_band_share": core.DEAD_BAND_SHARE,
            "pass_n_finger": core.PASS_N_FINGER, "phase_margin_deg": core.PHASE_MARGIN, "i_nl_ua": core.I_NL * 1e6,
            "gm_over_gate_min": core.GM_OVER_GATE, "rest_above_v": core.REST_ABOVE,
        },
        "blocks": report["blocks"],
        "startup": predict.startup(spec, ladder, nfets, pfets),
        "quiescent": {"rows": quiescent, "highest": highest,
                      "nominal_ua": next(r["iq_ua"] for r in quiescent if r["res"] == "nom" and r["temperature"] == 27),
                      "target_ua": spec.quiescent_target * 1e6},
        "thresholds": predict.thresholds(spec, ladder, blocks, report, nfets, pfets),
        "quarter_width": predict.quarter_width(spec, blocks, passes),
        "area": core_area(record, ladder),
    }
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_suffix(".part")
    temporary.write_text(json.dumps(result, indent=1) + "\n")
    temporary.replace(out_path)
    return result, ladder
