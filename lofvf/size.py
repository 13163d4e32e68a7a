import multiprocessing
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from lofvf import confirm, config, held, margins, mismatch, saturation, sizes, sizing, study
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
    first: sizing.Outcome
    hand: list
    best: sizing.Outcome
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
                estimates = self.estimator.estimate(sizing.parameters(sizes_of_devices))
            except (mismatch.MismatchError, CandidateError):
                estimates = None
            judged = checked.result()
        if estimates is None:
            return judged + [margins.Margin("yield", "estimate", None, margins.FAILED)]
        self.estimates[tuple(sorted(sizing.parameters(sizes_of_devices).items()))] = estimates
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
        check = sizing.Saturation(spec.kit, evaluator.netlist, evaluator.defaults, roles, corners, options,
                                  folder / "saturation", limits, stretch, jobs)
        constraints = Constraints(check, estimator, spec.margins.get("yield", 0.0))
        objective, scale = OBJECTIVES[spec.objective]
        problem = sizing.Problem(spec, evaluator, table, objective, scale, constraints=constraints,
                                 rank_stretch=spec.stretch == "rank")
        yield problem, evaluator, constraints


def size(spec, configuration, netlist, settings, start, root="."):
    """Hand start, refinement and confirmation on one schematic netlist; nothing is written under design."""
    root = Path(root)
    folder = Path(settings.folder)
    seconds = {}
    table = margins.rows(configuration)
    corners = config.corners(configuration)
    space = sizing.Space(spec.variables())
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
            best, count = sizing.refine(problem, space, values, settings.seed, settings.evaluations,
                                        sizing.progress("refinement"), known=[first])
        else:
            best, count, workers = optimise(spec, settings, space, problem, first, netlist, root)
        seconds["refinement"] = time.perf_counter() - began
        key = tuple(sorted(sizing.parameters(spec.sizes(best.values)).items()))
        if key not in constraints.estimates and not best.failed:
            # a candidate of another worker process has its estimate made again here
            constraints(spec.sizes(best.values))
        estimated = constraints.estimates.get(key, {})
        parameters = {**evaluator.defaults, **sizing.parameters(spec.sizes(best.values))}
        finalist = sizing.substituted(evaluator.netlist, parameters, folder / "finalist.spice")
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
    from lofvf import spec as spec_module

    loaded = spec_module.load(spec_path, kit, root)
    loaded.objective = objective
    loaded.stretch = stretch
    configuration = config.load(configuration_path, root)
    with candidate_problem(loaded, configuration, netlist, folder, jobs, root) as (problem, _, _):
        record = study.work(problem, sizing.Space(loaded.variables()), path, workers, index, kit, spec_path, seed, cap,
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


def worst_per_row(judged):
    found = {}
    for item in judged:
        if item.row not in found or item.margin < found[item.row].margin:
            found[item.row] = item
    return found


def record(path, run, command, own_parameters, best_parameters, cores, short):
    lines = [
        f"# Sizing run {run.settings.run}",
        "",
        f"This record is written by `{command}`. "
        + ("The refinement used" if run.settings.optimizer == "scipy" else "The Optuna study used")
        + f" seed {run.settings.seed} and {run.count} of its {run.settings.evaluations} evaluations, with "
        f"{run.settings.jobs} simulations at once"
        + ("" if run.settings.optimizer == "scipy" else " per worker")
        + f" on a machine of {cores} cores. Once every binding"
        + (" and stretch" if run.settings.stretch == "rank" else "")
        + " item held, it lowered the objective, "
        + ("the quiescent current at its worst corner." if run.settings.objective == "iq" else
           "the summed W L of the transistors and C1."),
        "",
        "| stage | seconds |",
        "|---|---|",
        *(f"| {stage} | {seconds:.1f} |" for stage, seconds in run.seconds.items()),
        "",
        *study_lines(run),
        "## Start",
        "",
        ("The first point comes from `lofvf.hand`, not from the schematic's own sizes. Its hand figures are worked at "
         "tt_low, and the simulated ones span every corner of the configuration." if run.settings.start is None else
         f"The first point comes from the sizes of `{run.settings.start}` (`--start`), not from `lofvf.hand`, so it "
         "has no hand figures; its simulated figures span every corner of the configuration."),
        "",
        *(hand_rows(run) if run.settings.start is None else start_rows(run)),
        "",
        "## Rows at their worst corner",
        "",
        "| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |",
        "|---|---|---|---|---|---|---|",
    ]
    sized = worst_per_row([item for item in run.best.judged if not item.stretch]) if run.best is not None else {}
    own = worst_per_row(run.hand)
    for name in list(dict.fromkeys([*sized, *own])):
        left = sized.get(name)
        right = own.get(name)
        cells = []
        for item in (left, right):
            if item is None:
                cells += ["not judged", "", ""]
            else:
                value = "failed" if item.value is None else f"{item.value:.4g}"
                cells += [item.corner, value, f"{item.margin:+.3f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    stretch = worst_per_row([item for item in run.best.judged if item.stretch]) if run.best is not None else {}
    lines += [
        "",
        "The schematic's own sizes are judged on the rows alone, without the role and yield constraints.",
        "",
        "## Stretch items",
        "",
        ("Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding "
         "item is met, and they decide nothing about write-back." if run.settings.stretch == "rank" else
         "Role margins at a corner that the lock does not give, and stretch yield rows, were judged and are printed "
         "here, but with `--stretch print` they did not weigh in the refinement, and they decide nothing about "
         "write-back."),
        "",
        "| item | corner | value | margin |",
        "|---|---|---|---|",
    ]
    if not stretch:
        lines.append("| none | | | |")
    for name, item in stretch.items():
        value = "failed" if item.value is None else f"{item.value:.4g}"
        lines.append(f"| {name} | {item.corner} | {value} | {item.margin:+.3f} |")
    lines += [
        "",
        "## Quiescent current and area",
        "",
        "| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |",
        "|---|---|---|",
        f"| sized | {max((item.value for item in run.best.judged if item.row == 'iq'), default=float('nan')):.1f} "
        f"| {device_area(best_parameters):.0f} |",
        f"| schematic's own sizes | {max((item.value for item in run.hand if item.row == 'iq'), default=float('nan')):.1f} "
        f"| {device_area(own_parameters):.0f} |",
        "",
        input_range_line(run),
        "",
        "## Yield: estimate and confirmation",
        "",
        "| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | "
        "offset sigma of the samples (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, confirmed in run.confirmed.items():
        estimate = run.estimated.get(name)
        shown = "not estimated" if estimate is None else f"{estimate.fraction:.3f}"
        sigma = "not estimated" if estimate is None else f"{estimate.sigma:.2f}"
        sampled = f"{confirmed.offset_sigma:.2f}" if len(confirmed.samples) > 1 else "too few samples"
        named = ", ".join(f"{row.name} (stretch)" if row.stretch else row.name for row in run.rows.get(name, ()))
        lines.append(f"| {name} | {named} | {shown} | {confirmed.passes} | {len(confirmed.samples)} | {sigma} | {sampled} |")
    lines += ["", "The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom "
              f"sigma; the run record of python -m lofvf.mismatch (runs/mismatch_{short}.md) holds it against 300 samples of "
              "the mc bench at one corner."]
    if run.met:
        verdict = "Every binding row and role is met with its margin, and every binding yield row is confirmed."
        verdict += (" Every stretch item is met too." if run.stretch_met else
                    " Not every stretch item is met, and the stretch items stand on the pending list.")
    else:
        verdict = "The finalist does not meet every row with its margin, so nothing was written back."
    lines += ["", verdict]
    Path(path).write_text("\n".join(lines) + "\n")


def input_range_line(run):
    """The stretch row of the input range, which the sizing does not judge, from the finalist's dc figures."""
    found = {corner: benches.get("dc", {}).get("input_range_pct") for corner, benches in run.best.figures.items()}
    found = {corner: value for corner, value in found.items() if value is not None}
    if not found:
        return "The finalist's input range was not kept, so it is not given here."
    corner = min(found, key=found.get)
    return (f"The input range of the finalist, a stretch row that the sizing does not judge, is "
            f"{found[corner]:.1f} % of the supply at its least ({corner}) and {max(found.values()):.1f} % at its most.")


def study_lines(run):
    """The Optuna study's workers, each with the seed of its sampler and the finished count it started from."""
    if run.settings.optimizer != "optuna":
        return []
    lines = [
        "## Study",
        "",
        f"An Optuna TPE study in {run.settings.study_path} replaced the SciPy refinement, with {run.settings.workers} "
        f"worker(s) and a cap of {run.settings.evaluations} finished trials. Each worker's sampler is seeded from the "
        "seed, its index and the finished count at its start. A resumed or parallel study is not bit-identical to an "
        "uninterrupted one: the trials that a worker sees finished at each ask depend on the others' timing.",
        "",
        "| worker | host | process | finished at its start | sampler seed | trials it ran | trials of dead workers enqueued again |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in run.workers:
        lines.append(f"| {record['index']} | {record['host']} | {record['pid']} | {record['finished']} | "
                     f"{record['sampler_seed']} | {len(record['trials'])} | "
                     f"{', '.join(str(number) for number in record['recovered']) or 'none'} |")
    return lines + [""]


# a hand figure more than this share from the simulated one at the design corner says why
HAND_BOUND = 0.25


def hand_rows(run):
    lines = ["| row | hand | simulated at tt_low | hand against it | simulated, least | simulated, most | working |",
             "|---|---|---|---|---|---|---|"]
    predictions = getattr(run.predicted, "predicted", [])
    for item in predictions:
        values = [margin.value for margin in run.first.judged if margin.row == item.row and margin.value is not None]
        least, most = (f"{min(values):.4g}", f"{max(values):.4g}") if values else ("not simulated", "")
        design = [margin.value for margin in run.first.judged
                  if margin.row == item.row and margin.corner == "tt_low" and margin.value is not None]
        lines.append(f"| {item.row} ({item.unit}) | {item.value:.4g} | "
                     f"{f'{design[0]:.4g}' if design else 'not simulated'} | {against(item, design)} | {least} | {most} | "
                     f"{item.working} |")
    if len(lines) == 2:
        lines.append("| none | | | | | | the start gave no hand figures |")
    return lines


def against(item, design):
    """The hand figure's distance from the simulated one at the design corner, and why where it is past the bound."""
    if not design:
        return "not simulated at tt_low"
    if design[0] == 0:
        return f"outside: the simulated figure is 0; {item.caveat or 'no reason is given'}"
    share = (item.value - design[0]) / abs(design[0])
    if abs(share) <= HAND_BOUND:
        return f"{share:+.0%}, within {HAND_BOUND:.0%}"
    return f"{share:+.0%}, outside {HAND_BOUND:.0%}: {item.caveat or 'no reason is given'}"


def start_rows(run):
    """The figures of a start read from a sizes file, least and most over the corners, row by row."""
    lines = ["| row | simulated, least | corner | simulated, most | corner |", "|---|---|---|---|---|"]
    rows = {}
    for margin in run.first.judged:
        if margin.value is not None and not margin.row.startswith(("saturation", "held", "yield")):
            rows.setdefault(margin.row, []).append(margin)
    for row, items in rows.items():
        least = min(items, key=lambda item: item.value)
        most = max(items, key=lambda item: item.value)
        lines.append(f"| {row} | {least.value:.4g} | {least.corner} | {most.value:.4g} | {most.corner} |")
    if len(lines) == 2:
        lines.append("| none | | | | the start was not simulated |")
    return lines
