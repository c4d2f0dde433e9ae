import ast
import re
from pathlib import Path

import pytest

from fcoc import kit
from fcoc.devices import sweep

PACKAGE = Path(kit.__file__).parent

# the model lines of the sign-off's tt, 27 C block transient deck, in its order
SIGNOFF_TT = [
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
    ".include {}/continuous/parameters_fet_tt.spice",
    ".include {}/continuous/parameters_res_nom.spice",
    ".include {}/continuous/parameters_cap_nom.spice",
    ".include {}/continuous/models_global.spice",
    ".include {}/continuous/models_fet.spice",
    ".include {}/continuous/models_bjt.spice",
    ".include {}/continuous/models_diodes.spice",
    ".include {}/continuous/models_resistors.spice",
    ".include {}/continuous/models_capacitors.spice",
    ".include {}/corners/tt.spice",
    ".include {}/corners/tt/specialized_cells.spice",
    ".include {}/rescap/res_typical__cap_typical.spice",
    ".include {}/rescap/res_typical__cap_typical__lin.spice",
]


def deck(corner="tt", res="nom"):
    return "\n".join(["* kit check", *kit.model_lines(corner, res), "vdd vdd 0 1.8", ".end", ""])


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_lines_match_the_signoff_deck():
    folder = kit.model_folder()
    assert kit.model_lines("tt") == [line.format(folder) for line in SIGNOFF_TT]


def test_resistor_corner_moves_the_capacitors_with_it():
    names = [Path(line.split()[1]).name for line in kit.model_lines("ss", "high") if line.startswith(".include")]
    assert names[:3] == ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert names[-4:] == ["ss.spice", "specialized_cells.spice", "res_high__cap_high.spice",
                          "res_high__cap_high__lin.spice"]
    low = [Path(line.split()[1]).name for line in kit.model_lines("fs", "low")]
    assert "parameters_cap_low.spice" in low and "res_low__cap_low__lin.spice" in low


@pytest.mark.parametrize("corner", kit.CORNERS)
@pytest.mark.parametrize("res", kit.RES_CORNERS)
def test_every_corner_is_in_the_kit(corner, res):
    assert kit.check_deck(deck(corner, res)) == (corner, res)


