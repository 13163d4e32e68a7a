import argparse
import math
import os
import statistics
import sys
import time
from pathlib import Path

from lofvf.kit import config, kits, ngspice
from lofvf.simulate.evaluator import Evaluator, EvaluatorError


def resident(process):
    try:
        text = Path(f"/proc/{process.pid}/status").read_text()
    except OSError:
        return math.nan
    return int(text.split("VmRSS:")[1].split()[0]) / 1024


def widened(sizes, step):
    return {size.name: size.default * (1 + step) for size in sizes if size.key == "w"}


def timing(evaluator, corners, count):
    """Seconds of each bench over count candidates, each a little wider than the last."""
    load = os.getloadavg()[0]
    rows = {}
    walls = []
    failures = []
    for index in range(count):
        started = time.perf_counter()
        result = evaluator.evaluate(widened(evaluator.sizes, 0.02 * index), corners)
        walls.append(time.perf_counter() - started)
        failures += [f"candidate {index}, {corner} {bench}: {message}"
                     for corner, benches in result.failures.items() for bench, message in benches.items()]
        for corner, benches in result.seconds.items():
            for bench, seconds in benches.items():
                rows.setdefault(bench, []).append(seconds)
    memory = [resident(worker.process) for worker in evaluator.workers.values()]
    return rows, walls, memory, failures, (load, os.getloadavg()[0])


def record(path, command, evaluator, corners, count, rows, walls, memory, load):
    def mean(values):
        values = [value for value in values if not math.isnan(value)]
        return statistics.fmean(values) if values else math.nan

    lines = [
        "# Evaluator timing",
        "",
        f"This record is written by `{command}`. It evaluates {count} candidates at {', '.join(corners)} with "
        f"{evaluator.jobs} simulations at once, the first at the schematic's sizes and each next one with every "
        "width 2 % wider. Each corner and bench has its own process with one loaded libngspice: with two bench "
        "circuits in one ngspice 45, a reset of one frees the stored deck of the other, whose alterparam then "
        "says 'No internal deck available' and whose reset loads the first bench's circuit. A load is paid once "
        "per process; a candidate pays the alterparam and reset of every size and the bench's .control section."
        f" The machine has {os.cpu_count()} cores, "
        f"and ngspice is {ngspice.version()}. Other work shares the machine: its one-minute load average was "
        f"{load[0]:.1f} at the start and {load[1]:.1f} at the end.",
        "",
        "| bench | load, once (s) | alterparam and reset (s) | .control section (s) | per candidate (s) |",
        "|---|---|---|---|---|",
    ]
    loaded = reloaded = 0.0
    for bench, samples in rows.items():
        load = mean([sample["load"] for sample in samples if "load" in sample])
        reset = mean([sample["reset"] for sample in samples])
        run = mean([sample["run"] for sample in samples])
        total = mean([sample["total"] for sample in samples])
        loaded += total
        reloaded += load + run
        lines.append(f"| {bench} | {load:.3f} | {reset:.3f} | {run:.3f} | {total:.3f} |")
    lines += [
        "",
        f"At one corner a candidate spends {loaded:.2f} s in the benches. Loading each bench's deck again for "
        f"every candidate, as one process per corner would have to, costs {reloaded:.2f} s.",
        "",
        f"Wall time of a candidate at {len(corners)} corner(s): first {walls[0]:.2f} s with the loads, "
        f"then {mean(walls[1:]):.2f} s on average. Resident memory of a simulator process: "
        f"{min(memory):.0f} to {max(memory):.0f} MB over {len(memory)} processes.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.timing.bench_evaluator")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--candidates", type=int, default=5)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default="build/evaluator")
    parser.add_argument("--record")
    args = parser.parse_args(argv)

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        if args.candidates < 2:
            raise EvaluatorError("at least 2 candidates are needed, the first one pays the loads")
        with Evaluator(short, args.configuration, netlist, args.folder, args.jobs) as evaluator:
            corners = args.corner or list(evaluator.corners)
            rows, walls, memory, failures, load = timing(evaluator, corners, args.candidates)
            if args.record:
                command = "python -m lofvf.timing.bench_evaluator " + " ".join(argv if argv is not None else sys.argv[1:])
                record(args.record, command, evaluator, corners, args.candidates, rows, walls, memory, load)
    except (kits.KitError, config.ConfigError, EvaluatorError, OSError) as error:
        print(f"bench_evaluator: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    for bench, samples in rows.items():
        print(f"{bench}: " + ", ".join(f"{sample['total']:.3f}" for sample in samples) + " s")
    for failure in failures:
        print(failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
