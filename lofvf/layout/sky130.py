import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field

from lofvf.layout import netlist
from lofvf.layout.errors import LayoutError

CELL = "fvf_follower"
PORTS = ("vdd", "vss", "in", "out", "ibias")

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p35"

MODEL_TAGS = {PFET_LVT: "plvt", PFET: "pfet", NFET: "nfet", NFET_LVT: "nlvt"}

# drain, gate, source, bulk of every transistor of the follower
ROLES = {
    "M1": (PFET_LVT, ("m1d", "g", "out", "in")),
    "M2": (PFET_LVT, ("m2d", "g", "out", "out")),
    "M1C": (PFET_LVT, ("x", "vcp", "m1d", "out")),
    "M2C": (PFET_LVT, ("g", "vcp", "m2d", "out")),
    "M9": (PFET_LVT, ("out", "vpa", "vdd", "vdd")),
    "M10": (PFET_LVT, ("vp", "vp", "vdd", "vdd")),
    "M13": (PFET_LVT, ("vbn", "vp", "vdd", "vdd")),
    "CZ": (PFET_LVT, ("vdd", "xz", "vdd", "vdd")),
    "MR": (PFET_LVT, ("vpa", "vss", "vp", "vp")),
    "M3": (NFET, ("out", "x", "vss", "vss")),
    "M4": (NFET_LVT, ("n4", "n4", "vss", "vss")),
    "M5": (NFET_LVT, ("n5", "n7", "vss", "vss")),
    "M5C": (NFET_LVT, ("g", "vbn", "n5", "vss")),
    "M6": (NFET_LVT, ("x", "ibias", "n4", "vss")),
    "M7": (NFET_LVT, ("n7", "n7", "vss", "vss")),
    "M8": (NFET_LVT, ("ibias", "ibias", "n7", "vss")),
    "M11": (NFET_LVT, ("vp", "n7", "vss", "vss")),
    "M12": (NFET_LVT, ("vcp", "n7", "vss", "vss")),
    "M14": (NFET_LVT, ("vbn", "vbn", "vss", "vss")),
}
TERMINALS = ("d", "g", "s", "b")

# the replica's level shift: M15 feeds g from the output, RD drops its current onto vcp and M16 sinks it
LEVEL_SHIFT = {
    "M2C": (PFET_LVT, ("vcp", "vcp", "m2d", "out")),
    "M5C": (NFET_LVT, ("vcp", "vbn", "n5", "vss")),
    "M15": (PFET_LVT, ("g", "g", "out", "out")),
    "M16": (NFET_LVT, ("vcp", "n7", "vss", "vss")),
}

# two ends and the body of each poly resistor
RESISTOR_ROLES = {
    "RD": ("g", "vcp", "vss"),
    "RZ": ("x", "xz", "vss"),
}

# rows from top to bottom, the cascodes and sinks in two rows each with their halves crossed
PAIR_ROW = ("M1", "M2")
PMOS_ROW = ("M1C", "M2C", "MR", "M10", "M13", "M9", "CZ")
CASCODE_ROWS = ("M6", "M5C", "M8")
SINK_ROWS = ("M4", "M5", "M7", "M11", "M12")

# one unit at the centre of the pair row, and a sink that joins the crossed rows when it can be halved
PAIR_CENTRE = ("M15",)
SINK_JOINS = ("M16",)

# unmatched devices past the end dummies, a joining sink with an odd finger count included
ROW_EXTRAS = {"cascode_upper": ("M3", "RD"), "cascode_lower": ("RZ",), "sink_upper": ("M14",), "sink_lower": ("M16",)}
PAIR_DUMMY_NET = "out"
NMOS_DUMMY_NET = "vss"

# sides of a MIM cap that the generator draws, in um
MIM_SIDE = (2.0, 30.0)

# a resistor is drawn as equal segments of at most this length in um, wired in series
SEGMENT_MAX = 7.0
SEGMENT_COUNT_MAX = 40
RES_WIDTH = 0.35

# sky130 gds layers
LAYERS = {
    "diff": (65, 20),
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met3.label": (70, 5),
}
CUTS = {"via1": 0.15, "via2": 0.20, "via3": 0.20}

