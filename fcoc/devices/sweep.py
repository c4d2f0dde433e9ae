from pathlib import Path

import numpy as np

from .. import kit
from ..kit import CORNERS, DRAWN, MODELS, TEMPERATURES
from ..sim import raw, runner
from . import table

GRID = {
    "l": (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0),
    "vsb": tuple(round(0.2 * i, 3) for i in range(6)),
    "vds": tuple(round(0.1 * i, 3) for i in range(19)),
    "vgs": tuple(round(0.025 * i, 4) for i in range(73)),
}

# instance outputs, as ngspice names them
QUANTITIES = ("id", "gm", "gds", "vth", "cgg", "cgd", "cgdo", "cgso")


def instance(k):
    return f"xm{k}"


def deck(device, corner, temperature, width):
    """One ngspice run: every L and body bias as its own instance on shared gate and drain."""
    model = MODELS[device]
    sign = 1 if device == "nfet" else -1
    lines = [
        f"* {device} table, {corner}, {temperature} C, w = {width} um",
        *kit.model_lines(corner),
        f".option temp={temperature}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    saves = ["v(g)", "v(d)"]
    k = 0
    for j, vsb in enumerate(GRID["vsb"]):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb}")
        for length in GRID["l"]:
            lines.append(f"{instance(k)} d g 0 b{j} {model} w={width} l={length}")
            saves += [f"@m.{instance(k)}.m{model}[{q}]" for q in QUANTITIES]
            k += 1
    top = sign * GRID["vgs"][-1]
    step = sign * (GRID["vgs"][1] - GRID["vgs"][0])
    drain_top = sign * GRID["vds"][-1]
    drain_step = sign * (GRID["vds"][1] - GRID["vds"][0])
    lines += [
        ".save " + " ".join(saves),
        ".control",
        "set filetype=binary",
        f"dc vg 0 {top:g} {step:g} vd 0 {drain_top:g} {drain_step:g}",
        "write sweep.raw",
        ".endc",
        ".end",
        "",
    ]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def job_name(device, width, corner, temperature):
    return f"{device}_w{width:g}_{corner}_{temperature}"


def file_name(device, width, corner, temperature):
    return f"{job_name(device, width, corner, temperature)}.npz"


def collect(device, corner, temperature, width, raw_path):
    vectors = raw.read(raw_path)
    shape = (len(GRID["l"]), len(GRID["vsb"]), len(GRID["vds"]), len(GRID["vgs"]))
    points = shape[2] * shape[3]
    gate = np.abs(vectors["v(g)"])
    drain = np.abs(vectors["v(d)"])
    if len(gate) != points:
        raise raw.RawError(f"{raw_path}: {len(gate)} points, expected {points}")

    # the inner sweep is the gate, the outer the drain
    expected_gate = np.tile(np.array(GRID["vgs"]), shape[2])
    expected_drain = np.repeat(np.array(GRID["vds"]), shape[3])
    if not (np.allclose(gate, expected_gate, atol=1e-6) and np.allclose(drain, expected_drain, atol=1e-6)):
        raise raw.RawError(f"{raw_path}: sweep points are not the table grid")

    model = MODELS[device]
    arrays = {q: np.zeros(shape) for q in QUANTITIES}
    k = 0
    for j in range(shape[1]):
        for i in range(shape[0]):
            for q in QUANTITIES:
                name = f"@m.{instance(k)}.m{model}[{q}]"
                if name not in vectors:
                    raise raw.RawError(f"{raw_path}: vector {name} missing")
                arrays[q][i, j] = vectors[name].reshape(shape[2], shape[3])
            k += 1
    data = {
        "id_w": np.abs(arrays["id"]) / width,
        "gm_w": np.abs(arrays["gm"]) / width,
        "gds_w": np.abs(arrays["gds"]) / width,
        "vth": np.abs(arrays["vth"]),
        # the model reports intrinsic capacitances with its own sign and the overlaps apart
        "cgg_w": (arrays["cgg"] + arrays["cgdo"] + arrays["cgso"]) / width,
        "cgd_w": (arrays["cgdo"] - arrays["cgd"]) / width,
    }
    meta = {
        "kit": kit.NAME, "device": device, "model": model, "corner": corner,
        "temperature": temperature, "width": width,
    }
    return table.Table(meta, {axis: np.array(values) for axis, values in GRID.items()}, data)


def build(out_dir, workers=None, drawn=None, corners=CORNERS, temperatures=TEMPERATURES):
    out_dir = Path(out_dir)
    runs = out_dir / "runs"
    drawn = DRAWN if drawn is None else drawn
    jobs = []
    for device, widths in drawn.items():
        for width in widths:
            table.check_width(device, width)
            for corner in corners:
                for temperature in temperatures:
                    job = runner.Job(job_name(device, width, corner, temperature),
                                     deck(device, corner, temperature, width), ("sweep.raw",))
                    jobs.append((job, device, width, corner, temperature))
    results = runner.run([job for job, *_ in jobs], runs, workers)
    written = []
    for (job, device, width, corner, temperature), result in zip(jobs, results):
        made = collect(device, corner, temperature, width, result.folder / "sweep.raw")
        path = out_dir / file_name(device, width, corner, temperature)
        table.save(made, path)
        (result.folder / "sweep.raw").unlink()
        written.append(path)
    return written
