import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from lofvf import confirm, config, margins, mismatch, saturation, sizes, sizing
from lofvf.evaluator import CandidateError, Evaluator


class StageError(RuntimeError):
    pass


@dataclass
class Settings:
    seed: int
    evaluations: int
    jobs: int
    folder: Path
    run: str


@dataclass
class Run:
    settings: Settings
    start: dict
    predicted: dict
    first: sizing.Outcome
    hand: list
    best: sizing.Outcome
    count: int
    rows: dict
    estimated: dict = field(default_factory=dict)
    confirmed: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    @property
    def met(self):
        if self.best is None or self.best.failed or self.best.worst.margin < 0:
            return False
        return all(
            name in self.confirmed and self.confirmed[name].fraction >= row.minimum
            for name, corner_rows in self.rows.items()
            for row in corner_rows
        )


def iq(figures):
    return max(corner["dc"]["iq_ua"] for corner in figures.values())


class Constraints:
    """Role and yield margins of a candidate beside its rows: saturation, then the mismatch estimate."""

    def __init__(self, check, estimator, yield_margin):
        self.check = check
        self.estimator = estimator
        self.yield_margin = yield_margin
        self.estimates = {}

    def __call__(self, sizes_of_devices):
        judged = self.check(sizes_of_devices)
        try:
            estimates = self.estimator.estimate(sizing.parameters(sizes_of_devices))
        except (mismatch.MismatchError, CandidateError):
            return judged + [margins.Margin("yield", "estimate", None, margins.FAILED)]
        self.estimates[tuple(sorted(sizing.parameters(sizes_of_devices).items()))] = estimates
        for name, estimate in estimates.items():
            for row in estimate.rows:
                needed = min(row.minimum * (1 + self.yield_margin), 1.0)
                judged.append(margins.Margin(row.name, name, estimate.fraction, (estimate.fraction - needed) / row.minimum))
        return judged


def size(spec, configuration, netlist, settings, start, root="."):
    """Hand start, refinement and confirmation on one schematic netlist; nothing is written under design."""
    root = Path(root)
    folder = Path(settings.folder)
    seconds = {}
    table = margins.rows(configuration)
    corners = config.corners(configuration)
    options = config.spice_options(configuration)
    roles = saturation.read_roles(root / "design" / spec.kit / "roles.toml")
    if spec.objective != "iq":
        raise StageError(f"the objective {spec.objective} is not built yet")

    began = time.perf_counter()
    values, predicted = start(spec, configuration)
    seconds["hand start"] = time.perf_counter() - began

    with Evaluator(spec.kit, configuration, netlist, folder / "evaluator", settings.jobs, root) as evaluator, \
            mismatch.Estimator(spec.kit, configuration, netlist, folder / "mismatch", settings.jobs, root) as estimator:
        check = sizing.Saturation(spec.kit, evaluator.netlist, evaluator.defaults, roles, corners, options,
                                  folder / "saturation")
        constraints = Constraints(check, estimator, spec.margins.get("yield", 0.0))
        problem = sizing.Problem(spec, evaluator, table, iq, 80.0, constraints=constraints)

        # the schematic's own sizes, for the comparison only
        began = time.perf_counter()
        own = evaluator.evaluate({})
        hand = [] if own.failed else margins.judge(table, own.figures, corners=[corner.name for corner in corners])
        seconds["schematic's own sizes"] = time.perf_counter() - began

        began = time.perf_counter()
        first = problem(values)
        seconds["first point"] = time.perf_counter() - began

        began = time.perf_counter()
        best, count = sizing.refine(problem, sizing.Space(spec.variables()), values, settings.seed,
                                    settings.evaluations, sizing.progress("refinement"), known=[first])
        seconds["refinement"] = time.perf_counter() - began
        parameters = {**evaluator.defaults, **sizing.parameters(spec.sizes(best.values))}
        estimated = constraints.estimates.get(tuple(sorted(sizing.parameters(spec.sizes(best.values)).items())), {})
        finalist = sizing.substituted(evaluator.netlist, parameters, folder / "finalist.spice")

    began = time.perf_counter()
    confirmed = {}
    if not best.failed:
        print("lofvf size: confirmation with the kit's statistical models", file=sys.stderr)
        confirmed = confirm.confirm(spec.kit, configuration, finalist, folder / "confirm", root, settings.jobs)
    seconds["confirmation"] = time.perf_counter() - began
    return Run(settings, values, predicted, first, hand, best, count, mismatch.yield_rows(configuration),
               estimated, confirmed, seconds)


def write_back(run, spec, target):
    if not run.met:
        raise StageError("the finalist does not meet every row with its margin, so nothing is written back")
    sizes.write(target, spec.sizes(run.best.values), spec.kinds(), run.settings.run)
