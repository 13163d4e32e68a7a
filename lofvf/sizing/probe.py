import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofvf.checks.saturation import OPERATING_POINT
from lofvf.kit import config, ngspice
from lofvf.layout import LayoutError
from lofvf.layout import netlist as spice
from lofvf.sizing.designer import HandError
from lofvf.tables import lut

# the probe's density: one finger at gm/ID = 12 /V, L = 1 um, VDS = 0.6 V; ihp-sg13g2's start runs most devices in
# weak inversion, where the corners move VGS by up to 45 mV more, so it is probed there as well
PROBE_GM_IDS = {"sky130": (12.0,), "sg13g2": (12.0, 20.0, 26.0)}
PROBE_LENGTH = 1.0
PROBE_VDS = 0.6


@dataclass(frozen=True)
class Writing:
    """How a kit's decks size a transistor and a resistor, and name the figures of a transistor's operating point."""
    transistor: str
    resistor: str
    path: str
    vdsat: str
    cgg: str
    drain: str


# PSP keeps the overlaps out of cgg and cdd, so they are added to match BSIM4's
WRITING = {
    "sky130": Writing("w={width:g} l={length:g} nf=1", "l={length:g} mult=1", "@m.{instance}.m{model}", "vdsat",
                      "{path}[cgg]", "abs({path}[capbd]) + abs({path}[cdd])"),
    "sg13g2": Writing("w={width:g}u l={length:g}u ng=1 m=1", "w={width:g}e-6 l={length:g}e-6 m=1 b=0",
                      "@n.{instance}.n{model}", "vdss", "{path}[cgg] + {path}[cgsol] + {path}[cgdol]",
                      "abs({path}[cjd]) + abs({path}[cdd]) + abs({path}[cgdol])"),
}

RECORD = re.compile(r"^hand (\S+) (\S+) (\S+)$")


@dataclass(frozen=True)
class Resistor:
    """One resistor model at one width, drawn at the least and the most length of the groups that use it."""
    model: str
    width: float | None
    short: float
    long: float
    devices: tuple


@dataclass
class Corners:
    """VGS shift and VDSsat ratio of each model at a corner against its table, and the kit's passives."""
    shift: dict
    ratio: dict
    cgg: dict
    drain: dict
    cgg_inversion: float
    # ohm per um and ohm at zero length of each resistor device, by device and corner
    resistance: dict
    design: str
    # the VGS shift and VDSsat ratio at each probed gm/ID, by model and corner
    curves: dict

    def shift_at(self, model, corner, gm_id=None):
        if gm_id is None:
            return self.shift[(model, corner)]
        gm_ids, shifts, _ = self.curves[(model, corner)]
        return float(np.interp(gm_id, gm_ids, shifts))

    def ratio_at(self, model, corner, gm_id=None):
        if gm_id is None:
            return self.ratio[(model, corner)]
        gm_ids, _, ratios = self.curves[(model, corner)]
        return float(np.interp(gm_id, gm_ids, ratios))

    def ohms(self, device, length, corner=None):
        per_um, offset = self.resistance[(device, corner or self.design)]
        return offset + per_um * length

    def length_of(self, device, ohms, corner=None):
        per_um, offset = self.resistance[(device, corner or self.design)]
        return (ohms - offset) / per_um


def references(tables, gm_ids):
    """Each model's diode current at each of the probe's densities, with its VGS and VDSsat in the table."""
    found = {}
    for model in sorted(tables):
        table = tables[model]
        vgs_axis = table.axes["vgs"][1:]
        diode = np.array([table.at("id", PROBE_LENGTH, 0.0, vgs, vgs) for vgs in vgs_axis])
        for gm_id in gm_ids:
            current = table.at_gm_id("id", gm_id, PROBE_LENGTH, PROBE_VDS, 0.0)
            vgs = float(np.interp(current, diode, vgs_axis))
            found[(model, gm_id)] = (current, vgs, table.at("vdsat", PROBE_LENGTH, 0.0, vgs, vgs))
    return found


def diode_name(index, density):
    # the first density keeps the plain names, so that a kit probed at one density has the deck it always had
    return f"{index}" if density == 0 else f"{index}g{density}"


def label(model, gm_ids, density):
    return model if density == 0 else f"{model}@{gm_ids[density]:g}"


def resistor_widths(netlist, devices):
    """The drawn width in um of each resistor of the schematic netlist, which the sizes leave as it is."""
    try:
        _, cards = spice.read_subckt(netlist, "fvf_follower")
        found = {card.name: card for card in cards}
        return {device: spice.microns(spice.size(found[device], "w", netlist)) for device in devices}
    except KeyError as error:
        raise HandError(f"the schematic netlist {netlist} has no resistor {error.args[0]}") from None
    except LayoutError as error:
        raise HandError(f"the resistor widths cannot be read: {error}") from None


def resistors(spec, widths):
    """The resistors that the probe draws, one per model and width among the spec's resistor groups."""
    kinds = {}
    for group in spec.groups:
        if group.kind != "resistor":
            continue
        for device in group.devices:
            key = (group.models[device], None if widths is None else widths[device])
            short, long, devices = kinds.get(key, (group.length[0], group.length[1], ()))
            kinds[key] = (min(short, group.length[0]), max(long, group.length[1]), devices + (device,))
    return [Resistor(model, width, short, long, devices) for (model, width), (short, long, devices) in kinds.items()]


