"""Type out the xschem schematic of fvf_follower for sky130 from the device table, or with the sizes of a file."""

import sys
from pathlib import Path

# the script runs from its own folder, so the project's lofvf goes first on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofvf.schematic import Kit, number  # noqa: E402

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

# column and row of each device
PLACEMENT = {
    "CZ": (1, 0), "C1": (2, 0), "M9": (3, 0), "MR": (4, 0), "M10": (5, 0), "M13": (6, 0),
    "M1C": (0, 1), "M2C": (1, 1), "RD": (2, 1), "RZ": (3, 1),
    "M1": (0, 2), "M2": (1, 2), "M15": (2, 2),
    "M6": (0, 3), "M5C": (1, 3), "M8": (3, 3),
    "M4": (0, 4), "M5": (1, 4), "M12": (2, 4), "M7": (3, 4), "M3": (4, 4), "M11": (5, 4), "M14": (6, 4), "M16": (2, 3),
}

SYMBOLS = {
    "pfet_01v8_lvt": "pmos",
    "nfet_01v8": "nmos",
    "nfet_01v8_lvt": "nmos",
    "res_high_po_0p35": "resistor",
    "cap_mim_m3_1": "capacitor",
}


def properties(kind, name, symbol, nets, width, length, last):
    if kind == "capacitor":
        return [f"name={name}", f"model={symbol}", f"W={number(width)}", f"L={number(length)}", f"MF={last}",
                "spiceprefix=X"]
    if kind == "resistor":
        return [f"name={name}", f"L={number(length)}", f"model={symbol}", f"mult={last}", "spiceprefix=X"]
    return [f"name={name}", f"W={number(width)}", f"L={number(length)}", f"nf={last}", "mult=1", f"model={symbol}",
            "spiceprefix=X"]


# the symbol lists a resistor's pins as M, P, B
KIT = Kit("sky130_fd_pr", SYMBOLS, properties, ("minus", "plus", "body"), DEVICES, PLACEMENT,
          Path(__file__).with_name("fvf_follower.sch"))
kinds = KIT.kinds
sized = KIT.sized

if __name__ == "__main__":
    KIT.main()
