import argparse
import os
import subprocess
import sys

from lofvf import kits

PENDING = ("lut", "size", "bench", "views")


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

    for name in PENDING:
        pending = commands.add_parser(name, help="not built yet, see signoff/pending")
        kit_option(pending)
        pending.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)

    return top


def main(argv=None):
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
    return run_signoff(args, short)


if __name__ == "__main__":
    sys.exit(main())
