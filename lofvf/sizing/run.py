import multiprocessing
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from lofvf.checks import confirm, held, mismatch, saturation
from lofvf.kit import config
from lofvf.simulate.evaluator import CandidateError, Evaluator
from lofvf.sizing import refine, study
from lofvf.spec import margins, sizes, sizing_spec


class StageError(RuntimeError):
    pass


@dataclass
class Settings:
    seed: int
    evaluations: int
    jobs: int
    folder: Path
    run: str
    optimizer: str = "scipy"
    workers: int = 1
    storage: Path | None = None
    configuration: Path | None = None
    objective: str = "iq"
    stretch: str = "rank"
    start: Path | None = None

    @property
    def study_path(self):
        """The Optuna storage: SQLite for one worker, the journal file for several."""
        if self.storage is not None:
            return Path(self.storage)
        return Path(self.folder) / ("study.db" if self.workers == 1 else "study.journal")


@dataclass
class Run:
    settings: Settings
    start: dict
    predicted: dict
    first: refine.Outcome
    hand: list
    best: refine.Outcome
    count: int
    rows: dict
    estimated: dict = field(default_factory=dict)
    confirmed: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    defaults: dict = field(default_factory=dict)
    workers: list = field(default_factory=list)

    @property
    def met(self):
        if self.best is None or self.best.failed or self.best.worst.margin < 0:
            return False
        return all(
            name in self.confirmed and self.confirmed[name].fraction >= row.minimum
            for name, corner_rows in self.rows.items()
            for row in corner_rows
            if not row.stretch
        )

    @property
    def stretch_met(self):
        """Every stretch item of the finalist, its role margins at the stretch corners and its stretch yield rows."""
        if not self.met:
            return False
        if self.best.stretch is not None and self.best.stretch.margin < 0:
            return False
        return all(
            name in self.confirmed and self.confirmed[name].fraction >= row.minimum
            for name, corner_rows in self.rows.items()
            for row in corner_rows
            if row.stretch
        )


def iq(figures, parameters=None):
    """The quiescent current at its worst corner, in uA."""
    return max(corner["dc"]["iq_ua"] for corner in figures.values())


def area(figures, parameters):
    """The summed W L of the transistors and C1, in um2."""
    return device_area(parameters)


# each objective with the value that a cost of 1 stands for
OBJECTIVES = {"iq": (iq, 80.0), "area": (area, 1e4)}
STRETCH = ("rank", "print")


class Constraints:
    """Role and yield margins of a candidate beside its rows: saturation, then the mismatch estimate."""

    def __init__(self, check, estimator, yield_margin):
        self.check = check
        self.estimator = estimator
        self.yield_margin = yield_margin
        self.estimates = {}

    def __call__(self, sizes_of_devices):
        # the operating points of the role check run while the mismatch bench does
        with ThreadPoolExecutor(max_workers=1) as pool:
            checked = pool.submit(self.check, sizes_of_devices)
            try:
                estimates = self.estimator.estimate(refine.parameters(sizes_of_devices))
            except (mismatch.MismatchError, CandidateError):
                estimates = None
            judged = checked.result()
        if estimates is None:
            return judged + [margins.Margin("yield", "estimate", None, margins.FAILED)]
        self.estimates[tuple(sorted(refine.parameters(sizes_of_devices).items()))] = estimates
        for name, estimate in estimates.items():
            for row in estimate.rows:
                needed = min(row.minimum * (1 + self.yield_margin), 1.0)
                judged.append(margins.Margin(row.name, name, estimate.fraction, (estimate.fraction - needed) / row.minimum,
                                             row.stretch))
        return judged


@contextmanager
def candidate_problem(spec, configuration, netlist, folder, jobs, root="."):
    """The problem that judges one candidate, with its evaluator, mismatch estimator and role checks in one folder."""
    root = Path(root)
    folder = Path(folder)
    table = margins.rows(configuration)
    corners = config.corners(configuration)
    options = config.spice_options(configuration)
    roles = saturation.read_roles(root / "design" / spec.kit / "roles.toml")
    limits = held.read_limits(root / "design" / spec.kit / "roles.toml")
    # role margins at a corner that the lock does not give are judged as stretch items
    stretch = [corner.name for corner in corners if spec.locked and corner.name not in spec.locked]
    with Evaluator(spec.kit, configuration, netlist, folder / "evaluator", jobs, root) as evaluator, \
            mismatch.Estimator(spec.kit, configuration, netlist, folder / "mismatch", jobs, root) as estimator:
        check = refine.Saturation(spec.kit, evaluator.netlist, evaluator.defaults, roles, corners, options,
                                  folder / "saturation", limits, stretch, jobs)
        constraints = Constraints(check, estimator, spec.margins.get("yield", 0.0))
        objective, scale = OBJECTIVES[spec.objective]
        problem = refine.Problem(spec, evaluator, table, objective, scale, constraints=constraints,
                                 rank_stretch=spec.stretch == "rank")
        yield problem, evaluator, constraints


