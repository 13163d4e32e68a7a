"""Operating-point checks of the transistors that are not held to saturation.

A MOS capacitor must be in inversion, |VGS| - |VTH| at least its overdrive, and a pseudo-resistor's small-signal
resistance 1/gds must lie within its window. Both are read at mid-input from one operating point per corner, and
their limits come from the [inversion] and [window] tables of the roles file, which make roles writes from the spec.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lofvf.checks import saturation
from lofvf.kit import config, kits, ngspice

RECORD = re.compile(r"^held (\S+) vgs (\S+) vth (\S+) gds (\S+)$")


class HeldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    device: str
    kind: str
    low: float
    high: float = math.inf


@dataclass(frozen=True)
class Held:
    device: str
    kind: str
    value: float
    low: float
    high: float

    @property
    def margin(self):
        """Distance inside the limits over the size of the limit passed; negative outside."""
        distances = [(self.value - self.low) / abs(self.low)]
        if math.isfinite(self.high):
            distances.append((self.high - self.value) / abs(self.high))
        return min(distances)

    @property
    def unit(self):
        return "V" if self.kind == "inversion" else "ohm"


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise HeldError(f"{path} is not there") from None
    except tomllib.TOMLDecodeError as error:
        raise HeldError(f"{path} cannot be read: {error}") from None

    limits = []
    for device, overdrive in data.get("inversion", {}).items():
        if not isinstance(overdrive, (int, float)) or isinstance(overdrive, bool) or not overdrive > 0:
            raise HeldError(f"{path}: the overdrive of {device} must be a number of volts above zero")
        limits.append(Limit(device, "inversion", float(overdrive)))
    for device, window in data.get("window", {}).items():
        if not (isinstance(window, list) and len(window) == 2
                and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in window)):
            raise HeldError(f"{path}: the window of {device} must be [least, most] in ohm")
        low, high = float(window[0]), float(window[1])
        if not 0 < low < high:
            raise HeldError(f"{path}: the window of {device} must rise from above zero")
        limits.append(Limit(device, "window", low, high))
    names = [limit.device for limit in limits]
    if len(set(names)) != len(names):
        raise HeldError(f"{path} holds a device in both [inversion] and [window]")
    return limits


def chosen(netlist, limits):
    """Each limited device with its model; a limit on a device the netlist lacks is refused."""
    models = dict(saturation.transistors(netlist))
    absent = [limit.device for limit in limits if limit.device not in models]
    if absent:
        raise HeldError(f"the netlist has no {', '.join(absent)}")
    return [(limit, models[limit.device]) for limit in limits]


def deck(short, corner, netlist, devices, options=""):
    lines = []
    for limit, model in devices:
        path = ngspice.device_path("x1", limit.device, model)
        lines += [
            f"let vgs = {path}[vgs]",
            f"let vth = {path}[vth]",
            f"let gds = {path}[gds]",
            f"echo held {limit.device} vgs $&vgs vth $&vth gds $&gds",
        ]
    return saturation.mid_input(short, corner, netlist, options, "inversion and resistance windows", lines)


def parse(text, devices):
    records = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("held "):
            continue
        match = RECORD.match(line)
        if not match:
            raise HeldError(f"unreadable line: {line}")
        try:
            values = [float(match[index]) for index in (2, 3, 4)]
        except ValueError:
            raise HeldError(f"unreadable line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise HeldError(f"unreadable line: {line}")
        if match[1] in records:
            raise HeldError(f"{match[1]} is printed twice")
        records[match[1]] = values

    found = []
    for limit, _ in devices:
        if limit.device not in records:
            raise HeldError(f"the operating point gives nothing for {limit.device}")
        vgs, vth, gds = records[limit.device]
        if limit.kind == "inversion":
            value = abs(vgs) - abs(vth)
        else:
            if gds <= 0:
                raise HeldError(f"{limit.device} has a conductance of {gds:g} S, so no resistance")
            value = 1.0 / gds
        found.append(Held(limit.device, limit.kind, value, limit.low, limit.high))
    return found


def measure(short, corner, netlist, limits, folder, options=""):
    devices = chosen(netlist, limits)
    if not devices:
        return []
    folder = ngspice.prepare(folder, short)
    (folder / "held.sp").write_text(deck(short, corner, netlist, devices, options))
    try:
        ngspice.run(folder, "held.sp", short)
    except ngspice.NgspiceError as error:
        raise HeldError(f"the operating point at {corner.name} failed: {error}") from None
    return parse((folder / "ngspice.log").read_text(errors="replace"), devices)


def shown(value, unit):
    return f"{value:.3f}" if unit == "V" else f"{value / 1e6:.3f}M"


def table(results):
    lines = [f"{'corner':<8} {'device':<6} {'held to':<10} {'value':>9} {'least':>9} {'most':>9} {'margin':>8}"]
    for corner, found in results:
        for item in found:
            most = shown(item.high, item.unit) if math.isfinite(item.high) else "-"
            lines.append(
                f"{corner:<8} {item.device:<6} {item.kind:<10} {shown(item.value, item.unit):>9} "
                f"{shown(item.low, item.unit):>9} {most:>9} {item.margin:+8.3f}"
            )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.checks.held")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--roles")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--folder", default="build/held")
    args = parser.parse_args(argv)

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        limits = read_limits(args.roles or f"design/{short}/roles.toml")
        if not limits:
            raise HeldError("the roles file holds no [inversion] or [window] device")
        results = saturation.each_corner(args.configuration, args.corner,
                                         lambda corner, options: measure(short, corner, netlist, limits,
                                                                         Path(args.folder) / corner.name, options))
    except (kits.KitError, config.ConfigError, HeldError, saturation.SaturationError, ngspice.NgspiceError,
            OSError) as error:
        print(f"held: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    print(table(results))
    failures = [(corner, item) for corner, found in results for item in found if item.margin < 0]
    for corner, item in failures:
        print(f"{corner}: {item.device} outside its {item.kind} limit ({shown(item.value, item.unit)})")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
