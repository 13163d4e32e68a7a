from pathlib import Path

from lofvf.kit import bins, kits
from lofvf.layout import LayoutError, drawer
from lofvf.layout import netlist as spice
from lofvf.spec.sizing_spec import CELL, GRID_TOLERANCE, LENGTH_STEP, PASSIVES, TABLE_ROLES, fail, on_grid
from lofvf.tables import lut

# kits whose layout generator is not written yet, so the units come from the spec alone
UNDRAWN = {"sg13g2": "the ihp-sg13g2 layout is not drawn yet"}


def check_ranges(path, groups, short, root):
    transistors = lut.DEVICES[short]
    passives = PASSIVES[short]
    for group in groups:
        where = f"group {group.name} on {short}"
        known = transistors if group.kind == "transistor" else [name for name, item in passives.items() if item.kind == group.kind]
        for model in group.models.values():
            if model not in known:
                fail(path, f"{where} names model {model}, which is no {group.kind} of {short} ({', '.join(known)})")

        if group.kind == "transistor":
            check_transistors(path, where, group, short, root)
        else:
            model = next(iter(group.models.values()))
            item = passives[model]
            low, high = group.length if group.kind == "resistor" else group.side
            name = "length" if group.kind == "resistor" else "side"
            if len(set(group.models.values())) > 1:
                fail(path, f"{where} mixes models, which cannot share one {name}")
            if low < item.low - GRID_TOLERANCE:
                fail(path, f"{where} has a least {name} of {low:g} um, under the {item.low:g} um of {model}")
            if high > item.high + GRID_TOLERANCE:
                fail(path, f"{where} has a most {name} of {high:g} um, over the {item.high:g} um of {model}")
            for value in (low, high):
                if not on_grid(value, item.step):
                    fail(path, f"{where} has a {name} bound of {value:g} um, off the {item.step:g} um step of {model}")


def check_transistors(path, where, group, short, root):
    transistors = lut.DEVICES[short]
    low, high = group.length

    # the strictest model of the group decides, whatever the order of its devices
    shortest = max(group.devices, key=lambda device: (transistors[group.models[device]].min_length, device))
    longest = min(group.devices, key=lambda device: (transistors[group.models[device]].max_length, device))
    narrowest = max(group.devices, key=lambda device: (transistors[group.models[device]].min_width, device))
    least = transistors[group.models[shortest]].min_length
    most = transistors[group.models[longest]].max_length
    if low < least - GRID_TOLERANCE:
        fail(path, f"{where} has a least length of {low:g} um, under the {least:g} um of {group.models[shortest]} ({shortest})")
    if high > most + GRID_TOLERANCE:
        fail(path, f"{where} has a most length of {high:g} um, over the {most:g} um of {group.models[longest]} ({longest})")
    for value in (low, high):
        if not on_grid(value, LENGTH_STEP):
            fail(path, f"{where} has a length bound of {value:g} um, off the {LENGTH_STEP:g} um step")
    narrow = transistors[group.models[narrowest]].min_width
    if group.finger_width < narrow - GRID_TOLERANCE:
        fail(path, f"{where} has {group.finger_width:g} um fingers, under the {narrow:g} um of {group.models[narrowest]} ({narrowest})")
    if not on_grid(group.finger_width, LENGTH_STEP):
        fail(path, f"{where} has {group.finger_width:g} um fingers, off the {LENGTH_STEP:g} um grid that fingers are drawn on")

    # a size on a bin edge falls in either bin by rounding, so the bounds and fingers keep clear of every edge
    for model in sorted(set(group.models.values())):
        try:
            model_bins = bins.read(short, model)
        except (bins.BinError, OSError) as error:
            fail(path, f"{where} cannot read the bins of {model}: {error}")
        edge = model_bins.width_edge(group.finger_width)
        if edge is not None:
            fail(path, f"{where} has {group.finger_width:g} um fingers, within {1000 * bins.MARGIN:.0f} nm of the "
                       f"{edge:g} um bin edge of {model}")
        for value in (low, high):
            edge = model_bins.length_edge(value)
            if edge is not None:
                fail(path, f"{where} has a length bound of {value:g} um, within {1000 * bins.MARGIN:.0f} nm of the "
                           f"{edge:g} um bin edge of {model}")

    # sky130 is binned in W, so a device that is sized from the tables keeps their finger width
    if group.role not in TABLE_ROLES:
        return
    for model in sorted(set(group.models.values())):
        table = Path(root) / lut.path(short, model)
        if not table.is_file():
            fail(path, f"{where} needs the table {lut.path(short, model)}, which is not built; run make lut")
        try:
            taken = float(lut.meta(table)["finger_width_um"])
        except (lut.LutError, KeyError, TypeError, ValueError) as error:
            fail(path, f"{where} cannot read the finger width of {lut.path(short, model)} ({error}); run make lut")
        if abs(group.finger_width - taken) > GRID_TOLERANCE:
            fail(path, f"{where} has {group.finger_width:g} um fingers, but the {model} table is taken at {taken:g} um")


def check_netlist(path, groups, short, netlist):
    if not Path(netlist).is_file():
        fail(path, f"the schematic netlist {netlist} is not there; run make netlist KIT={kits.name(short)}")
    try:
        _, cards = spice.read_subckt(netlist, CELL)
    except LayoutError as error:
        fail(path, str(error))
    found = {card.name: card for card in cards}

    for group in groups:
        for device, model in group.models.items():
            card = found.get(device)
            if card is None:
                fail(path, f"group {group.name} names {device}, which the schematic netlist {netlist} does not hold")
            expected = lut.model_name(short, model)
            if card.model.lower() != expected.lower():
                fail(path, f"group {group.name} gives {device} the model {model}, the schematic has {card.model}")
    named = {device for group in groups for device in group.devices}
    loose = [name for name in found if name not in named]
    if loose:
        fail(path, f"{loose[0]} of the schematic netlist is in no group")


def check_layout(path, groups, short):
    """What the layout left unchecked: nothing, or, on a kit whose layout is not drawn yet, the finger counts."""
    if short in UNDRAWN:
        for group in groups:
            if group.kind == "transistor":
                group.units = {device: group.units.get(device, 1) for device in group.devices}
        return [f"finger counts not checked against a layout: {UNDRAWN[short]}"]
    try:
        generator = drawer(short)
    except LayoutError as error:
        fail(path, f"the finger counts cannot be checked against the layout: {error}")

    for group in groups:
        if group.kind != "transistor":
            continue
        where = f"group {group.name} on {short}"
        for device in group.devices:
            drawn = generator.units(device)
            stated = group.units.get(device)
            if stated is not None and stated != drawn:
                fail(path, f"{where} has units = {stated}, but the layout draws {device} in {drawn} units, "
                           f"so a finger count that does not divide by {drawn} could not be placed")
            group.units[device] = drawn

            # the largest count at the least length is the hardest to draw
            ratio = group.ratio.get(device, 1)
            model = lut.model_name(short, group.models[device])
            for fingers in group.fingers:
                count = fingers * drawn * ratio
                candidate = generator.Device(device, model, count * group.finger_width, group.length[0], count, {})
                try:
                    generator.check_size(candidate, f"{where}, {fingers} fingers per unit")
                except LayoutError as error:
                    fail(path, str(error))
    return []