@pytest.mark.parametrize("corner, res, message", [
    ("tx", "nom", "unknown process corner 'tx'"),
    ("tt", "typical", "unknown resistor corner 'typical'"),
    ("TT", "nom", "unknown process corner"),
])
def test_unknown_corner_fails(corner, res, message):
    with pytest.raises(kit.KitError, match=message):
        kit.model_lines(corner, res)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "NAME", "nokit")
    with pytest.raises(kit.KitError, match="model file not found: .*/nokit/"):
        kit.model_lines("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="model file not found"):
        kit.model_lines("tt")


def test_deck_of_a_missing_kit_fails(monkeypatch):
    text = deck()
    monkeypatch.setattr(kit, "NAME", "nokit")
    with pytest.raises(kit.KitError, match="none of the kit's model files"):
        kit.check_deck(text)


def test_deck_with_a_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for path in kit.model_files("tt"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* stand-in\n")
    text = deck()
    assert kit.check_deck(text) == ("tt", "nom")
    (kit.model_folder() / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(kit.KitError, match="model file not found: .*models_fet.spice"):
        kit.check_deck(text)


def test_good_deck_passes():
    assert kit.check_deck(deck("sf", "nom")) == ("sf", "nom")
    assert kit.check_deck(deck("tt", "low")) == ("tt", "low")


@pytest.mark.parametrize("line", [
    ".lib {}/sky130.lib.spice tt",
    ".LIB {}/sky130.lib.spice tt",
    "  .Lib {}/sky130.lib.spice tt",
    ".lib",
])
def test_library_line_fails(line):
    library = line.format(kit.model_folder())
    with pytest.raises(kit.KitError, match="through a library"):
        kit.check_deck(f"* old form\n{library}\nvdd vdd 0 1.8\n.end\n")

    # the includes do not excuse a library besides them
    with pytest.raises(kit.KitError, match="through a library"):
        kit.check_deck(replaced(deck(), "vdd vdd 0 1.8", library))


def test_library_in_a_comment_passes():
    text = replaced(deck(), "* kit check", "* kit check, once loaded with .lib")
    assert kit.check_deck(text) == ("tt", "nom")


@pytest.mark.parametrize("text", [
    "",
    "* no models\nvdd vdd 0 1.8\n.end\n",
    "\n".join(f".param {switch}" for switch in kit.SWITCHES) + "\n.end\n",
])
def test_deck_without_the_includes_fails(text):
    with pytest.raises(kit.KitError, match="none of the kit's model files"):
        kit.check_deck(text)


@pytest.mark.parametrize("damage, message", [
    (lambda text: replaced(text, ".param corner_factor=1\n", ""), "does not set corner_factor=1"),
    (lambda text: replaced(text, ".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=2\n"), "does not set MC_MM_SWITCH=0"),
    (lambda text: replaced(text, ".param mismatch_factor=1\n", "") + ".param mismatch_factor=1\n",
     "does not set mismatch_factor=1"),
    (lambda text: re.sub(r"(?m)^\.include \S+/models_bjt\.spice\n", "", text), "lacks .*models_bjt.spice"),
    (lambda text: re.sub(r"(?m)^\.include \S+/res_typical__cap_typical__lin\.spice\n", "", text),
     "lacks .*res_typical__cap_typical__lin.spice"),
    (lambda text: text.replace("corners/tt.spice", "corners/ss.spice"), "ss.spice|tt.spice"),
    (lambda text: text.replace("res_typical__cap_typical", "res_high__cap_high"), "not the kit's set for tt"),
    (lambda text: re.sub(r"(?m)^(\.include \S+/models_fet\.spice\n)", r"\1\1", text), "repeats or reorders"),
    (lambda text: re.sub(r"(?m)^(\.include \S+/models_global\.spice\n)(\.include \S+/models_fet\.spice\n)",
                         r"\2\1", text), "repeats or reorders"),
])
def test_damaged_model_lines_fail(damage, message):
    with pytest.raises(kit.KitError, match=message):
        kit.check_deck(damage(deck()))


def test_switches_repeated_after_the_includes_pass():
    # the sign-off sets the switches again at the end of its decks
    text = deck("ff") + "\n".join(f".param {switch}" for switch in kit.SWITCHES) + "\n"
    assert kit.check_deck(text) == ("ff", "nom")


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_table_decks_include_the_models(corner):
    assert kit.check_deck(sweep.deck("pfet", corner, 27, kit.FINGER)) == (corner, "nom")


def test_ladder_model_is_drawn_at_the_ladder_width():
    text = (kit.model_folder() / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    match = re.search(rf"(?m)^\.subckt {kit.LADDER_MODEL} .*\n.* w=(\S+) ", text)
    assert match, f"{kit.LADDER_MODEL} not in the kit"
    assert float(match[1]) == kit.LADDER_WIDTH


def test_drawn_widths_hold_the_fingers():
    assert kit.FINGER in kit.DRAWN["nfet"] and kit.FINGER in kit.DRAWN["pfet"]
    assert kit.PASS_N_FINGER in kit.DRAWN["nfet"]
    for widths in kit.DRAWN.values():
        for width in widths:
            assert abs(width / kit.GRID - round(width / kit.GRID)) < 1e-9


def imports(path, name, modules=()):
    """Modules of the package that one module imports, at its top or inside a function.

    "from . import rules" reaches the submodule alone when rules is one of modules; a name that is
    no module is read from the package itself.
    """
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            target = ".".join(base + ([node.module] if node.module else []))
            named = {f"{target}.{alias.name}" for alias in node.names}
            found.update(named)
            if node.module or not modules or not named <= set(modules):
                found.add(target)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def import_circles(planted=()):
    modules = {}
    for path in PACKAGE.rglob("*.py"):
        parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    graph = {name: {other for other in imports(path, name, modules) if other in modules and other != name}
             for name, path in modules.items()}
    for name, other in planted:
        graph[name].add(other)

    # a module that reaches itself again lies on a circle
    circles = set()
    for start in graph:
        reached, frontier = set(), set(graph[start])
        while frontier:
            reached |= frontier
            frontier = {other for name in frontier for other in graph[name]} - reached
        if start in reached:
            circles.add(start)
    return sorted(circles)


def test_circle_finder_sees_a_planted_circle():
    found = import_circles(planted=[("fcoc.kit", "fcoc.devices.sweep")])
    assert {"fcoc.kit", "fcoc.devices.sweep"} <= set(found)
    assert "fcoc.layout.tech" not in found


def test_lazy_import_counts(tmp_path):
    module = tmp_path / "lazy.py"
    module.write_text("def late():\n    from .table import check\n    from .. import kit\n")
    assert {"fcoc.devices.table", "fcoc.kit"} <= imports(module, "fcoc.devices.lazy")


def test_no_import_circles():
    assert import_circles() == []


def test_submodule_import_skips_the_package(tmp_path):
    module = tmp_path / "user.py"
    module.write_text("from . import rules\nfrom . import helper\n")
    found = imports(module, "fcoc.sizing.user", ["fcoc.sizing", "fcoc.sizing.rules"])
    assert "fcoc.sizing.rules" in found
    assert "fcoc.sizing" in found
    module.write_text("from . import rules\n")
    assert "fcoc.sizing" not in imports(module, "fcoc.sizing.user", ["fcoc.sizing", "fcoc.sizing.rules"])


def test_mismatch_lines_turn_on_the_mismatch_switch_only():
    lines = kit.model_lines("tt", mismatch=True)
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert lines[1:] == kit.model_lines("tt")[1:]
    text = "\n".join(["* mismatch", *lines, ".end", ""])
    assert kit.check_deck(text) == ("tt", "nom")


@pytest.mark.parametrize("corner, res", [("ss", "nom"), ("tt", "high")])
def test_mismatch_away_from_tt_fails(corner, res):
    with pytest.raises(kit.KitError, match="mismatch samples are drawn at tt"):
        kit.model_lines(corner, res, mismatch=True)
    text = replaced(deck(corner, res), ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    with pytest.raises(kit.KitError, match="mismatch samples are drawn at tt"):
        kit.check_deck(text)


def test_both_mismatch_switches_fail():
    text = replaced(deck(), ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1")
    with pytest.raises(kit.KitError, match="sets both"):
        kit.check_deck(text)
