import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lofvf.kit import config, kits, ngspice

CASCODE_HEADROOM = 0.05

# operating-point names of drain-source voltage, saturation voltage and drain current in each kit's models
QUANTITIES = {"sky130": ("vds", "vdsat", "id"), "sg13g2": ("vds", "vdss", "ids")}

# ihp-sg13g2's operating point runs as in the study's op bench, with ngspice's fallback on a transient from zero
# switched off, since that fallback reports a failed operating point as converged
OPERATING_POINT = {"sky130": ["op"], "sg13g2": ["optran 1 1 1 0 1u 0", "op"]}

RECORD = re.compile(r"^saturation (\S+) vds (\S+) vdsat (\S+) id (\S+)$")


class SaturationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Margin:
    device: str
    role: str
    vds: float
    vdsat: float
    drain_current: float

    @property
    def required(self):
        return abs(self.vdsat) + (CASCODE_HEADROOM if self.role == "cascode" else 0.0)

    @property
    def margin(self):
        return abs(self.vds) - self.required


def read_roles(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SaturationError(f"{path} is not there") from None
    except tomllib.TOMLDecodeError as error:
        raise SaturationError(f"{path} cannot be read: {error}") from None

    roles = {}
    for role in ("saturated", "cascode"):
        for device in data.get(role, []):
            if device in roles:
                raise SaturationError(f"{device} has two roles in {path}")
            roles[device] = role
    for device, reason in data.get("excluded", {}).items():
        if device in roles:
            raise SaturationError(f"{device} has two roles in {path}")
        if not str(reason).strip():
            raise SaturationError(f"{device} is excluded in {path} without a reason")
        roles[device] = "excluded"
    if not any(role != "excluded" for role in roles.values()):
        raise SaturationError(f"{path} holds no device that must be saturated")
    return roles


def transistors(netlist, cell="fvf_follower"):
    """Instance name and model of every transistor of the cell, in netlist order."""
    found = []
    for line in ngspice.cell_lines(netlist, cell):
        match = ngspice.DEVICE.match(line)
        if match and ngspice.device_kind(match[2].lower())[0] == "fet":
            found.append((match[1], match[2].lower()))
    if not found:
        raise SaturationError(f"{netlist} holds no transistor of {cell}")
    return found


def checked(devices, roles):
    """The transistors held to saturation; a transistor with no role is refused."""
    unknown = [name for name, _ in devices if name not in roles]
    if unknown:
        raise SaturationError(f"no role for {', '.join(unknown)}")
    absent = sorted(set(name for name, role in roles.items() if role != "excluded") - {name for name, _ in devices})
    if absent:
        raise SaturationError(f"the netlist has no {', '.join(absent)}")
    return [(name, model) for name, model in devices if roles[name] != "excluded"]


def mid_input(short, corner, netlist, options, title, probes):
    """An operating-point deck of the follower at mid-input with the bench's sources, printing the probe lines."""
    lines = [f"* {title} of fvf_follower at mid-input, corner {corner.name}"]
    lines.append(ngspice.corner_header(short, corner).rstrip("\n"))
    if options:
        lines.append(options)
    lines += [
        f".include {Path(netlist).resolve()}",
        "vsup vdd 0 {vdd}",
        "vin in 0 {vin_mid}",
        "iref vdd ibias {ibias}",
        "x1 vdd 0 in out ibias fvf_follower",
        "cl out 0 {cload}",
        ".control",
        *OPERATING_POINT[short],
        *probes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(short, corner, netlist, devices, options=""):
    lines = []
    for name, model in devices:
        path = ngspice.device_path("x1", name, model)
        vds, vdsat, drain = QUANTITIES[ngspice.kit_of(model)]
        lines += [
            f"let vds = {path}[{vds}]",
            f"let vdsat = {path}[{vdsat}]",
            f"let drain = {path}[{drain}]",
            f"echo saturation {name} vds $&vds vdsat $&vdsat id $&drain",
        ]
    return mid_input(short, corner, netlist, options, "saturation margins", lines)


def parse(text, devices, roles):
    records = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("saturation "):
            continue
        match = RECORD.match(line)
        if not match:
            raise SaturationError(f"unreadable line: {line}")
        try:
            values = [float(match[index]) for index in (2, 3, 4)]
        except ValueError:
            raise SaturationError(f"unreadable line: {line}") from None
        if match[1] in records:
            raise SaturationError(f"{match[1]} is printed twice")
        records[match[1]] = values

    margins = []
    for name, _ in devices:
        if name not in records:
            raise SaturationError(f"the operating point gives nothing for {name}")
        vds, vdsat, drain = records[name]
        margins.append(Margin(name, roles[name], vds, vdsat, drain))
    return margins


def worst(margins):
    if not margins:
        raise SaturationError("no margin to judge")
    return min(margins, key=lambda margin: margin.margin)


def measure(short, corner, netlist, roles, folder, options=""):
    devices = checked(transistors(netlist), roles)
    folder = ngspice.prepare(folder, short)
    (folder / "saturation.sp").write_text(deck(short, corner, netlist, devices, options))
    try:
        ngspice.run(folder, "saturation.sp", short)
    except ngspice.NgspiceError as error:
        raise SaturationError(f"the operating point at {corner.name} failed: {error}") from None
    return parse((folder / "ngspice.log").read_text(errors="replace"), devices, roles)


def each_corner(configuration, names, measure_at):
    """(corner, result) of measure_at(corner, options) at each corner of a configuration, or at the named ones."""
    loaded = config.load(configuration)
    options = config.spice_options(loaded)
    corners = [corner for corner in config.corners(loaded) if not names or corner.name in names]
    if names and len(corners) != len(set(names)):
        raise config.ConfigError(f"unknown corner among {', '.join(names)}")
    return [(corner.name, measure_at(corner, options)) for corner in corners]


def table(results):
    lines = [f"{'corner':<8} {'device':<6} {'role':<9} {'VDS':>8} {'VDSsat':>8} {'needed':>8} {'margin':>8}"]
    for corner, margins in results:
        for item in margins:
            lines.append(
                f"{corner:<8} {item.device:<6} {item.role:<9} {abs(item.vds):8.4f} {abs(item.vdsat):8.4f} "
                f"{item.required:8.4f} {item.margin:+8.4f}"
            )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.checks.saturation")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--roles")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--folder", default="build/saturation")
    args = parser.parse_args(argv)

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        roles = read_roles(args.roles or f"design/{short}/roles.toml")
        results = each_corner(args.configuration, args.corner,
                              lambda corner, options: measure(short, corner, netlist, roles,
                                                              Path(args.folder) / corner.name, options))
    except (kits.KitError, config.ConfigError, SaturationError, ngspice.NgspiceError, OSError) as error:
        print(f"saturation: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    print(table(results))
    failures = [(corner, item) for corner, margins in results for item in margins if item.margin < 0]
    for corner, item in failures:
        print(f"{corner}: {item.device} out of saturation by {-1000 * item.margin:.1f} mV")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
