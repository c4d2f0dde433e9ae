import copy
import os
import subprocess
from pathlib import Path

import pytest

from fcoc import design, kit, netlist, spec
from fcoc.sizing import block_sizing, rules, servo
from fcoc.sizing.rules import SizingError

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@pytest.fixture(scope="module")
def sized_blocks(swept_tables):
    product = spec.load(ROOT / "specs" / "fcoc3.toml")
    loaded = block_sizing.load_tables(swept_tables)
    ladder, blocks, report = block_sizing.size(product, None, loaded)
    return product, loaded, ladder, blocks, report


def size(sized_blocks):
    product, loaded, ladder, blocks, report = sized_blocks
    return servo.size(product, loaded, ladder, blocks, report)


def test_rule_startup_pull_just_past():
    rules.startup_pull(10.01, 10.0, "su at hot")
    with pytest.raises(SizingError, match="^start-up: dead-state pull on su at hot is 9.99 times"):
        rules.startup_pull(9.99, 10.0, "su at hot")


def test_servo_margin_just_past(sized_blocks, monkeypatch):
    cells, predicted, _ = size(sized_blocks)
    margin = predicted["servo"]["phase_margin_deg"]

    # with the capacitor held at the size found, a target just above its margin cannot be met
    monkeypatch.setattr(servo, "MIM_LARGEST", cells["servo"]["capacitors"]["compensation"]["w"])
    monkeypatch.setattr(servo, "PHASE_MARGIN_TARGET", margin - 0.05)
    size(sized_blocks)
    monkeypatch.setattr(servo, "PHASE_MARGIN_TARGET", margin + 0.05)
    with pytest.raises(SizingError, match=f"^phase margin: servo at {predicted['servo']['phase_margin_at']} keeps"):
        size(sized_blocks)


def test_servo_peaking_just_past(sized_blocks, monkeypatch):
    cells, predicted, _ = size(sized_blocks)
    peak = predicted["servo"]["peaking_db"]
    monkeypatch.setattr(servo, "MIM_LARGEST", cells["servo"]["capacitors"]["compensation"]["w"])
    monkeypatch.setattr(servo, "PEAKING_TARGET", peak + 0.001)
    size(sized_blocks)
    monkeypatch.setattr(servo, "PEAKING_TARGET", peak - 0.001)
    with pytest.raises(SizingError, match=f"^peaking: servo at {predicted['servo']['peaking_at']} peaks by"):
        size(sized_blocks)


def test_tap_step_just_past(sized_blocks, monkeypatch):
    _, predicted, _ = size(sized_blocks)
    moved = abs(predicted["servo"]["tap_step_mv"]) * 1e-3
    monkeypatch.setattr(servo, "TAP_STEP_LIMIT", moved + 2e-6)
    size(sized_blocks)
    monkeypatch.setattr(servo, "TAP_STEP_LIMIT", moved - 2e-6)
    with pytest.raises(SizingError, match=f"^tap step: V_low,A tap at {predicted['servo']['tap_step_at']} moves"):
        size(sized_blocks)


def test_servo_headroom_just_past(sized_blocks, monkeypatch):
    cells, predicted, _ = size(sized_blocks)
    room = predicted["servo"]["headroom"]
    thermal = room["needed"] / servo.HEADROOM_VT

    # with the buffer held at the fingers found, a rule just above the least room cannot be met
    fingers = cells["servo"]["devices"]["cascode"]["nf"]
    monkeypatch.setattr(servo, "MAX_FINGERS", fingers)
    monkeypatch.setattr(servo, "HEADROOM_VT", (room["vds"] - 0.0005) / thermal)
    size(sized_blocks)
    monkeypatch.setattr(servo, "HEADROOM_VT", (room["vds"] + 0.0005) / thermal)
    with pytest.raises(SizingError, match=f"^headroom: servo {room['at']} with its best buffer of {fingers} fingers keeps"):
        size(sized_blocks)


def test_buffer_is_the_fewest_fingers_that_hold_the_headroom(sized_blocks, monkeypatch):
    cells, _, _ = size(sized_blocks)
    fingers = cells["servo"]["devices"]["cascode"]["nf"]
    product, loaded, ladder, _, _ = sized_blocks
    nfets, pfets, passes = loaded
    tables = list(block_sizing.corner_pairs(nfets, pfets, passes))
    points = servo.Points(tables, product, ladder, servo.sizes_for(product))

    def least(count):
        rows = []
        for nfet, pfet, res, vdd, place in points:
            if vdd == product.vdd_min:
                room, need = servo.headroom(points.point(nfet, pfet, res, vdd, count), vdd, nfet.meta["temperature"])
                rows += [(value, need, place) for value in room.values()]
        found = servo.least_room(rows)
        return found[0] - found[1]

    assert least(fingers) >= 0
    assert least(fingers - 1) < 0


