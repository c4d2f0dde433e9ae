import argparse
import sys
from pathlib import Path

import numpy as np

from ..kit import CORNERS, FINGER, TEMPERATURES
from . import table
from .sweep import file_name

DEVICES = ("nfet", "pfet")
WIDTH = FINGER                   # the comparators' finger; Mn's 7 um nfet tables are not drawn
LENGTHS = (0.15, 1.0)
VDS = 0.8
VSB = 0.0

# gm/ID below this density is leakage noise, not weak inversion
FLOOR = 1e-12

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
STYLES = {-40: ":", 27: "-", 85: "--"}

SIZE = (12, 5)
DPI = 100


class PlotError(RuntimeError):
    pass


def load(tables_dir):
    """Every device, corner and temperature, or an error naming the first one missing."""
    tables = {}
    for device in DEVICES:
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                path = Path(tables_dir) / file_name(device, WIDTH, corner, temperature)
                made = table.load(path)
                found = (made.meta["device"], made.meta["corner"], made.meta["temperature"])
                if found != (device, corner, temperature) or not table.same_width(made.meta["width"], WIDTH):
                    raise table.TableError(f"{path}: holds {made.name}, not {device} {corner} {temperature} C")
                tables[device, corner, temperature] = made
    return tables


def curves(made, l):
    vgs = made.axes["vgs"]
    density = np.array([made.density(l, v, VDS, VSB) for v in vgs])
    gm_id = np.array([made.gm_id(l, v, VDS, VSB) for v in vgs])
    return vgs, density, gm_id


def model_name(made):
    return made.meta["model"].split("__")[-1]


def figure():
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawn = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(drawn)
    panels = drawn.subplots(1, 2)
    drawn.subplots_adjust(left=0.07, right=0.85, bottom=0.12, top=0.86, wspace=0.22)
    return drawn, panels


def legend(drawn):
    from matplotlib.lines import Line2D

    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle=STYLES[temperature], label=f"{temperature} °C")
                for temperature in TEMPERATURES]
    drawn.legend(handles=handles, loc="center right", title="corner, temperature", frameon=False)


def draw(tables, device, out_dir):
    sample = tables[device, CORNERS[0], TEMPERATURES[0]]
    name = model_name(sample)
    kit = sample.meta["kit"]
    gate = "Vgs" if device == "nfet" else "|Vgs|"
    drain = "Vds" if device == "nfet" else "|Vds|"
    bias = f"{drain} = {VDS:g} V, Vsb = 0, W = {sample.meta['width']:g} µm"

    density_figure, density_panels = figure()
    gm_id_figure, gm_id_panels = figure()
    top = 0.0
    for panel_index, l in enumerate(LENGTHS):
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                vgs, density, gm_id = curves(tables[device, corner, temperature], l)
                style = {"color": COLOURS[corner], "linestyle": STYLES[temperature], "linewidth": 1.2}
                density_panels[panel_index].plot(vgs, density, **style)
                above = density >= FLOOR
                gm_id_panels[panel_index].plot(density[above], gm_id[above], **style)
                top = max(top, float(density.max()))

        panel = density_panels[panel_index]
        panel.set_yscale("log")
        panel.set_xlim(vgs[0], vgs[-1])
        panel.set_xlabel(f"{gate} (V)")
        panel.set_ylabel("ID/W (A/µm)")
        panel.set_title(f"{name}, L = {l:g} µm, {drain} = {VDS:g} V")
        panel.grid(True, which="major", alpha=0.4)

        panel = gm_id_panels[panel_index]
        panel.set_xscale("log")
        panel.set_xlabel("ID/W (A/µm)")
        panel.set_ylabel("gm/ID (1/V)")
        panel.set_title(f"{name}, L = {l:g} µm, {drain} = {VDS:g} V")
        panel.grid(True, which="major", alpha=0.4)

    # one current range on both panels, so the two lengths compare by eye
    for panel in density_panels:
        panel.set_ylim(FLOOR, top * 2)
    for panel in gm_id_panels:
        panel.set_xlim(FLOOR, top * 2)
        panel.set_ylim(bottom=0)

    written = []
    for drawn, title, suffix in ((density_figure, "drain current density against gate voltage", "id_vgs"),
                                 (gm_id_figure, "gm/ID against drain current density", "gm_id")):
        drawn.suptitle(f"{kit} {name}, {title}, {bias}")
        legend(drawn)
        path = Path(out_dir) / f"{name}_{suffix}.png"
        save(drawn, path)
        written.append(path)
    return written


def save(drawn, path):
    from PIL import Image

    # a 256-colour palette keeps a figure near 50 kB, a third of the RGBA file savefig writes
    drawn.canvas.draw()
    width, height = drawn.canvas.get_width_height()
    image = Image.frombuffer("RGBA", (width, height), drawn.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(256).save(path, optimize=True)


def write(tables_dir, out_dir):
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -e '.[plot]')") from None

    # load every table before the first figure, so a missing one never leaves a partial set
    tables = load(tables_dir)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        written += draw(tables, device, out_dir)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fcoc.devices.plots",
                                     description="plot the device tables for the documentation")
    parser.add_argument("tables", help="folder of tables from fcoc tables")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        written = write(args.tables, args.out)
    except (table.TableError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
