import os
import sys

# sky130 gds layers, from the kit's klayout layer properties
NWELL = (64, 20)
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# conductors from li1 up, each with its label layer, and the cut above it
STACK = (
    ("li1", (67, 20), (67, 5), (67, 44)),
    ("met1", (68, 20), (68, 5), (68, 44)),
    ("met2", (69, 20), (69, 5), (69, 44)),
    ("met3", (70, 20), (70, 5), (70, 44)),
    ("met4", (71, 20), (71, 5), (71, 44)),
    ("met5", (72, 20), (72, 5), None),
)
REQUIRED = {
    "nwell": NWELL, "tap": TAP, "psdm": PSDM, "licon": LICON,
    "li1": STACK[0][1], "mcon": STACK[0][3], "met1": STACK[1][1],
}

# the follower's nets: M1's well is on the input, M2 and the pair's dummies have source and well on the output
INPUT = "in"
OUTPUT = "out"
GROUND = "vss"

SIDES = ("left", "bottom", "right", "top")


class CheckError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def open_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("the klayout python module is not installed") from None

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} does not read as a layout: {error}") from None
    # with several top cells, the one named after the file is the layout
    tops = list(layout.top_cells())
    stem = os.path.splitext(os.path.basename(path))[0]
    if not tops:
        raise CheckError(f"{path} holds no cell")
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == stem]
        if not tops:
            raise CheckError(f"{path} has several top cells and none is named {stem}")
    top = tops[0]

    missing = []
    for name, pair in REQUIRED.items():
        index = layout.find_layer(*pair)
        if index is None or db.Region(top.begin_shapes_rec(index)).is_empty():
            missing.append(f"{name} {pair[0]}/{pair[1]}")
    labels = set()
    for _, _, label, _ in STACK:
        index = layout.find_layer(*label)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                labels.add(shapes.shape().text_string)
            shapes.next()
    if not labels:
        missing.append("metal labels")
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    if GROUND not in labels:
        raise CheckError(f"{path} has no {GROUND} label on li1 or metal")
    return db, layout, top


def extract(db, layout, top):
    # one flat circuit, so every net is complete in the top cell
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name, pair):
        index = layout.find_layer(*pair)
        if index is None:
            index = layout.layer(*pair)
        return l2n.make_layer(index, name)

    nwell = drawn("nwell", NWELL)
    tap = drawn("tap", TAP)
    psdm = drawn("psdm", PSDM)
    nsdm = drawn("nsdm", NSDM)
    diff = drawn("diff", DIFF)
    poly = drawn("poly", POLY)
    licon = drawn("licon", LICON)

    # p+ tap and p+ source or drain are separate conductors, never joined through the substrate
    ptap = tap & psdm
    ntap = tap & nsdm
    pdiff = (diff & psdm) - poly
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    l2n.register(pdiff, "pdiff")

    for layer in (nwell, ptap, ntap, pdiff, licon):
        l2n.connect(layer)
    l2n.connect(nwell, ntap)
    for layer in (ptap, ntap, pdiff):
        l2n.connect(layer, licon)

    below = licon
    for name, pair, label, cut in STACK:
        metal = drawn(name, pair)
        l2n.connect(metal)
        l2n.connect(below, metal)
        text_index = layout.find_layer(*label)
        if text_index is not None:
            l2n.connect(metal, l2n.make_text_layer(text_index, name + ".label"))
        if cut is not None:
            below = drawn(name + ".cut", cut)
            l2n.connect(below)
            l2n.connect(metal, below)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    return l2n, circuit, nwell, ptap, pdiff


def names(net):
    return set(net.name.split(",")) if net.name else set()


def wells_and_rings(db, l2n, circuit, nwell, ptap, pdiff):
    nets = list(circuit.each_net())

    # nets that carry the same label count as one
    sources = db.Region()
    for net in nets:
        if OUTPUT in names(net):
            sources += l2n.shapes_of_net(net, pdiff, True)

    wells = []
    rings = []
    for net in nets:
        labels = names(net)
        for polygon in l2n.shapes_of_net(net, ptap, True).merged().each():
            rings.append((polygon, net))
        if INPUT not in labels and OUTPUT not in labels:
            continue
        for polygon in l2n.shapes_of_net(net, nwell, True).merged().each():
            if INPUT in labels or not db.Region(polygon).interacting(sources).is_empty():
                wells.append((polygon, net))
    wells.sort(key=lambda item: (item[0].bbox().bottom, item[0].bbox().left))
    return wells, rings


def tied(net):
    return f"net {net.name}" if net.name else "no labelled net"


def gap(db, ring, well, dbu):
    # the opening that joins the well's space to the outside of the ring's box
    frame = ring.bbox()
    space = (db.Region(frame) - db.Region(ring)).merged().interacting(db.Region(well))
    edges = {
        "left": db.Box(frame.left, frame.bottom, frame.left + 1, frame.top),
        "bottom": db.Box(frame.left, frame.bottom, frame.right, frame.bottom + 1),
        "right": db.Box(frame.right - 1, frame.bottom, frame.right, frame.top),
        "top": db.Box(frame.left, frame.top - 1, frame.right, frame.top),
    }
    openings = []
    for side in SIDES:
        for opening in (space & db.Region(edges[side])).merged().each():
            box = opening.bbox()
            if side in ("left", "right"):
                openings.append(f"{side} side at y {um(box.bottom, dbu)} to {um(box.top, dbu)} um")
            else:
                openings.append(f"{side} side at x {um(box.left, dbu)} to {um(box.right, dbu)} um")
    return openings


def judge(db, well, rings, dbu):
    region = db.Region(well)
    taps = db.Region([polygon for polygon, _ in rings])
    if not region.interacting(taps).is_empty():
        return "FAIL, touches the P+ tap"

    closed = []
    for polygon, net in rings:
        hull = db.Region(polygon).hulls()
        if not region.inside(hull).is_empty():
            closed.append((hull.area(), net))
    if closed:
        _, net = min(closed, key=lambda item: item[0])
        if GROUND not in names(net):
            return f"FAIL, the P+ tap ring around it is on {tied(net)}, not {GROUND}"
        return f"PASS, inside the closed P+ tap ring on {GROUND}"

    frame = well.bbox()
    open_rings = [polygon for polygon, _ in rings if frame.inside(polygon.bbox())]
    if open_rings:
        polygon = min(open_rings, key=lambda item: item.bbox().area())
        return "FAIL, the P+ tap ring around it has a gap in its " + " and ".join(gap(db, polygon, well, dbu))
    return "FAIL, no closed P+ tap ring around it"


def check(path):
    db, layout, top = open_layout(path)
    dbu = layout.dbu
    l2n, circuit, nwell, ptap, pdiff = extract(db, layout, top)
    wells, rings = wells_and_rings(db, l2n, circuit, nwell, ptap, pdiff)
    if not wells:
        raise CheckError(f"{path} has no N-well on {INPUT}, and none on {OUTPUT} around a P+ diffusion on {OUTPUT}")

    failures = 0
    for well, net in wells:
        box = well.bbox()
        verdict = judge(db, well, rings, dbu)
        failures += verdict.startswith("FAIL")
        print(f"nwell at ({um(box.left, dbu)}, {um(box.bottom, dbu)}) um, {um(box.width(), dbu)} x {um(box.height(), dbu)} um,"
              f" net {net.name}: {verdict}")
    return failures


def main(arguments):
    if len(arguments) != 1:
        print("usage: guard_ring.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(arguments[0])
    except CheckError as error:
        print(f"guard ring: FAIL, {error}")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
