import os
import sys

import klayout.db as db

# sky130 gds layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1.label": (68, 5),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# sizes in nm
CUT = 170
WELL_WIDTH = 4000
WELL_HEIGHT = 3000
RING = 400


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS["met1.label"])).insert(db.Text(text, x, y))

    def contact(self, x, y, net):
        # licon, li1, mcon and a met1 pad carrying the net's label
        half = CUT // 2
        self.box("licon", x - half, y - half, x + half, y + half)
        self.box("li1", x - 200, y - 200, x + 200, y + 200)
        self.box("mcon", x - half, y - half, x + half, y + half)
        self.box("met1", x - 250, y - 250, x + 250, y + 250)
        if net:
            self.label(net, x, y)

    def pmos(self, x, y, well, source, width=WELL_WIDTH):
        self.box("nwell", x, y, x + width, y + WELL_HEIGHT)

        # n+ well tap
        self.box("tap", x + 500, y + 500, x + 1000, y + 2500)
        self.box("nsdm", x + 400, y + 400, x + 1100, y + 2600)
        self.contact(x + 750, y + 1500, well)

        # p+ source and drain on either side of the gate
        self.box("diff", x + 1600, y + 800, x + 3400, y + 2200)
        self.box("psdm", x + 1500, y + 700, x + 3500, y + 2300)
        self.box("poly", x + 2350, y + 500, x + 2650, y + 2500)
        self.contact(x + 1950, y + 1500, source)
        self.contact(x + 3050, y + 1500, "drain")

    def ring(self, width, height, net, slit=None):
        # p+ tap frame around the box (0, 0) to (width, height), tied on its bottom side
        sides = [
            (-RING, -RING, width + RING, 0),
            (-RING, height, width + RING, height + RING),
            (-RING, 0, 0, height),
        ]
        if slit is None:
            sides.append((width, 0, width + RING, height))
        else:
            sides += [(width, 0, width + RING, slit), (width, slit + 1, width + RING, height)]
        for side in sides:
            self.box("tap", *side)
            self.box("psdm", *side)
        self.contact(1000, -RING // 2, net)

    def write(self, path):
        self.layout.write(path)


def closed_ring():
    case = Case()
    case.ring(6000, 5000, "vss")
    case.pmos(1000, 1000, "in", "out")
    return case


def ring_gap():
    case = Case()
    case.ring(6000, 5000, "vss", slit=2500)
    case.pmos(1000, 1000, "in", "out")
    return case


def one_of_two():
    case = Case()
    case.ring(6000, 5000, "vss")
    case.pmos(1000, 1000, "in", "out")
    case.pmos(8000, 1000, "out", "out")
    return case


def two_wells(order):
    case = Case()
    wells = {"a": (1000, "in"), "b": (6000, "out")}
    for name in order:
        x, net = wells[name]
        case.pmos(x, 1000, net, "out")
    case.ring(11000, 5000, "vss")
    return case


def ring_off_ground():
    case = Case()
    case.ring(6000, 5000, None)
    case.pmos(1000, 1000, "in", "out")
    case.contact(8000, 1000, "vss")
    return case


def no_ground_label():
    case = Case()
    case.ring(6000, 5000, "gnd")
    case.pmos(1000, 1000, "in", "out")
    return case


def well_touches_ring():
    case = Case()
    case.ring(6000, 5000, "vss")
    case.pmos(0, 1000, "in", "out")
    return case


def cascode_outside():
    # a well on out whose device has no terminal on out is a cascode, not a bulk-driven device
    case = Case()
    case.ring(6000, 5000, "vss")
    case.pmos(1000, 1000, "in", "out")
    case.pmos(8000, 1000, "out", "x")
    return case


def no_bulk_well():
    case = Case()
    case.ring(6000, 5000, "vss")
    case.pmos(1000, 1000, "vdd", "vdd")
    return case


def empty():
    return Case()


CASES = {
    "closed_ring": closed_ring,
    "ring_gap": ring_gap,
    "one_of_two": one_of_two,
    "two_wells_ab": lambda: two_wells("ab"),
    "two_wells_ba": lambda: two_wells("ba"),
    "ring_off_ground": ring_off_ground,
    "no_ground_label": no_ground_label,
    "well_touches_ring": well_touches_ring,
    "cascode_outside": cascode_outside,
    "no_bulk_well": no_bulk_well,
    "empty": empty,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        make().write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
