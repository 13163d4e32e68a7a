import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofvf.kit import config, ngspice
from lofvf.sizing.designer import HandError
from lofvf.tables import lut

# the probe's density: one finger at gm/ID = 12 /V, L = 1 um, VDS = 0.6 V
PROBE_GM_ID = 12.0
PROBE_LENGTH = 1.0
PROBE_VDS = 0.6

# the kit's MOS capacitor and poly resistor that the probe measures
CAPACITOR = {"sky130": "pfet_01v8_lvt"}
RESISTOR = {"sky130": "sky130_fd_pr__res_high_po_0p35"}

RECORD = re.compile(r"^hand (\S+) (\S+) (\S+)$")


@dataclass
class Corners:
    """VGS shift and VDSsat ratio of each model at a corner against its table, and the kit's passives."""
    shift: dict
    ratio: dict
    cgg: dict
    drain: dict
    cgg_inversion: float
    ohm_per_um: float
    ohm_offset: float


def references(tables):
    """Each model's diode current at the probe's density, with its VGS and VDSsat in the table."""
    found = {}
    for model in sorted(tables):
        table = tables[model]
        current = table.at_gm_id("id", PROBE_GM_ID, PROBE_LENGTH, PROBE_VDS, 0.0)
        vgs_axis = table.axes["vgs"][1:]
        diode = np.array([table.at("id", PROBE_LENGTH, 0.0, vgs, vgs) for vgs in vgs_axis])
        vgs = float(np.interp(current, diode, vgs_axis))
        found[model] = (current, vgs, table.at("vdsat", PROBE_LENGTH, 0.0, vgs, vgs))
    return found


def probe_deck(kit, corner, options, tables, currents):
    """One diode per model at its reference current, a MOS capacitor and two poly resistors, at one corner."""
    models = sorted(tables)
    lines = [f"* hand start probe at {corner.name}", ngspice.corner_header(kit, corner).rstrip("\n")]
    if options:
        lines.append(options)
    lines += ["vs s 0 {vdd}"]
    for index, model in enumerate(models):
        polarity = tables[model].meta["polarity"]
        instance = lut.model_name(kit, model)
        if polarity == "pmos":
            lines += [f"i{index} d{index} 0 {currents[model]!r}",
                      f"x{index} d{index} d{index} s s {instance} w={lut.FINGER_WIDTH:g} l={PROBE_LENGTH:g} nf=1"]
        else:
            lines += [f"i{index} s d{index} {currents[model]!r}",
                      f"x{index} d{index} d{index} 0 0 {instance} w={lut.FINGER_WIDTH:g} l={PROBE_LENGTH:g} nf=1"]
    capacitor = lut.model_name(kit, CAPACITOR[kit])
    lines += [
        "vc c 0 {vdd - 1.0}",
        f"xc s c s s {capacitor} w={lut.FINGER_WIDTH:g} l=2 nf=1",
        "vr1 r1 0 1", f"xr1 r1 0 0 {RESISTOR[kit]} l=10 mult=1",
        "vr2 r2 0 1", f"xr2 r2 0 0 {RESISTOR[kit]} l=60 mult=1",
        ".control", "op",
    ]
    for index, model in enumerate(models):
        path = f"@m.x{index}.m{lut.model_name(kit, model)}"
        polarity = tables[model].meta["polarity"]
        vgs = f"v(s) - v(d{index})" if polarity == "pmos" else f"v(d{index})"
        lines += [f"let a = {vgs}", f"let b = abs({path}[vdsat])", f"let c = {path}[cgg]",
                  f"let e = abs({path}[capbd]) + abs({path}[cdd])",
                  f"echo hand {model} vgs $&a", f"echo hand {model} vdsat $&b", f"echo hand {model} cgg $&c",
                  f"echo hand {model} drain $&e"]
    lines += [f"let a = @m.xc.m{capacitor}[cgg]", "echo hand capacitor cgg $&a",
              "let a = 1 / abs(i(vr1))", "echo hand r10 ohm $&a",
              "let a = 1 / abs(i(vr2))", "echo hand r60 ohm $&a",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_probe(kit, corner, options, tables, currents, folder):
    """The probe's printed figures at one corner, by (model or passive, figure)."""
    where = ngspice.prepare(Path(folder) / corner.name, kit)
    (where / "probe.sp").write_text(probe_deck(kit, corner, options, tables, currents))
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


def probe(spec, tables, configuration, folder, design, others):
    """The kit's figures against the tables: one diode per model at each corner, the passives at the design corner."""
    corners = {corner.name: corner for corner in config.corners(configuration)}
    options = config.spice_options(configuration)
    reference = references(tables)
    currents = {model: figures[0] for model, figures in reference.items()}
    shift, ratio, cgg, drain = {}, {}, {}, {}
    passives = None
    for name in (design, *others):
        found, log = run_probe(spec.kit, corners[name], options, tables, currents, folder)
        for model in sorted(tables):
            _, vgs, vdsat = reference[model]
            try:
                shift[(model, name)] = found[(model, "vgs")] - vgs
                ratio[(model, name)] = found[(model, "vdsat")] / vdsat
                if name == design:
                    cgg[model] = found[(model, "cgg")] / (lut.FINGER_WIDTH * PROBE_LENGTH)
                    drain[model] = found[(model, "drain")] / lut.FINGER_WIDTH
            except KeyError:
                raise HandError(f"the kit probe at {name} printed nothing for {model}, see {log}") from None
        if name == design:
            try:
                slope = (found[("r60", "ohm")] - found[("r10", "ohm")]) / 50.0
                passives = (found[("capacitor", "cgg")] / (lut.FINGER_WIDTH * 2.0), slope, found[("r10", "ohm")] - 10 * slope)
            except KeyError:
                raise HandError(f"the kit probe at {name} printed no passive, see {log}") from None
    return Corners(shift, ratio, cgg, drain, *passives)