def test_startup_pull_just_past(sized_blocks, monkeypatch):
    _, predicted, _ = size(sized_blocks)
    least = predicted["startup"]["least_pull_ratio"]
    monkeypatch.setattr(servo, "STARTUP_PULL_RATIO", least * 0.99)
    size(sized_blocks)
    monkeypatch.setattr(servo, "STARTUP_PULL_RATIO", least * 1.01)
    with pytest.raises(SizingError, match="^start-up: dead-state pull on su at sf, 85 C"):
        size(sized_blocks)


def test_startup_running_draw_just_past(sized_blocks, monkeypatch):
    _, predicted, _ = size(sized_blocks)
    start = predicted["startup"]
    share = start["running_draw_na"] / (start["running_limit_na"] / servo.STARTUP_RUNNING_SHARE)
    monkeypatch.setattr(servo, "STARTUP_RUNNING_SHARE", share * 1.01)
    size(sized_blocks)
    monkeypatch.setattr(servo, "STARTUP_RUNNING_SHARE", share * 0.99)
    with pytest.raises(SizingError, match="^start-up: start-up path still passes .* at sf, 85 C, res high, 1.8 V"):
        size(sized_blocks)


def test_offset_share_that_cannot_be_met(sized_blocks, monkeypatch):
    monkeypatch.setattr(servo, "SHARE", 0.002)
    with pytest.raises(SizingError, match="^offset: servo: no mirror load"):
        size(sized_blocks)


def test_offset_share_just_past():
    product = spec.load(ROOT / "specs" / "fcoc3.toml")
    sizes = servo.sizes_for(product)
    fewer = block_sizing.offset_sigma(servo.INPUT_FINGERS * servo.FINGER, servo.INPUT_L,
                                      (sizes["load_nf"] - 1) * servo.FINGER, servo.LOAD_L, 1.0)
    assert 3 * sizes["sigma"] <= servo.SHARE / 2 < 3 * fewer


@pytest.mark.parametrize("order", [1, -1])
def test_pickers_take_the_worst_in_both_orders(order):
    assert servo.worst_error([(0.001, "a"), (-0.002, "b")][::order])[1] == "b"
    assert servo.least_room([(0.20, 0.08, "a"), (0.15, 0.10, "b")][::order])[2] == "b"
    assert servo.least_first([(61.0, 1e5, "a"), (58.0, 2e5, "b")][::order])[2] == "b"
    assert servo.greatest_first([(1e-12, "a"), (3e-12, "b")][::order])[1] == "b"


def test_predictions_hold_the_rules(report):
    assert report["servo"]["phase_margin_deg"] >= servo.PHASE_MARGIN_TARGET
    assert report["servo"]["peaking_db"] <= servo.PEAKING_TARGET
    assert abs(report["servo"]["tap_step_mv"]) <= servo.TAP_STEP_LIMIT * 1e3
    room = report["servo"]["headroom"]
    assert room["vds"] >= room["needed"]
    assert 3 * report["servo"]["sigma_mv"] + abs(report["servo"]["systematic_mv"]) <= report["servo"]["share_mv"]
    assert report["startup"]["least_pull_ratio"] >= servo.STARTUP_PULL_RATIO
    assert report["startup"]["running_draw_na"] <= report["startup"]["running_limit_na"]
    bias = report["bias"]
    assert bias["reference_na"]["least"] <= bias["nominal"]["reference_na"] <= bias["reference_na"]["greatest"]


def test_compensation_capacitance_by_hand():
    # 2 fF/um2 over the drawn side grown by 0.15 um, as the kit's model has it
    assert servo.mim_capacitance(19.0) == pytest.approx(2e-15 * 19.15 ** 2)


def test_dead_state_pull_against_ngspice(report, record, tmp_path):
    """The start-up's pull on DRV in the dead state, at the corner the report names, from an operating point."""
    pull = report["startup"]["pulls"]["drv"]
    corner, temperature = [part.strip() for part in pull["at"].split(",")[:2]]
    temperature = int(temperature.split()[0])
    cell = tmp_path / "startup.spice"
    cell.write_text(netlist.cell_netlist(record, record.cells["startup"]))
    lines = ["* start-up pull in the dead state", *kit.model_lines(corner), f".temp {temperature}",
             f".include {cell}", "vdd vdd 0 1.6", "vdrv drv 0 0.8", "xu vdd 0 drv 0 fcoc3_startup",
             ".control", "op", "let pull_na = -i(vdrv) * 1e9", "echo \"pull_na = $&pull_na\"", ".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    (tmp_path / "pull.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "pull.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    found = [line for line in done.stdout.splitlines() if line.startswith("pull_na = ")]
    assert len(found) == 1, done.stdout + done.stderr
    assert float(found[0].split(" = ")[1]) == pytest.approx(pull["pull_na"], rel=0.05)


def test_record_keeps_the_cells(record_data, record):
    assert set(record.cells) == {"servo", "bias", "startup"}
    compensation = record.cells["servo"].capacitors["compensation"]
    assert compensation.w == record_data["servo"]["capacitors"]["compensation"]["w"]
    servo_devices = record.cells["servo"].devices
    assert servo_devices["driver"].nf == servo.DRIVER_FINGERS
    assert servo_devices["cascode_bias"].nf == servo.BIAS_FINGERS_PER_UNIT * servo_devices["tail"].nf
    assert record.cells["bias"].devices["copy"].nf * block_sizing.UNIT_DIVIDER == servo_devices["driver"].nf
    assert set(record_data["ladder"]["tap_load_ff"]) == set(record_data["ladder"]["taps"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("bias"), "missing key 'bias'"),
    (lambda data: data["servo"]["capacitors"]["compensation"].update(units=0), "'units' must be a whole number"),
    (lambda data: data["servo"]["capacitors"]["compensation"].update(w=0.995), "below the MIM minimum of 1.0 um"),
    (lambda data: data["servo"]["capacitors"]["compensation"].update(l=10.001), "off the 0.005 um grid"),
    (lambda data: data["servo"]["capacitors"].pop("compensation"), "capacitors: missing key 'compensation'"),
    (lambda data: data["startup"]["devices"]["sense"].update(kind="nfet"), "'kind' must be 'pfet'"),
    (lambda data: data["bias"]["devices"].update(spare={"kind": "nfet", "l": 1, "nf": 1}), "unknown key 'spare'"),
    (lambda data: data["bias"].update(devices=[1, 2]), "missing key 'devices'"),
])
def test_garbled_cell_record_fails(record_data, change, message):
    data = copy.deepcopy(record_data)
    change(data)
    with pytest.raises(design.DesignError, match=message):
        design.parse(data, "test")


