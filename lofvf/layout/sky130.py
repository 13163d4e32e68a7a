import math
import os
import shutil
from dataclasses import dataclass, field

from lofvf.layout import netlist
from lofvf.layout.errors import LayoutError
from lofvf.layout.sky130_cells import (BAR, EXTENSION, GRID, MIM, MODEL_TAGS, NFET, NFET_LVT, PFET_LVT, RES, RES_WIDTH,
                                       STUB, STUB_PITCH, TERMINALS, Canvas, CapTile, CapUnit, MosTile, ResTile, ResUnit,
                                       Sketch, Stub, Unit, cap_parameters, device_parameters, read_gds,
                                       resistor_parameters, run_magic, snap, tag)

CELL = "fvf_follower"
PORTS = ("vdd", "vss", "in", "out", "ibias")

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

# pitches of the rows and the routing in um
PMOS_GAP = 1.40
NMOS_GAP = 0.60
RING_CLEAR = 1.00
RING_HALF = 0.21
CHANNEL_GAP = 0.35
ROW_GAP = 0.80
TRUNK_GAP = 1.00
MET3_SPACE = 0.30
TRACK = 0.30
TRACK_PITCH = 0.46

# trial placements that a crossed band may take to find tile pitches common to its two rows
PITCH_ROUNDS = 20


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    nets: dict


@dataclass
class Row:
    name: str
    units: list
    gap: float
    guard: bool = False
    crossed: int = 0
    tiles: list = field(default_factory=list)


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
