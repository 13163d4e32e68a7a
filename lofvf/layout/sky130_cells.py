import os
import shutil
import subprocess
from dataclasses import dataclass

from lofvf.layout.errors import LayoutError

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p35"

MODEL_TAGS = {PFET_LVT: "plvt", PFET: "pfet", NFET: "nfet", NFET_LVT: "nlvt"}

# sky130 gds layers
LAYERS = {
    "diff": (65, 20),
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met3.label": (70, 5),
}
CUTS = {"via1": 0.15, "via2": 0.20, "via3": 0.20}

# pitches of a device tile in um
GRID = 0.005
BAR = 0.40
PITCH = 0.60
STUB = 0.40
STUB_PITCH = 0.75
TILE_MARGIN = 0.30
EXTENSION = 0.26
STRAP = 0.34
BAR_GAP = 0.50
LEAD_MARGIN = 0.45
PAD = 0.36
CAP_CLEAR = 1.40
CAP_LEAD = 0.60

# the poly resistor's width in um, and a transistor's drain, gate, source and bulk
RES_WIDTH = 0.35
TERMINALS = ("d", "g", "s", "b")


def snap(value):
    return round(value / GRID) * GRID


def tag(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


@dataclass
class Unit:
    model: str
    fw: float
    l: float
    nf: int
    nets: dict
    device: str = ""

    @property
    def cell(self):
        return f"fvf_{MODEL_TAGS[self.model]}_w{tag(self.fw)}_l{tag(self.l)}_n{self.nf}"


@dataclass
class CapUnit:
    w: float
    l: float
    top: str
    bottom: str

    @property
    def cell(self):
        return f"fvf_mim_w{tag(self.w)}_l{tag(self.l)}"


@dataclass
class ResUnit:
    name: str
    length: float
    count: int
    nets: tuple

    @property
    def cell(self):
        return f"fvf_rhp_l{tag(self.length)}_n{self.count}"


@dataclass
class Stub:
    net: str
    x: float
    low: float
    high: float


def device_parameters(unit):
    values = {
        "w": unit.fw, "l": unit.l, "nf": unit.nf, "m": 1,
        "guard": 1, "glc": 1, "grc": 1, "gtc": 1, "gbc": 1,
        "topc": 1, "botc": 0, "full_metal": 1, "doverlap": 1, "poverlap": 0,
        "diffcov": 100, "polycov": 100, "viasrc": 100, "viadrn": 100, "viagate": 100,
        "viagl": 100, "viagr": 0, "viagt": 0, "viagb": 0,
    }
    return " ".join(f"{key} {value}" for key, value in values.items())


def resistor_parameters(resistor):
    values = {
        "w": RES_WIDTH, "l": resistor.length, "nx": resistor.count, "m": 1, "snake": 0,
        "guard": 1, "glc": 1, "grc": 1, "gtc": 1, "gbc": 1, "full_metal": 1, "vias": 1,
        "viagl": 100, "viagr": 0, "viagt": 0, "viagb": 0,
    }
    return " ".join(f"{key} {value}" for key, value in values.items())


def cap_parameters(cap):
    values = {"w": cap.w, "l": cap.l, "nx": 1, "ny": 1, "dummy": 0, "square": 0, "bconnect": 1, "tconnect": 1}
    return " ".join(f"{key} {value}" for key, value in values.items())


def run_magic(folder, commands):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = os.path.join(pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise LayoutError(f"the kit's magic startup file {rcfile} is missing")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")

    template = os.path.join(os.path.dirname(__file__), "sky130_devices.tcl")
    with open(template, encoding="utf-8") as handle:
        script = handle.read().replace("@CELLS@", "\n".join(f"fvf_cell {{{command}}}" for command in commands))
    script_path = os.path.join(folder, "cells.tcl")
    with open(script_path, "w", encoding="utf-8") as handle:
        handle.write(script)

    log_path = os.path.join(folder, "magic.log")
    with open(log_path, "w", encoding="utf-8") as log:
        try:
            result = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", rcfile, "cells.tcl"],
                cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600,
            )
        except subprocess.TimeoutExpired:
            raise LayoutError(f"magic did not finish, see {log_path}") from None
    with open(log_path, encoding="utf-8", errors="replace") as log:
        failures = [line.strip() for line in log if line.startswith("FVF-ERROR")]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise LayoutError(f"magic failed to draw the device cells ({detail}), see {log_path}")


class Canvas:
    def __init__(self, db, layout, top):
        self.db = db
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        dbu = self.layout.dbu
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(
            self.db.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top / dbu)))

    def cut(self, kind, x, y):
        half = CUTS[kind] / 2
        self.box(kind, x - half, y - half, x + half, y + half)

    def place(self, cell, dx, dy, rotation=0):
        dbu = self.layout.dbu
        trans = self.db.Trans(rotation, False, round(snap(dx) / dbu), round(snap(dy) / dbu))
        self.top.insert(self.db.CellInstArray(cell.cell_index(), trans))

    def label(self, text, x, y):
        dbu = self.layout.dbu
        self.top.shapes(self.index["met3.label"]).insert(self.db.Text(text, round(snap(x) / dbu), round(snap(y) / dbu)))


