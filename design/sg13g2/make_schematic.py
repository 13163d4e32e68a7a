"""Type out the xschem schematic of fvf_follower for ihp-sg13g2 from the device table, or with the sizes of a file."""

import sys
from pathlib import Path

# the script runs from its own folder, so the project's lofvf goes first on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofvf.schematic import Kit, number  # noqa: E402

# devices with W and L in um and last column ng; the sizes and nets are those of the study netlist
# runs/topology_sg13g2.spice, the hand-sized first cut on ihp-sg13g2
# a resistor's nets are P, M and body, and its width stays as given here
DEVICES = [
    ("M1", "sg13_lv_pmos", ("m1d", "g", "out", "in"), 60, 1, 12),
    ("M2", "sg13_lv_pmos", ("m2d", "g", "out", "out"), 60, 1, 12),
    ("M15", "sg13_lv_pmos", ("g", "g", "out", "out"), 10, 1, 2),
    ("M1C", "sg13_lv_pmos", ("x", "vcp", "m1d", "out"), 160, 0.3, 32),
    ("M2C", "sg13_lv_pmos", ("vcp", "vcp", "m2d", "out"), 160, 0.3, 32),
    ("RD", "rppd", ("g", "vcp", "vss"), 0.5, 140, None),
    ("M5C", "sg13_lv_nmos", ("vcp", "vbn", "n5", "vss"), 80, 0.3, 16),
    ("M5", "sg13_lv_nmos", ("n5", "ibias", "vss", "vss"), 5, 0.3, 1),
    ("M12", "sg13_lv_nmos", ("n5", "ibias", "vss", "vss"), 5, 0.3, 1),
    ("M16", "sg13_lv_nmos", ("n5", "ibias", "vss", "vss"), 1.7, 0.3, 1),
    ("M17", "sg13_lv_pmos", ("m17d", "g", "out", "out"), 30, 1, 6),
    ("M17C", "sg13_lv_pmos", ("vcg", "vcp", "m17d", "out"), 80, 0.3, 16),
    # M8 is 5 % wider than half of M6 to return the current that M6 gains from its higher drain voltage
    ("M8", "sg13_lv_nmos", ("vcg", "vcg", "n8", "vss"), 5.25, 1, 1),
    ("R8", "rppd", ("n8", "vss", "vss"), 1, 38.5, None),
    ("M6", "sg13_lv_nmos", ("x", "vcg", "n4", "vss"), 10, 1, 2),
    ("R4", "rppd", ("n4", "vss", "vss"), 1, 19, None),
    ("M7", "sg13_lv_nmos", ("ibias", "ibias", "vss", "vss"), 10, 0.3, 2),
    ("M11", "sg13_lv_nmos", ("vp", "ibias", "vss", "vss"), 4, 0.3, 1),
    ("M10", "sg13_lv_pmos", ("vp", "vp", "vdd", "vdd"), 5, 0.5, 1),
    ("M13", "sg13_lv_pmos", ("vbn", "vp", "vdd", "vdd"), 2, 0.5, 1),
    ("M14", "sg13_lv_nmos", ("vbn", "vbn", "vss", "vss"), 0.85, 0.3, 1),
    ("M3", "sg13_lv_nmos", ("out", "x", "vss", "vss"), 8, 0.13, 2),
    ("M9", "sg13_lv_pmos", ("out", "vpa", "vdd", "vdd"), 35, 0.5, 7),
    ("MR", "sg13_lv_pmos", ("vpa", "vss", "vp", "vp"), 0.15, 10, 1),
    ("C1", "cap_cmim", ("vpa", "x"), 16, 16, None),
    ("RZ", "rhigh", ("x", "xz", "vss"), 0.5, 13.4, None),
    ("CZ", "sg13_lv_pmos", ("vdd", "xz", "vdd", "vdd"), 20, 5, 4),
]

# column and row of each device
PLACEMENT = {
    "CZ": (1, 0), "C1": (2, 0), "M9": (3, 0), "MR": (4, 0), "M10": (5, 0), "M13": (6, 0),
    "M1C": (0, 1), "M2C": (1, 1), "M17C": (2, 1), "RD": (3, 1), "RZ": (4, 1),
    "M1": (0, 2), "M2": (1, 2), "M15": (2, 2), "M17": (3, 2),
    "M6": (0, 3), "M5C": (1, 3), "M16": (2, 3), "M8": (3, 3), "M7": (4, 3),
    "R4": (0, 4), "M5": (1, 4), "M12": (2, 4), "R8": (3, 4), "M3": (4, 4), "M11": (5, 4), "M14": (6, 4),
}

SYMBOLS = {
    "sg13_lv_pmos": "pmos",
    "sg13_lv_nmos": "nmos",
    "rppd": "resistor",
    "rhigh": "resistor",
    "cap_cmim": "capacitor",
}


def properties(kind, name, symbol, nets, width, length, last):
    if kind == "capacitor":
        return [f"name={name}", f"model={symbol}", f"w={number(width)}e-6", f"l={number(length)}e-6", "m=1",
                "spiceprefix=X"]
    if kind == "resistor":
        # the symbol has no body pin, and its body property names the net as it stands
        return [f"name={name}", f"w={number(width)}e-6", f"l={number(length)}e-6", f"model={symbol}",
                f"body={nets[2]}", "b=0", "m=1", "spiceprefix=X"]
    return [f"name={name}", f"w={number(width)}u", f"l={number(length)}u", f"ng={last}", "m=1", f"model={symbol}",
            "spiceprefix=X"]


KIT = Kit("sg13g2_pr", SYMBOLS, properties, ("plus", "minus"), DEVICES, PLACEMENT,
          Path(__file__).with_name("fvf_follower.sch"))
kinds = KIT.kinds
sized = KIT.sized

if __name__ == "__main__":
    KIT.main()
