import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lofvf.kit import bins, config, kits
from lofvf.layout import sky130 as sky130_layout

CELL = "fvf_follower"

# signal, bias and cascode devices are sized from the tables and held to saturation
SATURATED = ("signal", "bias")
TABLE_ROLES = SATURATED + ("cascode",)
MOS_ROLES = TABLE_ROLES + ("mos_capacitor", "pseudo_resistor")
ROLES = MOS_ROLES + ("resistor", "capacitor")
EXCLUDED = {
    "mos_capacitor": "MOS capacitor, held to its inversion rather than to saturation",
    "pseudo_resistor": "pseudo-resistor, held to a resistance window rather than to saturation",
}
OBJECTIVES = ("iq", "area")

GROUP_KEYS = {"role", "devices", "ratio", "shared", "kits"}
KIT_KEYS = {
    "transistor": {"model", "finger_width", "fingers", "length", "units", "devices", "overdrive", "resistance"},
    "resistor": {"model", "length", "devices"},
    "capacitor": {"model", "side", "devices"},
}

# transistor lengths and finger widths sit on a 10 nm grid
LENGTH_STEP = 0.01
GRID_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Passive:
    kind: str
    low: float
    high: float
    step: float


# least and most resistor length or capacitor side in um, with the step they are chosen on;
# every length on a 0.1 um step from 1 to 70 um splits into the equal segments of the sky130 layout
PASSIVES = {
    "sky130": {
        "res_high_po_0p35": Passive("resistor", 1.0, 70.0, 0.1),
        "cap_mim_m3_1": Passive("capacitor", *sky130_layout.MIM_SIDE, 0.1),
    },
    "sg13g2": {
        "rhigh": Passive("resistor", 0.96, 1000.0, 0.01),
        "rppd": Passive("resistor", 0.96, 1000.0, 0.01),
        "cap_cmim": Passive("capacitor", 1.14, 1000.0, 0.01),
    },
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    # model bin edges in um that a length must keep clear of
    edges: tuple = ()

    def snapped(self, raw):
        """The nearest value within the bounds, on the step and clear of every bin edge."""
        value = min(max(float(raw), self.low), self.high)
        steps = round((value - self.low) / self.step)
        value = min(self.low + steps * self.step, self.high)
        if self.step == 1:
            return int(round(value))
        value = round(value, 6)
        moved = bins.clear(value, self.edges, self.step, self.low, self.high)
        if moved is None:
            raise SpecError(f"{self.name} has no value on its step clear of the bin edges near {value:g} um")
        return moved


def snapped(variables, raw):
    """The nearest value of every variable to a raw one, each by Variable.snapped."""
    values = {}
    for variable in variables:
        if variable.name not in raw:
            raise SpecError(f"no value is given for {variable.name}")
        values[variable.name] = variable.snapped(raw[variable.name])
    return values


@dataclass
class Group:
    name: str
    role: str
    devices: tuple
    ratio: dict
    shared: bool
    models: dict
    finger_width: float | None = None
    fingers: tuple | None = None
    length: tuple | None = None
    side: tuple | None = None
    units: dict = field(default_factory=dict)
    overdrive: float | None = None
    resistance: tuple | None = None
    # the shared group whose length variable this group takes, in place of its own
    length_of: str | None = None

    @property
    def kind(self):
        return self.role if self.role in ("resistor", "capacitor") else "transistor"

    def multiple(self, device):
        """A device's finger count over the group's fingers per unit: its units times its ratio."""
        return self.units[device] * self.ratio.get(device, 1)


@dataclass
class Spec:
    path: Path
    kit: str
    objective: str
    margins: dict
    groups: list
    rows: dict
    corners: list
    locked: tuple = ()
    # rank: the stretch items rank before the objective; print: they are judged and printed but leave the cost alone
    stretch: str = "rank"
    # cross-checks that could not be made, each with its reason
    unchecked: tuple = ()

    @property
    def objective_key(self):
        """The objective as a study keeps it, with the stretch items' weight where they leave the cost alone."""
        return self.objective if self.stretch == "rank" else f"{self.objective}, stretch printed"

    def group(self, device):
        for group in self.groups:
            if device in group.devices:
                return group
        raise SpecError(f"no group holds {device}")

    def role(self, device):
        return self.group(device).role

    def kinds(self):
        """Every device with its kind, as the sizes file takes it."""
        return {device: group.kind for group in self.groups for device in group.devices}

    def length_edges(self, group, devices):
        """Bin edges of every model that takes this length, the groups that borrow it included."""
        models = {group.models[device] for device in devices}
        if group.shared:
            for other in self.groups:
                if other.length_of == group.name:
                    models.update(other.models.values())
        return tuple(sorted({edge for model in models for edge in bins.read(self.kit, model).lengths}))

    def variables(self):
        found = []
        for group in self.groups:
            scopes = [group.name] if group.shared else [f"{group.name}.{device}" for device in group.devices]
            for scope in scopes:
                if group.kind == "transistor":
                    found.append(Variable(f"{scope}.fingers", *group.fingers, 1))
                    if group.length_of is None:
                        devices = group.devices if group.shared else (scope.split(".", 1)[1],)
                        found.append(Variable(f"{scope}.length", *group.length, LENGTH_STEP,
                                              self.length_edges(group, devices)))
                elif group.kind == "resistor":
                    found.append(Variable(f"{scope}.length", *group.length, passive(self.kit, group, group.devices[0]).step))
                else:
                    found.append(Variable(f"{scope}.side", *group.side, passive(self.kit, group, group.devices[0]).step))
        return found

    def sizes(self, values):
        """Device sizes in um for one value of every variable, as the sizes file holds them."""
        known = {variable.name: variable for variable in self.variables()}
        unknown = sorted(set(values) - set(known))
        missing = sorted(set(known) - set(values))
        if unknown:
            raise SpecError(f"no variable is named {', '.join(unknown)}")
        if missing:
            raise SpecError(f"the values lack {', '.join(missing)}")
        for name, variable in known.items():
            value = values[name]
            if not (variable.low - GRID_TOLERANCE <= value <= variable.high + GRID_TOLERANCE):
                raise SpecError(f"{name} = {value:g} is outside its bounds {variable.low:g} to {variable.high:g}")
            if variable.step == 1 and value != int(value):
                raise SpecError(f"{name} = {value:g} is not a whole number of fingers")
            edge = bins.nearest(value, variable.edges)
            if edge is not None:
                raise SpecError(f"{name} = {value:g} um lies within {1000 * bins.MARGIN:.0f} nm of the {edge:g} um bin edge "
                                f"of its model")

        sizes = {}
        for group in self.groups:
            for device in group.devices:
                scope = group.name if group.shared else f"{group.name}.{device}"
                if group.kind == "transistor":
                    fingers = int(values[f"{scope}.fingers"]) * group.multiple(device)
                    length = values[f"{group.length_of or scope}.length"]
                    sizes[device] = {"W": fingers * group.finger_width, "L": length, "nf": fingers}
                elif group.kind == "resistor":
                    sizes[device] = {"L": values[f"{scope}.length"]}
                else:
                    side = values[f"{scope}.side"]
                    sizes[device] = {"W": side, "L": side}
        return sizes

    def values(self, sizes):
        """The value of every variable that gives these device sizes, refused where no value gives them."""
        values = {}

        def taken(name, value, device):
            if name in values and abs(values[name] - value) > GRID_TOLERANCE:
                raise SpecError(f"{device} gives {name} = {value:g}, another device of its group {values[name]:g}")
            values[name] = value

        for group in self.groups:
            for device in group.devices:
                if device not in sizes:
                    raise SpecError(f"the sizes lack {device}")
                size = sizes[device]
                scope = group.name if group.shared else f"{group.name}.{device}"
                if group.kind == "transistor":
                    per = group.multiple(device)
                    if size["nf"] % per:
                        raise SpecError(f"{device} has {size['nf']} fingers, no whole number of its {per} per unit")
                    if abs(size["W"] - size["nf"] * group.finger_width) > GRID_TOLERANCE:
                        raise SpecError(f"{device} is {size['W']:g} um wide, not {size['nf']} fingers of "
                                        f"{group.finger_width:g} um")
                    taken(f"{scope}.fingers", size["nf"] // per, device)
                    taken(f"{group.length_of or scope}.length", size["L"], device)
                elif group.kind == "resistor":
                    taken(f"{scope}.length", size["L"], device)
                else:
                    if abs(size["W"] - size["L"]) > GRID_TOLERANCE:
                        raise SpecError(f"{device} is {size['W']:g} by {size['L']:g} um, not square")
                    taken(f"{scope}.side", size["W"], device)
        extra = sorted(set(sizes) - set(self.kinds()))
        if extra:
            raise SpecError(f"the sizes hold {', '.join(extra)}, which no group names")
        # bounds and steps, by the same check that sizes() makes
        self.sizes(values)
        return values

    def target(self, row):
        """The row's limits with the spec's margin taken off, as (least, most), None where unbounded."""
        if row not in self.rows:
            raise SpecError(f"no row named {row}")
        return tightened(self.rows[row], self.margins.get(row, 0.0))


def tightened(row, margin):
    low, high = row.get("min"), row.get("max")
    low = None if low is None else low + margin * abs(low)
    high = None if high is None else high - margin * abs(high)
    return low, high


def fail(path, message):
    raise SpecError(f"{path}: {message}")


def parse(path):
    try:
        return config.read_toml(path)
    except config.ConfigError as error:
        raise SpecError(str(error)) from None


def check_structure(path, data):
    short_names = {kit.short for kit in kits.KITS.values()}
    for key in data:
        if key not in {"objective", "margins", "group"} | short_names:
            fail(path, f"unknown section {key}")
    if data.get("objective") not in OBJECTIVES:
        fail(path, f"objective must be one of {', '.join(OBJECTIVES)}, not {data.get('objective')!r}")
    margins = data.get("margins", {})
    if not isinstance(margins, dict):
        fail(path, "margins must be a table of rows")
    for row, margin in margins.items():
        if not is_number(margin) or not 0 <= margin < 1:
            fail(path, f"the margin of {row} must be a fraction from 0 up to 1, not {margin!r}")

    groups = data.get("group")
    if not isinstance(groups, dict) or not groups:
        fail(path, "no [group.*] table")
    for name, group in groups.items():
        where = f"group {name}"
        if not isinstance(group, dict):
            fail(path, f"{where} must be a table")
        extra = sorted(set(group) - GROUP_KEYS)
        if extra:
            fail(path, f"{where} has unknown key {extra[0]}")
        if group.get("role") not in ROLES:
            fail(path, f"{where} has role {group.get('role')!r}, the roles are {', '.join(ROLES)}")
        devices = group.get("devices")
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) and device for device in devices):
            fail(path, f"{where} needs a list of devices")
        if len(devices) != len(set(devices)):
            fail(path, f"{where} names a device twice")
        ratio = group.get("ratio", {})
        if not isinstance(ratio, dict):
            fail(path, f"{where} has a ratio that is not a table of devices")
        for device, value in ratio.items():
            if device not in devices:
                fail(path, f"{where} gives a ratio for {device}, which is not one of its devices")
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                fail(path, f"{where} gives {device} a ratio of {value!r}, not a whole number from 1")
        if ratio and group["role"] not in MOS_ROLES:
            fail(path, f"{where} is a {group['role']}, which takes no ratio")
        if not isinstance(group.get("shared", True), bool):
            fail(path, f"{where} has shared = {group['shared']!r}, not true or false")
        only = group.get("kits", list(short_names))
        if not isinstance(only, list) or not only or not all(kit in short_names for kit in only):
            fail(path, f"{where} has kits = {only!r}, not a list of the kits {', '.join(sorted(short_names))}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def bounds(path, where, value, name, whole=False):
    if not (isinstance(value, list) and len(value) == 2 and all(is_number(item) for item in value)):
        fail(path, f"{where} needs {name} = [least, most]")
    low, high = value
    if whole and not all(isinstance(item, int) for item in value):
        fail(path, f"{where} has {name} = {value}, which are not whole numbers of fingers")
    if low <= 0:
        fail(path, f"{where} has {name} = {value}, which must stay above zero")
    if low > high:
        fail(path, f"{where} has {name} = {value}, which runs downwards")
    return float(low) if not whole else low, float(high) if not whole else high


def on_grid(value, step):
    return abs(value / step - round(value / step)) < GRID_TOLERANCE


def resolve(path, data, short):
    tables = data.get(short)
    if tables is None:
        fail(path, f"no [{short}.*] tables for the kit")
    if not isinstance(tables, dict):
        fail(path, f"{short} must hold one table per group")
    unknown = sorted(set(tables) - set(data["group"]))
    if unknown:
        fail(path, f"[{short}.{unknown[0]}] names an unknown group")

    groups = []
    for name, entry in data["group"].items():
        where = f"group {name} on {short}"
        table = tables.get(name)
        if short not in entry.get("kits", [short]):
            if table is not None:
                fail(path, f"[{short}.{name}] sizes group {name}, which its kits leave off {short}")
            continue
        if not isinstance(table, dict):
            fail(path, f"{where} has no [{short}.{name}] table")
        role = entry["role"]
        kind = role if role in ("resistor", "capacitor") else "transistor"
        extra = sorted(set(table) - KIT_KEYS[kind])
        if extra:
            if extra[0] == "nf" and kind == "transistor":
                fail(path, f"{where} bounds nf, but a group bounds fingers per unit and the layout fixes the unit count")
            fail(path, f"{where} has unknown key {extra[0]}")

        devices = table.get("devices", entry["devices"])
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
            fail(path, f"{where} needs a list of devices")
        model = table.get("model")
        if isinstance(model, str):
            models = {device: model for device in devices}
        elif isinstance(model, dict) and set(model) == set(devices) and all(isinstance(item, str) for item in model.values()):
            models = dict(model)
        else:
            fail(path, f"{where} needs one model, or a table with the model of each of {', '.join(devices)}")
        group = Group(name, role, tuple(devices), dict(entry.get("ratio", {})), entry.get("shared", True), models)

        if kind == "transistor":
            width = table.get("finger_width")
            if not is_number(width) or width <= 0:
                fail(path, f"{where} needs a finger_width in um")
            group.finger_width = float(width)
            group.fingers = bounds(path, where, table.get("fingers"), "fingers", whole=True)
            if isinstance(table.get("length"), str):
                group.length_of = table["length"]
            else:
                group.length = bounds(path, where, table.get("length"), "length")
            units = table.get("units")
            if units is not None and (not isinstance(units, int) or isinstance(units, bool) or units < 1):
                fail(path, f"{where} has units = {units!r}, not a whole number from 1")
            group.units = {device: units for device in devices} if units is not None else {}
            held(path, where, group, table)
        elif kind == "resistor":
            group.length = bounds(path, where, table.get("length"), "length")
        else:
            group.side = bounds(path, where, table.get("side"), "side")
        groups.append(group)

    named = [device for group in groups for device in group.devices]
    repeated = sorted({device for device in named if named.count(device) > 1})
    if repeated:
        fail(path, f"{repeated[0]} is in two groups on {short}")
    tie_lengths(path, groups, short)
    return groups


def tie_lengths(path, groups, short):
    """A group whose length names another group takes that group's length variable and bounds."""
    by_name = {group.name: group for group in groups}
    for group in groups:
        if group.length_of is None:
            continue
        where = f"group {group.name} on {short}"
        other = by_name.get(group.length_of)
        if other is None or other.kind != "transistor":
            fail(path, f"{where} takes the length of {group.length_of}, which is no transistor group")
        if other.length_of is not None:
            fail(path, f"{where} takes the length of {other.name}, which takes its own from {other.length_of}")
        if not other.shared:
            fail(path, f"{where} takes the length of {other.name}, whose devices have a length each")
        group.length = other.length


def held(path, where, group, table):
    """A MOS capacitor's least overdrive in V and a pseudo-resistor's window in ohm; no other role takes them."""
    overdrive = table.get("overdrive")
    resistance = table.get("resistance")
    if group.role == "mos_capacitor":
        if not is_number(overdrive) or overdrive <= 0:
            fail(path, f"{where} is a MOS capacitor and needs overdrive, the least |VGS| - |VTH| in V that holds it in inversion")
        group.overdrive = float(overdrive)
    elif overdrive is not None:
        fail(path, f"{where} is a {group.role}, which takes no overdrive")
    if group.role == "pseudo_resistor":
        group.resistance = bounds(path, where, resistance, "resistance")
    elif resistance is not None:
        fail(path, f"{where} is a {group.role}, which takes no resistance window")


def passive(short, group, device):
    return PASSIVES[short][group.models[device]]


def check_rows(path, spec_data, configuration, configuration_path):
    rows = {}
    for row in configuration.get("spec", []):
        if not isinstance(row, dict) or "name" not in row:
            fail(path, f"{configuration_path} has a row without a name")
        rows[row["name"]] = row
    margins = {row: float(margin) for row, margin in spec_data.get("margins", {}).items()}
    for row, margin in margins.items():
        if row not in rows:
            fail(path, f"a margin is given on row {row}, which {configuration_path} lacks (its rows are {', '.join(rows)})")
        limits = [rows[row].get(key) for key in ("min", "max") if rows[row].get(key) is not None]
        if margin > 0 and any(limit == 0 for limit in limits):
            fail(path, f"row {row} has a limit of zero, so a margin given as a share of it means nothing")
        low, high = tightened(rows[row], margin)
        if low is not None and high is not None and low > high:
            fail(path, f"a margin of {margin:g} on row {row} leaves no value between its limits")
        if rows[row].get("unit") == "fraction" and low is not None and low > 1:
            fail(path, f"a margin of {margin:g} on row {row} asks for a share of {low:.4g}, above 1")
    if spec_data["objective"] == "iq" and "iq" not in rows:
        fail(path, f"the objective is iq, which {configuration_path} has no row for")
    return rows, margins


def load(path, kit, root=".", netlist=None, configuration=None):
    path = Path(path)
    data = parse(path if path.is_absolute() else Path(root) / path)
    return validate(data, path, kit, root, netlist, configuration)


def validate(data, path, kit, root=".", netlist=None, configuration=None):
    """The spec for one kit, checked against the kit, its tables, the schematic, the layout and the configuration."""
    try:
        short = kits.short(kit)
    except kits.KitError as error:
        raise SpecError(str(error)) from None
    root = Path(root)
    path = Path(path)
    # the cross-checks read this module's tables, so they are imported here
    from lofvf.spec import cross_checks

    check_structure(path, data)
    groups = resolve(path, data, short)
    cross_checks.check_ranges(path, groups, short, root)
    cross_checks.check_netlist(path, groups, short, netlist or root / "build" / "netlist" / short / f"{CELL}.spice")
    unchecked = cross_checks.check_layout(path, groups, short)

    configuration = configuration or Path("signoff") / f"fvf_{short}.toml"
    try:
        loaded = config.load(configuration, root=root)
        corners = config.corners(loaded)
        locked = config.included_corners(configuration, root=root)
    except config.ConfigError as error:
        fail(path, str(error))
    rows, margins = check_rows(path, data, loaded, configuration)
    return Spec(path, short, data["objective"], margins, groups, rows, corners, locked, unchecked=tuple(unchecked))


def check_supplies(spec, vdd, vdd_low):
    supplies = sorted({corner.vdd for corner in spec.corners})
    if len(supplies) != 2 or abs(supplies[0] - vdd_low) > 1e-9 or abs(supplies[1] - vdd) > 1e-9:
        said = " and ".join(f"{value:g}" for value in supplies)
        raise SpecError(f"--vdd {vdd:g} and --vdd-low {vdd_low:g} are not the nominal and low supplies of the configuration's corners, {said} V")


def roles_text(spec):
    transistors = [(device, group.role) for group in spec.groups if group.kind == "transistor" for device in group.devices]
    saturated = [device for device, role in transistors if role in SATURATED]
    cascode = [device for device, role in transistors if role == "cascode"]
    lines = [
        f"# generated by make roles (python -m lofvf.spec.sizing_spec) from the groups of {spec.path.as_posix()}",
        "# saturated and cascode devices are held to |VDS| >= |VDSsat|, cascodes with 50 mV more",
        "saturated = [" + ", ".join(f'"{device}"' for device in saturated) + "]",
        "cascode = [" + ", ".join(f'"{device}"' for device in cascode) + "]",
        "",
        "[excluded]",
    ]
    lines += [f'{device} = "{EXCLUDED[role]}"' for device, role in transistors if role in EXCLUDED]
    capacitors = [(device, group) for group in spec.groups if group.role == "mos_capacitor" for device in group.devices]
    resistors = [(device, group) for group in spec.groups if group.role == "pseudo_resistor" for device in group.devices]
    if capacitors:
        lines += ["", "# least |VGS| - |VTH| in V, read by lofvf.checks.held", "[inversion]"]
        lines += [f"{device} = {group.overdrive:g}" for device, group in capacitors]
    if resistors:
        lines += ["", "# least and most 1/gds in ohm, read by lofvf.checks.held", "[window]"]
        lines += [f"{device} = [{group.resistance[0]:g}, {group.resistance[1]:g}]" for device, group in resistors]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.spec.sizing_spec")
    parser.add_argument("spec")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--roles", help="write the roles of the kit's transistors to this file")
    args = parser.parse_args(argv)

    # run as a script this module is __main__, and the cross-checks raise the imported module's error
    from lofvf.spec import sizing_spec

    try:
        spec = sizing_spec.load(args.spec, args.kit)
    except sizing_spec.SpecError as error:
        print(f"spec: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    if args.roles:
        Path(args.roles).write_text(sizing_spec.roles_text(spec))
    variables = spec.variables()
    free = sum(variable.low < variable.high for variable in variables)
    print(f"{args.spec}: {len(spec.groups)} groups, {free} free variables of {len(variables)} on {spec.kit}")
    for note in spec.unchecked:
        print(f"{args.spec}: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