class Sketch:
    # trial placements draw nothing
    def box(self, *args, **options):
        pass

    cut = place = label = box


def boxes(db, layout, cell, pair):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()
    dbu = layout.dbu
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in (p.bbox() for p in region.each())]


def bounds(items):
    return (min(b[0] for b in items), min(b[1] for b in items), max(b[2] for b in items), max(b[3] for b in items))


def lanes(tile, dx, nets, blocked, edge):
    # stubs pushed past the tile's edge by blocked lanes widen the tile
    xs = []
    x = tile.left + dx + TILE_MARGIN + STUB_PITCH / 2
    for net in nets:
        while blocked is not None and blocked(net, x):
            x = snap(x + 10 * GRID)
        xs.append(x)
        x = snap(x + STUB_PITCH)
    right = max(edge, snap(xs[-1] + STUB_PITCH / 2 + TILE_MARGIN))
    return xs, right


class Tile:
    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def offset(self, x0, y0):
        return snap(x0 - self.left), snap(y0 - self.bottom)

    def fit(self, x0, slot, align):
        # a tile in a slot wider than itself stands at one end, so that mirrored slots keep their centres
        spare = snap(slot - self.width) if slot else 0.0
        if align == "right":
            return snap(x0 + spare), snap(x0 + spare + self.width)
        return x0, snap(x0 + self.width + spare)