def size(spec, configuration, netlist, settings, start, root="."):
    """Hand start, refinement and confirmation on one schematic netlist; nothing is written under design."""
    root = Path(root)
    folder = Path(settings.folder)
    seconds = {}
    table = margins.rows(configuration)
    corners = config.corners(configuration)
    space = refine.Space(spec.variables())
    if spec.objective not in OBJECTIVES:
        raise StageError(f"the objective {spec.objective} is not one of {', '.join(OBJECTIVES)}")
    if spec.stretch not in STRETCH:
        raise StageError(f"the stretch items' weight {spec.stretch} is not one of {', '.join(STRETCH)}")
    if settings.optimizer not in ("scipy", "optuna"):
        raise StageError(f"the optimizer {settings.optimizer} is not one of scipy and optuna")
    if settings.optimizer == "optuna":
        # a garbled or foreign storage is refused before anything runs
        study.opened(settings.study_path, settings.workers, spec.kit, spec.path, settings.seed, settings.evaluations,
                     space, spec.objective_key)

    began = time.perf_counter()
    values, predicted = start(spec, configuration)
    seconds["hand start"] = time.perf_counter() - began

    workers = []
    with candidate_problem(spec, configuration, netlist, folder, settings.jobs, root) as (problem, evaluator, constraints):
        # the schematic's own sizes, for the comparison only
        began = time.perf_counter()
        own = evaluator.evaluate({})
        hand = [] if own.failed else margins.judge(table, own.figures, corners=[corner.name for corner in corners])
        seconds["schematic's own sizes"] = time.perf_counter() - began

        began = time.perf_counter()
        first = problem(values)
        seconds["first point"] = time.perf_counter() - began

        began = time.perf_counter()
        if settings.optimizer == "scipy":
            best, count = refine.refine(problem, space, values, settings.seed, settings.evaluations,
                                        refine.progress("refinement"), known=[first])
        else:
            best, count, workers = optimise(spec, settings, space, problem, first, netlist, root)
        seconds["refinement"] = time.perf_counter() - began
        key = tuple(sorted(refine.parameters(spec.sizes(best.values)).items()))
        if key not in constraints.estimates and not best.failed:
            # a candidate of another worker process has its estimate made again here
            constraints(spec.sizes(best.values))
        estimated = constraints.estimates.get(key, {})
        parameters = {**evaluator.defaults, **refine.parameters(spec.sizes(best.values))}
        finalist = refine.substituted(evaluator.netlist, parameters, folder / "finalist.spice")
        defaults = {name: float(value) for name, value in evaluator.defaults.items()}

    began = time.perf_counter()
    confirmed = {}
    if not best.failed:
        print("lofvf size: confirmation with the kit's statistical models", file=sys.stderr)
        confirmed = confirm.confirm(spec.kit, configuration, finalist, folder / "confirm", root, settings.jobs)
    seconds["confirmation"] = time.perf_counter() - began
    return Run(settings, values, predicted, first, hand, best, count, mismatch.yield_rows(configuration),
               estimated, confirmed, seconds, defaults, workers)


def optimise(spec, settings, space, problem, first, netlist, root):
    """The Optuna study in place of the SciPy refinement: this process for one worker, spawned processes for
    several, each with its own simulators and folder."""
    path = settings.study_path
    arguments = (spec.kit, spec.path, settings.seed, settings.evaluations)
    if settings.workers == 1:
        records = [study.work(problem, space, path, 1, 0, spec.kit, spec.path, settings.seed, settings.evaluations,
                              known=[first], report=study.progress(0), objective=spec.objective_key)]
    else:
        if settings.configuration is None:
            raise StageError("several workers need the configuration's path")
        study.prepare(path, settings.workers, *arguments, space, [first], spec.objective_key)
        context = multiprocessing.get_context("spawn")
        processes = []
        for index in range(settings.workers):
            folder = Path(settings.folder) / f"worker{index}"
            job = (str(spec.path), spec.kit, str(settings.configuration), str(netlist), str(folder), settings.jobs,
                   str(Path(root).resolve()), str(path), settings.workers, index, settings.seed, settings.evaluations,
                   spec.objective, spec.stretch)
            process = context.Process(target=study_worker, args=(job,))
            process.start()
            processes.append((process, folder))
        records = []
        for process, folder in processes:
            process.join()
            if process.exitcode != 0:
                raise StageError(f"study worker {folder.name} ended with status {process.exitcode}; "
                                 f"start the same command again to resume the study")
            records.append(study.read_record(folder / "worker.json"))
    finished, states, best = study.summary(path, settings.workers, *arguments, space, spec.objective_key)
    if best is None:
        raise StageError(f"the study in {path} has no finished trial")
    if finished != settings.evaluations:
        raise StageError(f"the study in {path} has {finished} finished trials of {settings.evaluations} "
                         f"({', '.join(f'{name} {count}' for name, count in sorted(states.items()))}); "
                         f"start the same command again to resume it")
    return best, finished, records


def study_worker(job):
    """One spawned worker of the study, with its own simulators in its own folder."""
    (spec_path, kit, configuration_path, netlist, folder, jobs, root, path, workers, index, seed, cap, objective,
     stretch) = job
    loaded = sizing_spec.load(spec_path, kit, root)
    loaded.objective = objective
    loaded.stretch = stretch
    configuration = config.load(configuration_path, root)
    with candidate_problem(loaded, configuration, netlist, folder, jobs, root) as (problem, _, _):
        record = study.work(problem, refine.Space(loaded.variables()), path, workers, index, kit, spec_path, seed, cap,
                            report=study.progress(index), objective=loaded.objective_key)
    study.write_record(Path(folder) / "worker.json", record)


def write_back(run, spec, target):
    if not run.met:
        raise StageError("the finalist does not meet every row with its margin, so nothing is written back")
    sizes.write(target, spec.sizes(run.best.values), spec.kinds(), run.settings.run)


def device_area(parameters):
    """Summed W L of every transistor and the MIM capacitor, in um2, from netlist parameters."""
    total = 0.0
    for name, value in parameters.items():
        if name.startswith("w_") and f"l_{name[2:]}" in parameters:
            total += float(value) * float(parameters[f"l_{name[2:]}"])
    return total