# routing pitches in um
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
PMOS_GAP = 1.40
NMOS_GAP = 0.60
CAP_CLEAR = 1.40
RING_CLEAR = 1.00
RING_HALF = 0.21
CHANNEL_GAP = 0.35
ROW_GAP = 0.80
TRUNK_GAP = 1.00
MET3_SPACE = 0.30
TRACK = 0.30
TRACK_PITCH = 0.46
CAP_LEAD = 0.60

# trial placements that a crossed band may take to find tile pitches common to its two rows
PITCH_ROUNDS = 20


def snap(value):
    return round(value / GRID) * GRID


def tag(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    nets: dict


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
class Row:
    name: str
    units: list
    gap: float
    guard: bool = False
    crossed: int = 0
    tiles: list = field(default_factory=list)


@dataclass
class Stub:
    net: str
    x: float
    low: float
    high: float


def multiplier(card, path):
    total = 1
    for key in ("m", "mult", "mf"):
        if key in card.params:
            value = netlist.size(card, key, path)
            if value != int(value):
                raise LayoutError(f"{path} line {card.line}: {card.name} has {key}={card.params[key]}, not a whole number")
            total *= int(value)
    return total


def read_devices(path):
    ports, cards = netlist.read_subckt(path, CELL)
    if sorted(port.lower() for port in ports) != sorted(PORTS):
        raise LayoutError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # a netlist with either device of the level shift is held to that topology
    roles = dict(ROLES)
    if any(card.name.upper() in LEVEL_SHIFT and card.name.upper() not in ROLES for card in cards):
        roles.update(LEVEL_SHIFT)

    devices = {}
    resistors = {}
    caps = []
    for card in cards:
        model = card.model.lower()
        nets = [net.lower() for net in card.nets]
        where = f"{path} line {card.line}"
        if model == MIM:
            if len(nets) != 2:
                raise LayoutError(f"{where}: {card.name} needs two plates")
            w = netlist.microns(netlist.size(card, "w", path))
            l = netlist.microns(netlist.size(card, "l", path))
            low, high = MIM_SIDE
            if not (low <= w <= high and low <= l <= high):
                raise LayoutError(f"{where}: {card.name} is {w} x {l} um, the generator draws {low:g} to {high:g} um")
            caps += [CapUnit(snap(w), snap(l), nets[0], nets[1]) for _ in range(multiplier(card, path))]
            continue
        if model == RES:
            name = card.name.upper()
            resistors[name] = read_resistor(card, nets, path, resistors)
            continue
        if model not in MODEL_TAGS:
            raise LayoutError(f"{where}: {card.name} uses unknown model {card.model}")
        role = roles.get(card.name.upper())
        if role is None:
            raise LayoutError(f"{where}: {card.name} is no device of the follower")
        if model != role[0]:
            raise LayoutError(f"{where}: {card.name} is a {card.model}, expected {role[0]}")
        if len(nets) != 4:
            raise LayoutError(f"{where}: {card.name} has {len(nets)} nets, expected 4")
        expected = role[1]
        swapped = (expected[2], expected[1], expected[0], expected[3])
        if tuple(nets) not in (expected, swapped):
            raise LayoutError(f"{where}: {card.name} connects {' '.join(nets)}, expected {' '.join(expected)}")
        w = netlist.microns(netlist.size(card, "w", path))
        l = netlist.microns(netlist.size(card, "l", path))
        nf = netlist.size(card, "nf", path, required=False, default=1)
        if nf != int(nf):
            raise LayoutError(f"{where}: {card.name} has nf={card.params['nf']}, not a whole number")
        count = multiplier(card, path)
        name = card.name.upper()
        if name in devices:
            raise LayoutError(f"{where}: {card.name} appears twice")
        devices[name] = Device(name, model, w * count, l, int(nf) * count, dict(zip(TERMINALS, nets)))

    missing = sorted(set(roles) - set(devices)) + sorted(set(RESISTOR_ROLES) - set(resistors))
    if missing:
        raise LayoutError(f"{path}: {CELL} lacks {' '.join(missing)}")
    known = {net for _, nets in roles.values() for net in nets}
    known.update(net for nets in RESISTOR_ROLES.values() for net in nets)
    for cap in caps:
        for net in (cap.top, cap.bottom):
            if net not in known:
                raise LayoutError(f"{path}: a MIM cap connects to {net}, which no transistor of {CELL} has")
    for device in devices.values():
        check_size(device, path)
    return devices, resistors, caps


def read_resistor(card, nets, path, found):
    where = f"{path} line {card.line}"
    role = RESISTOR_ROLES.get(card.name.upper())
    if role is None:
        raise LayoutError(f"{where}: {card.name} is no resistor of the follower")
    if card.name.upper() in found:
        raise LayoutError(f"{where}: {card.name} appears twice")
    if len(nets) != 3:
        raise LayoutError(f"{where}: {card.name} has {len(nets)} nets, expected 3")
    if tuple(nets) not in (role, (role[1], role[0], role[2])):
        raise LayoutError(f"{where}: {card.name} connects {' '.join(nets)}, expected {' '.join(role)}")
    if "w" in card.params and abs(netlist.microns(netlist.size(card, "w", path)) - RES_WIDTH) > 1e-6:
        raise LayoutError(f"{where}: {card.name} has W={card.params['w']}, the model is {RES_WIDTH} um wide")

    # xschem writes the count twice, as mult and as m
    for key in ("m", "mult"):
        if key in card.params and netlist.size(card, key, path) != 1:
            raise LayoutError(f"{where}: {card.name} has {key}={card.params[key]}, the layout draws single resistors")
    length = netlist.microns(netlist.size(card, "l", path))
    piece, count = segments(length)
    if count is None:
        raise LayoutError(f"{where}: {card.name} has L={card.params['l']}, which splits into no equal segments on a 10 nm grid")
    return ResUnit(card.name.upper(), piece, count, tuple(nets))


def segments(length):
    # segment lengths stay on 10 nm so that their halves fall on magic's grid, and two
    # segments at least keep the ends on separate bars
    for count in range(max(2, math.ceil(length / SEGMENT_MAX - 1e-9)), SEGMENT_COUNT_MAX + 1):
        piece = length / count
        if piece >= 0.5 and abs(piece * 100 - round(piece * 100)) < 1e-6:
            return round(piece, 2), count
    return None, None


def check_size(device, path):
    fw = device.w / device.nf
    minimum_l = 0.35 if device.model == PFET_LVT else 0.15
    if fw < 0.42 - 1e-9:
        raise LayoutError(f"{path}: {device.name} has fingers of {fw:.3f} um, under the 0.42 um minimum")
    if device.l < minimum_l - 1e-9:
        raise LayoutError(f"{path}: {device.name} has L={device.l} um, under the {minimum_l} um minimum")
    if device.nf > 1 and device.l < 0.26:
        raise LayoutError(f"{path}: {device.name} has L={device.l} um, the generator alternates gate contacts under 0.26 um")
    if device.nf > 200:
        raise LayoutError(f"{path}: {device.name} has {device.nf} fingers, more than the layout draws")


def units(name):
    # the pair is split in two for ABBA, and the cascode and sink rows cross each device's halves.
    # M15 and M16 count as one unit, so that one or two fingers can be sized; the sink rows take
    # M16's halves only when its count is even.
    if name in PAIR_ROW + CASCODE_ROWS + SINK_ROWS:
        return 2
    return 1


def unit(device, nf=None):
    # magic draws a finger's width on a 10 nm grid
    return Unit(device.model, round(device.w / device.nf, 2), snap(device.l), nf or device.nf, dict(device.nets), device.name)


def dummy(neighbour, net):
    return Unit(neighbour.model, neighbour.fw, neighbour.l, 1, {terminal: net for terminal in TERMINALS})


def centroid(devices, centre=()):
    # halves mirrored about the row's centre, where each centre device stands whole
    left, right = [], []
    for device in devices:
        if device.nf % 2:
            raise LayoutError(f"{device.name} needs an even finger count to split into two units, it has {device.nf}")
        half = device.nf // 2
        left.append(unit(device, half))
        right.insert(0, unit(device, half))
    return left + [unit(device) for device in centre] + right


def crossed(devices):
    upper, lower = [], []
    for device in devices:
        if device.nf % 2:
            raise LayoutError(f"{device.name} needs an even finger count to split over two rows, it has {device.nf}")
        upper.append(unit(device, device.nf // 2))
        lower.insert(0, unit(device, device.nf // 2))
    return upper, lower


def dummied(units, net):
    return [dummy(units[0], net)] + units + [dummy(units[-1], net)]


def plan(devices, resistors):
    joining = [name for name in SINK_JOINS if name in devices and devices[name].nf % 2 == 0]

    def extras(name):
        items = [item for item in ROW_EXTRAS.get(name, ()) if item in resistors or (item in devices and item not in joining)]
        return [resistors[item] if item in resistors else unit(devices[item]) for item in items]

    pair = centroid([devices[name] for name in PAIR_ROW], [devices[name] for name in PAIR_CENTRE if name in devices])
    cascode_upper, cascode_lower = crossed([devices[name] for name in CASCODE_ROWS])
    sink_upper, sink_lower = crossed([devices[name] for name in SINK_ROWS + tuple(joining)])

    # the leading tiles of a crossed row, dummies included, mirror those of the other row
    def nmos(name, units):
        return Row(name, dummied(units, NMOS_DUMMY_NET) + extras(name), NMOS_GAP, crossed=len(units) + 2)

    # each band is a row above and a row below one shared routing channel
    return [
        (Row("pair", dummied(pair, PAIR_DUMMY_NET), PMOS_GAP, guard=True),
         Row("pmos", [unit(devices[name]) for name in PMOS_ROW], PMOS_GAP)),
        (nmos("cascode_upper", cascode_upper), nmos("cascode_lower", cascode_lower)),
        (nmos("sink_upper", sink_upper), nmos("sink_lower", sink_lower)),
    ]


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


def row_width(tiles, gap):
    return sum(tile.width for tile in tiles) + gap * (len(tiles) - 1)


def build(netlist_path, gds_path, run_dir=None):
    devices, resistors, caps = read_devices(netlist_path)
    bands = plan(devices, resistors)
    rows = [row for band in bands for row in band]

    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError("the klayout python module is not installed") from None

    gds_path = os.path.abspath(gds_path)
    out_dir = os.path.dirname(gds_path)
    if run_dir is None:
        run_dir = os.path.join(out_dir, CELL + ".cells")
    run_dir = os.path.abspath(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)

    # device cells
    commands = {}
    for item in [item for row in rows for item in row.units] + caps:
        if isinstance(item, CapUnit):
            commands[item.cell] = f"fvf_device {item.cell} {MIM} {{{cap_parameters(item)}}}"
        elif isinstance(item, ResUnit):
            commands[item.cell] = f"fvf_device {item.cell} {RES} {{{resistor_parameters(item)}}}"
        else:
            commands[item.cell] = f"fvf_device {item.cell} {item.model} {{{device_parameters(item)}}}"
    run_magic(run_dir, list(commands.values()))

    layout = db.Layout()
    layout.dbu = 0.001
    for name in commands:
        read_gds(layout, os.path.join(run_dir, name + ".gds"))

    for row in rows:
        row.tiles = [ResTile(db, layout, item) if isinstance(item, ResUnit) else MosTile(db, layout, item)
                     for item in row.units]
    cap_tiles = [CapTile(db, layout, cap) for cap in caps]

    # guard ring around the pair row, drawn once its size is known
    guard = next(row for row in rows if row.guard)
    inner_width = row_width(guard.tiles, guard.gap)
    inner_height = max(tile.height for tile in guard.tiles)
    ring_width = snap(inner_width + 2 * (RING_CLEAR + RING_HALF))
    ring_height = snap(inner_height + 2 * (RING_CLEAR + RING_HALF))
    ring_name = f"fvf_guard_{tag(ring_width)}_{tag(ring_height)}"
    ring_dir = os.path.join(run_dir, "guard")
    os.makedirs(ring_dir)
    run_magic(ring_dir, [f"fvf_guard {ring_name} {ring_width} {ring_height}"])
    read_gds(layout, os.path.join(ring_dir, ring_name + ".gds"))
    drawn = layout.cell(ring_name).bbox()
    if abs(drawn.width() * layout.dbu - ring_width - 2 * RING_HALF) > 0.01:
        raise LayoutError(f"magic drew the guard ring {drawn.width() * layout.dbu:.3f} um wide, expected {ring_width + 2 * RING_HALF:.3f} um")

    # the caps go beside the band that gives the smallest block
    ring = (layout.cell(ring_name), ring_width, ring_height)
    hosts = [index for index, band in enumerate(bands) if not band[0].guard] if cap_tiles else [None]
    areas = {}
    for host in hosts:
        trial = layout.create_cell("fvf_trial")
        draw(Canvas(db, layout, trial), bands, cap_tiles, host, ring)
        areas[host] = trial.bbox().area()
        layout.delete_cell(trial.cell_index())
    top = layout.create_cell(CELL)
    draw(Canvas(db, layout, top), bands, cap_tiles, min(hosts, key=lambda host: areas[host]), ring)

    os.makedirs(out_dir, exist_ok=True)
    partial = os.path.join(out_dir, f".{os.path.basename(gds_path)}.{os.getpid()}.partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(partial, options)
        os.replace(partial, gds_path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return gds_path


def read_gds(layout, path):
    if not os.path.isfile(path):
        raise LayoutError(f"magic wrote no {path}")
    layout.read(path)


def draw(canvas, bands, caps, host, ring):
    ports = set(PORTS)
    band_nets = []
    for index, band in enumerate(bands):
        nets = {net for row in band for tile in row.tiles for net in tile.nets}
        if band[0].guard:
            nets.add(NMOS_DUMMY_NET)
        if index == host:
            nets.update(net for cap in caps for net in (cap.cap.top, cap.cap.bottom))
        band_nets.append(nets)
    trunked = sorted(net for net in set().union(*band_nets)
                     if net in ports or sum(net in nets for nets in band_nets) > 1)

    # trunks at the left, bands to their right
    trunks = {net: snap(STUB / 2 + index * STUB_PITCH) for index, net in enumerate(trunked)}
    x0 = snap(len(trunked) * STUB_PITCH + TRUNK_GAP)
    full = max(extent(row, ring) for band in bands for row in band)

    cursor = 0.0
    levels = {net: [] for net in trunked}
    for index, (band, nets) in enumerate(zip(bands, band_nets)):
        top = cursor
        hosted = caps if index == host else []
        slots = pitches(band, nets, trunked, hosted, top, x0, ring)
        stubs, tracks, right, bottom, _ = place_band(canvas, band, nets, trunked, hosted, top, x0, ring, slots)

        # caps at the band's right end, hanging from its top
        if hosted:
            left = snap(max(right + NMOS_GAP, x0 + full - row_width(caps, NMOS_GAP)))
            for cap in hosted:
                drawn, right = cap.draw(canvas, left, top - cap.height)
                stubs += drawn
                bottom = min(bottom, top - cap.height)
                left = right + NMOS_GAP

        for net, y in tracks.items():
            xs = [stub.x for stub in stubs if stub.net == net]
            for stub in stubs:
                if stub.net == net:
                    canvas.box("met3", stub.x - STUB / 2, min(stub.low, y - STUB / 2), stub.x + STUB / 2, max(stub.high, y + STUB / 2))
                    canvas.cut("via2", stub.x, y)
            if net in trunks:
                xs.append(trunks[net])
                canvas.cut("via2", trunks[net], y)
                levels[net].append(y)
            canvas.box("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        cursor = snap(bottom - ROW_GAP)

    for net, x in trunks.items():
        ys = levels[net]
        low, high = min(ys), max(ys)
        if high - low < 2.0:
            high = low + 2.0
        canvas.box("met3", x - STUB / 2, low - STUB / 2, x + STUB / 2, high + STUB / 2)
        if net in ports:
            canvas.label(net, x, (low + high) / 2)


def extent(row, ring):
    return ring[1] + 2 * RING_HALF if row.guard else row_width(row.tiles, row.gap)


def place_band(canvas, band, nets, trunked, caps, top, x0, ring, slots=()):
    upper, lower = band
    if upper.guard:
        stubs, upper_bottom = place_guarded(canvas, upper, top, x0, ring)
        upper_right = x0 + extent(upper, ring)
        upper_edges = []
    else:
        upper_bottom = top - max(tile.height for tile in upper.tiles)
        stubs, upper_edges = spans(canvas, upper.tiles, x0, upper_bottom, upper.gap, slots=slots, align="right")
        upper_right = upper_edges[-1][1]
    check_stubs(upper, stubs)

    # one track for each net that leaves the band or has several stubs in it
    above = {stub.net for stub in stubs}
    below = {net for tile in lower.tiles for net in tile.nets}
    counts = {net: sum(stub.net == net for stub in stubs) + sum(net in tile.nets for tile in lower.tiles)
              for net in nets}
    for cap in caps:
        for net in (cap.cap.top, cap.cap.bottom):
            counts[net] += 1
    tracked = sorted((net for net in nets if net in trunked or counts[net] > 1),
                     key=lambda net: (0 if net not in below else 2 if net not in above else 1, net))
    first = snap(upper_bottom - CHANNEL_GAP - TRACK / 2)
    tracks = {net: snap(first - number * TRACK_PITCH) for number, net in enumerate(tracked)}
    floor = min(tracks.values()) - TRACK / 2 if tracks else upper_bottom

    # the lower row reaches up into the channel, clear of the upper row's stubs
    upper_stubs = [stub for stub in stubs if stub.net in tracks]

    def blocked(net, x):
        if net not in tracks:
            return False
        return any(abs(stub.x - x) < STUB_PITCH - 1e-6 and tracks[stub.net] - tracks[net] - STUB < MET3_SPACE - 1e-6
                   for stub in upper_stubs)

    lower_bottom = snap(floor - CHANNEL_GAP) - max(tile.height for tile in lower.tiles)
    lower_stubs, lower_edges = spans(canvas, lower.tiles, x0, lower_bottom, lower.gap, blocked, slots[::-1])
    check_stubs(lower, lower_stubs)
    right = max(upper_right, lower_edges[-1][1])
    return stubs + lower_stubs, tracks, right, lower_bottom, (upper_edges, lower_edges)


def pitches(band, nets, trunked, caps, top, x0, ring):
    # the lower row widens a tile wherever its stubs must clear the upper row's, so each pair of
    # mirrored tiles takes the wider of the two as a common slot until no tile outgrows its slot
    upper, lower = band
    count = upper.crossed
    if not count:
        return []
    slots = [tile.width for tile in upper.tiles[:count]]
    for _ in range(PITCH_ROUNDS):
        *_, (upper_edges, lower_edges) = place_band(Sketch(), band, nets, trunked, caps, top, x0, ring, slots)
        drawn = [max(a[1] - a[0], b[1] - b[0]) for a, b in zip(upper_edges[:count], lower_edges[count - 1::-1])]
        if all(width <= slot + GRID / 2 for width, slot in zip(drawn, slots)):
            return slots
        slots = [snap(max(width, slot)) for width, slot in zip(drawn, slots)]
    raise LayoutError(f"rows {upper.name} and {lower.name} find no common tile pitches, the limit is {PITCH_ROUNDS} trial placements")


def spans(canvas, tiles, left, bottom, gap, blocked=None, slots=(), align="left"):
    stubs = []
    edges = []
    x = left
    for index, tile in enumerate(tiles):
        slot = slots[index] if index < len(slots) else None
        drawn, right = tile.draw(canvas, x, bottom, blocked, slot, align)
        stubs += drawn
        edges.append((x, right))
        x = right + gap
    return stubs, edges


def place(canvas, tiles, left, bottom, gap, blocked=None):
    stubs, edges = spans(canvas, tiles, left, bottom, gap, blocked)
    return stubs, edges[-1][1]


def place_guarded(canvas, row, top, x0, ring):
    ring_cell, ring_width, ring_height = ring
    left = x0 + RING_HALF
    bottom = top - RING_HALF - ring_height
    stubs, _ = place(canvas, row.tiles, left + RING_HALF + RING_CLEAR, bottom + RING_HALF + RING_CLEAR, row.gap)
    canvas.place(ring_cell, left + ring_width / 2, bottom + ring_height / 2)

    # ring tie to vss along its bottom side
    canvas.box("met2", left, bottom - BAR / 2, left + ring_width, bottom + BAR / 2)
    count = max(2, int((ring_width - 2.0) / 4.0) + 1)
    for index in range(count):
        x = snap(left + 1.0 + index * (ring_width - 2.0) / (count - 1))
        canvas.box("met1", x - EXTENSION / 2, bottom - 0.2, x + EXTENSION / 2, bottom + 0.2)
        canvas.cut("via1", x, bottom)
    x = left + 0.65
    canvas.cut("via2", x, bottom)
    stubs.append(Stub(NMOS_DUMMY_NET, x, bottom - BAR / 2, bottom + BAR / 2))
    return stubs, bottom - RING_HALF


def check_stubs(row, stubs):
    ordered = sorted(stubs, key=lambda stub: stub.x)
    for first, second in zip(ordered, ordered[1:]):
        if second.x - first.x < STUB_PITCH - 1e-6:
            raise LayoutError(f"row {row.name}: stubs of {first.net} and {second.net} collide")