class MosTile(Tile):
    def __init__(self, db, layout, unit):
        self.unit = unit
        self.cell = layout.cell(unit.cell)
        if self.cell is None:
            raise LayoutError(f"magic wrote no cell {unit.cell}")
        dbu = layout.dbu
        frame = self.cell.bbox()
        self.frame = (frame.left * dbu, frame.bottom * dbu, frame.right * dbu, frame.top * dbu)
        diff = bounds(boxes(db, layout, self.cell, LAYERS["diff"]))
        metal = boxes(db, layout, self.cell, LAYERS["met1"])
        self.ring = [b for b in metal if b[2] < diff[0]]
        self.pads = sorted((b for b in metal if b[1] > diff[3]), key=lambda b: b[0])
        self.strips = sorted((b for b in metal if b not in self.ring and b not in self.pads), key=lambda b: b[0])
        if len(self.ring) != 1 or len(self.pads) != unit.nf or len(self.strips) != unit.nf + 1:
            raise LayoutError(f"cell {unit.cell} from magic has an unexpected metal 1 pattern")

        self.nets = []
        for terminal in ("g", "d", "s", "b"):
            if unit.nets[terminal] not in self.nets:
                self.nets.append(unit.nets[terminal])

        pad_bottom = min(b[1] for b in self.pads)
        pad_top = max(b[3] for b in self.pads)
        self.strap = (self.pads[0][0], pad_bottom, self.pads[-1][2], max(pad_top, pad_bottom + STRAP))
        centre = (self.strap[1] + self.strap[3]) / 2
        self.bars = {"g": centre}

        # source, drain and well bars run across the fingers where they are long enough, else below the cell
        lead_bottom = max(strip[1] for strip in self.strips)
        lead_top = min(strip[3] for strip in self.strips)
        self.inside = lead_top - lead_bottom >= 2 * PITCH + 2 * LEAD_MARGIN
        middle = snap((lead_top + lead_bottom) / 2)
        for index, terminal in enumerate(("s", "d", "b")):
            if self.inside:
                self.bars[terminal] = middle + (1 - index) * PITCH
            else:
                self.bars[terminal] = self.frame[1] - BAR_GAP - BAR / 2 - index * PITCH

        width = max(self.frame[2] - self.frame[0], 2 * TILE_MARGIN + len(self.nets) * STUB_PITCH)
        middle = (self.frame[0] + self.frame[2]) / 2
        self.left = snap(middle - width / 2)
        self.right = snap(middle + width / 2)
        self.bottom = self.frame[1] if self.inside else self.bars["b"] - BAR / 2
        self.top = max(self.frame[3], self.bars["g"] + BAR / 2)

    def draw(self, canvas, x0, y0, blocked=None, slot=None, align="left"):
        left, edge = self.fit(x0, slot, align)
        dx, dy = self.offset(left, y0)
        canvas.place(self.cell, dx, dy)

        # gate strap
        left, bottom, right, top = self.strap
        canvas.box("met1", left + dx, bottom + dy, right + dx, top + dy)
        for pad in self.pads:
            canvas.cut("via1", (pad[0] + pad[2]) / 2 + dx, self.bars["g"] + dy)

        # source, drain and well leads
        leads = [("d" if index % 2 == 0 else "s", strip) for index, strip in enumerate(self.strips)]
        leads.append(("b", self.ring[0]))
        for terminal, strip in leads:
            x = (strip[0] + strip[2]) / 2
            width = max(EXTENSION, strip[2] - strip[0])
            bar = self.bars[terminal]
            if self.inside:
                canvas.box("met1", x - width / 2 + dx, bar - PAD / 2 + dy, x + width / 2 + dx, bar + PAD / 2 + dy)
            else:
                canvas.box("met1", x - width / 2 + dx, strip[1] + 0.1 + dy, x + width / 2 + dx, bar - BAR / 2 + dy)
            canvas.cut("via1", x + dx, bar + dy)

        xs, right = lanes(self, dx, self.nets, blocked, edge)
        for terminal, y in self.bars.items():
            canvas.box("met2", self.left + dx, y - BAR / 2 + dy, right, y + BAR / 2 + dy)

        stubs = []
        for net, x in zip(self.nets, xs):
            levels = [self.bars[terminal] for terminal in TERMINALS if self.unit.nets[terminal] == net]
            for y in levels:
                canvas.cut("via2", x, y + dy)
            stubs.append(Stub(net, x, min(levels) - BAR / 2 + dy, max(levels) + BAR / 2 + dy))
        return stubs, right


