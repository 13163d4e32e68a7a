import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

from lofvf import config, equations, kits, lut, ngspice
from lofvf import spec as specs

# corners the start is worked at: the design point, and the two that bound the headroom
DESIGN = "tt_low"
FAST = "ff_hot"
SLOW = "ss_cold"
# the hot corner at the low supply, where the replica's headroom binds as it does at ff_hot
HOT = "fs_hot"

# saturation margin on top of the role's, in V
HEADROOM = 0.025
CASCODE_HEADROOM = 0.05

# the yield row's total offset sigma, the share of its variance left to the systematic offset,
# and the share of the rest given to the pair, whose sensitivity gm1/gmb1 is the largest
OFFSET_SIGMA = 10.7e-3
SYSTEMATIC_SHARE = 0.5
PAIR_SHARE = 0.8

# sigma of VT times sqrt(W L) per device in V um, the kit's sw_mm_vth0 in continuous/models_global.spice
PELGROM = {
    "sky130": {"pfet_01v8_lvt": 10.89e-3, "nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3},
}

# the sinks' offset grows with their gm/ID, so they stay in moderate inversion or below
SINK_GM_ID_MOST = 16.0
# on sky130 the replica's room at ff_hot is bound by its cascode and hardly moves with the pair's gm/ID,
# so the pair starts in moderate inversion and is widened to its area
PAIR_GM_ID = 12.0
# devices outside the gain row take the shortest length with this gm/gds
INTRINSIC_GAIN = 30.0
# cascodes run at this share of the peak gm/ID, for a small VDSsat at a sane width
CASCODE_SHARE = 0.8
# the probe's density: one finger at gm/ID = 12 /V, L = 1 um, VDS = 0.6 V
PROBE_GM_ID = 12.0
PROBE_LENGTH = 1.0
PROBE_VDS = 0.6
# C1 against the gate of M9, so that x reaches that gate through a 3:4 divider
COUPLING = 3.0
# share of sr_rise that extraction took on the committed layout, which the start keeps above the row
EXTRACTION_SLEW_LOSS = 0.22
# the quiescent current simulated at fs_hot stood 7 % over the hand start's worked figure twice: 61.5 against 57.5 uA
# in runs/hand_start_sky130.md before the class-A floor, and 77.8 against 72.5 uA for the first start with it (a run
# of python -m lofvf.hand, not kept); so the pull-up's budget keeps that room under the iq row
CORNER_IQ_ROOM = 1.07
# lead-lag zero under the crossover by this factor
ZERO_SPACING = 4.0
# bandwidth and rout are designed with this room for the corners
CORNER_ROOM = 1.5
# MIM capacitance per um2 and the side it adds, sw_cap_mim_ca and sw_cap_mim_dw of the nominal corner
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

RECORD = re.compile(r"^hand (\S+) (\S+) (\S+)$")


class HandError(ValueError):
    pass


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


@dataclass
class Sized:
    device: str
    model: str
    current: float
    length: float
    fingers: int
    gm_id: float
    vds: float
    vbs: float
    values: dict
    notes: list = field(default_factory=list)

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in ("id", "gm", "gmb", "gds"):
            return values[name] * self.fingers
        if name in values:
            return values[name]
        raise AttributeError(name)


@dataclass
class Prediction:
    row: str
    value: float
    unit: str
    working: str
    # why the hand figure may stand more than a quarter from the simulated one at the design corner
    caveat: str = ""


@dataclass
class Hand:
    predicted: list
    working: list
    devices: dict
    # figures that the same equations give at the hot corner, where the rising edge and the replica bind
    hot: dict = field(default_factory=dict)

    def table(self):
        lines = [f"{'row':<10} {'hand':>10} {'unit':<6} working"]
        lines += [f"{item.row:<10} {item.value:10.4g} {item.unit:<6} {item.working}" for item in self.predicted]
        lines += ["", f"{'device':<6} {'I (uA)':>7} {'L (um)':>7} {'nf':>4} {'gm/ID':>6} {'VDS':>6} {'VBS':>6} "
                      f"{'gm (uS)':>8} {'gmb (uS)':>8} {'gds (uS)':>8} {'VDSsat':>7}  notes"]
        for item in self.devices.values():
            lines.append(
                f"{item.device:<6} {item.current * 1e6:7.2f} {item.length:7.2f} {item.fingers:4d} {item.gm_id:6.1f} "
                f"{item.vds:6.3f} {item.vbs:6.3f} {item.gm * 1e6:8.2f} {item.gmb * 1e6:8.2f} {item.gds * 1e6:8.3f} "
                f"{item.vdsat:7.3f}  {'; '.join(item.notes)}"
            )
        lines += [""] + self.working
        return "\n".join(lines)


# tables

def tables(spec, root="."):
    """The table of every transistor model of the spec; a missing one names make lut."""
    found = {}
    for group in spec.groups:
        if group.kind != "transistor":
            continue
        for model in group.models.values():
            if model in found:
                continue
            path = Path(root) / lut.path(spec.kit, model)
            if not path.is_file():
                raise HandError(f"the hand start needs the table {lut.path(spec.kit, model)}, which is not built; run make lut")
            try:
                found[model] = lut.Table(path)
            except (lut.LutError, OSError, ValueError, KeyError) as error:
                raise HandError(f"the table {path} cannot be read ({' '.join(str(error).split())}); run make lut") from None
    return found


def longest(table):
    return float(table.axes["L"][-1])


def shortest(table):
    return float(table.axes["L"][0])


def clipped_vbs(table, vbs):
    axis = table.axes["vbs"]
    return float(min(max(vbs, axis[0]), axis[-1]))


def per_finger(table, gm_id, length, vds, vbs):
    """Figures of one finger at a gm/ID; past the longest table, at its length with ID and the conductances as 1/L."""
    taken = min(length, longest(table))
    vbs = clipped_vbs(table, vbs)
    vds = max(vds, float(table.axes["vds"][1]))
    vgs = table.at_gm_id("vgs", gm_id, taken, vds, vbs)
    return at_vgs(table, vgs, length, vds, vbs)


def at_vgs(table, vgs, length, vds, vbs):
    taken = min(length, longest(table))
    scale = taken / length
    vbs = clipped_vbs(table, vbs)
    vds = max(vds, float(table.axes["vds"][1]))
    values = {name: abs(table.at(name, taken, vbs, vgs, vds)) * scale for name in ("id", "gm", "gmb", "gds")}
    values["vdsat"] = table.at("vdsat", taken, vbs, vgs, vds)
    values["vt"] = table.at("vt", taken, vbs, vgs, vds)
    values["vgs"] = float(vgs)
    return values


def gm_id_at_density(table, density, length, vds, vbs):
    """gm/ID of one finger that carries a current, read from the table's curve."""
    taken = min(length, longest(table))
    vbs = clipped_vbs(table, vbs)
    vds = max(vds, float(table.axes["vds"][1]))
    vgs, ratio = table.gm_id_curve(taken, vds, vbs)
    current = np.abs(table.at("id", taken, vbs, vgs, vds)) * taken / length
    peak = int(np.nanargmax(ratio))
    vgs, ratio, current = vgs[peak:], ratio[peak:], current[peak:]
    point = float(np.interp(density, current, vgs))
    return float(np.interp(point, vgs, ratio)), point


def gm_id_range(table, length, vds, vbs):
    _, ratio = table.gm_id_curve(min(length, longest(table)), max(vds, float(table.axes["vds"][1])), clipped_vbs(table, vbs))
    peak = int(np.nanargmax(ratio))
    branch = ratio[peak:]
    return float(np.nanmin(branch)), float(branch[0])


def grid(low, high, step):
    return [round(value, 6) for value in np.arange(low, high + step / 2, step)]


# the kit probe: one diode per model at each corner, passives at the design corner

def probe(spec, tables, configuration, folder):
    corners = {corner.name: corner for corner in config.corners(configuration)}
    options = config.spice_options(configuration)
    models = sorted(tables)
    references = {}
    for model in models:
        table = tables[model]
        current = table.at_gm_id("id", PROBE_GM_ID, PROBE_LENGTH, PROBE_VDS, 0.0)
        vgs_axis = table.axes["vgs"][1:]
        diode = np.array([table.at("id", PROBE_LENGTH, 0.0, vgs, vgs) for vgs in vgs_axis])
        vgs = float(np.interp(current, diode, vgs_axis))
        references[model] = (current, vgs, table.at("vdsat", PROBE_LENGTH, 0.0, vgs, vgs))

    shift, ratio, cgg, drain = {}, {}, {}, {}
    passives = None
    for name in (DESIGN, FAST, SLOW, HOT):
        corner = corners[name]
        lines = [f"* hand start probe at {name}", ngspice.corner_header(spec.kit, corner).rstrip("\n")]
        if options:
            lines.append(options)
        lines += ["vs s 0 {vdd}"]
        for index, model in enumerate(models):
            polarity = tables[model].meta["polarity"]
            instance = lut.model_name(spec.kit, model)
            current = references[model][0]
            if polarity == "pmos":
                lines += [f"i{index} d{index} 0 {current!r}",
                          f"x{index} d{index} d{index} s s {instance} w={lut.FINGER_WIDTH:g} l={PROBE_LENGTH:g} nf=1"]
            else:
                lines += [f"i{index} s d{index} {current!r}",
                          f"x{index} d{index} d{index} 0 0 {instance} w={lut.FINGER_WIDTH:g} l={PROBE_LENGTH:g} nf=1"]
        capacitor = lut.model_name(spec.kit, "pfet_01v8_lvt")
        lines += [
            "vc c 0 {vdd - 1.0}",
            f"xc s c s s {capacitor} w={lut.FINGER_WIDTH:g} l=2 nf=1",
            "vr1 r1 0 1", "xr1 r1 0 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1",
            "vr2 r2 0 1", "xr2 r2 0 0 sky130_fd_pr__res_high_po_0p35 l=60 mult=1",
            ".control", "op",
        ]
        for index, model in enumerate(models):
            path = f"@m.x{index}.m{lut.model_name(spec.kit, model)}"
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
        where = ngspice.prepare(Path(folder) / name, spec.kit)
        (where / "probe.sp").write_text("\n".join(lines) + "\n")
        try:
            ngspice.run(where, "probe.sp", spec.kit)
        except ngspice.NgspiceError as error:
            raise HandError(f"the kit probe at {name} failed: {error}") from None
        found = {}
        for line in (where / "ngspice.log").read_text(errors="replace").splitlines():
            match = RECORD.match(line.strip())
            if match:
                found[(match[1], match[2])] = float(match[3])
        for model in models:
            current, vgs, vdsat = references[model]
            try:
                shift[(model, name)] = found[(model, "vgs")] - vgs
                ratio[(model, name)] = found[(model, "vdsat")] / vdsat
                if name == DESIGN:
                    cgg[model] = found[(model, "cgg")] / (lut.FINGER_WIDTH * PROBE_LENGTH)
                    drain[model] = found[(model, "drain")] / lut.FINGER_WIDTH
            except KeyError:
                raise HandError(f"the kit probe at {name} printed nothing for {model}, see {where / 'ngspice.log'}") from None
        if name == DESIGN:
            try:
                slope = (found[("r60", "ohm")] - found[("r10", "ohm")]) / 50.0
                passives = (found[("capacitor", "cgg")] / (lut.FINGER_WIDTH * 2.0), slope, found[("r10", "ohm")] - 10 * slope)
            except KeyError:
                raise HandError(f"the kit probe at {name} printed no passive, see {where / 'ngspice.log'}") from None
    return Corners(shift, ratio, cgg, drain, *passives)


# configuration

def settings(configuration):
    if isinstance(configuration, (str, Path)):
        try:
            configuration = config.load(configuration)
        except config.ConfigError as error:
            raise HandError(str(error)) from None
    if not isinstance(configuration, dict):
        raise HandError("the configuration is not a table")
    try:
        corners = {corner.name: corner for corner in config.corners(configuration)}
    except (config.ConfigError, TypeError, ValueError, AttributeError) as error:
        raise HandError(f"the configuration's corners cannot be read: {error}") from None
    for name in (DESIGN, FAST, SLOW, HOT):
        if name not in corners:
            raise HandError(f"the configuration has no corner {name}, which the hand start is worked at")
    params = {}
    for name in ("cload", "ibias", "vin_mid", "vstep", "rout_freq"):
        value = corners[DESIGN].params.get(name)
        if not specs.is_number(value) or value <= 0:
            raise HandError(f"corner {DESIGN} has {name} = {value!r}, not a positive number")
        params[name] = float(value)
    rows = {}
    for row in configuration.get("spec", []):
        if isinstance(row, dict) and "name" in row:
            rows[row["name"]] = row
    for name, key in (("gain", "min"), ("rout", "max"), ("bw", "min"), ("peaking", "max"), ("sr_rise", "min"),
                      ("sr_fall", "min"), ("iq", "max"), ("offset", "max")):
        if name not in rows or not specs.is_number(rows[name].get(key)):
            raise HandError(f"the configuration has no row {name} with a {key}")
    return configuration, corners, params, rows


def target(spec, rows, name, key):
    low, high = specs.tightened(rows[name], spec.margins.get(name, 0.0))
    return low if key == "min" else high


# sizing steps

class Designer:
    def __init__(self, spec, tables, configuration, corners, params, rows, kit):
        self.spec = spec
        self.tables = tables
        self.corners = corners
        self.params = params
        self.rows = rows
        self.kit = kit
        self.devices = {}
        self.values = {}
        self.working = []
        self.vdd = corners[DESIGN].vdd
        self.out = params["vin_mid"]

    def model(self, device):
        return self.spec.group(device).models[device]

    def table(self, device):
        return self.tables[self.model(device)]

    def vgs_at(self, device, vgs, corner):
        return vgs + self.kit.shift[(self.model(device), corner)]

    def vdsat_at(self, device, vdsat, corner):
        return vdsat * self.kit.ratio[(self.model(device), corner)]

    def scope(self, device):
        group = self.spec.group(device)
        return group.name if group.shared else f"{group.name}.{device}"

    def fingers_of(self, device, nf):
        """Fingers per unit nearest a whole-device count, inside the group's bounds."""
        group = self.spec.group(device)
        per = group.units[device] * group.ratio.get(device, 1)
        low, high = group.fingers
        wanted = nf / per
        chosen = int(min(max(round(wanted), low), high))
        return chosen, chosen * per, wanted

    def length_bounds(self, device):
        return self.spec.group(device).length

    def size(self, device, current, gm_id, length, vds, vbs, area=0.0, note="", widen=False):
        """Fingers for a current at a gm/ID; the length grows, keeping W/L, until the area and the least finger count fit.

        At the longest length a short area is made up in width when widen is set, which raises the gm/ID.
        """
        table = self.table(device)
        low, high = self.length_bounds(device)
        length = min(max(length, low, shortest(table)), high)
        group = self.spec.group(device)
        per = group.units[device] * group.ratio.get(device, 1)

        def fingers(at):
            return current / per_finger(table, gm_id, at, vds, vbs)["id"]

        notes = [note] if note else []
        for _ in range(60):
            nf = fingers(length)
            width = nf * group.finger_width
            if width * length >= area and nf >= group.fingers[0] * per - 1e-9:
                break
            if length >= high - 1e-9:
                notes.append(f"at the longest {high:g} um")
                break
            length = min(high, length * 1.05 + 0.01)
        length = round(length, 2)
        count = fingers(length)
        if widen and count * group.finger_width * length < area:
            count = area / (group.finger_width * length)
            notes.append("widened for its area")
        chosen, nf, wanted = self.fingers_of(device, count)
        if abs(wanted - chosen) > 0.5:
            notes.append(f"{wanted * per:.1f} fingers wanted, the spec allows {nf}")
        return self.place(device, current, length, nf, vds, vbs, gm_id, notes)

    def place(self, device, current, length, nf, vds, vbs, guess, notes=()):
        """A device at a drawn finger count, with its figures read again at the density it has."""
        table = self.table(device)
        gm_id, vgs = gm_id_at_density(table, current / nf, length, vds, vbs)
        values = at_vgs(table, vgs, length, vds, vbs)
        scale = current / (values["id"] * nf)
        for name in ("id", "gm", "gmb", "gds"):
            values[name] *= scale
        sized = Sized(device, self.model(device), current, length, nf, gm_id, vds, vbs, values, list(notes))
        self.devices[device] = sized
        return sized

    def most_fingers(self, device):
        group = self.spec.group(device)
        return group.fingers[1] * group.units[device] * group.ratio.get(device, 1)

    def least_fingers(self, device):
        group = self.spec.group(device)
        return group.fingers[0] * group.units[device] * group.ratio.get(device, 1)

    def copy(self, device, source, current, vds, vbs):
        """A device of the source's group, or a mirror drawn as its unit, at the source's fingers per unit and length."""
        group = self.spec.group(device)
        per_source = self.spec.group(source).units[source] * self.spec.group(source).ratio.get(source, 1)
        per = group.units[device] * group.ratio.get(device, 1)
        original = self.devices[source]
        return self.place(device, current, original.length, original.fingers // per_source * per, vds, vbs, original.gm_id)

    def shortest_length(self, device, condition, low=None):
        """The shortest length on a 0.01 um step that meets a condition that longer lengths keep, or the group's longest."""
        table = self.table(device)
        least, most = self.length_bounds(device)
        least = max(least, shortest(table), low or 0.0)
        if condition(least):
            return round(least, 2)
        if not condition(most):
            return most
        while most - least > 0.01:
            middle = (least + most) / 2
            if condition(middle):
                most = middle
            else:
                least = middle
        return round(math.ceil(most * 100 - 1e-6) / 100, 2)

    def intrinsic_length(self, device, gm_id, vds, vbs):
        table = self.table(device)
        return self.shortest_length(
            device, lambda length: (lambda v: v["gm"] / v["gds"] >= INTRINSIC_GAIN)(per_finger(table, gm_id, length, vds, vbs)))

    def cascode_gm_id(self, device, length, vds, vbs):
        low, high = gm_id_range(self.table(device), length, vds, vbs)
        return round(CASCODE_SHARE * high, 1)

    def set_transistor(self, device):
        sized = self.devices[device]
        group = self.spec.group(device)
        per = group.units[device] * group.ratio.get(device, 1)
        scope = self.scope(device)
        self.values[f"{scope}.fingers"] = sized.fingers // per
        self.values[f"{scope}.length"] = sized.length

    def note(self, text):
        self.working.append(text)


def start(spec, tables, configuration, pelgrom=None, folder="build/hand"):
    """One value of every spec variable from the budgets, and the hand figures of the rows with their working."""
    if not isinstance(spec, specs.Spec):
        raise HandError("the spec is not a loaded sizing spec")
    if spec.kit not in PELGROM and pelgrom is None:
        raise HandError(f"no Pelgrom coefficients are known for {spec.kit}; pass them in")
    pelgrom = dict(PELGROM.get(spec.kit, {}), **(pelgrom or {}))
    configuration, corners, params, rows = settings(configuration)
    needed = {"M1", "M2", "M1C", "M2C", "M3", "M4", "M5", "M5C", "M6", "M7", "M8", "M9", "M10", "M11", "M12",
              "M13", "M14", "M15", "M16", "MR", "CZ", "RD", "RZ", "C1"}
    held = set(spec.kinds())
    if held != needed:
        raise HandError(f"the hand start knows the follower's devices, and the spec differs in {', '.join(sorted(held ^ needed))}")
    for model in {model for group in spec.groups if group.kind == "transistor" for model in group.models.values()}:
        if model not in tables:
            raise HandError(f"no table for {model}; run make lut")
        if model not in pelgrom:
            raise HandError(f"no Pelgrom coefficient for {model}")
    kit = probe(spec, tables, configuration, folder)
    design = Designer(spec, tables, configuration, corners, params, rows, kit)
    return work(design, pelgrom)


def work(d, pelgrom):
    spec, p = d.spec, d.params
    cload, ibias, out = p["cload"], p["ibias"], p["vin_mid"]
    sinks = spec.group("M5")
    unit = ibias / sinks.ratio.get("M7", 1)

    # branch currents from the sinks' ratio; the pull-up's waits for the level shift's I15
    slew = target(spec, d.rows, "sr_rise", "min") * 1e6
    slew_limit = float(d.rows["sr_rise"]["min"]) * 1e6
    iq_most = target(spec, d.rows, "iq", "max") * 1e-6
    i1 = unit * sinks.ratio.get("M4", 1)
    i5 = i12 = unit
    i2 = i5 + i12
    i10 = unit
    i13 = i10 / 2

    # the gain row's budget, half to the pair's gds and half to the replica's sinks
    gain_least = target(spec, d.rows, "gain", "min")
    budget = 1 / gain_least - 1
    d.note(f"gain budget: 1/{gain_least:.3f} - 1 = {budget:.4f} of gmb1, half to gds1 and half to gds12 + G5")

    # pair: L from gds1/gmb1, area from the offset budget, the cascodes and the level shift from the replica's
    # headroom at ff_hot; M2C is a diode on vcp, so VSD2 = VSG2 + I15 RD - VSG2C
    pair = d.table("M1")
    cascode_table = d.table("M2C")
    vsd1, vsd2c = 0.3, 0.2
    length1 = d.shortest_length(
        "M1", lambda length: (lambda v: v["gds"] / v["gmb"] <= budget / 2)(per_finger(pair, 12.0, length, vsd1, 0.0)))
    random = OFFSET_SIGMA * math.sqrt(1 - SYSTEMATIC_SHARE)
    sigma_pair_most = random * math.sqrt(PAIR_SHARE)
    sigma_sinks_most = random * math.sqrt(1 - PAIR_SHARE)
    a_pair = pelgrom[d.model("M1")]
    rd_least = d.kit.ohm_offset + d.kit.ohm_per_um * spec.group("RD").length[0]
    rd_most = d.kit.ohm_offset + d.kit.ohm_per_um * spec.group("RD").length[1]
    gm_id = PAIR_GM_ID
    for _ in range(3):
        gm_gmb = (lambda v: v["gm"] / v["gmb"])(per_finger(pair, gm_id, length1, vsd1, 0.0))
        area1 = 2 * (a_pair * gm_gmb / sigma_pair_most) ** 2
        m1 = d.size("M1", i1, gm_id, length1, vsd1, 0.0, area=area1, widen=True)
        gm_id = m1.gm_id
        two = m1.values
        best = None
        low_c, high_c = gm_id_range(cascode_table, 1.0, vsd2c, -vsd1)
        vsg2 = two["vgs"]
        fingers15 = range(d.least_fingers("M15"), d.most_fingers("M15") + 1)
        for gm_id_c in [round(value, 1) for value in np.arange(CASCODE_SHARE * high_c, max(low_c, 3.0), -0.5)]:
            length_c = d.intrinsic_length("M2C", gm_id_c, vsd2c, -vsd1)
            # the cascode as drawn: a finger count that the spec caps runs denser, at a higher VSG
            cascode = d.size("M1C", i1, gm_id_c, length_c, vsd2c, -vsd1).values
            # M2C is a diode on vcp, so VSD2 = VSG2 + I15 RD - VSG2C; RD takes the largest shift that M2 needs at
            # the hot corners, and M15 the fewest fingers whose current carries it within RD's bounds
            needed = max(d.vgs_at("M2C", cascode["vgs"], corner) + d.vdsat_at("M2", two["vdsat"], corner) + HEADROOM
                         - d.vgs_at("M2", vsg2, corner) for corner in (FAST, HOT))
            for count in fingers15:
                i15 = count * shift_current(pair, i2, m1.fingers, vsg2, length1, vsd1)
                rd = min(max(needed / i15, rd_least), rd_most)
                if needed <= rd * i15 + 1e-9:
                    break
            short_c = min(d.vgs_at("M2C", cascode["vgs"], corner) - d.vdsat_at("M2C", cascode["vdsat"], corner)
                          - CASCODE_HEADROOM - HEADROOM for corner in (FAST, HOT))
            short_2 = rd * i15 - needed
            margin = min(short_c, short_2)
            if best is None or margin > best[0] + 1e-9:
                best = (margin, gm_id_c, length_c, rd, cascode, i15, count, needed)
        margin, gm_id_c, length_c, rd, cascode, i15, count15, needed = best
        vsg2c = cascode["vgs"]
        vsd2c = vsg2c
        vsd1 = vsg2 + rd * i15 - vsd2c
    m2 = d.copy("M2", "M1", i2, vsd1, 0.0)
    gmb1 = m1.gmb
    fitted = "with their margins" if margin >= 0 else f"{-1000 * margin:.0f} mV short of their margins, the least shortfall found"
    d.note(f"pair: L1 = {length1:g} um, the shortest with gds1/gmb1 <= {budget / 2:.4f}; sigma {1e3 * random:.2f} mV after "
           f"the systematic share, {PAIR_SHARE:.0%} of its variance over M1 and M2 at gm1/gmb1 = {gm_gmb:.2f} with "
           f"A = {1e3 * a_pair:.2f} mV um, so W L >= {area1:.0f} um2; M1 starts at {PAIR_GM_ID:g} /V, widened to that area, "
           f"and runs at {m1.gm_id:.1f} /V")
    d.note(f"cascodes: gm/ID = {gm_id_c:g} /V as drawn and RD chosen for the replica at ff_hot and fs_hot, where VSG2 is "
           f"{d.vgs_at('M2', vsg2, FAST):.3f} and {d.vgs_at('M2', vsg2, HOT):.3f} V: M2 and M2C are {fitted}")
    d.place("M15", i15, length1, count15, vsg2, 0.0, gm_id)
    d.note(f"level shift: M15, {count15} finger(s) of M2 at VSD = VSG2, carries I15 = {i15 * 1e6:.2f} uA, so g sits "
           f"I15 RD = {1e3 * i15 * rd:.0f} mV above vcp, where M2 needs {1e3 * needed:.0f} mV at its worst hot corner")

    # the pull-up from the class-A floor I9 = I1 + I2 + I15 + CL SR, at the slew that the extraction leaves above
    # the row, where the iq row's budget allows it; the class-AB peak decides below whether a capped I9 still slews
    slew_start = max(slew, slew_limit / (1 - EXTRACTION_SLEW_LOSS))
    floor9 = i1 + i2 + i15 + cload * slew_start
    budget9 = iq_most / CORNER_IQ_ROOM - ibias - i10 - i13
    ratio9 = max(1, math.ceil(floor9 / i10 - 1e-9))
    capped = ratio9 * i10 > budget9 + 1e-12
    if capped:
        ratio9 = math.floor(budget9 / i10 + 1e-9)
    i9 = ratio9 * i10
    i3 = i9 - i1 - i2 - i15
    iq = ibias + i10 + i13 + i9
    d.note(f"currents: I1 = I4 = {i1 * 1e6:.1f} uA and I2 = I5 + I12 = {i2 * 1e6:.1f} uA from the sinks' ratio to M7 at ibias; "
           f"class-A floor I9 = I1 + I2 + I15 + CL SR = {i1 * 1e6:.1f} + {i2 * 1e6:.1f} + {i15 * 1e6:.2f} + {cload * 1e12:g} pF x "
           f"{slew_start / 1e6:.2f} V/us (the row's {slew_limit / 1e6:g} V/us over {1 - EXTRACTION_SLEW_LOSS:.2f}, for what "
           f"extraction takes) = {floor9 * 1e6:.1f} uA, "
           + (f"past the {budget9 * 1e6:.1f} uA that the iq row leaves with {CORNER_IQ_ROOM - 1:.0%} of room for the hot "
              f"corners, so capped at" if capped else "rounded up to")
           + f" {ratio9} copies of I10 = {i9 * 1e6:.1f} uA; I3 = I9 - I1 - I2 - I15 = {i3 * 1e6:.1f} uA; I13 = I10/2")
    if ratio9 < 1 or i3 <= 0:
        raise HandError(f"the iq row's {iq_most * 1e6:.1f} uA leaves I9 = {i9 * 1e6:.1f} uA, which is no more than "
                        f"I1 + I2 + I15 = {(i1 + i2 + i15) * 1e6:.1f} uA, so no current is left for the shunt device M3")

    # cascodes on the pair's current, bulks on out
    m1c = d.size("M1C", i1, gm_id_c, length_c, vsd2c, -vsd1)
    m2c = d.copy("M2C", "M1C", i2, vsd2c, -vsd1)
    rd_length = (rd - d.kit.ohm_offset) / d.kit.ohm_per_um
    d.note(f"RD = (VSG2C + VDSsat2 + {1000 * HEADROOM:.0f} mV - VSG2, at the worse of ff_hot and fs_hot) / I15 = {rd / 1e3:.1f} kohm; "
           f"VSD1 = VSD2 = VSG2 + I15 RD - VSG2C = {vsd1:.3f} V at tt")

    # sinks: L from gds12/gmb1, gm/ID from M12's VDS at ss_cold, area from the offset budget
    vcp = out - vsg2 - rd * i15
    vcp_slow = out - d.vgs_at("M2", vsg2, SLOW) - rd * i15
    sink_cascode = d.table("M5C")
    gm_id5c = d.cascode_gm_id("M5C", 1.0, 0.4, -0.2)
    vdsat5c = per_finger(sink_cascode, gm_id5c, 1.0, 0.4, -0.2)["vdsat"]
    n5 = vcp_slow - d.vdsat_at("M5C", vdsat5c, SLOW) - CASCODE_HEADROOM - 2 * HEADROOM
    sink = d.table("M12")
    shunt = d.table("M3")
    sink_gm_id = None
    for gm_id3 in [round(value, 1) for value in np.arange(20.0, 5.0, -0.5)]:
        try:
            three = per_finger(shunt, gm_id3, 0.5, out, 0.0)
        except lut.LutError:
            continue
        for gm_id_s in [round(value, 1) for value in np.arange(6.0, SINK_GM_ID_MOST + 0.25, 0.5)]:
            base = per_finger(sink, gm_id_s, 2.0, vcp, 0.0)
            if d.vdsat_at("M12", base["vdsat"], SLOW) + HEADROOM > min(vcp_slow, n5):
                continue
            vgs4 = base["vgs"]
            cascode6 = per_finger(sink, d.cascode_gm_id("M6", 2.0, 0.2, -vgs4), 2.0, 0.2, -vgs4)
            fits = all(
                d.vgs_at("M3", three["vgs"], corner) - d.vgs_at("M4", vgs4, corner)
                >= d.vdsat_at("M6", cascode6["vdsat"], corner) + CASCODE_HEADROOM + HEADROOM
                for corner in (FAST, SLOW)
            )
            if fits:
                sink_gm_id, gm_id3_chosen = gm_id_s, gm_id3
                break
        if sink_gm_id is not None:
            break
    if sink_gm_id is None:
        raise HandError("no gm/ID of the sinks leaves M12 and M6 saturated at ff_hot and ss_cold")
    gds_id = lambda length: per_finger(sink, sink_gm_id, length, vcp, 0.0)["gds"] / per_finger(sink, sink_gm_id, length, vcp, 0.0)["id"]
    length_s = d.shortest_length("M12", lambda length: gds_id(length) * i12 / gmb1 <= budget / 2)
    a_sink = pelgrom[d.model("M5")]
    variance = sum((a_sink * sink_gm_id * unit * sinks.ratio.get(device, 1) / gmb1) ** 2 / sinks.ratio.get(device, 1)
                   for device in ("M4", "M5", "M12"))
    area_s = variance / sigma_sinks_most ** 2
    m5 = d.size("M5", i5, sink_gm_id, length_s, n5, 0.0, area=area_s)
    for device, current in (("M12", i12), ("M4", i1), ("M7", ibias)):
        d.copy(device, "M5", current, vcp if device == "M12" else base["vgs"], 0.0)
    # M16 is one finger of the sinks' width, its length scaled from theirs to carry I15
    per_sink_finger = i5 / m5.fingers
    low16, high16 = d.length_bounds("M16")
    length16 = min(max(round(m5.length * per_sink_finger / i15, 2), low16), high16)
    d.place("M16", i15, length16, d.least_fingers("M16"), vcp, 0.0, sink_gm_id)
    d.note(f"M16: one finger of the sinks at L = {m5.length:g} um x {1e6 * per_sink_finger:.2f} / {1e6 * i15:.2f} uA = "
           f"{length16:g} um takes I15 out of vcp")
    d.note(f"sinks: gm/ID = {sink_gm_id:g} /V, the lowest with M12 and M5 saturated at ss_cold (VDS {vcp_slow:.3f} and {n5:.3f} V) and room "
           f"for M6 over M4 under the highest gm/ID of M3; L from gds12/gmb1 <= {budget / 2:.4f} gives {length_s:g} um; M7's error reaches M1 and M2 alike "
           f"and is left out, so M4, M5 and M12 need W L >= {area_s:.0f} um2 per unit of M5 (A = {1e3 * a_sink:.3f} mV um); "
           f"past {longest(sink):g} um, ID and gds per finger fall as 1/L at that table's gm/ID and VDSsat")

    # shunt: gm/ID from M6's headroom over M4, L from its intrinsic gain
    length3 = d.intrinsic_length("M3", gm_id3_chosen, out, 0.0)
    m3 = d.size("M3", i3, gm_id3_chosen, length3, out, 0.0)
    vx = m3.values["vgs"]
    d.note(f"shunt: gm/ID = {gm_id3_chosen:g} /V, the highest with VGS3 - VGS4 over VDSsat6 + "
           f"{1000 * (CASCODE_HEADROOM + HEADROOM):.0f} mV at ff_hot and ss_cold; L3 = {m3.length:g} um for gm/gds >= {INTRINSIC_GAIN:g}")

    # common gate and the reference diode that copies it, so that VDS4 = VGS7
    vgs4 = d.devices["M4"].values["vgs"]
    vds6 = vx - vgs4
    gm_id6 = d.cascode_gm_id("M6", 2.0, vds6, -vgs4)

    # Cx with the sized cascodes, C1 against M9, then RZ and CZ from the crossover
    pull = d.table("M9")
    vsd9 = d.vdd - out
    low9, high9 = gm_id_range(pull, 1.0, vsd9, 0.0)
    pull_gm_id = None
    for gm_id9 in [round(value, 1) for value in np.arange(CASCODE_SHARE * high9, max(low9, 3.0), -0.5)]:
        length9 = d.shortest_length("M10", lambda length: per_finger(pull, gm_id9, length, vsd9, 0.0)["id"] <= i10)
        values9 = per_finger(pull, gm_id9, length9, vsd9, 0.0)
        vsg10_slow = d.vgs_at("M10", values9["vgs"], SLOW)
        eleven = per_finger(sink, sink_gm_id, m5.length, d.vdd - vsg10_slow, 0.0)
        if (values9["gm"] / values9["gds"] >= INTRINSIC_GAIN
                and d.vdsat_at("M9", values9["vdsat"], FAST) + 4 * HEADROOM <= vsd9
                and d.vdsat_at("M11", eleven["vdsat"], SLOW) + HEADROOM <= d.vdd - vsg10_slow):
            pull_gm_id = gm_id9
            break
    if pull_gm_id is None:
        raise HandError("no gm/ID of the pull-up keeps M9 saturated at ff_hot and M11 at ss_cold")
    m10 = d.place("M10", i10, length9, d.least_fingers("M10"), values9["vgs"], 0.0, pull_gm_id)
    m9 = d.place("M9", i9, m10.length, m10.fingers * ratio9, vsd9, 0.0, pull_gm_id)
    vsg10 = m10.values["vgs"]
    d.note(f"pull-up: one finger of M10 per I10 at gm/ID = {pull_gm_id:g} /V, the highest with gm/gds >= {INTRINSIC_GAIN:g}, "
           f"M9 saturated by 100 mV at ff_hot and M11 at ss_cold; M9 is {ratio9} fingers of M10 at L = {m10.length:g} um")

    m11 = d.copy("M11", "M5", i10, d.vdd - vsg10, 0.0)
    cgg = d.kit.cgg
    cgg9 = cgg[d.model("M9")] * m9.fingers * lut.FINGER_WIDTH * m9.length
    c1 = COUPLING * cgg9
    side = math.sqrt(c1 / MIM_DENSITY) - MIM_GROWTH
    c1_low, c1_high = spec.group("C1").side
    side = round(min(max(side, c1_low), c1_high), 1)
    c1 = MIM_DENSITY * (side + MIM_GROWTH) ** 2
    cgg3 = cgg[d.model("M3")] * m3.fingers * lut.FINGER_WIDTH * m3.length

    # RZ then Rx; M6's width comes before its length, so Cx uses the width at the shortest L
    m6_trial = d.size("M6", i1, gm_id6, d.intrinsic_length("M6", gm_id6, vds6, -vgs4), vds6, -vgs4)
    drains = lut.FINGER_WIDTH * (d.kit.drain[d.model("M1C")] * m1c.fingers + d.kit.drain[d.model("M6")] * m6_trial.fingers)
    cx = cgg3 + c1 * cgg9 / (c1 + cgg9) + drains
    gm3 = m3.gm
    # above MR's corner vpa follows x through C1, so M9 pushes against M3 at small signal too: the loop's output
    # transconductance is gm3 + gm9 C1 / (C1 + cgg9) at the crossover (at the rout row's 100 kHz M3's alone)
    push_pull = gm3 + m9.gm * c1 / (c1 + cgg9)
    bw_least = target(spec, d.rows, "bw", "min") * 1e6
    peak_most = target(spec, d.rows, "peaking", "max")

    # the loop gmb1 Zx gm3 Zout, with the pole at M1C's source, closed with unity feedback
    c_source = cgg[d.model("M1C")] * m1c.fingers * lut.FINGER_WIDTH * m1c.length + d.kit.drain[d.model("M1")] * m1.fingers * lut.FINGER_WIDTH
    source_pole = (m1c.gm + m1c.gmb + m1c.gds) / (2 * math.pi * c_source)
    frequencies = np.logspace(4, 9.5, 800)
    rx_guess = 1 / m6_trial.gds + equations.cascode_factor(m6_trial.gm, m6_trial.gmb, 1 / m6_trial.gds) / d.devices["M4"].gm

    def loop(rz):
        crossover = push_pull * gmb1 * rz / (2 * math.pi * cload)
        pole = 1 / (2 * math.pi * rz * cx)
        damping = 0.5 * math.sqrt(pole / crossover)
        cz = ZERO_SPACING / (2 * math.pi * rz * crossover)
        omega = 2j * math.pi * frequencies
        zx = 1 / (1 / rx_guess + omega * cx + 1 / (rz + 1 / (omega * cz)))
        gain = gmb1 * zx * push_pull / (omega * cload + m3.gds + m9.gds) / (1 + omega / (2 * math.pi * source_pole))
        closed = np.abs(gain / (1 + gain))
        closed = closed / closed[0]
        below = np.nonzero(closed < 1 / math.sqrt(2))[0]
        bandwidth = float(frequencies[below[0]]) if below.size else float(frequencies[-1])
        peaking = max(0.0, 20 * math.log10(float(closed.max())))
        loop.peak_at = float(frequencies[int(np.argmax(closed))])
        return crossover, pole, damping, bandwidth, peaking

    def step_rate(rz, cz):
        """0.6 vstep over the 20 to 80 % time of the same closed loop's step response, in s scaled by 2 pi 10 MHz."""
        scale = 2 * math.pi * 1e7
        poly = np.polynomial.Polynomial
        zero = poly([1.0, rz * cz * scale])
        zx_den = poly([1 / rx_guess, cx * scale]) * zero + poly([0.0, cz * scale])
        out_den = poly([m3.gds + m9.gds, cload * scale]) * poly([1.0, scale / (2 * math.pi * source_pole)])
        forward = gmb1 * push_pull * zero
        denominator = zx_den * out_den + forward
        system = signal.lti(forward.coef[::-1], denominator.coef[::-1])
        times = np.linspace(0.0, 40 * 2 * math.pi * 1e7 / (2 * math.pi * bandwidth), 20001)
        times, response = signal.step(system, T=times)
        response = response / response[-1]
        t20 = float(np.interp(0.2, np.maximum.accumulate(response), times))
        t80 = float(np.interp(0.8, np.maximum.accumulate(response), times))
        return 0.6 * p["vstep"] * scale / (t80 - t20)

    rz_low, rz_high = spec.group("RZ").length
    lengths = grid(rz_low, rz_high, 0.1)
    resistance = lambda length: d.kit.ohm_offset + d.kit.ohm_per_um * length
    fast_enough = [length for length in lengths if loop(resistance(length))[3] >= CORNER_ROOM * bw_least]
    calm_enough = [length for length in lengths if loop(resistance(length))[4] <= peak_most / CORNER_ROOM]
    if fast_enough and calm_enough and fast_enough[0] <= calm_enough[-1]:
        rz_length = round(math.sqrt(fast_enough[0] * calm_enough[-1]), 1)
        rz_note = (f"RZ: between {fast_enough[0]:g} um (bandwidth {CORNER_ROOM:g} x {bw_least / 1e6:g} MHz) and "
                   f"{calm_enough[-1]:g} um (peaking {peak_most / CORNER_ROOM:.1f} dB), their geometric mean")
    else:
        def balance(length):
            _, _, _, bandwidth, peaking = loop(resistance(length))
            return min((bandwidth - CORNER_ROOM * bw_least) / bw_least, (peak_most / CORNER_ROOM - peaking) / peak_most)
        rz_length = max(lengths, key=balance)
        rz_note = ("RZ: no length meets both the bandwidth and the peaking with their room for the corners, "
                   "so the one with the larger of the two shortfalls least")
    rz = resistance(rz_length)
    crossover, pole, damping, bandwidth, peaking = loop(rz)
    cz = ZERO_SPACING / (2 * math.pi * rz * crossover)
    cz_area = cz / d.kit.cgg_inversion
    cz_group = spec.group("CZ")
    cz_fingers, cz_length = None, None
    for fingers in range(cz_group.fingers[0], cz_group.fingers[1] + 1):
        length = cz_area / (fingers * cz_group.finger_width)
        if length <= cz_group.length[1]:
            cz_fingers, cz_length = fingers, round(max(length, cz_group.length[0]), 2)
            break
    if cz_fingers is None:
        cz_fingers, cz_length = cz_group.fingers[1], cz_group.length[1]
    cz = d.kit.cgg_inversion * cz_fingers * cz_group.finger_width * cz_length
    d.note(f"{rz_note}: RZ = {rz / 1e3:.1f} kohm with Cx = {cx * 1e15:.0f} fF (cgg3 {cgg3 * 1e15:.0f} fF, C1 in series with "
           f"cgg9 {cgg9 * 1e15:.0f} fF, drains of M1C and M6 {drains * 1e15:.0f} fF from the probe's junction and overlap per um); crossover "
           f"gm3 gmb1 RZ / (2 pi CL) = {crossover / 1e6:.1f} MHz, pole 1/(2 pi RZ Cx) = {pole / 1e6:.1f} MHz, damping {damping:.2f}; "
           f"CZ = {ZERO_SPACING:g} / (2 pi RZ fc) = {cz * 1e12:.2f} pF at {d.kit.cgg_inversion * 1e15:.2f} fF/um2")

    # M6's length from the rout row at 100 kHz
    rout_most = target(spec, d.rows, "rout", "max")
    omega = 2 * math.pi * p["rout_freq"]
    gm4 = d.devices["M4"].gm

    def rout_of(six):
        rx = 1 / six.gds + equations.cascode_factor(six.gm, six.gmb, 1 / six.gds) / gm4 + 1 / gm4
        zx = 1 / (1 / rx + 1 / (rz + 1 / (1j * omega * cz)))
        return rx, abs(zx), 1 / (gmb1 * gm3 * abs(zx))

    least6 = d.intrinsic_length("M6", gm_id6, vds6, -vgs4)
    length6 = least6
    for length in grid(least6, spec.group("M6").length[1], 0.05):
        trial = d.size("M6", i1, gm_id6, length, vds6, -vgs4)
        length6 = length
        if rout_of(trial)[2] <= rout_most / CORNER_ROOM:
            break
    m6 = d.size("M6", i1, gm_id6, length6, vds6, -vgs4)
    rx, zx, rout = rout_of(m6)
    m8 = d.copy("M8", "M6", ibias, m6.values["vgs"], -vgs4)
    d.note(f"common gate: gm/ID = {gm_id6:g} /V; L6 = {m6.length:g} um, the shortest with rout under "
           f"{rout_most / CORNER_ROOM:.0f} ohm: Rx = ro6 + (gm6 + gmb6) ro6 / gm4 + 1/gm4 = {rx / 1e3:.0f} kohm, "
           f"|Zx| at {p['rout_freq'] / 1e3:g} kHz = {zx / 1e3:.0f} kohm; M8 copies M6, so VDS4 = VGS7")

    # sink cascode and the vbn diode
    vds5 = n5
    length5c = d.intrinsic_length("M5C", gm_id5c, 0.4, -vds5)
    m5c = d.size("M5C", i5, gm_id5c, length5c, vcp - vds5, -vds5)
    vbn = vds5 + m5c.values["vgs"]
    fourteen = d.table("M14")

    def diode_current(length, vgs):
        taken = min(length, longest(fourteen))
        return abs(fourteen.at("id", taken, 0.0, vgs, vgs)) * taken / length

    m14_length = d.shortest_length("M14", lambda length: diode_current(length, vbn) <= i13)
    m14 = d.place("M14", i13, m14_length, d.least_fingers("M14"), vbn, 0.0, 10.0,
                  [f"1 um wide in the hand-sized table, {lut.FINGER_WIDTH:g} um here, the least the spec allows"])
    thirteen = d.table("M13")
    m13_length = d.shortest_length(
        "M13", lambda length: abs(thirteen.at("id", min(length, 2.0), 0.0, vsg10, d.vdd - vbn)) * min(length, 2.0) / length <= i13)
    m13 = d.place("M13", i13, m13_length, d.least_fingers("M13"), d.vdd - vbn, 0.0, 10.0,
                  [f"2.5 um wide in the hand-sized table, {lut.FINGER_WIDTH:g} um here, the least the spec allows"])
    d.note(f"replica sink cascode: gm/ID = {gm_id5c:g} /V, so vbn = VDS5 + VGS5C = {vbn:.3f} V with VDS5 = {vds5:.3f} V, at most VDS12 and with M5C saturated at ss_cold; "
           f"M14 and M13 take {i13 * 1e6:.2f} uA at one finger, so their lengths set it")

    for device in ("M1", "M2", "M1C", "M2C", "M3", "M4", "M5", "M5C", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14",
                   "M15", "M16"):
        d.set_transistor(device)
    d.values["rd.length"] = round(min(max(rd_length, spec.group("RD").length[0]), spec.group("RD").length[1]), 1)
    d.values["rz.length"] = rz_length
    d.values["cz.fingers"] = cz_fingers
    d.values["cz.length"] = cz_length
    d.values["c1.side"] = side
    mr = spec.group("MR")
    d.values["mr.fingers"] = mr.fingers[0]
    d.values["mr.length"] = mr.length[1]
    d.note("MR at its longest length, for the most resistance on its one finger")

    # the rising edge is class AB: x falls as far as M3 needs to turn off (its overdrive), or to M6's headroom where
    # that is less, C1 pushes that fall onto vpa against M9's gate, and M9's current peaks at the raised VSG9; the
    # peak only bounds the edge (review finding T3), so it refuses a load and predicts the row, while the sizes come
    # from the class-A floor above
    def rising(corner, coupling, whole=False):
        headroom = max(0.0, d.vgs_at("M3", vx, corner) - d.vgs_at("M4", vgs4, corner)
                       - d.vdsat_at("M6", m6.values["vdsat"], corner))
        fall = headroom if whole else min(headroom, max(0.0, vx - m3.values["vt"]))
        kick = fall * coupling
        peak = m9.fingers * at_vgs(pull, vsg10 + kick, m10.length, vsd9, 0.0)["id"]
        return fall, kick, peak, (peak - i1 - i2 - i15) / cload

    share = c1 / (c1 + cgg9)
    fall, kick, peak9, rise = rising(DESIGN, share)
    _, _, peak_hot, rise_hot = rising(HOT, share)
    headroom, _, bound9, rise_most = rising(DESIGN, 1.0, whole=True)
    floor_rise = i3 / cload
    d.note(f"rising edge: x falls by M3's overdrive VGS3 - VT3 = {1e3 * fall:.0f} mV, within M6's headroom VGS3 - VGS4 - "
           f"VDSsat6 = {1e3 * headroom:.0f} mV; C1 / (C1 + cgg9) = {share:.2f} of it "
           f"raises VSG9 by {1e3 * kick:.0f} mV, so M9 peaks at {peak9 * 1e6:.1f} uA and (I9,peak - I1 - I2 - I15) / CL = "
           f"{rise / 1e6:.2f} V/us at {DESIGN} ({rise_hot / 1e6:.2f} V/us at {HOT}, {peak_hot * 1e6:.1f} uA); the class-A "
           f"floor (I9 - I1 - I2 - I15) / CL is {floor_rise / 1e6:.2f} V/us")
    if rise_most < slew:
        raise HandError(f"the slew row asks for {slew / 1e6:.2f} V/us, but I9 = {i9 * 1e6:.1f} uA within the iq row's "
                        f"{iq_most * 1e6:.1f} uA peaks at {bound9 * 1e6:.1f} uA even with all of M6's {1e3 * headroom:.0f} mV of headroom "
                        f"on M9's gate, so (I9,peak - I1 - I2 - I15) / CL = {rise_most / 1e6:.2f} V/us with CL = "
                        f"{cload * 1e12:g} pF")

    # predictions at the design corner
    gds12 = d.devices["M12"].gds + d.devices["M16"].gds
    g5 = d.devices["M5"].gds * m5c.gds / (m5c.gm + m5c.gmb + m5c.gds + d.devices["M5"].gds)
    gain = gmb1 / (gmb1 + gds12 + g5)
    fall = step_rate(rz, cz)
    sigma_pair = math.sqrt(2) * a_pair * gm_gmb / math.sqrt(m1.fingers * lut.FINGER_WIDTH * m1.length)
    sigma_sinks = math.sqrt(sum(
        (a_sink * d.devices[device].gm / gmb1) ** 2 / (d.devices[device].fingers * lut.FINGER_WIDTH * d.devices[device].length)
        for device in ("M4", "M5", "M12")))
    sigma = math.hypot(sigma_pair, sigma_sinks)
    predicted = [
        Prediction("gain", gain, "V/V", f"gmb1 / (gmb1 + gds12 + G5) = {gmb1 * 1e6:.2f} / ({gmb1 * 1e6:.2f} + {gds12 * 1e6:.3f} + {g5 * 1e9:.2f}n) uS"),
        Prediction("rout", rout, "ohm", f"1 / (gmb1 gm3 |Zx|), gm3 = {gm3 * 1e6:.0f} uS, |Zx| = {zx / 1e3:.0f} kohm"),
        Prediction("bw", bandwidth / 1e6, "MHz", f"closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), "
                                                 f"fc = {crossover / 1e6:.1f} MHz, "
                                                 f"poles {pole / 1e6:.1f} MHz at x and {source_pole / 1e6:.1f} MHz at M1C's source"),
        Prediction("peaking", peaking, "dB", f"the same closed loop's largest rise, at {loop.peak_at / 1e6:.2f} MHz; damping {damping:.2f} from the x pole alone",
                   f"the hand loop's largest rise sits at {loop.peak_at / 1e6:.1f} MHz, between the zero of RZ and CZ "
                   f"({crossover / ZERO_SPACING / 1e6:.1f} MHz) and the crossover, so it comes from that pole-zero pair, "
                   "which no AC run of Zx has checked; the cause of the difference is not found"),
        Prediction("sr_rise", rise / 1e6, "V/us", f"class-AB peak (I9,peak - I1 - I2 - I15) / CL, I9,peak = "
                                                  f"{peak9 * 1e6:.1f} uA at VSG9 + {1e3 * kick:.0f} mV; class-A floor "
                                                  f"{floor_rise / 1e6:.2f} V/us"),
        Prediction("sr_fall", fall / 1e6, "V/us", f"class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response",
                   "the falling edge is large-signal: x rises until M3 sinks the load's current, past the linear loop's "
                   "drive, and the hand bandwidth under which the step response is taken runs low"),
        Prediction("iq", iq * 1e6, "uA", f"ibias + I10 + I13 + I9 = {ibias * 1e6:.1f} + {i10 * 1e6:.1f} + {i13 * 1e6:.2f} + {i9 * 1e6:.1f}"),
        Prediction("offset", sigma * 1e3, "mV", f"mismatch sigma: pair {sigma_pair * 1e3:.2f} mV, sinks {sigma_sinks * 1e3:.2f} mV, "
                                                f"against {OFFSET_SIGMA * 1e3:.1f} mV total",
                   "the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they "
                   "are not compared; the mismatch estimate of lofvf.mismatch, not this figure, is set against the kit's samples"),
    ]
    hot = {"sr_rise": rise_hot / 1e6, "level_shift": rd * i15, "level_shift_needed": needed, "rd": rd, "i15": i15}
    return snapped(spec, d.values), Hand(predicted, d.working, d.devices, hot)


def shift_current(table, current, fingers, vgs, length, vds):
    """A finger of M2 with its drain on its gate: M2's current per finger, raised from VSD2 to VSD = VSG2."""
    return current / fingers * at_vgs(table, vgs, length, vgs, 0.0)["id"] / at_vgs(table, vgs, length, vds, 0.0)["id"]


def snapped(spec, raw):
    values = {}
    for variable in spec.variables():
        if variable.name not in raw:
            raise HandError(f"the hand start gives no value for {variable.name}")
        values[variable.name] = variable.snapped(raw[variable.name])
    return values


# predicted against simulated

FIGURES = {
    "gain": ("ac", "gain"), "rout": ("ac", "rout_ohm"), "bw": ("ac", "bw_mhz"), "peaking": ("ac", "peaking_db"),
    "sr_rise": ("slew", "sr_rise"), "sr_fall": ("slew", "sr_fall"), "iq": ("dc", "iq_ua"), "offset": ("dc", "offset_mv"),
}


def sized_netlist(netlist, parameters, path):
    """The schematic netlist with the start's sizes, for the saturation check."""
    from lofvf import evaluator

    text, sizes = evaluator.parametrise(netlist)
    known = {size.name: size.key for size in sizes}
    lines = []
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0][len(".param "):] if line.startswith(".param ") else None
        if name in parameters:
            line = f".param {name}={evaluator.number(parameters[name], known[name])}"
        lines.append(line)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def comparison(predicted, figures, corners):
    header = "| row | hand | " + " | ".join(corners) + " | simulated over hand |"
    lines = [header, "|" + "---|" * (len(corners) + 3)]
    for item in predicted:
        bench, name = FIGURES[item.row]
        values = [figures.get(corner, {}).get(bench, {}).get(name) for corner in corners]
        cells = ["failed" if value is None else f"{value:.4g}" for value in values]
        if item.row == "offset":
            spread = "sigma against systematic, no ratio"
        elif any(value is None for value in values) or item.value == 0:
            spread = "n/a"
        else:
            ratios = [value / item.value for value in values]
            spread = f"{min(ratios):.2f} to {max(ratios):.2f}"
        lines.append(f"| {item.row} ({item.unit}) | {item.value:.4g} | " + " | ".join(cells) + f" | {spread} |")
    return "\n".join(lines)


def main(argv=None):
    from lofvf import evaluator, saturation, sizing

    parser = argparse.ArgumentParser(prog="python -m lofvf.hand")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--spec", default="specs/fvf_follower.toml")
    parser.add_argument("--netlist")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/hand")
    parser.add_argument("--record")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        loaded = specs.load(args.spec, args.kit, configuration=args.configuration)
        configuration = config.load(args.configuration)
        values, hand = start(loaded, tables(loaded), configuration, folder=Path(args.folder) / "probe")
        computed = time.perf_counter() - started
        print(hand.table())
        parameters = sizing.parameters(loaded.sizes(values))
        with evaluator.Evaluator(short, configuration, netlist, Path(args.folder) / "evaluator", args.jobs) as runner:
            corners = list(runner.corners)
            result = runner.evaluate(parameters)
        simulated = time.perf_counter() - started - computed
        path = sized_netlist(netlist, parameters, Path(args.folder) / "fvf_follower.spice")
        roles = saturation.read_roles(f"design/{short}/roles.toml")
        options = config.spice_options(configuration)
        checked = [
            (corner.name, saturation.measure(short, corner, path, roles, Path(args.folder) / "saturation" / corner.name, options))
            for corner in config.corners(configuration)
        ]
    except (kits.KitError, specs.SpecError, HandError, config.ConfigError, evaluator.EvaluatorError,
            saturation.SaturationError, ngspice.NgspiceError, OSError) as error:
        print(f"hand: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    total = time.perf_counter() - started

    table = comparison(hand.predicted, result.figures, corners)
    short_of = [(corner, item) for corner, margins in checked for item in margins if item.margin < 0]
    print()
    print(table)
    print()
    print(saturation.table(checked))
    for corner, benches in result.failures.items():
        for bench, message in benches.items():
            print(f"{corner} {bench}: {message}")
    for corner, item in short_of:
        print(f"{corner}: {item.device} out of saturation by {-1000 * item.margin:.1f} mV")
    print(f"hand: {computed:.1f} s to compute, {simulated:.1f} s to simulate, {total:.1f} s in all")
    if args.record:
        command = "python -m lofvf.hand " + " ".join(argv if argv is not None else sys.argv[1:])
        record(args.record, command, loaded, values, hand, table, checked, result, (computed, simulated, total))
    return 1 if result.failed else 0


def record(path, command, spec, values, hand, table, checked, result, seconds):
    lines = [
        "# Hand start on sky130",
        "",
        f"`{command}` computed the start in {seconds[0]:.1f} s, simulated it at every corner of the configuration in "
        f"{seconds[1]:.1f} s and ran the saturation check, {seconds[2]:.1f} s in all. The hand figures are worked at "
        f"{DESIGN}; the simulated ones are the schematic netlist's with the start's sizes.",
        "",
        "## Values",
        "",
        "| variable | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:g} |" for name, value in values.items()]
    lines += ["", "## Rules", "",
              "- Lengths past a table's longest keep that table's gm/ID, VGS and VDSsat, with ID and the conductances "
              "per finger scaled as the longest length over L; `make lut` was not extended.",
              "- The VGS shift and VDSsat ratio of each model at ff_hot, ss_cold and fs_hot come from one ngspice operating point "
              "per model and corner at the density of gm/ID = 12 /V, L = 1 um, against its table; the junction and "
              "overlap capacitance per um, cgg per um2 and the resistance of res_high_po_0p35 come from the same probe "
              "at tt_low.",
              "- Pelgrom coefficients are the kit's sw_mm_vth0 values, passed in as a parameter until the mismatch "
              "module reads them.",
              "- A device whose wanted size the spec cannot reach takes the nearest count it allows, and says so in "
              f"its notes: M13 and M14 at one {lut.FINGER_WIDTH:g} um finger (2.5 um and 1 um wide in the hand-sized "
              "table), the cascodes and M6 at their most fingers, and every table-sized device on the tables' finger "
              "width.",
              "- The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, "
              "so the two are not compared as a ratio.",
              ""]
    lines += ["## Predicted and simulated", "", table, ""]
    if result.failures:
        lines += ["Failed benches:", ""]
        lines += [f"- {corner} {bench}: {message}" for corner, benches in result.failures.items() for bench, message in benches.items()]
        lines.append("")
    lines += ["## Saturation", "", "| corner | device | role | VDS (V) | VDSsat (V) | margin (mV) |", "|---|---|---|---|---|---|"]
    for corner, margins in checked:
        for item in margins:
            if item.margin < 0.03:
                lines.append(f"| {corner} | {item.device} | {item.role} | {abs(item.vds):.3f} | {abs(item.vdsat):.3f} | {1000 * item.margin:+.0f} |")
    lines += ["", "Devices with 30 mV of margin or more at every corner are left out of the table above.", "",
              "## Working", "", "```", hand.table(), "```", ""]
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
