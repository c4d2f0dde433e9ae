from dataclasses import dataclass

from .table import TableError, same_width


@dataclass(frozen=True)
class Pick:
    value: float
    corner: str
    temperature: float

    def __str__(self):
        return f"{self.value:.4g} at {self.corner}, {self.temperature:g} C"


def _scan(tables, figure, pick):
    if not tables:
        raise ValueError("no tables to scan")

    # densities are per um of finger, so a scan across widths would compare different devices
    first = tables[0]
    for made in tables[1:]:
        if made.meta["device"] != first.meta["device"] or not same_width(made.meta["width"], first.meta["width"]):
            raise TableError(f"worst case over mixed tables: {first.name} and {made.name}")

    found = [Pick(figure(made), made.meta["corner"], made.meta["temperature"]) for made in tables]
    return pick(found, key=lambda item: item.value)


def least(tables, figure):
    """Smallest figure over every table, with the corner and temperature it came from."""
    return _scan(tables, figure, min)


def greatest(tables, figure):
    return _scan(tables, figure, max)


def least_density(tables, l, vgs, vds, vsb=0.0):
    return least(tables, lambda made: made.density(l, vgs, vds, vsb))


def largest_vgs(tables, density, l, vds, vsb=0.0):
    return greatest(tables, lambda made: made.vgs_for(density, l, vds, vsb))


def smallest_vgs(tables, density, l, vds, vsb=0.0):
    return least(tables, lambda made: made.vgs_for(density, l, vds, vsb))