def test_cell_netlists(record):
    servo_text = netlist.cell_netlist(record, record.cells["servo"])
    compensation = record.cells["servo"].capacitors["compensation"]
    assert (f"XS7 x2 TOP sky130_fd_pr__cap_mim_m3_1 w={netlist.fmt(compensation.w)} "
            f"l={netlist.fmt(compensation.l)}") in servo_text
    assert "XS9 DRV vcn x2 VSS" in servo_text and "XS10 vcn vcn tail VSS" in servo_text
    bias_text = netlist.cell_netlist(record, record.cells["bias"])
    assert ".subckt fcoc3_bias VDD VSS DRV IBN_A IBN_B IBN_C NBIAS" in bias_text
    assert sum(line.split()[2] == "DRV" for line in bias_text.splitlines() if line.startswith("XB")) == 4
    startup_text = netlist.cell_netlist(record, record.cells["startup"])
    assert "XU6 sense DRV TOP VSS" in startup_text


def test_core_area_takes_drawn_cells_and_estimates_the_rest():
    from fcoc import sizing
    from fcoc.sizing import ladder

    bars = ladder.size({"low_a": 0.98, "high_a": 1.02}, 1.0, 0.25e-6)
    drawn = sizing.core_area({"block_a": 1000.0, "servo": 50.0}, bars)["parts_um2"]
    assert drawn["servo"] == 50.0
    assert drawn["bias"] == drawn["startup"] == sizing.CELL_AREA


def one_pole(gm):
    """A loop of one pole at 0.16 Hz, broken at TAP_IN, with a gain of gm / 1 nS at DC."""
    made = servo.Network(["VDD", "VSET", "TAP_IN"])
    made.transconductance("servo", "VSS", "TAP_IN", "VSS", gm)
    made.conductance("servo", "VSS", 1e-9)
    made.capacitor("servo", "VSS", 1e-9)
    made.capacitor("VDD", "VSET", 1e-15)
    made.capacitor("x2", "top", 1e-15)
    made.conductance("top", "VSS", 1.0)
    made.conductance("x2", "VSS", 1.0)
    return made


def test_margin_of_one_pole_by_hand():
    frequency, degrees = servo.margin(one_pole(1e-3), servo.MIM_SMALLEST)
    assert frequency == pytest.approx(1e-3 / (2 * 3.14159265 * 1e-9), rel=0.01)
    assert degrees == pytest.approx(90.0, abs=0.5)


def test_positive_feedback_has_no_margin():
    with pytest.raises(ValueError, match="not a negative feedback"):
        servo.margin(one_pole(-1e-3), servo.MIM_SMALLEST)


@pytest.mark.parametrize("needed", [37.0, 40.0, 4.0])
def test_compensation_search_takes_the_least_side_that_holds(monkeypatch, needed):
    """Peaking falls and margin rises with the side; both targets hold from `needed` on."""
    def figures(networks, side):
        held = side >= needed
        peak = servo.PEAKING_TARGET * (0.9 if held else 1.1)
        margin = servo.PHASE_MARGIN_TARGET + (1.0 if held else -1.0)
        return [(peak, 1e5, f"side {side}")], [(margin, 1e5, f"side {side}")]

    monkeypatch.setattr(servo, "loop_figures", figures)
    side, peaks, margins = servo.compensation_search(None)
    assert side == needed
    assert peaks[0][2] == f"side {needed}"


def test_compensation_search_keeps_the_largest_side_when_none_holds(monkeypatch):
    monkeypatch.setattr(servo, "loop_figures", lambda networks, side: ([(1.0, 1e5, "p")], [(40.0, 1e5, "p")]))
    side, _, _ = servo.compensation_search(None)
    assert side == servo.MIM_LARGEST
