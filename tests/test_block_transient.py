import re
from pathlib import Path

import pytest

import fcoc.design
import fcoc.netlist
from fcoc import kit
from fcoc.sim import figures

from decks import run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "block_transient.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURES = ("ripple_mv", "line_0ua_mv", "line_200na_mv", "line_20ua_mv", "vout_peak_v", "sink_settle_mv")


def parse_figures(text, names=FIGURES):
    return figures.parse(text, names)


def deck(bench_text, netlist_path, vdd):
    title, body = bench_text.split("\n", 1)
    lines = [title]
    lines += kit.model_lines("tt")
    lines += [".option seed=1", ".temp 27", f".param vdd={vdd}", f".include {netlist_path}", body]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def cut_triangle(bench_text):
    """Deliberate test bug: the triangle's run stops at 0.5 ms, so its measure at 1 ms fails."""
    cut, count = re.subn(r"(?m)^tran 1u 1m$", "tran 1u 0.5m", bench_text)
    assert count == 1
    return cut


@pytest.fixture(scope="module")
def results(tmp_path_factory, record):
    folder = tmp_path_factory.mktemp("block_transient")
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = folder / "block.spice"
    netlist.write_text(fcoc.netlist.block_netlist(record, record.blocks["a"]))
    text = BENCH.read_text()
    started = {
        "low": run(folder, "low", deck(text, netlist, 1.6)),
        "high": run(folder, "high", deck(text, netlist, 1.8)),
        "cut": run(folder, "cut", deck(cut_triangle(text), netlist, 1.6)),
    }
    done = {}
    for name, process in started.items():
        stdout, stderr = process.communicate()
        done[name] = (process.returncode, stdout, stderr)
    return done


@pytest.mark.parametrize("point", ["low", "high"])
def test_bench_prints_every_figure_within_its_row(results, point):
    returncode, stdout, stderr = results[point]
    assert returncode == 0, stderr
    figures = parse_figures(stdout)
    assert 0 < figures["ripple_mv"] <= 20
    for name in ("line_0ua_mv", "line_200na_mv", "line_20ua_mv"):
        assert 0 < figures[name] <= 40
    assert 1.02 < figures["vout_peak_v"] <= 1.2
    assert 0 <= figures["sink_settle_mv"] <= 5


def test_failed_measure_prints_no_figure(results):
    returncode, stdout, _ = results["cut"]
    assert returncode != 0
    assert "a measure failed, nothing is printed" in stdout
    for name in FIGURES:
        assert not re.search(rf"(?m)^{name} = ", stdout)


GOOD = "\n".join(f"{name} = 1.5" for name in FIGURES)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ripple_mv = 1.5\n", ""),
    lambda text: text + "\nripple_mv = 1.5",
    lambda text: text.replace("vout_peak_v = 1.5", "vout_peak_v = "),
    lambda text: text.replace("line_20ua_mv = 1.5", "line_20ua_mv = nan"),
    lambda text: text.replace("sink_settle_mv = 1.5", "sink_settle_mv = 1.5 mV"),
])
def test_missing_or_garbled_figure_fails(damage):
    assert parse_figures(GOOD)["ripple_mv"] == 1.5
    with pytest.raises(ValueError):
        parse_figures(damage(GOOD))
