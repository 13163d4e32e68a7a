import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lofvf.spec import sizing_spec
from lofvf.tables import lut

# corners the start is worked at: the design point, and the two that bound the headroom
DESIGN = "tt_low"
FAST = "ff_hot"
SLOW = "ss_cold"
# the hot corner at the low supply, where the replica's headroom binds as it does at ff_hot; a configuration
# without it names its own to the designer
HOT = "fs_hot"

# devices outside the gain row take the shortest length with this gm/gds
INTRINSIC_GAIN = 30.0
# cascodes run at this share of the peak gm/ID, for a small VDSsat at a sane width
CASCODE_SHARE = 0.8


class HandError(ValueError):
    pass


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


# the devices as the hand start sizes them

class Designer:
    def __init__(self, spec, tables, params, rows, kit, vdd, hot=HOT):
        self.spec = spec
        self.tables = tables
        self.params = params
        self.rows = rows
        self.kit = kit
        self.vdd = vdd
        self.hot = hot
        self.devices = {}
        self.values = {}
        self.working = []

    def model(self, device):
        return self.spec.group(device).models[device]

    def table(self, device):
        return self.tables[self.model(device)]

    def target(self, row, key):
        """A row's limit with the spec's margin taken off."""
        low, high = sizing_spec.tightened(self.rows[row], self.spec.margins.get(row, 0.0))
        return low if key == "min" else high

    def vgs_at(self, device, vgs, corner, gm_id=None):
        """VGS at a corner; with the device's gm/ID, by the probe's shift at that density."""
        return vgs + self.kit.shift_at(self.model(device), corner, gm_id)

    def vdsat_at(self, device, vdsat, corner, gm_id=None):
        return vdsat * self.kit.ratio_at(self.model(device), corner, gm_id)

    def scope(self, device):
        group = self.spec.group(device)
        return group.name if group.shared else f"{group.name}.{device}"

    def multiple(self, device):
        return self.spec.group(device).multiple(device)

    def fingers_of(self, device, nf):
        """Fingers per unit nearest a whole-device count, inside the group's bounds."""
        per = self.multiple(device)
        low, high = self.spec.group(device).fingers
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
        per = self.multiple(device)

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
        return self.place(device, current, length, nf, vds, vbs, notes)

    def place(self, device, current, length, nf, vds, vbs, notes=()):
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
        return self.spec.group(device).fingers[1] * self.multiple(device)

    def least_fingers(self, device):
        return self.spec.group(device).fingers[0] * self.multiple(device)

    def copy(self, device, source, current, vds, vbs):
        """A device of the source's group, or a mirror drawn as its unit, at the source's fingers per unit and length."""
        original = self.devices[source]
        fingers = original.fingers // self.multiple(source) * self.multiple(device)
        return self.place(device, current, original.length, fingers, vds, vbs)

    def shortest_length(self, device, condition):
        """The shortest length on a 0.01 um step that meets a condition that longer lengths keep, or the group's longest."""
        table = self.table(device)
        least, most = self.length_bounds(device)
        least = max(least, shortest(table))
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
        _, high = gm_id_range(self.table(device), length, vds, vbs)
        return round(CASCODE_SHARE * high, 1)

    def set_transistor(self, device):
        sized = self.devices[device]
        scope = self.scope(device)
        self.values[f"{scope}.fingers"] = sized.fingers // self.multiple(device)
        self.values[f"{scope}.length"] = sized.length

    def note(self, text):
        self.working.append(text)
