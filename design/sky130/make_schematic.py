"""Type out the xschem schematic of fvf_follower for sky130 from the device table, or with the sizes of a file."""

import argparse
import sys
from pathlib import Path

# devices with W and L in um, last column nf, the cap's MF or the resistor's mult; the sizes are the
# hand-sized first cut's, with M15 and M16 of the replica's level shift added at its pair and sink lengths
# a resistor's width is set by its model name
DEVICES = [
    ("M1", "pfet_01v8_lvt", ("m1d", "g", "out", "in"), 80, 2, 16),
    ("M2", "pfet_01v8_lvt", ("m2d", "g", "out", "out"), 80, 2, 16),
    ("M15", "pfet_01v8_lvt", ("g", "g", "out", "out"), 5, 2, 1),
    ("M1C", "pfet_01v8_lvt", ("x", "vcp", "m1d", "out"), 40, 1, 8),
    ("M2C", "pfet_01v8_lvt", ("vcp", "vcp", "m2d", "out"), 40, 1, 8),
    ("M3", "nfet_01v8", ("out", "x", "vss", "vss"), 10, 0.5, 2),
    ("M4", "nfet_01v8_lvt", ("n4", "n4", "vss", "vss"), 41.6, 4, 8),
    ("M6", "nfet_01v8_lvt", ("x", "ibias", "n4", "vss"), 80, 2, 16),
    ("M5", "nfet_01v8_lvt", ("n5", "n7", "vss", "vss"), 20, 4, 4),
    ("M5C", "nfet_01v8_lvt", ("vcp", "vbn", "n5", "vss"), 40, 2, 8),
    ("M7", "nfet_01v8_lvt", ("n7", "n7", "vss", "vss"), 40, 4, 8),
    ("M8", "nfet_01v8_lvt", ("ibias", "ibias", "n7", "vss"), 80, 2, 16),
    ("M11", "nfet_01v8_lvt", ("vp", "n7", "vss", "vss"), 20, 4, 4),
    ("M12", "nfet_01v8_lvt", ("vcp", "n7", "vss", "vss"), 20, 4, 4),
    ("M16", "nfet_01v8_lvt", ("vcp", "n7", "vss", "vss"), 5, 4, 1),
    ("M14", "nfet_01v8_lvt", ("vbn", "vbn", "vss", "vss"), 1, 4, 1),
    ("M10", "pfet_01v8_lvt", ("vp", "vp", "vdd", "vdd"), 5, 1, 1),
    ("M13", "pfet_01v8_lvt", ("vbn", "vp", "vdd", "vdd"), 2.5, 1, 1),
    ("M9", "pfet_01v8_lvt", ("out", "vpa", "vdd", "vdd"), 40, 1, 8),
    ("MR", "pfet_01v8_lvt", ("vpa", "vss", "vp", "vp"), 0.42, 20, 1),
    ("CZ", "pfet_01v8_lvt", ("vdd", "xz", "vdd", "vdd"), 20, 9, 4),
    ("RD", "res_high_po_0p35", ("g", "vcp", "vss"), None, 33, 1),
    ("RZ", "res_high_po_0p35", ("x", "xz", "vss"), None, 35, 1),
    ("C1", "cap_mim_m3_1", ("vpa", "x"), 15, 15, 1),
]

PORTS = [
    ("vdd", "iopin"),
    ("vss", "iopin"),
    ("in", "ipin"),
    ("out", "opin"),
    ("ibias", "ipin"),
]

# column and row of each device
PLACEMENT = {
    "CZ": (1, 0), "C1": (2, 0), "M9": (3, 0), "MR": (4, 0), "M10": (5, 0), "M13": (6, 0),
    "M1C": (0, 1), "M2C": (1, 1), "RD": (2, 1), "RZ": (3, 1),
    "M1": (0, 2), "M2": (1, 2), "M15": (2, 2),
    "M6": (0, 3), "M5C": (1, 3), "M8": (3, 3),
    "M4": (0, 4), "M5": (1, 4), "M12": (2, 4), "M7": (3, 4), "M3": (4, 4), "M11": (5, 4), "M14": (6, 4), "M16": (2, 3),
}

COLUMN_PITCH = 420
ROW_PITCH = 220
ROW_TOP = -440
PORT_X = -400
STUB = 30


def number(value):
    return f"{value:g}"


