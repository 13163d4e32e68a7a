"""The cost of one sizing candidate and the evaluations that each refinement needs, into runs/size_bench.md.

One run measures, side by side: a candidate (every corner, every bench of the configuration, the role checks and
the mismatch estimate) through the loaded evaluator and through a fresh ngspice process per simulation, and the
solve time of the same analyses as the floor; how the loaded cost grows with the corners and with the simulations
at once; and the evaluations that the SciPy and the Optuna refinements take from the hand start to reach every
binding item with its margin.
"""

import argparse
import math
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lofvf.kit import config, kits, ngspice
from lofvf.simulate import evaluator
from lofvf.simulate.evaluator import Evaluator
from lofvf.sizing import hand, refine, run, study
from lofvf.spec import sizing_spec


class BenchError(RuntimeError):
    pass


def fresh_decks(loaded_evaluator, parameters, corners, folder):
    """One deck per corner and bench, each run by a fresh ngspice process, with the candidate's sizes written in."""
    values = dict(loaded_evaluator.defaults)
    values.update(parameters)
    plain = refine.substituted(loaded_evaluator.netlist, values, Path(folder) / "candidate.spice")
    decks = []
    for name in corners:
        corner = loaded_evaluator.corners[name]
        for bench, item in loaded_evaluator.benches.items():
            lines = evaluator.assemble(loaded_evaluator.short, corner, loaded_evaluator.options, plain, item.circuit,
                                       bench)
            lines += [".control", *item.control, ".endc", ".end"]
            decks.append((Path(folder) / name / bench, "\n".join(lines) + "\n"))
    return decks


def run_fresh(decks, short, jobs):
    """Wall seconds to run every deck in its own ngspice process, jobs at once; a failed run fails the bench."""
    def one(item):
        folder, text = item
        folder = ngspice.prepare(folder, short)
        (folder / "deck.sp").write_text(text)
        try:
            ngspice.run(folder, "deck.sp", short)
        except ngspice.NgspiceError as error:
            raise BenchError(f"a fresh run failed: {' '.join(str(error).split())}") from None

    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, decks))
    return time.perf_counter() - started


def solve_seconds(evaluation):
    """Summed seconds of the .control sections of an evaluation, the analyses alone."""
    total = 0.0
    for benches in evaluation.seconds.values():
        for seconds in benches.values():
            if not math.isfinite(seconds.get("run", math.nan)):
                raise BenchError("an evaluation reports no solve time")
            total += seconds["run"]
    return total


def mismatch_bench_name(estimator):
    names = list(estimator.evaluator.benches)
    if len(names) != 1:
        raise BenchError(f"the mismatch estimator runs {len(names)} benches, not one")
    return names[0]


def timed(function, *arguments, **keywords):
    started = time.perf_counter()
    result = function(*arguments, **keywords)
    return time.perf_counter() - started, result


def reached(target, first):
    """A report that keeps the first evaluation at which the best binding margin reaches the target, counting the
    first outcome as evaluation 1, and the best margin seen."""
    state = {"count": None, "best": None}

    def report(count, total, best):
        margin = None if best is None or best.worst is None else best.worst.margin
        if margin is not None and (state["best"] is None or margin > state["best"]):
            state["best"] = margin
        if state["count"] is None and margin is not None and margin >= target:
            state["count"] = count
    report(1, None, first)
    return state, report


