import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from lofvf import margins, saturation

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

    @property
    def failed(self):
        return bool(self.failures)


def parameters(sizes):
    """Device sizes in um, {device: {W, L, nf}}, as the evaluator's netlist parameters."""
    return {f"{key.lower()}_{device.lower()}": value for device, keys in sizes.items() for key, value in keys.items()}


def cost(worst, objective, scale):
    """Lower is better: a row short of its margin outweighs every objective value."""
    if worst is None or worst < 0:
        shortfall = -margins.FAILED if worst is None else -worst
        return 1.0 + 10.0 * shortfall
    return min(objective / scale, 1.0) - min(worst, 1.0) * 1e-3


class Problem:
    """One candidate from variable values to a cost, through the spec, an evaluator and the rows."""

    def __init__(self, spec, evaluator, table, objective, scale, corners=None, constraints=None):
        self.spec = spec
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
        evaluation = self.evaluator.evaluate(parameters(sizes), corners=self.corners)
        if evaluation.failed:
            return Outcome(values, None, math.inf, cost(None, math.inf, self.scale), failures=evaluation.failures)

        # the yield row's margin belongs to the mismatch estimate, not to the nominal rows
        judged_rows = {row.name for row in self.table}
        design = {row: margin for row, margin in self.spec.margins.items() if row in judged_rows}
        judged = margins.judge(self.table, evaluation.figures, design, corners=self.corners)
        if self.constraints is not None:
            judged += self.constraints(sizes)
        worst = margins.worst(judged)
        value = self.objective(evaluation.figures)
        return Outcome(values, worst, value, cost(worst.margin, value, self.scale), judged)


class Space:
    """Variables mapped to the unit cube, rounded to their steps."""

    def __init__(self, variables):
        if not variables:
            raise SizingError("there is no variable to size")
        self.variables = list(variables)

    def values(self, point):
        found = {}
        for variable, share in zip(self.variables, np.clip(point, 0.0, 1.0)):
            raw = variable.low + float(share) * (variable.high - variable.low)
            steps = round((raw - variable.low) / variable.step)
            value = min(variable.low + steps * variable.step, variable.high)
            found[variable.name] = int(round(value)) if variable.step == 1 else round(value, 6)
        return found

    def point(self, values):
        shares = []
        for variable in self.variables:
            span = variable.high - variable.low
            shares.append(0.5 if span == 0 else (values[variable.name] - variable.low) / span)
        return np.array(shares, dtype=float)


def refine(problem, space, start, seed, evaluations, report=None, known=()):
    """Nelder-Mead from the start over a seeded simplex, with a fixed count of evaluations, known outcomes included."""
    if evaluations < 1:
        raise SizingError("the refinement needs at least one evaluation")
    random = np.random.default_rng(seed)
    centre = space.point(start)
    simplex = [centre] + [np.clip(centre + random.uniform(-0.15, 0.15, centre.size), 0, 1) for _ in range(centre.size)]

    seen = {tuple(sorted(outcome.values.items())): outcome for outcome in known}
    best = [min(known, key=lambda outcome: outcome.cost)] if known else [None]

    class Spent(Exception):
        pass

    def evaluate(point):
        values = space.values(point)
        key = tuple(sorted(values.items()))
        if key in seen:
            return seen[key].cost
        if len(seen) >= evaluations:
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
    return best[0], len(seen)


def progress(stage):
    def report(count, total, best):
        margin = "failed" if best.worst is None else f"{best.worst.margin:+.3f} ({best.worst.row} at {best.worst.corner})"
        print(f"lofvf size: {stage} {count} of {total}, best worst margin {margin}", file=sys.stderr)
    return report


def substituted(parametrised, parameters, path):
    """A plain netlist of one candidate from the evaluator's netlist with sizes as parameters."""
    text = Path(parametrised).read_text()
    for name, value in parameters.items():
        token = "{" + name + "}"
        if token not in text:
            raise SizingError(f"the netlist has no size {name}")
        text = text.replace(token, str(int(value)) if name.startswith("nf_") else repr(float(value)))
    body = [line for line in text.splitlines() if not line.lower().startswith(".param ")]
    left = sorted(set(PARAMETER.findall("\n".join(body))))
    if left:
        raise SizingError(f"the candidate leaves sizes unset: {', '.join(left)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(body) + "\n")
    return path


class Saturation:
    """Saturation margins of a candidate at mid-input, each over the VDS that its role needs."""

    def __init__(self, short, parametrised, defaults, roles, corners, options, folder):
        self.short = short
        self.parametrised = parametrised
        self.defaults = dict(defaults)
        self.roles = roles
        self.corners = list(corners)
        self.options = options
        self.folder = Path(folder)

    def __call__(self, sizes):
        values = dict(self.defaults)
        values.update(parameters(sizes))
        netlist = substituted(self.parametrised, values, self.folder / "candidate.spice")
        judged = []
        for corner in self.corners:
            try:
                found = saturation.measure(self.short, corner, netlist, self.roles, self.folder / corner.name, self.options)
            except saturation.SaturationError:
                return [margins.Margin("saturation", corner.name, None, margins.FAILED)]
            judged += [
                margins.Margin(f"saturation {item.device}", corner.name, abs(item.vds), item.margin / item.required)
                for item in found
            ]
        return judged
