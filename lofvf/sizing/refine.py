import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from lofvf.checks import held, saturation
from lofvf.spec import margins, sizing_spec

PARAMETER = re.compile(r"\{(\w+)\}")


class SizingError(RuntimeError):
    pass


@dataclass
class Outcome:
    values: dict
    worst: margins.Margin | None
    objective: float
    cost: float
    judged: list = field(default_factory=list)
    failures: dict = field(default_factory=dict)
    stretch: margins.Margin | None = None
    # the candidate's figures by corner and bench, where they were kept
    figures: dict = field(default_factory=dict)

    @property
    def failed(self):
        return bool(self.failures)


def parameters(sizes):
    """Device sizes in um, {device: {W, L, nf}}, as the evaluator's netlist parameters."""
    return {f"{key.lower()}_{device.lower()}": value for device, keys in sizes.items() for key, value in keys.items()}


def cost(worst, objective, scale, stretch=None):
    """Lower is better: a binding item short of its margin outweighs every stretch item, and a stretch item short
    of its margin outweighs every objective value."""
    if worst is None or worst < 0:
        shortfall = -margins.FAILED if worst is None else -worst
        return 2.0 + 10.0 * shortfall
    if stretch is not None and stretch < 0:
        return 1.0 + -stretch / (1.0 - stretch)
    return 0.999 * min(objective / scale, 1.0) - min(worst, 1.0) * 1e-4


def stretch_standing(judged):
    """Minus the summed shortfall of the stretch items where one falls short, so that a step that mends one of
    several counts; else their least margin; None without stretch items."""
    stretch = [item.margin for item in judged if item.stretch]
    if not stretch:
        return None
    shortfall = sum(-margin for margin in stretch if margin < 0)
    return -shortfall if shortfall > 0 else min(stretch)


class Problem:
    """One candidate from variable values to a cost, through the spec, an evaluator and the rows."""

    def __init__(self, spec, evaluator, table, objective, scale, corners=None, constraints=None, rank_stretch=True):
        self.spec = spec
        self.rank_stretch = rank_stretch
        self.evaluator = evaluator
        self.table = table
        self.objective = objective
        self.scale = scale
        self.corners = corners
        self.constraints = constraints
        self.count = 0

    def __call__(self, values):
        self.count += 1
        sizes = self.spec.sizes(values)
        # the role and yield constraints simulate in their own processes while the benches run
        with ThreadPoolExecutor(max_workers=1) as pool:
            constrained = pool.submit(self.constraints, sizes) if self.constraints is not None else None
            evaluation = self.evaluator.evaluate(parameters(sizes), corners=self.corners)
            held_items = constrained.result() if constrained is not None else []
        if evaluation.failed:
            return Outcome(values, None, math.inf, cost(None, math.inf, self.scale), failures=evaluation.failures)

        # the yield row's margin belongs to the mismatch estimate, not to the nominal rows
        judged_rows = {row.name for row in self.table}
        design = {row: margin for row, margin in self.spec.margins.items() if row in judged_rows}
        judged = margins.judge(self.table, evaluation.figures, design, corners=self.corners) + held_items
        worst = margins.worst(judged)
        stretch = margins.worst_stretch(judged)
        value = self.objective(evaluation.figures, parameters(sizes))
        standing = stretch_standing(judged) if self.rank_stretch else None
        return Outcome(values, worst, value, cost(worst.margin, value, self.scale, standing),
                       judged, stretch=stretch, figures=evaluation.figures)


class Space:
    """Variables mapped to the unit cube, rounded to their steps."""

    def __init__(self, variables):
        if not variables:
            raise SizingError("there is no variable to size")
        self.variables = list(variables)

    def values(self, point):
        raw = {variable.name: variable.low + float(share) * (variable.high - variable.low)
               for variable, share in zip(self.variables, np.clip(point, 0.0, 1.0))}
        return sizing_spec.snapped(self.variables, raw)

    def point(self, values):
        shares = []
        for variable in self.variables:
            span = variable.high - variable.low
            shares.append(0.5 if span == 0 else (values[variable.name] - variable.low) / span)
        return np.array(shares, dtype=float)