def measure(loaded_spec, configuration, netlist, folder, jobs, seed, scipy_cap, optuna_cap, target, root="."):
    folder = Path(folder)
    corners = [corner.name for corner in config.corners(configuration)]
    tables = hand.tables(loaded_spec, root)
    values, _ = hand.start(loaded_spec, tables, configuration, folder=folder / "hand")
    space = refine.Space(loaded_spec.variables())
    result = {"corners": corners, "jobs": jobs, "load": os.getloadavg()[0]}

    with run.candidate_problem(loaded_spec, configuration, netlist, folder / "loaded", jobs, root) as (problem, loaded, constraints):
        parameters = refine.parameters(loaded_spec.sizes(values))
        result["first load"], first = timed(problem, values)
        result["loaded"], _ = timed(problem, values)
        evaluation = loaded.evaluate(parameters)
        if evaluation.failed:
            raise BenchError(f"the hand start fails: {evaluation.failures}")
        result["solve"] = solve_seconds(evaluation)
        result["benches loaded"], _ = timed(loaded.evaluate, parameters)
        result["constraints loaded"], _ = timed(constraints, loaded_spec.sizes(values))

        # the benches alone either way, so that the two costs cover the same simulations
        result["benches fresh"] = run_fresh(fresh_decks(loaded, parameters, corners, folder / "fresh"), loaded.short,
                                            jobs)
        estimator = constraints.estimator
        rows = list(estimator.rows)
        result["mismatch loaded"], _ = timed(estimator.evaluator.evaluate, parameters, rows, [mismatch_bench_name(estimator)])
        result["mismatch fresh"] = run_fresh(fresh_decks(estimator.evaluator, parameters, rows,
                                                         folder / "fresh_mismatch"), loaded.short, jobs)

        result["by corners"] = []
        for count in sorted({1, min(3, len(corners)), len(corners)}):
            seconds, _ = timed(loaded.evaluate, parameters, corners=corners[:count])
            result["by corners"].append((count, seconds))

        state_scipy, report_scipy = reached(target, first)
        result["scipy seconds"], (best_scipy, count_scipy) = timed(
            refine.refine, problem, space, values, seed, scipy_cap, report_scipy, known=[first])
        state_optuna, report_optuna = reached(target, first)
        with tempfile.TemporaryDirectory(dir=folder) as scratch:
            result["optuna seconds"], worked = timed(
                study.work, problem, space, Path(scratch) / "study.db", 1, 0, loaded_spec.kit, loaded_spec.path, seed,
                optuna_cap, known=[first], report=report_optuna)
    result["scipy"] = (state_scipy["count"], count_scipy, best_scipy.worst.margin if best_scipy.worst else None)
    result["optuna"] = (state_optuna["count"], len(worked["trials"]) + 1, state_optuna["best"])

    result["by jobs"] = []
    for count in sorted({1, max(1, jobs // 2), jobs}):
        with Evaluator(loaded_spec.kit, configuration, netlist, folder / f"jobs{count}", count, root) as alone:
            alone.evaluate(parameters)
            seconds, _ = timed(alone.evaluate, parameters)
        result["by jobs"].append((count, seconds))
    result["load end"] = os.getloadavg()[0]
    return result


def shown(count, cap):
    return f"{count}" if count is not None else f"not within {cap}"


def record(path, command, result, scipy_cap, optuna_cap, target):
    jobs = result["jobs"]
    lines = [
        "# Cost of a sizing candidate, and evaluations to a met design",
        "",
        f"This record is written by `{command}` on a machine of {os.cpu_count()} cores, with {jobs} simulations "
        f"at once. Its one-minute load average was {result['load']:.1f} at the start and {result['load end']:.1f} "
        "at the end. A candidate is the hand start's sizes at every corner of the configuration "
        f"({', '.join(result['corners'])}).",
        "",
        "## One candidate",
        "",
        "| what | seconds |",
        "|---|---|",
        f"| loaded evaluator, the first candidate with every load | {result['first load']:.2f} |",
        f"| loaded evaluator, a candidate: benches, role checks and mismatch estimate | {result['loaded']:.2f} |",
        f"| loaded evaluator, the benches alone | {result['benches loaded']:.2f} |",
        f"| the role checks and mismatch estimate alone | {result['constraints loaded']:.2f} |",
        f"| a fresh ngspice process per simulation: the benches | {result['benches fresh']:.2f} |",
        f"| loaded evaluator, the mismatch bench at the yield corners | {result['mismatch loaded']:.2f} |",
        f"| a fresh ngspice process per simulation: the mismatch bench | {result['mismatch fresh']:.2f} |",
        f"| solve time of the benches' .control sections, summed | {result['solve']:.2f} |",
        f"| that sum over {jobs} simulations at once, the floor | {result['solve'] / jobs:.2f} |",
        "",
        f"A fresh process per simulation costs {result['benches fresh'] / result['benches loaded']:.2f} times the "
        f"loaded evaluator on the benches and {result['mismatch fresh'] / result['mismatch loaded']:.2f} times it on "
        f"the mismatch bench; the loaded benches cost {result['benches loaded'] / (result['solve'] / jobs):.2f} "
        "times the floor. The role checks run their operating points in fresh processes either way.",
        "",
        "## Growth",
        "",
        "| corners | seconds, loaded benches |",
        "|---|---|",
        *(f"| {count} | {seconds:.2f} |" for count, seconds in result["by corners"]),
        "",
        "| simulations at once | seconds, loaded benches at every corner |",
        "|---|---|",
        *(f"| {count} | {seconds:.2f} |" for count, seconds in result["by jobs"]),
        "",
        "## Evaluations from the hand start",
        "",
        f"Both refinements start from the hand start's simulated outcome, which counts as their first evaluation, "
        f"with seed of the command line; each row gives the evaluation at which the best least binding margin first "
        f"reached {target:+.3f}.",
        "",
        "| refinement | evaluations to reach it | evaluations run | best least binding margin | seconds |",
        "|---|---|---|---|---|",
    ]
    for name, cap, key in (("SciPy Nelder-Mead", scipy_cap, "scipy"), ("Optuna TPE", optuna_cap, "optuna")):
        count, run, margin = result[key]
        best = "failed" if margin is None else f"{margin:+.3f}"
        lines.append(f"| {name} | {shown(count, cap)} | {run} | {best} | {result[key + ' seconds']:.0f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.timing.bench_size")
    parser.add_argument("spec")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--scipy-evaluations", type=int, default=80)
    parser.add_argument("--optuna-evaluations", type=int, default=100)
    parser.add_argument("--target", type=float, default=0.0)
    parser.add_argument("--folder", default="build/bench_size")
    parser.add_argument("--record", default="runs/size_bench.md")
    args = parser.parse_args(argv)
    try:
        short = kits.short(args.kit)
        if args.jobs < 1 or args.scipy_evaluations < 1 or args.optuna_evaluations < 1:
            raise BenchError("--jobs and the evaluation counts must be at least 1")
        loaded_spec = sizing_spec.load(args.spec, args.kit)
        configuration = config.load(f"signoff/fvf_{short}.toml")
        netlist = f"build/netlist/{short}/fvf_follower.spice"
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        result = measure(loaded_spec, configuration, netlist, args.folder, args.jobs, args.seed,
                         args.scipy_evaluations, args.optuna_evaluations, args.target)
    except (BenchError, kits.KitError, sizing_spec.SpecError, config.ConfigError, hand.HandError, study.StudyError,
            evaluator.EvaluatorError, refine.SizingError, ngspice.NgspiceError, OSError) as error:
        print(f"bench_size: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    command = "python -m lofvf.timing.bench_size " + " ".join(argv if argv is not None else sys.argv[1:])
    record(args.record, command, result, args.scipy_evaluations, args.optuna_evaluations, args.target)
    print(f"bench_size: record in {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
