import argparse
import os
import subprocess
import sys
from pathlib import Path

from lofvf.kit import kits

PENDING = ("bench", "views")


def fail(command, message):
    print(f"lofvf {command}: {message}", file=sys.stderr)
    return 2


def run_layout(args, short):
    netlist = args.netlist or os.path.join("build", "netlist", short, "fvf_follower.spice")
    gds = args.out or os.path.join("build", "gds", short, "fvf_follower.gds")

    try:
        import lofvf.layout as layout
    except ImportError as error:
        return fail("layout", f"the layout generator cannot be loaded ({error})")

    errors = (ValueError, FileNotFoundError)
    if hasattr(layout, "LayoutError"):
        errors = (layout.LayoutError,) + errors

    try:
        layout.build(short, netlist, gds)
    except errors as error:
        message = " ".join(str(error).split()) or type(error).__name__
        return fail("layout", message)
    return 0


def run_size(args, short):
    if args.spec is None:
        return fail("size", "a sizing spec is needed, such as specs/fvf_follower.toml")

    from lofvf.checks import confirm, held, mismatch, saturation
    from lofvf.kit import config, ngspice
    from lofvf.simulate import evaluator
    from lofvf.sizing import hand, record, refine, run, study
    from lofvf.spec import sizes as sizes_file
    from lofvf.spec import sizing_spec

    try:
        loaded = sizing_spec.load(args.spec, args.kit)
        if args.vdd is None or args.vdd_low is None:
            raise sizing_spec.SpecError("--vdd and --vdd-low go together")
        sizing_spec.check_supplies(loaded, args.vdd, args.vdd_low)
        if args.evaluations < 1 or args.jobs < 1 or args.workers < 1:
            raise sizing_spec.SpecError("--evaluations, --jobs and --workers must be at least 1")
        if args.optimizer == "scipy" and (args.workers != 1 or args.storage):
            raise sizing_spec.SpecError("--workers and --storage belong to --optimizer optuna")
        if args.objective is not None:
            loaded.objective = args.objective
        loaded.stretch = args.stretch
        configuration_path = f"signoff/fvf_{short}.toml"
        configuration = config.load(configuration_path)
        tables = hand.tables(loaded)
        netlist = f"build/netlist/{short}/fvf_follower.spice"
        kind = "" if args.optimizer == "scipy" else f"_{args.optimizer}"
        kind += "" if loaded.objective == "iq" else f"_{loaded.objective}"
        kind += "" if loaded.stretch == "rank" else "_stretchprinted"
        kind += "" if not args.start else "_started"
        run_name = f"size_{short}{kind}_seed{args.seed}_{args.evaluations}"
        settings = run.Settings(args.seed, args.evaluations, args.jobs, Path(args.folder), run_name, args.optimizer,
                                args.workers, Path(args.storage) if args.storage else None, Path(configuration_path),
                                loaded.objective, loaded.stretch, Path(args.start) if args.start else None)

        if args.start:
            # the start's sizes are read before anything runs, so a bad file costs nothing
            started_run, chosen = sizes_file.read(args.start, loaded.kinds(), any_writer=True)
            first = loaded.values(chosen)

            def start(spec_loaded, configuration_loaded):
                return first, hand.Hand([], [f"started from the sizes of {args.start} (run {started_run})"], {})
        else:
            def start(spec_loaded, configuration_loaded):
                return hand.start(spec_loaded, tables, configuration_loaded, folder=Path(args.folder) / "hand")

        outcome = run.size(loaded, configuration, netlist, settings, start)
    except (sizing_spec.SpecError, config.ConfigError, hand.HandError, run.StageError, evaluator.EvaluatorError,
            saturation.SaturationError, held.HeldError, mismatch.MismatchError, confirm.ConfirmError, ngspice.NgspiceError,
            study.StudyError, refine.SizingError, sizes_file.SizesError, OSError) as error:
        return fail("size", " ".join(str(error).split()))

    command = "lofvf size " + " ".join(sys.argv[2:]) if len(sys.argv) > 2 else "lofvf size"
    own = outcome.defaults
    best = {**own, **refine.parameters(loaded.sizes(outcome.best.values))}
    path = Path(args.record or f"runs/size_{short}.md")
    record.record(path, outcome, command, own, best, os.cpu_count(), short, loaded.unchecked)
    print(f"lofvf size: run record in {path}", file=sys.stderr)
    if not outcome.met:
        print("lofvf size: the finalist does not meet every row with its margin, so nothing is written back",
              file=sys.stderr)
        return 1
    target = Path(args.sizes or Path("design") / short / "sizes.toml")
    run.write_back(outcome, loaded, target)
    print(f"lofvf size: sizes written to {target}")
    return 0


def run_lut(args, short):
    from lofvf.tables import lut

    try:
        if not args.dev:
            raise lut.LutError("--dev is required, such as --dev pfet_01v8_lvt")
        lut.device(short, args.dev)
        lengths = lut.parse_lengths(args.lengths)
        vbs_range = lut.parse_vbs(args.vbs)
        vbs_step = lut.parse_step(args.vbs_step)
        jobs = lut.parse_jobs(args.jobs)
        table = lut.build(args.kit, args.dev, lengths, vbs_range, vbs_step, jobs)
    except lut.LutError as error:
        return fail("lut", " ".join(str(error).split()))

    print(f"lofvf lut: {table} ({lut.describe(table)})")
    return 0


