from pathlib import Path

import jinja2

from ..kit import LADDER_MODEL
from ..layout.primitives import junctions

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
    )


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def instance(name, nets, device):
    # kit devices take m=, own subcircuits never do
    if not device.model.startswith("sky130_fd_pr__"):
        raise ValueError(f"{name}: only kit devices may carry a multiplier")
    line = f"{name} {nets} {device.model} w={fmt(device.w)} l={fmt(device.l)}"

    # the kit scales each device's mismatch by its mult, which m= leaves at one
    if device.nf > 1:
        line += f" mult={device.nf} m={device.nf}"

    # each finger carries its share of the drawn drain and source, so the schematic sees the junctions
    drawn = junctions(device.w, device.l, device.nf)
    return line + f" ad={area(drawn.ad)} as={area(drawn.as_)} pd={fmt(drawn.pd)} ps={fmt(drawn.ps)}"


def area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def capacitor(name, nets, part):
    # a kit capacitor may repeat with m=, like the kit's transistors
    line = f"{name} {nets} {part.model} w={fmt(part.w)} l={fmt(part.l)}"
    if part.units > 1:
        line += f" m={part.units}"
    return line


def references(design):
    """Bias ports, one for each block."""
    return [f"IBN_{name.upper()}" for name in design.blocks]


def cell_netlist(design, part):
    template = _environment().get_template(f"{part.name}.spice.j2")
    return template.render(cell=f"{design.name}_{part.name}", d=part.devices, c=part.capacitors,
                           instance=instance, capacitor=capacitor, references=references(design),
                           source=Path(design.source).name)


def core_netlist(design, taps):
    """Ladder, servo, bias, start-up and blocks, each block's comparators on the taps its wiring names."""
    wiring = design.ladder.get("wiring")
    if not isinstance(wiring, dict) or set(wiring) != set(design.blocks):
        raise ValueError(f"{design.source}: ladder.wiring must name the taps of every block")
    blocks = []
    for name in design.blocks:
        ends = wiring[name]
        for end in ("vlow", "vhigh"):
            if ends.get(end) not in taps:
                raise ValueError(f"{design.source}: ladder.wiring.{name}.{end} names no tap of the ladder")
        blocks.append({"name": name, "vlow": ends["vlow"], "vhigh": ends["vhigh"]})
    template = _environment().get_template("core.spice.j2")
    return template.render(cell=f"{design.name}_core", name=design.name, taps=taps, top=taps[-1],
                           references=references(design), blocks=blocks, source=Path(design.source).name)


def top_netlist(design):
    template = _environment().get_template("top.spice.j2")
    return template.render(cell=design.name, name=design.name, unit=design.output_capacitor, fmt=fmt,
                           source=Path(design.source).name)


def block_netlist(design, block):
    template = _environment().get_template("block.spice.j2")
    cell = f"{design.name}_block_{block.name}"
    return template.render(cell=cell, d=block.devices, instance=instance, source=Path(design.source).name)


def write(design, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for block in design.blocks.values():
        path = out_dir / f"{design.name}_block_{block.name}.spice"
        path.write_text(block_netlist(design, block))
        written.append(path)
    for part in (design.cells or {}).values():
        path = out_dir / f"{design.name}_{part.name}.spice"
        path.write_text(cell_netlist(design, part))
        written.append(path)
    return written


def ladder_netlist(name, ladder, source):
    """Bars in series, one subcircuit port a tap and one for the top."""
    def node(section, bar, end):
        if end == "low" and bar == 0:
            return section.bottom
        if end == "high" and bar == section.bars - 1:
            return section.top
        index = bar if end == "high" else bar - 1
        return f"{section.top}_{index}"

    template = _environment().get_template("ladder.spice.j2")
    ports = list(ladder.taps)
    return template.render(cell=f"{name}_ladder", ports=ports, sections=ladder.sections, node=node,
                           model=LADDER_MODEL, source=source)