def wired_pin(tag, px, py, ex, ey, net, on_right):
    return [
        f"N {px} {py} {ex} {ey} {{lab={net}}}",
        f"C {{lab_pin.sym}} {ex} {ey} 0 {int(on_right)} {{name=l_{tag} lab={net}}}",
    ]


def mosfet(name, symbol, nets, width, length, fingers, x, y):
    drain, gate, source, bulk = nets
    nmos = symbol.startswith("nfet")
    drain_y, source_y = (y - 30, y + 30) if nmos else (y + 30, y - 30)
    drain_end = drain_y - STUB if nmos else drain_y + STUB
    source_end = source_y + STUB if nmos else source_y - STUB
    props = (
        f"name={name}\nW={number(width)}\nL={number(length)}\nnf={fingers}\n"
        f"mult=1\nmodel={symbol}\nspiceprefix=X"
    )
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}\n}}"]
    lines += wired_pin(f"{name}_d", x + 20, drain_y, x + 20, drain_end, drain, True)
    lines += wired_pin(f"{name}_g", x - 20, y, x - 20 - 2 * STUB, y, gate, False)
    lines += wired_pin(f"{name}_s", x + 20, source_y, x + 20, source_end, source, True)

    # bulk wire runs between the symbol's model and size texts
    lines += wired_pin(f"{name}_b", x + 20, y, x + 150, y, bulk, True)
    return lines


def capacitor(name, symbol, nets, width, length, multiplier, x, y):
    top, bottom = nets
    props = (
        f"name={name}\nmodel={symbol}\nW={number(width)}\nL={number(length)}\n"
        f"MF={multiplier}\nspiceprefix=X"
    )
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}\n}}"]
    lines += wired_pin(f"{name}_top", x, y - 30, x, y - 30 - STUB, top, True)
    lines += wired_pin(f"{name}_bottom", x, y + 30, x, y + 30 + STUB, bottom, True)
    return lines


def resistor(name, symbol, nets, width, length, multiplier, x, y):
    # the symbol lists its pins as M, P, B
    minus, plus, body = nets
    props = (
        f"name={name}\nL={number(length)}\nmodel={symbol}\n"
        f"mult={multiplier}\nspiceprefix=X"
    )
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}\n}}"]
    lines += wired_pin(f"{name}_p", x, y - 30, x, y - 30 - STUB, plus, True)
    lines += wired_pin(f"{name}_m", x, y + 30, x, y + 30 + STUB, minus, True)
    lines += wired_pin(f"{name}_b", x - 20, y, x - 20 - 2 * STUB, y, body, False)
    return lines


def schematic(devices=DEVICES, source="its device table"):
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
    for name, symbol, nets, width, length, size in devices:
        column, row = PLACEMENT[name]
        x = COLUMN_PITCH * column
        y = ROW_TOP + ROW_PITCH * row
        if symbol.startswith("cap"):
            build = capacitor
        elif symbol.startswith("res"):
            build = resistor
        else:
            build = mosfet
        lines += build(name, symbol, nets, width, length, size, x, y)
    return "\n".join(lines) + "\n"


def kinds():
    return {
        name: "capacitor" if symbol.startswith("cap") else "resistor" if symbol.startswith("res") else "transistor"
        for name, symbol, *_ in DEVICES
    }


def sized(path):
    """The device table with the sizes of a file that lofvf size wrote."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from lofvf.spec import sizes

    _, chosen = sizes.read(path, kinds())
    rows = []
    for name, symbol, nets, width, length, last in DEVICES:
        size = chosen[name]
        if "nf" in size:
            rows.append((name, symbol, nets, size["W"], size["L"], size["nf"]))
        else:
            rows.append((name, symbol, nets, size.get("W", width), size["L"], last))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Type out the fvf_follower schematic.")
    parser.add_argument("--sizes", help="sizes file written by lofvf size, in place of the device table's sizes")
    parser.add_argument("output", nargs="?", default=Path(__file__).with_name("fvf_follower.sch"))
    args = parser.parse_args()

    devices = DEVICES
    source = "its device table"
    if args.sizes:
        try:
            devices = sized(args.sizes)
        except ValueError as error:
            sys.exit(f"make_schematic.py: {' '.join(str(error).split())}")
        source = f"the sizes of {Path(args.sizes).as_posix()}"
    Path(args.output).write_text(schematic(devices, source))


if __name__ == "__main__":
    main()
