import re
from pathlib import Path

import pytest

import fcoc.design
import fcoc.netlist
from fcoc import kit
from fcoc.sim import runner



def deck(netlist_path):
    text = "\n".join([
        "* block A alone on 30 pF, 10 uA pushed into VOUT as a step",
        *kit.model_lines("tt"),
        ".option temp=27",
        f".include {netlist_path}",
        "vdd vdd 0 1.6",
        "vlow vlow 0 0.98",
        "vhigh vhigh 0 1.02",
        "ibn vdd ibn 62.5n",
        "cout vout 0 30p",
        "xdut vdd 0 vout vlow vhigh ibn fcoc3_block_a",
        "iinject 0 vout pwl(0 0 20u 0 20.1u 10u)",
        ".ic v(vout)=1.0",
        ".control",
        "tran 0.05u 200u",
        "meas tran top max v(vout) from=100u to=200u > /dev/null",
        "meas tran bottom min v(vout) from=100u to=200u > /dev/null",
        "let swing_mv = (top - bottom) * 1e3",
        "echo \"swing_mv = $&swing_mv\"",
        "echo \"settled_v = $&bottom\"",
        ".endc",
        ".end",
        "",
    ])
    kit.check_deck(text)
    return text


@pytest.fixture(scope="module")
def swings(tmp_path_factory, record):
    text = fcoc.netlist.block_netlist(record, record.blocks["a"])
    uncompensated, count = re.subn(r"(?m)^XCC .*\n", "", text)
    assert count == 1
    folder = tmp_path_factory.mktemp("stability")
    jobs = []
    for name, netlist in (("compensated", text), ("uncompensated", uncompensated)):
        path = folder / f"{name}.spice"
        path.write_text(netlist)
        jobs.append(runner.Job(name, deck(path)))
    results = {}
    for result in runner.run(jobs, folder / "runs"):
        values = dict(line.split(" = ") for line in result.log.splitlines() if re.match(r"^\w+ = \S+$", line))
        results[result.job.name] = {key: float(values[key]) for key in ("swing_mv", "settled_v")}
    return results


def test_injected_current_settles(swings):
    assert swings["compensated"]["swing_mv"] < 2.0
    assert 1.0 < swings["compensated"]["settled_v"] < 1.2


def test_without_the_capacitor_the_loop_cycles(swings):
    # shows that the test above can fail: this is the limit cycle the capacitor removes
    assert swings["uncompensated"]["swing_mv"] > 50.0
