import math

import numpy as np
import pytest

from fcoc.layout import primitives, tech
from fcoc.sizing.network import Network, NetworkError


def low_pass(resistance=1e6, capacitance=1e-12):
    made = Network(["IN"])
    made.conductance("IN", "out", 1 / resistance)
    made.capacitor("out", "VSS", capacitance)
    return made


def test_low_pass_by_hand():
    corner = 1 / (2 * math.pi * 1e6 * 1e-12)
    found = low_pass().ac([corner / 100, corner, corner * 100], {"IN": 1.0})["out"]
    assert abs(found[0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(found[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(found[1])) == pytest.approx(-45.0)
    assert abs(found[2]) == pytest.approx(0.01, rel=1e-3)


def test_low_pass_step_by_hand():
    tau = 1e-6
    times, found = low_pass().transient(tau / 1000, 3000, {"IN": lambda t: np.ones_like(t)})
    k = int(np.argmin(np.abs(times - tau)))
    assert found["out"][k] == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert found["out"][-1] == pytest.approx(1 - math.exp(-3), rel=2e-3)


def test_extra_capacitor_lowers_the_corner():
    corner = 1 / (2 * math.pi * 1e6 * 1e-12)
    made = low_pass()
    doubled = made.ac([corner], {"IN": 1.0}, [("out", "VSS", 1e-12)])["out"]
    assert abs(doubled[0]) == pytest.approx(1 / math.sqrt(5), rel=1e-9)
    assert abs(made.ac([corner], {"IN": 1.0})["out"][0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("gm", [1e-6, -1e-6])
def test_common_source_gain_and_its_sense(gm):
    """gm into a load conductance: the drain moves against the gate for a positive gm."""
    made = Network(["G"])
    made.transconductance("d", "VSS", "G", "VSS", gm)
    made.conductance("d", "VSS", 1e-8)
    gain = made.ac([1.0], {"G": 1.0})["d"][0]
    assert gain.real == pytest.approx(-gm / 1e-8)


def test_follower_by_hand():
    """A source follower of gm and gmb into nothing else settles at gm / (gm + gmb + gds)."""
    made = Network(["VDD", "G"])
    made.mos("VDD", "G", "s", "VSS", gm=10e-6, gds=1e-6, gmb=2e-6, cgs=0.0, cgd=0.0)
    made.conductance("s", "VSS", 1e-12)
    gain = made.ac([1.0], {"G": 1.0})["s"][0]
    assert gain.real == pytest.approx(10 / 13, rel=1e-6)


def test_garbled_element_fails():
    made = Network(["IN"])
    with pytest.raises(NetworkError, match="capacitor a-b is nan"):
        made.capacitor("a", "b", float("nan"))
    with pytest.raises(NetworkError, match="conductance a-b is inf"):
        made.conductance("a", "b", math.inf)


def test_driven_node_on_nothing_fails():
    made = Network(["IN", "SPARE"])
    made.conductance("IN", "out", 1.0)
    made.capacitor("out", "VSS", 1e-12)
    with pytest.raises(NetworkError, match="driven node SPARE touches nothing"):
        made.ac([1.0], {"IN": 1.0})


# junctions as transistor() draws them
def drawn_diffusion(w, l, nf):
    part = primitives.transistor("nfet", w, l, nf, {"d": "D", "g": "G", "s": "S"}, False)
    (diff,) = [r for r in part.shapes.rects if r[0] == "diff"]
    return (diff[3] - diff[1]) * (diff[4] - diff[2])


@pytest.mark.parametrize("w, l, nf", [(2.0, 2.0, 1), (2.0, 1.0, 2), (2.0, 4.0, 5), (7.0, 0.15, 32)])
def test_junction_areas_fill_the_drawn_diffusion(w, l, nf):
    found = primitives.junctions(w, l, nf)
    gates = nf * l * w
    assert (found.ad + found.as_) * nf + gates == pytest.approx(drawn_diffusion(w, l, nf), abs=1e-6)


def test_junctions_of_one_and_two_fingers_by_hand():
    end = tech.LICON_DIFF_END + tech.CONTACT + tech.LICON_GATE
    inner = 2 * tech.LICON_GATE + tech.CONTACT
    one = primitives.junctions(2.0, 2.0, 1)
    assert one.ad == one.as_ == pytest.approx(end * 2.0)
    assert one.pd == one.ps == pytest.approx(2 * end + 2.0 + 2.0)

    # the drain lies between the two gates, the two ends are sources
    two = primitives.junctions(2.0, 2.0, 2)
    assert two.ad == pytest.approx(inner * 2.0 / 2)
    assert two.pd == pytest.approx(2 * inner / 2 + 2.0)
    assert two.as_ == pytest.approx(end * 2.0)
    assert two.ps == pytest.approx((2 * end + 2.0) + 2.0)
