import math
from dataclasses import dataclass

# the margin a failed candidate gets at every row, worse than any simulated miss
FAILED = -1e3


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = -math.inf
    high: float = math.inf
    corners: tuple = ()

    def applies(self, corner):
        return not self.corners or corner in self.corners


@dataclass(frozen=True)
class Margin:
    row: str
    corner: str
    value: float
    margin: float
    # a stretch item is judged and reported, and weighs only once every binding item is met
    stretch: bool = False


def rows(configuration, kept=None):
    """Binding rows judged on nominal devices at each corner; yield rows are left to the mismatch estimate."""
    found = []
    for entry in configuration.get("spec", []):
        if entry.get("stretch") or "samples" in entry:
            continue
        figure = entry.get("figure", "")
        bench, _, name = figure.partition(".")
        if not bench or not name:
            raise MarginError(f"row {entry.get('name')} has the figure {figure!r}, not BENCH.NAME")
        if "min" not in entry and "max" not in entry:
            raise MarginError(f"row {entry['name']} has neither min nor max")
        found.append(
            Row(
                name=entry["name"],
                bench=bench,
                figure=name,
                low=float(entry.get("min", -math.inf)),
                high=float(entry.get("max", math.inf)),
                corners=tuple(entry.get("corners", ())),
            )
        )
    if kept is not None:
        found = [row for row in found if row.name in kept]
    if not found:
        raise MarginError("the configuration has no binding row to judge")
    return found


def required(row, margin):
    """The bounds a row must meet on the schematic with its design margin, a fraction of each limit."""
    if not 0 <= margin < 1:
        raise MarginError(f"the margin of {row.name} must lie in [0, 1), got {margin!r}")
    low = row.low + margin * abs(row.low) if math.isfinite(row.low) else row.low
    high = row.high - margin * abs(row.high) if math.isfinite(row.high) else row.high
    if low > high:
        raise MarginError(f"the margin of {row.name} leaves no room between its bounds")
    return low, high


def normalised(row, value, margin=0.0):
    """Distance of a value inside its bounds, over the size of the limit; negative outside."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        return FAILED
    low, high = required(row, margin)
    distances = []
    if math.isfinite(low):
        distances.append((value - low) / (abs(row.low) or 1.0))
    if math.isfinite(high):
        distances.append((high - value) / (abs(row.high) or 1.0))
    return min(distances)


def judge(table, figures, margins=None, corners=None):
    """A margin for every row at every corner; a missing figure counts as a failed candidate there."""
    margins = margins or {}
    unknown = sorted(set(margins) - {row.name for row in table})
    if unknown:
        raise MarginError(f"a margin is given for {', '.join(unknown)}, which the configuration does not judge")
    judged = []
    for corner in corners if corners is not None else sorted(figures):
        printed = figures.get(corner, {})
        for row in table:
            if not row.applies(corner):
                continue
            value = printed.get(row.bench, {}).get(row.figure)
            judged.append(Margin(row.name, corner, value, normalised(row, value, margins.get(row.name, 0.0))))
    if not judged:
        raise MarginError("no row applies at the corners given")
    return judged


def worst(judged):
    """The least margin of the binding items."""
    binding = [item for item in judged if not item.stretch]
    if not binding:
        raise MarginError("no binding margin to judge")
    return min(binding, key=lambda item: item.margin)


def worst_stretch(judged):
    """The least margin of the stretch items, or None where there is none."""
    stretch = [item for item in judged if item.stretch]
    return min(stretch, key=lambda item: item.margin) if stretch else None