class ResTile(Tile):
    def __init__(self, db, layout, resistor):
        self.resistor = resistor
        self.cell = layout.cell(resistor.cell)
        if self.cell is None:
            raise LayoutError(f"magic wrote no cell {resistor.cell}")
        dbu = layout.dbu
        frame = self.cell.bbox()
        self.frame = turned((frame.left * dbu, frame.bottom * dbu, frame.right * dbu, frame.top * dbu))
        metal = [turned(b) for b in boxes(db, layout, self.cell, LAYERS["met1"])]
        ring = [b for b in metal if b[2] - b[0] > (self.frame[2] - self.frame[0]) / 2]
        pads = [b for b in metal if b not in ring]
        self.left_pads = sorted((b for b in pads if b[2] < 0), key=lambda b: b[1])
        self.right_pads = sorted((b for b in pads if b[0] > 0), key=lambda b: b[1])
        count = resistor.count
        if len(ring) != 1 or len(self.left_pads) != count or len(self.right_pads) != count:
            raise LayoutError(f"cell {resistor.cell} from magic has an unexpected metal 1 pattern")
        self.ring = ring[0]

        first, second, body = resistor.nets
        last_pads = self.left_pads if count % 2 == 0 else self.right_pads
        self.ends = [(first, self.left_pads[0], "left"), (second, last_pads[-1], "left" if count % 2 == 0 else "right")]
        self.levels = {first: centre(self.left_pads[0]), second: centre(last_pads[-1]), body: centre(self.ring)}
        self.nets = [first, second, body]

        width = max(self.frame[2] - self.frame[0], 2 * TILE_MARGIN + len(self.nets) * STUB_PITCH)
        middle = (self.frame[0] + self.frame[2]) / 2
        self.left = snap(middle - width / 2)
        self.right = snap(middle + width / 2)
        self.bottom = self.frame[1]
        self.top = self.frame[3]

    def draw(self, canvas, x0, y0, blocked=None, slot=None, align="left"):
        left, edge = self.fit(x0, slot, align)
        dx, dy = self.offset(left, y0)

        # segments turned a quarter to run along the row
        canvas.place(self.cell, dx, dy, rotation=1)

        # series joints, alternating between the two ends
        for index in range(self.resistor.count - 1):
            pads = self.right_pads if index % 2 == 0 else self.left_pads
            lower, upper = pads[index], pads[index + 1]
            if index % 2 == 0:
                x1, x2 = lower[2] - STRAP, lower[2]
            else:
                x1, x2 = lower[0], lower[0] + STRAP
            canvas.box("met1", x1 + dx, lower[1] + dy, x2 + dx, upper[3] + dy)

        # ends and ring down to their bars
        for net, pad, side in self.ends:
            x = pad[0] + 0.2 if side == "left" else pad[2] - 0.2
            y = self.levels[net]
            canvas.box("met1", x - 0.2 + dx, y - EXTENSION / 2 + dy, x + 0.2 + dx, y + EXTENSION / 2 + dy)
            canvas.cut("via1", x + dx, y + dy)
        body = self.nets[2]
        y = self.levels[body]
        for x in (self.ring[0] + 0.6, self.ring[2] - 0.6):
            canvas.box("met1", x - 0.2 + dx, y - EXTENSION / 2 + dy, x + 0.2 + dx, y + EXTENSION / 2 + dy)
            canvas.cut("via1", x + dx, y + dy)

        stubs = []
        xs, right = lanes(self, dx, self.nets, blocked, edge)
        for net, x in zip(self.nets, xs):
            y = self.levels[net] + dy
            canvas.box("met2", self.left + dx, y - BAR / 2, right, y + BAR / 2)
            canvas.cut("via2", x, y)
            stubs.append(Stub(net, x, y - BAR / 2, y + BAR / 2))
        return stubs, right


def turned(box):
    # a quarter turn counterclockwise about the cell origin
    left, bottom, right, top = box
    return (-top, left, -bottom, right)


def centre(box):
    return (box[1] + box[3]) / 2


class CapTile(Tile):
    def __init__(self, db, layout, cap):
        self.cap = cap
        self.cell = layout.cell(cap.cell)
        if self.cell is None:
            raise LayoutError(f"magic wrote no cell {cap.cell}")
        plates = boxes(db, layout, self.cell, LAYERS["met3"])
        tops = sorted(boxes(db, layout, self.cell, LAYERS["met4"]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if len(plates) != 1 or len(tops) != 2:
            raise LayoutError(f"cell {cap.cell} from magic has an unexpected plate pattern")
        self.plate = plates[0]
        self.upper = tops[-1]
        self.lead = self.plate[0] - CAP_CLEAR - STUB / 2
        self.left = self.lead - CAP_LEAD
        self.right = self.plate[2] + CAP_CLEAR
        self.bottom = self.plate[1] - CAP_CLEAR
        self.top = self.plate[3] + CAP_CLEAR

    def draw(self, canvas, x0, y0, blocked=None):
        dx, dy = self.offset(x0, y0)
        canvas.place(self.cell, dx, dy)

        # top plate lead on metal 4, out past the bottom plate's left edge
        y_top = snap(centre(self.upper)) + dy
        x_top = self.lead + dx
        canvas.box("met4", x_top - STUB / 2, y_top - STUB / 2, self.upper[0] + 0.5 + dx, y_top + STUB / 2)
        canvas.cut("via3", x_top, y_top)

        # the bottom plate is reached beside the top plate, clear of the cap layer
        x_bottom = self.plate[2] - 0.6 + dx
        y_bottom = snap(centre(self.plate)) + dy
        stubs = [
            Stub(self.cap.top, x_top, y_top - STUB / 2, y_top + STUB / 2),
            Stub(self.cap.bottom, x_bottom, y_bottom - STUB / 2, y_bottom + STUB / 2),
        ]
        return stubs, self.right + dx


def read_gds(layout, path):
    if not os.path.isfile(path):
        raise LayoutError(f"magic wrote no {path}")
    layout.read(path)
