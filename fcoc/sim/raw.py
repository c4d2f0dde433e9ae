from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def plain(name):
    """ngspice wraps device outputs as i(@m...[id]) or v(@m...[vth]); drop the wrapper."""
    if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
        return name[2:-1]
    return name


def read(path):
    """Real binary rawfile from ngspice: dict of vector name to array."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(plain(parts[1]))
                continue
            in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawError(f"{path}: truncated, {len(body)} of {expected} bytes")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: values[:, i].copy() for i, name in enumerate(names)}
