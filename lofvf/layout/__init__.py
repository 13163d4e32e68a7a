import os

from lofvf.layout.errors import LayoutError

__all__ = ["LayoutError", "build", "drawer"]


def drawer(kit_short):
    if kit_short == "sg13g2":
        raise LayoutError("the ihp-sg13g2 layout is not drawn yet")
    if kit_short != "sky130":
        raise LayoutError(f"no layout generator for kit '{kit_short}'")

    from lofvf.layout import sky130

    return sky130


def build(kit_short, netlist_path, gds_path, run_dir=None):
    generator = drawer(kit_short)
    if not os.path.isfile(netlist_path):
        raise LayoutError(f"netlist {netlist_path} does not exist")
    return generator.build(netlist_path, gds_path, run_dir)