def probe_deck(kit, corner, options, tables, currents, capacitor, drawn):
    """One diode per model and density at its reference current, a MOS capacitor and each resistor at two lengths,
    at one corner."""
    writing = WRITING[kit]
    models = sorted(tables)
    gm_ids = PROBE_GM_IDS[kit]
    lines = [f"* hand start probe at {corner.name}", ngspice.corner_header(kit, corner).rstrip("\n")]
    if options:
        lines.append(options)
    lines += ["vs s 0 {vdd}"]
    for index, model in enumerate(models):
        polarity = tables[model].meta["polarity"]
        instance = lut.model_name(kit, model)
        sizes = writing.transistor.format(width=lut.FINGER_WIDTH, length=PROBE_LENGTH)
        for density, gm_id in enumerate(gm_ids):
            name, current = diode_name(index, density), currents[(model, gm_id)]
            if polarity == "pmos":
                lines += [f"i{name} d{name} 0 {current!r}", f"x{name} d{name} d{name} s s {instance} {sizes}"]
            else:
                lines += [f"i{name} s d{name} {current!r}", f"x{name} d{name} d{name} 0 0 {instance} {sizes}"]
    capacitor = lut.model_name(kit, capacitor)
    lines += ["vc c 0 {vdd - 1.0}", f"xc s c s s {capacitor} {writing.transistor.format(width=lut.FINGER_WIDTH, length=2)}"]
    for index, resistor in enumerate(drawn):
        model = lut.model_name(kit, resistor.model)
        for node, length in ((2 * index + 1, resistor.short), (2 * index + 2, resistor.long)):
            lines += [f"vr{node} r{node} 0 1",
                      f"xr{node} r{node} 0 0 {model} {writing.resistor.format(width=resistor.width, length=length)}"]
    lines += [".control", *OPERATING_POINT[kit]]
    for index, model in enumerate(models):
        polarity = tables[model].meta["polarity"]
        for density in range(len(gm_ids)):
            name, named = diode_name(index, density), label(model, gm_ids, density)
            path = writing.path.format(instance=f"x{name}", model=lut.model_name(kit, model))
            vgs = f"v(s) - v(d{name})" if polarity == "pmos" else f"v(d{name})"
            lines += [f"let a = {vgs}", f"let b = abs({path}[{writing.vdsat}])", f"echo hand {named} vgs $&a",
                      f"echo hand {named} vdsat $&b"]
            if density == 0:
                lines += [f"let c = {writing.cgg.format(path=path)}", f"let e = {writing.drain.format(path=path)}",
                          f"echo hand {model} cgg $&c", f"echo hand {model} drain $&e"]
    lines += [f"let a = {writing.cgg.format(path=writing.path.format(instance='xc', model=capacitor))}",
              "echo hand capacitor cgg $&a"]
    for node in range(1, 2 * len(drawn) + 1):
        lines += [f"let a = 1 / abs(i(vr{node}))", f"echo hand r{node} ohm $&a"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_probe(kit, corner, options, tables, currents, capacitor, drawn, folder):
    """The probe's printed figures at one corner, by (model or passive, figure)."""
    where = ngspice.prepare(Path(folder) / corner.name, kit)
    (where / "probe.sp").write_text(probe_deck(kit, corner, options, tables, currents, capacitor, drawn))
    try:
        ngspice.run(where, "probe.sp", kit)
    except ngspice.NgspiceError as error:
        raise HandError(f"the kit probe at {corner.name} failed: {error}") from None
    found = {}
    for line in (where / "ngspice.log").read_text(errors="replace").splitlines():
        match = RECORD.match(line.strip())
        if match:
            found[(match[1], match[2])] = float(match[3])
    return found, where / "ngspice.log"


def probe(spec, tables, configuration, folder, design, others, widths=None):
    """The kit's figures against the tables: one diode per model at each corner, the MOS capacitor at the design
    corner and the resistors at each corner."""
    corners = {corner.name: corner for corner in config.corners(configuration)}
    options = config.spice_options(configuration)
    gm_ids = PROBE_GM_IDS[spec.kit]
    reference = references(tables, gm_ids)
    currents = {key: figures[0] for key, figures in reference.items()}
    capacitor = spec.group("CZ").models["CZ"]
    drawn = resistors(spec, widths)
    shift, ratio, cgg, drain, resistance, curves = {}, {}, {}, {}, {}, {}
    inversion = None
    for name in (design, *others):
        found, log = run_probe(spec.kit, corners[name], options, tables, currents, capacitor, drawn, folder)
        for model in sorted(tables):
            try:
                moved = [(found[(label(model, gm_ids, density), "vgs")] - reference[(model, gm_id)][1],
                          found[(label(model, gm_ids, density), "vdsat")] / reference[(model, gm_id)][2])
                         for density, gm_id in enumerate(gm_ids)]
                shift[(model, name)], ratio[(model, name)] = moved[0]
                curves[(model, name)] = (np.array(gm_ids), *(np.array(column) for column in zip(*moved)))
                if name == design:
                    cgg[model] = found[(model, "cgg")] / (lut.FINGER_WIDTH * PROBE_LENGTH)
                    drain[model] = found[(model, "drain")] / lut.FINGER_WIDTH
            except KeyError:
                raise HandError(f"the kit probe at {name} printed nothing for {model}, see {log}") from None
        try:
            if name == design:
                inversion = found[("capacitor", "cgg")] / (lut.FINGER_WIDTH * 2.0)
            for index, resistor in enumerate(drawn):
                short, long = found[(f"r{2 * index + 1}", "ohm")], found[(f"r{2 * index + 2}", "ohm")]
                slope = (long - short) / (resistor.long - resistor.short)
                for device in resistor.devices:
                    resistance[(device, name)] = (slope, short - resistor.short * slope)
        except KeyError:
            raise HandError(f"the kit probe at {name} printed no passive, see {log}") from None
    return Corners(shift, ratio, cgg, drain, inversion, resistance, design, curves)