# a range such as -0.3:0.3 looks like an option to argparse, so it is glued to its flag
def glue_vbs(argv):
    if "lut" not in argv:
        return list(argv)
    glued = []
    arguments = iter(argv)
    for argument in arguments:
        if argument == "--vbs":
            glued.append(f"--vbs={next(arguments, '')}")
        else:
            glued.append(argument)
    return glued


def run_signoff(args, short):
    extra = list(args.extra)
    if extra and extra[0] == "--":
        extra = extra[1:]
    command = ["signoff", "run", f"signoff/fvf_{short}.toml", *extra]

    # output goes straight to our stdout and stderr, so the verdict line stays last
    try:
        status = subprocess.call(command)
    except FileNotFoundError:
        return fail("signoff", "the signoff command is not on PATH")

    # a run killed by a signal reports 128 plus the signal, as a shell would
    return 128 - status if status < 0 else status


def parser():
    top = argparse.ArgumentParser(
        prog="lofvf",
        description="Size, draw and sign off flipped voltage follower cells.",
    )
    kit_help = f"kit name, one of {', '.join(kits.KITS)} (default {kits.DEFAULT})"
    top.add_argument("--kit", default=kits.DEFAULT, help=kit_help)

    commands = top.add_subparsers(dest="command", metavar="command")
    commands.required = True

    # the option is taken before or after the command, and a default here would hide the first
    def kit_option(sub):
        sub.add_argument("--kit", default=argparse.SUPPRESS, help=kit_help)

    layout = commands.add_parser("layout", help="draw the follower's GDS from its netlist")
    kit_option(layout)
    layout.add_argument("--netlist", help="netlist to draw (default build/netlist/<short>/fvf_follower.spice)")
    layout.add_argument("--out", help="GDS to write (default build/gds/<short>/fvf_follower.gds)")

    signoff = commands.add_parser("signoff", help="run signoff on signoff/fvf_<short>.toml")
    kit_option(signoff)
    signoff.add_argument("extra", nargs=argparse.REMAINDER, help="arguments after -- go to signoff run")

    lut = commands.add_parser("lut", help="build the gm/ID table of one device")
    kit_option(lut)
    lut.add_argument("--dev", help="device, such as pfet_01v8_lvt or sg13_lv_pmos")
    lut.add_argument("--L", dest="lengths", help="channel lengths in um, separated by commas")
    lut.add_argument("--vbs", default="0:0", help="VBS range a:b in V, negative for reverse bias (default 0:0)")
    lut.add_argument("--vbs-step", default="0.05", help="VBS step in V (default 0.05)")
    lut.add_argument("--jobs", default="1", help="ngspice workers (default 1)")

    size = commands.add_parser("size", help="size the follower from a spec: hand start, refinement, confirmation, write-back")
    kit_option(size)
    size.add_argument("spec", nargs="?", help="sizing spec, such as specs/fvf_follower.toml")
    size.add_argument("--vdd", type=float, help="nominal supply in V, which the configuration's corners must use")
    size.add_argument("--vdd-low", type=float, help="low supply in V, which the configuration's corners must use")
    size.add_argument("--seed", type=int, default=7, help="seed of the refinement's first simplex (default 7)")
    size.add_argument("--evaluations", type=int, default=200, help="candidates the refinement may simulate (default 200)")
    size.add_argument("--jobs", type=int, default=2, help="simulations at once, per worker (default 2)")
    size.add_argument("--objective", choices=["iq", "area"],
                      help="what to lower once every item holds, in place of the spec's objective")
    size.add_argument("--stretch", choices=["rank", "print"], default="rank",
                      help="rank (default): the stretch items rank after the binding items and before the objective; "
                           "print: they are judged and printed, and the objective acts once the binding items hold")
    size.add_argument("--optimizer", choices=["scipy", "optuna"], default="scipy",
                      help="SciPy's Nelder-Mead (default) or an Optuna TPE study")
    size.add_argument("--workers", type=int, default=1,
                      help="processes of the Optuna study, each with its own simulators (default 1)")
    size.add_argument("--storage", help="the Optuna study's file, SQLite for one worker and a journal for several "
                                        "(default study.db or study.journal in the run folder); a run that finds "
                                        "its study there resumes it")
    size.add_argument("--folder", default="build/size", help="run folder (default build/size)")
    size.add_argument("--record", help="run record (default runs/size_<short>.md)")
    size.add_argument("--sizes", help="sizes file to write back (default design/<short>/sizes.toml)")
    size.add_argument("--start", help="start from the sizes of this file, in the form that lofvf size writes, "
                                      "in place of the hand start")

    for name in PENDING:
        pending = commands.add_parser(name, help="not built yet, see signoff/pending")
        kit_option(pending)
        pending.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)

    return top


def main(argv=None):
    argv = glue_vbs(sys.argv[1:] if argv is None else argv)
    args = parser().parse_args(argv)

    if args.command in PENDING:
        print(f"lofvf {args.command}: not built yet", file=sys.stderr)
        return 2

    try:
        short = kits.short(args.kit)
    except kits.KitError as error:
        return fail(args.command, str(error))

    if args.command == "layout":
        return run_layout(args, short)
    if args.command == "lut":
        return run_lut(args, short)
    if args.command == "size":
        return run_size(args, short)
    return run_signoff(args, short)


if __name__ == "__main__":
    sys.exit(main())
