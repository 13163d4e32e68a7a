import argparse
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from lofvf.spec import sizes

PORTS = [
    ("vdd", "iopin"),
    ("vss", "iopin"),
    ("in", "ipin"),
    ("out", "opin"),
    ("ibias", "ipin"),
]

COLUMN_PITCH = 420
ROW_PITCH = 220
ROW_TOP = -440
PORT_X = -400
STUB = 30

# kind of device in a sizes file
SIZED_AS = {"nmos": "transistor", "pmos": "transistor", "resistor": "resistor", "capacitor": "capacitor"}


def number(value):
    return f"{value:g}"


def wired_pin(tag, px, py, ex, ey, net, on_right):
    return [
        f"N {px} {py} {ex} {ey} {{lab={net}}}",
        f"C {{lab_pin.sym}} {ex} {ey} 0 {int(on_right)} {{name=l_{tag} lab={net}}}",
    ]


def instance(library, symbol, x, y, properties):
    text = "\n".join(properties)
    return f"C {{{library}/{symbol}.sym}} {x} {y} 0 0 {{{text}\n}}"


def mosfet(name, nets, x, y, nmos):
    drain, gate, source, bulk = nets
    drain_y, source_y = (y - 30, y + 30) if nmos else (y + 30, y - 30)
    drain_end = drain_y - STUB if nmos else drain_y + STUB
    source_end = source_y + STUB if nmos else source_y - STUB
    lines = wired_pin(f"{name}_d", x + 20, drain_y, x + 20, drain_end, drain, True)
    lines += wired_pin(f"{name}_g", x - 20, y, x - 20 - 2 * STUB, y, gate, False)
    lines += wired_pin(f"{name}_s", x + 20, source_y, x + 20, source_end, source, True)

    # bulk wire runs between the symbol's model and size texts
    lines += wired_pin(f"{name}_b", x + 20, y, x + 150, y, bulk, True)
    return lines


def capacitor(name, nets, x, y):
    top, bottom = nets
    lines = wired_pin(f"{name}_top", x, y - 30, x, y - 30 - STUB, top, True)
    lines += wired_pin(f"{name}_bottom", x, y + 30, x, y + 30 + STUB, bottom, True)
    return lines


def resistor(name, nets, x, y, pins):
    net = dict(zip(pins, nets))
    lines = wired_pin(f"{name}_p", x, y - 30, x, y - 30 - STUB, net["plus"], True)
    lines += wired_pin(f"{name}_m", x, y + 30, x, y + 30 + STUB, net["minus"], True)
    if "body" in net:
        lines += wired_pin(f"{name}_b", x - 20, y, x - 20 - 2 * STUB, y, net["body"], False)
    return lines


@dataclass(frozen=True)
class Kit:
    """A kit's device table of (name, symbol, nets, W, L, last) rows in um, and the spelling of its symbols.

    symbols gives each symbol's kind (nmos, pmos, resistor or capacitor), properties turns a row into the
    instance's properties, and resistor_pins names a resistor's nets in the table's order, leaving a body
    that is not a pin unwired."""

    library: str
    symbols: dict
    properties: Callable
    resistor_pins: tuple
    devices: list
    placement: dict
    view: Path

    def kinds(self):
        return {name: SIZED_AS[self.symbols[symbol]] for name, symbol, *_ in self.devices}

    def table_sizes(self):
        """The device table's own sizes, in the form of a sizes file."""
        kinds = self.kinds()
        found = {}
        for name, _, _, width, length, last in self.devices:
            if kinds[name] == "transistor":
                found[name] = {"W": width, "L": length, "nf": last}
            elif kinds[name] == "resistor":
                found[name] = {"L": length}
            else:
                found[name] = {"W": width, "L": length}
        return found

    def sized(self, path):
        """The device table with the sizes of a file that lofvf size wrote."""
        _, chosen = sizes.read(path, self.kinds())
        rows = []
        for name, symbol, nets, width, length, last in self.devices:
            size = chosen[name]
            if "nf" in size:
                rows.append((name, symbol, nets, size["W"], size["L"], size["nf"]))
            else:
                rows.append((name, symbol, nets, size.get("W", width), size["L"], last))
        return rows

    def schematic(self, devices=None, source="its device table"):
        lines = [
            "v {xschem version=3.4.7 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
            f"T {{Typed out by make_schematic.py from {source}.\n"
            f"Change that and rerun the script rather than editing this view.}} "
            f"{PORT_X - 80} {ROW_TOP - 160} 0 0 0.4 0.4 {{}}",
        ]
        for index, (net, kind) in enumerate(PORTS):
            y = ROW_TOP + 60 * index
            lines.append(f"C {{{kind}.sym}} {PORT_X} {y} 0 0 {{name=p_{net} lab={net}}}")

        for name, symbol, nets, width, length, last in self.devices if devices is None else devices:
            column, row = self.placement[name]
            x = COLUMN_PITCH * column
            y = ROW_TOP + ROW_PITCH * row
            kind = self.symbols[symbol]
            properties = self.properties(kind, name, symbol, nets, width, length, last)
            lines.append(instance(self.library, symbol, x, y, properties))
            if kind == "capacitor":
                lines += capacitor(name, nets, x, y)
            elif kind == "resistor":
                lines += resistor(name, nets, x, y, self.resistor_pins)
            else:
                lines += mosfet(name, nets, x, y, kind == "nmos")
        return "\n".join(lines) + "\n"

    def main(self):
        parser = argparse.ArgumentParser(description="Type out the fvf_follower schematic.")
        parser.add_argument("--sizes", help="sizes file written by lofvf size, in place of the device table's sizes")
        parser.add_argument("output", nargs="?", default=self.view)
        args = parser.parse_args()

        devices = self.devices
        source = "its device table"
        if args.sizes:
            try:
                devices = self.sized(args.sizes)
            except ValueError as error:
                sys.exit(f"make_schematic.py: {' '.join(str(error).split())}")
            source = f"the sizes of {Path(args.sizes).as_posix()}"
        Path(args.output).write_text(self.schematic(devices, source))