def refine(problem, space, start, seed, evaluations, report=None, known=()):
    """Nelder-Mead from the start over a seeded simplex for three quarters of a fixed count of evaluations, then
    single steps of one variable from the best for the rest, known outcomes included."""
    if evaluations < 1:
        raise SizingError("the refinement needs at least one evaluation")
    centre = space.point(start)
    simplex = [centre] + first_steps(space, centre, seed)

    seen = {tuple(sorted(outcome.values.items())): outcome for outcome in known}
    best = [min(known, key=lambda outcome: outcome.cost)] if known else [None]

    class Spent(Exception):
        pass

    # Nelder-Mead may spend three quarters of the count, and the polishing steps the rest
    cap = [evaluations - evaluations // 4]

    def evaluate(point):
        return judge(space.values(point))

    def judge(values):
        key = tuple(sorted(values.items()))
        if key in seen:
            return seen[key].cost
        if len(seen) >= cap[0]:
            raise Spent
        outcome = problem(values)
        seen[key] = outcome
        if best[0] is None or outcome.cost < best[0].cost:
            best[0] = outcome
        if report is not None:
            report(len(seen), evaluations, best[0])
        return outcome.cost

    try:
        optimize.minimize(
            evaluate,
            centre,
            method="Nelder-Mead",
            options={"initial_simplex": np.array(simplex), "maxfev": 100 * evaluations, "xatol": 1e-4, "fatol": 1e-9},
        )
    except Spent:
        pass

    # step one variable at a time from the best, which the simplex cannot do once it has shrunk below the grid
    cap[0] = evaluations
    try:
        moved = True
        while moved and best[0] is not None:
            moved = False
            centre = best[0]
            for values in neighbours(space, centre.values):
                judge(values)
                if best[0] is not centre:
                    moved = True
                    break
    except Spent:
        pass
    return best[0], len(seen)


# a polishing step moves a length or passive by this share of its range, and a finger count by one
POLISH_STEP = 0.05


def neighbours(space, values):
    """The values with one variable moved up or down by one polishing step, inside its bounds, in variable order."""
    found = []
    for variable in space.variables:
        span = variable.high - variable.low
        if variable.step == 1:
            delta = 1
        else:
            delta = max(variable.step, round(POLISH_STEP * span / variable.step) * variable.step)
        for sign in (1, -1):
            moved = variable.snapped(values[variable.name] + sign * delta)
            if moved != values[variable.name]:
                found.append({**values, variable.name: moved})
    return found


# each first vertex moves one variable by this share of its range, or by two of its steps where that is more
FIRST_STEP = 0.1


def first_steps(space, centre, seed):
    """One vertex per variable, each moving that variable alone up or down by a seeded sign, kept inside the cube;
    a vertex that changes a single size says what that size does, which a vertex moving all of them cannot."""
    random = np.random.default_rng(seed)
    signs = random.choice([-1.0, 1.0], size=centre.size)
    vertices = []
    for index, variable in enumerate(space.variables):
        span = variable.high - variable.low
        step = FIRST_STEP if span == 0 else max(FIRST_STEP, 2 * variable.step / span)
        vertex = centre.copy()
        moved = centre[index] + signs[index] * step
        if not 0.0 <= moved <= 1.0:
            moved = centre[index] - signs[index] * step
        vertex[index] = min(max(moved, 0.0), 1.0)
        vertices.append(vertex)
    return vertices


def progress(stage):
    def report(count, total, best):
        margin = "failed" if best.worst is None else f"{best.worst.margin:+.3f} ({best.worst.row} at {best.worst.corner})"
        stretch = "" if best.stretch is None else (
            f", stretch {best.stretch.margin:+.3f} ({best.stretch.row} at {best.stretch.corner})")
        print(f"lofvf size: {stage} {count} of {total}, best worst margin {margin}{stretch}", file=sys.stderr)
    return report


def substituted(parametrised, parameters, path):
    """A plain netlist of one candidate from the evaluator's netlist with sizes as parameters."""
    text = Path(parametrised).read_text()
    for name, value in parameters.items():
        token = "{" + name + "}"
        # ihp-sg13g2's sizes stand in metres, as the evaluator writes them
        metres = "{" + name + "*1e-6}"
        if token in text:
            text = text.replace(token, str(int(value)) if name.startswith("nf_") else repr(float(value)))
        elif metres in text:
            text = text.replace(metres, f"{float(value)!r}e-6")
        else:
            raise SizingError(f"the netlist has no size {name}")
    body = [line for line in text.splitlines() if not line.lower().startswith(".param ")]
    left = sorted(set(PARAMETER.findall("\n".join(body))))
    if left:
        raise SizingError(f"the candidate leaves sizes unset: {', '.join(left)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(body) + "\n")
    return path


class Saturation:
    """Role margins of a candidate at mid-input: saturation over the VDS that each role needs, and the MOS
    capacitor's inversion and the pseudo-resistor's window; items at a stretch corner are marked stretch."""

    def __init__(self, short, parametrised, defaults, roles, corners, options, folder, limits=(), stretch=(), jobs=1):
        self.short = short
        self.parametrised = parametrised
        self.defaults = dict(defaults)
        self.roles = roles
        self.limits = list(limits)
        self.corners = list(corners)
        self.options = options
        self.folder = Path(folder)
        self.stretch = set(stretch)
        self.jobs = jobs

    def _corner(self, corner, netlist):
        stretch = corner.name in self.stretch
        try:
            found = saturation.measure(self.short, corner, netlist, self.roles, self.folder / corner.name, self.options)
            kept = held.measure(self.short, corner, netlist, self.limits, self.folder / corner.name / "held",
                                self.options) if self.limits else []
        except (saturation.SaturationError, held.HeldError):
            return [margins.Margin("saturation", corner.name, None, margins.FAILED)]
        judged = [
            margins.Margin(f"saturation {item.device}", corner.name, abs(item.vds), item.margin / item.required, stretch)
            for item in found
        ]
        judged += [margins.Margin(f"{item.kind} {item.device}", corner.name, item.value, item.margin, stretch)
                   for item in kept]
        return judged

    def __call__(self, sizes):
        values = dict(self.defaults)
        values.update(parameters(sizes))
        netlist = substituted(self.parametrised, values, self.folder / "candidate.spice")
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda corner: self._corner(corner, netlist), self.corners))
        # a failed operating point at any corner fails the candidate as a binding item
        failed = [items for items in found if any(item.value is None for item in items)]
        if failed:
            return failed[0]
        return [item for items in found for item in items]
