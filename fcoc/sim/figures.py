import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, names):
    """Each of names exactly once as 'name = number', finite; a missing, doubled or garbled one fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise ValueError(f"{name}: printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ValueError(f"{name}: '{value}' is not a number")
        found[name] = float(value)
    return found
