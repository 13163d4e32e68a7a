import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofvf.checks import saturation
from lofvf.kit import config, kits, models, ngspice
from lofvf.simulate import evaluator
from lofvf.sizing import record, refine
from lofvf.sizing.designer import (CASCODE_SHARE, DESIGN, FAST, HOT, INTRINSIC_GAIN, SLOW, Designer, Hand, HandError,
                                   Prediction, Sized, at_vgs, gm_id_range, longest, per_finger, tables)
from lofvf.sizing.loop import ZERO_SPACING, common_gate, compensation, diode_sink, rising_edge
from lofvf.sizing.probe import probe, resistor_widths
from lofvf.spec import sizing_spec
from lofvf.tables import lut

# saturation margin on top of the role's, in V
HEADROOM = 0.025
CASCODE_HEADROOM = 0.05

# the yield row's total offset sigma, the share of its variance left to the systematic offset,
# and the share of the rest given to the pair, whose sensitivity gm1/gmb1 is the largest
OFFSET_SIGMA = 10.7e-3
SYSTEMATIC_SHARE = 0.5
PAIR_SHARE = 0.8

# the sinks' offset grows with their gm/ID, so they stay in moderate inversion or below
SINK_GM_ID_MOST = 16.0
# on sky130 the replica's room at ff_hot is bound by its cascode and hardly moves with the pair's gm/ID,
# so the pair starts in moderate inversion and is widened to its area
PAIR_GM_ID = 12.0
# share of sr_rise that extraction took on the committed layout, which the start keeps above the row
EXTRACTION_SLEW_LOSS = 0.22
# the quiescent current simulated at fs_hot stands 7 % over the hand start's worked figure: 61.5 against 57.5 uA in
# runs/hand_start_sky130.md as committed at 00ace9f, before the class-A floor, and 72.4 against 67.5 uA in the same
# record of the committed hand start; so the pull-up's budget keeps that room under the iq row
CORNER_IQ_ROOM = 1.07

TRANSISTORS = ("M1", "M2", "M1C", "M2C", "M3", "M4", "M5", "M5C", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13",
               "M14", "M15", "M16")
DEVICES = set(TRANSISTORS) | {"MR", "CZ", "RD", "RZ", "C1"}


@dataclass
class Currents:
    """Branch currents in A, the slew row in V/s and the iq row in A."""
    unit: float
    i1: float
    i2: float
    i5: float
    i12: float
    i10: float
    i13: float
    slew: float
    slew_limit: float
    iq_most: float
    i15: float = 0.0
    i9: float = 0.0
    i3: float = 0.0
    iq: float = 0.0
    ratio9: int = 0
    i17: float = 0.0
    basis: str = ""

    def fed(self):
        """The branches that M9 feeds besides M3, with their names and the decimals their working prints in uA."""
        branches = [("I1", self.i1, 1), ("I2", self.i2, 1), ("I15", self.i15, 2)]
        return branches + ([("I17", self.i17, 1)] if self.i17 else [])


@dataclass
class Pair:
    m1: Sized
    length1: float
    gm_gmb: float
    a_pair: float
    vsg2: float
    vsd1: float
    vsd2c: float
    gm_id_c: float
    length_c: float
    rd: float
    needed: float
    sigma_sinks_most: float


@dataclass
class Sinks:
    m5: Sized
    vcp: float
    n5: float
    gm_id5c: float
    gm_id3: float
    sink_gm_id: float
    a_sink: float


# configuration

def settings(configuration, worked=(DESIGN, FAST, SLOW, HOT)):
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
    for name in worked:
        if name not in corners:
            raise HandError(f"the configuration has no corner {name}, which the hand start is worked at")
    params = {}
    for name in ("cload", "ibias", "vin_mid", "vstep", "rout_freq"):
        value = corners[DESIGN].params.get(name)
        if not sizing_spec.is_number(value) or value <= 0:
            raise HandError(f"corner {DESIGN} has {name} = {value!r}, not a positive number")
        params[name] = float(value)
    rows = {}
    for row in configuration.get("spec", []):
        if isinstance(row, dict) and "name" in row:
            rows[row["name"]] = row
    for name, key in (("gain", "min"), ("rout", "max"), ("bw", "min"), ("peaking", "max"), ("sr_rise", "min"),
                      ("sr_fall", "min"), ("iq", "max"), ("offset", "max")):
        if name not in rows or not sizing_spec.is_number(rows[name].get(key)):
            raise HandError(f"the configuration has no row {name} with a {key}")
    return configuration, corners, params, rows


def pelgrom_coefficients(spec, transistor_models, given):
    """Sigma of VT times sqrt(W L) in V um of each model, the kit's sw_mm_vth0, or the one given in its place."""
    try:
        constants = models.threshold_constants(spec.kit)
    except models.MismatchError as error:
        if not given:
            raise HandError(f"no Pelgrom coefficients are known for {spec.kit} ({error}); pass them in") from None
        constants = {}
    found = {model: constants[lut.model_name(spec.kit, model)] for model in transistor_models
             if lut.model_name(spec.kit, model) in constants}
    found.update(given or {})
    for model in transistor_models:
        if model not in found:
            raise HandError(f"no Pelgrom coefficient for {model}")
    return found


@dataclass(frozen=True)
class Topology:
    name: str
    devices: frozenset
    hot: str
    design: object
    record: object
    # the schematic netlist is read for the resistors' widths where the kit's resistors take one
    widths: bool = False


def topologies():
    # hand_sg13g2 builds on this module's steps, so it is imported when a start is asked for
    from lofvf.sizing import hand_sg13g2

    return (Topology("the sky130 follower", frozenset(DEVICES), HOT, design, record.hand_record),
            Topology("the ihp-sg13g2 follower", hand_sg13g2.DEVICES, hand_sg13g2.HOT, hand_sg13g2.design,
                     hand_sg13g2.hand_record, True))


def topology(spec):
    """The follower whose devices the spec holds; a spec that holds neither set is refused by the nearer one."""
    held = set(spec.kinds())
    known = topologies()
    for item in known:
        if held == item.devices:
            return item
    nearest = min(known, key=lambda item: len(held ^ item.devices))
    raise HandError(f"the hand start knows the devices of {nearest.name}, and the spec differs in "
                    f"{', '.join(sorted(held ^ nearest.devices))}")


def start(spec, tables, configuration, pelgrom=None, folder="build/hand", netlist=None):
    """One value of every spec variable from the budgets, and the hand figures of the rows with their working."""
    if not isinstance(spec, sizing_spec.Spec):
        raise HandError("the spec is not a loaded sizing spec")
    chosen = topology(spec)
    configuration, corners, params, rows = settings(configuration, (DESIGN, FAST, SLOW, chosen.hot))
    transistor_models = {model for group in spec.groups if group.kind == "transistor" for model in group.models.values()}
    for model in transistor_models:
        if model not in tables:
            raise HandError(f"no table for {model}; run make lut")
    coefficients = pelgrom_coefficients(spec, transistor_models, pelgrom)
    widths = None
    if chosen.widths:
        resistors = [device for device, kind in spec.kinds().items() if kind == "resistor"]
        widths = resistor_widths(netlist or Path("build") / "netlist" / spec.kit / "fvf_follower.spice", resistors)
    kit = probe(spec, tables, configuration, folder, DESIGN, (FAST, SLOW, chosen.hot), widths)
    designer = Designer(spec, tables, params, rows, kit, corners[DESIGN].vdd, chosen.hot)
    return chosen.design(designer, coefficients)


def design(designer, pelgrom):
    currents = branch_currents(designer)
    budget = gain_budget(designer)
    pair = pair_and_level_shift(designer, currents, budget, pelgrom)
    pull_up_current(designer, currents)
    cascodes(designer, currents, pair)
    sinks = sink_devices(designer, currents, budget, pair, pelgrom)
    shunt(designer, currents, sinks)
    pull_up(designer, currents, sinks)
    compensated = compensation(designer, currents, diode_sink)
    common = common_gate(designer, currents, compensated)
    bias(designer, currents, sinks)
    set_values(designer, pair, compensated)
    vgs4 = designer.devices["M4"].values["vgs"]
    rise = rising_edge(designer, currents, compensated, ("VGS4", lambda corner: designer.vgs_at("M4", vgs4, corner)))
    predicted = predictions(designer, currents, pair, sinks, compensated, common, rise)
    return finished(designer, currents, pair, rise, predicted)


def finished(designer, currents, pair, rise, predicted):
    """The start's values on the spec's grid, and its hand figures with those of the hot corner."""
    hot = {"sr_rise": rise["hot"] / 1e6, "level_shift": pair.rd * currents.i15, "level_shift_needed": pair.needed,
           "rd": pair.rd, "i15": currents.i15}
    values = sizing_spec.snapped(designer.spec.variables(), designer.values)
    return values, Hand(predicted, designer.working, designer.devices, hot)


# the steps, in the order that their working is printed

def branch_currents(designer):
    """Branch currents from the sinks' ratio; the pull-up's waits for the level shift's I15."""
    ibias = designer.params["ibias"]
    sinks = designer.spec.group("M5")
    unit = ibias / sinks.ratio.get("M7", 1)
    slew = designer.target("sr_rise", "min") * 1e6
    slew_limit = float(designer.rows["sr_rise"]["min"]) * 1e6
    iq_most = designer.target("iq", "max") * 1e-6
    i1 = unit * sinks.ratio.get("M4", 1)
    i5 = i12 = unit
    i2 = i5 + i12
    i10 = unit
    i13 = i10 / 2
    basis = (f"I1 = I4 = {i1 * 1e6:.1f} uA and I2 = I5 + I12 = {i2 * 1e6:.1f} uA from the sinks' ratio to M7 at "
             "ibias")
    return Currents(unit, i1, i2, i5, i12, i10, i13, slew, slew_limit, iq_most, basis=basis)


def gain_budget(designer):
    """The gain row's budget, half to the pair's gds and half to the replica's sinks."""
    gain_least = designer.target("gain", "min")
    budget = 1 / gain_least - 1
    designer.note(f"gain budget: 1/{gain_least:.3f} - 1 = {budget:.4f} of gmb1, half to gds1 and half to gds12 + G5")
    return budget


def pair_and_level_shift(designer, currents, budget, pelgrom, partner=("M2", 1.0), gm_id=PAIR_GM_ID, shift=None):
    """The pair: L from gds1/gmb1, area from the offset budget, the cascodes and the level shift from the replica's
    headroom at ff_hot and the hot corner.

    The partner is the device whose threshold M1's is set against in the offset, with its area over M1's; shift
    chooses the cascode, RD and M15, by level_shift unless given.
    """
    pair = designer.table("M1")
    vsd1, vsd2c = 0.3, 0.2
    length1 = designer.shortest_length(
        "M1", lambda length: (lambda v: v["gds"] / v["gmb"] <= budget / 2)(per_finger(pair, gm_id, length, vsd1, 0.0)))
    random = OFFSET_SIGMA * math.sqrt(1 - SYSTEMATIC_SHARE)
    sigma_pair_most = random * math.sqrt(PAIR_SHARE)
    sigma_sinks_most = random * math.sqrt(1 - PAIR_SHARE)
    a_pair = pelgrom[designer.model("M1")]
    start_gm_id = gm_id
    for _ in range(3):
        gm_gmb = (lambda v: v["gm"] / v["gmb"])(per_finger(pair, gm_id, length1, vsd1, 0.0))
        area1 = (1 + 1 / partner[1]) * (a_pair * gm_gmb / sigma_pair_most) ** 2
        m1 = designer.size("M1", currents.i1, gm_id, length1, vsd1, 0.0, area=area1, widen=True)
        gm_id = m1.gm_id
        vsg2 = m1.values["vgs"]
        margin, gm_id_c, length_c, rd, cascode, i15, count15, needed = (shift or level_shift)(
            designer, currents, m1, length1, vsd1, vsd2c)
        vsd2c = cascode["vgs"]
        vsd1 = vsg2 + rd * i15 - vsd2c
    designer.copy("M2", "M1", currents.i2, vsd1, 0.0)
    fitted = "with their margins" if margin >= 0 else f"{-1000 * margin:.0f} mV short of their margins, the least shortfall found"
    designer.note(f"pair: L1 = {length1:g} um, the shortest with gds1/gmb1 <= {budget / 2:.4f}; sigma {1e3 * random:.2f} mV "
                  f"after the systematic share, {PAIR_SHARE:.0%} of its variance over M1 and {partner[0]} at gm1/gmb1 = {gm_gmb:.2f} "
                  f"with A = {1e3 * a_pair:.2f} mV um, so W L >= {area1:.0f} um2; M1 starts at {start_gm_id:g} /V, widened to "
                  f"that area, and runs at {m1.gm_id:.1f} /V")
    designer.note(f"cascodes: gm/ID = {gm_id_c:g} /V as drawn and RD chosen for the replica at {FAST} and {designer.hot}, "
                  f"where VSG2 is {designer.vgs_at('M2', vsg2, FAST):.3f} and {designer.vgs_at('M2', vsg2, designer.hot):.3f} V: "
                  f"M2 and M2C are {fitted}")
    designer.place("M15", i15, length1, count15, vsg2, 0.0)
    designer.note(f"level shift: M15, {count15} finger(s) of M2 at VSD = VSG2, carries I15 = {i15 * 1e6:.2f} uA, so g sits "
                  f"I15 RD = {1e3 * i15 * rd:.0f} mV above vcp, where M2 needs {1e3 * needed:.0f} mV at its worst hot corner")
    currents.i15 = i15
    return Pair(m1, length1, gm_gmb, a_pair, vsg2, vsd1, vsd2c, gm_id_c, length_c, rd, needed, sigma_sinks_most)


def level_shift(designer, currents, m1, length1, vsd1, vsd2c):
    """The cascode gm/ID that leaves M2 and M2C the most margin at the hot corners, with its RD and M15.

    M2C is a diode on vcp, so VSD2 = VSG2 + I15 RD - VSG2C; RD takes the largest shift that M2 needs at the hot
    corners, and M15 the fewest fingers whose current carries it within RD's bounds.
    """
    pair = designer.table("M1")
    rd_least, rd_most = (designer.kit.ohms("RD", length) for length in designer.spec.group("RD").length)
    best = None
    low_c, high_c = gm_id_range(designer.table("M2C"), 1.0, vsd2c, -vsd1)
    vsg2 = m1.values["vgs"]
    fingers15 = range(designer.least_fingers("M15"), designer.most_fingers("M15") + 1)
    for gm_id_c in [round(value, 1) for value in np.arange(CASCODE_SHARE * high_c, max(low_c, 3.0), -0.5)]:
        length_c = designer.intrinsic_length("M2C", gm_id_c, vsd2c, -vsd1)
        # the cascode as drawn: a finger count that the spec caps runs denser, at a higher VSG
        cascode = designer.size("M1C", currents.i1, gm_id_c, length_c, vsd2c, -vsd1).values
        needed = max(designer.vgs_at("M2C", cascode["vgs"], corner) + designer.vdsat_at("M2", m1.values["vdsat"], corner)
                     + HEADROOM - designer.vgs_at("M2", vsg2, corner) for corner in (FAST, designer.hot))
        for count in fingers15:
            i15 = count * shift_current(pair, currents.i2, m1.fingers, vsg2, length1, vsd1)
            rd = min(max(needed / i15, rd_least), rd_most)
            if needed <= rd * i15 + 1e-9:
                break
        short_c = min(designer.vgs_at("M2C", cascode["vgs"], corner) - designer.vdsat_at("M2C", cascode["vdsat"], corner)
                      - CASCODE_HEADROOM - HEADROOM for corner in (FAST, designer.hot))
        short_2 = rd * i15 - needed
        margin = min(short_c, short_2)
        if best is None or margin > best[0] + 1e-9:
            best = (margin, gm_id_c, length_c, rd, cascode, i15, count, needed)
    return best


def shift_current(table, current, fingers, vgs, length, vds):
    """A finger of M2 with its drain on its gate: M2's current per finger, raised from VSD2 to VSD = VSG2."""
    return current / fingers * at_vgs(table, vgs, length, vgs, 0.0)["id"] / at_vgs(table, vgs, length, vds, 0.0)["id"]


def pull_up_current(designer, currents, room=CORNER_IQ_ROOM):
    """I9 from the class-A floor I1 + I2 + I15 (+ I17) + CL SR, at the slew that the extraction leaves above the row,
    where the iq row's budget allows it; the class-AB peak decides later whether a capped I9 still slews."""
    cload, ibias = designer.params["cload"], designer.params["ibias"]
    i1, i2, i15, i17, i10, i13 = currents.i1, currents.i2, currents.i15, currents.i17, currents.i10, currents.i13
    slew_limit, iq_most = currents.slew_limit, currents.iq_most
    slew_start = max(currents.slew, slew_limit / (1 - EXTRACTION_SLEW_LOSS))
    floor9 = i1 + i2 + i15 + i17 + cload * slew_start
    budget9 = iq_most / room - ibias - i10 - i13
    ratio9 = max(1, math.ceil(floor9 / i10 - 1e-9))
    capped = ratio9 * i10 > budget9 + 1e-12
    if capped:
        ratio9 = math.floor(budget9 / i10 + 1e-9)
    i9 = ratio9 * i10
    i3 = i9 - i1 - i2 - i15 - i17
    fed = currents.fed()
    names = [name for name, _, _ in fed]
    designer.note(
        f"currents: {currents.basis}; class-A floor I9 = {' + '.join(names)} + CL SR = "
        + " + ".join(f"{value * 1e6:.{digits}f}" for _, value, digits in fed)
        + f" + {cload * 1e12:g} pF x {slew_start / 1e6:.2f} V/us (the row's {slew_limit / 1e6:g} V/us over "
        f"{1 - EXTRACTION_SLEW_LOSS:.2f}, for what extraction takes) = {floor9 * 1e6:.1f} uA, "
        + (f"past the {budget9 * 1e6:.1f} uA that the iq row leaves with {room - 1:.0%} of room for the corners, so "
           f"capped at" if capped else "rounded up to")
        + f" {ratio9} copies of I10 = {i9 * 1e6:.1f} uA; I3 = I9 - {' - '.join(names)} = {i3 * 1e6:.1f} uA; I13 = I10/2")
    if ratio9 < 1 or i3 <= 0:
        raise HandError(f"the iq row's {iq_most * 1e6:.1f} uA leaves I9 = {i9 * 1e6:.1f} uA, which is no more than "
                        f"{' + '.join(names)} = {(i1 + i2 + i15 + i17) * 1e6:.1f} uA, so no current is left for the shunt "
                        "device M3")
    currents.i9, currents.i3, currents.ratio9 = i9, i3, ratio9
    currents.iq = ibias + i10 + i13 + i9


def cascodes(designer, currents, pair):
    """The cascodes on the pair's current, bulks on out."""
    designer.size("M1C", currents.i1, pair.gm_id_c, pair.length_c, pair.vsd2c, -pair.vsd1)
    designer.copy("M2C", "M1C", currents.i2, pair.vsd2c, -pair.vsd1)
    designer.note(f"RD = (VSG2C + VDSsat2 + {1000 * HEADROOM:.0f} mV - VSG2, at the worse of {FAST} and {designer.hot}) / I15 = "
                  f"{pair.rd / 1e3:.1f} kohm; VSD1 = VSD2 = VSG2 + I15 RD - VSG2C = {pair.vsd1:.3f} V at tt")


def sink_devices(designer, currents, budget, pair, pelgrom):
    """The sinks: L from gds12/gmb1, gm/ID from M12's VDS at ss_cold, area from the offset budget, and M16."""
    out, ibias = designer.params["vin_mid"], designer.params["ibias"]
    i1, i5, i12, i15 = currents.i1, currents.i5, currents.i12, currents.i15
    sinks = designer.spec.group("M5")
    gmb1 = pair.m1.gmb
    vcp = out - pair.vsg2 - pair.rd * i15
    vcp_slow = out - designer.vgs_at("M2", pair.vsg2, SLOW) - pair.rd * i15
    gm_id5c = designer.cascode_gm_id("M5C", 1.0, 0.4, -0.2)
    vdsat5c = per_finger(designer.table("M5C"), gm_id5c, 1.0, 0.4, -0.2)["vdsat"]
    n5 = vcp_slow - designer.vdsat_at("M5C", vdsat5c, SLOW) - CASCODE_HEADROOM - 2 * HEADROOM
    sink = designer.table("M12")
    sink_gm_id, gm_id3, base = sink_inversion(designer, vcp, vcp_slow, n5)
    gds_id = lambda length: per_finger(sink, sink_gm_id, length, vcp, 0.0)["gds"] / per_finger(sink, sink_gm_id, length, vcp, 0.0)["id"]
    length_s = designer.shortest_length("M12", lambda length: gds_id(length) * i12 / gmb1 <= budget / 2)
    a_sink = pelgrom[designer.model("M5")]
    variance = sum((a_sink * sink_gm_id * currents.unit * sinks.ratio.get(device, 1) / gmb1) ** 2 / sinks.ratio.get(device, 1)
                   for device in ("M4", "M5", "M12"))
    area_s = variance / pair.sigma_sinks_most ** 2
    m5 = designer.size("M5", i5, sink_gm_id, length_s, n5, 0.0, area=area_s)
    for device, current in (("M12", i12), ("M4", i1), ("M7", ibias)):
        designer.copy(device, "M5", current, vcp if device == "M12" else base["vgs"], 0.0)

    # M16 is one finger of the sinks' width, its length scaled from theirs to carry I15
    per_sink_finger = i5 / m5.fingers
    low16, high16 = designer.length_bounds("M16")
    length16 = min(max(round(m5.length * per_sink_finger / i15, 2), low16), high16)
    designer.place("M16", i15, length16, designer.least_fingers("M16"), vcp, 0.0)
    designer.note(f"M16: one finger of the sinks at L = {m5.length:g} um x {1e6 * per_sink_finger:.2f} / {1e6 * i15:.2f} uA "
                  f"= {length16:g} um takes I15 out of vcp")
    designer.note(f"sinks: gm/ID = {sink_gm_id:g} /V, the lowest with M12 and M5 saturated at ss_cold (VDS {vcp_slow:.3f} and "
                  f"{n5:.3f} V) and room for M6 over M4 under the highest gm/ID of M3; L from gds12/gmb1 <= {budget / 2:.4f} "
                  f"gives {length_s:g} um; M7's error reaches M1 and M2 alike and is left out, so M4, M5 and M12 need W L >= "
                  f"{area_s:.0f} um2 per unit of M5 (A = {1e3 * a_sink:.3f} mV um); past {longest(sink):g} um, ID and gds per "
                  "finger fall as 1/L at that table's gm/ID and VDSsat")
    return Sinks(m5, vcp, n5, gm_id5c, gm_id3, sink_gm_id, a_sink)


def sink_inversion(designer, vcp, vcp_slow, n5):
    """The sinks' lowest gm/ID that leaves M12 and M5 saturated at ss_cold and room for M6 over M4 under the highest
    gm/ID of M3, with that gm/ID of M3 and the sink's figures per finger."""
    out = designer.params["vin_mid"]
    sink = designer.table("M12")
    shunt_table = designer.table("M3")
    for gm_id3 in [round(value, 1) for value in np.arange(20.0, 5.0, -0.5)]:
        try:
            three = per_finger(shunt_table, gm_id3, 0.5, out, 0.0)
        except lut.LutError:
            continue
        for gm_id_s in [round(value, 1) for value in np.arange(6.0, SINK_GM_ID_MOST + 0.25, 0.5)]:
            base = per_finger(sink, gm_id_s, 2.0, vcp, 0.0)
            if designer.vdsat_at("M12", base["vdsat"], SLOW) + HEADROOM > min(vcp_slow, n5):
                continue
            vgs4 = base["vgs"]
            cascode6 = per_finger(sink, designer.cascode_gm_id("M6", 2.0, 0.2, -vgs4), 2.0, 0.2, -vgs4)
            fits = all(
                designer.vgs_at("M3", three["vgs"], corner) - designer.vgs_at("M4", vgs4, corner)
                >= designer.vdsat_at("M6", cascode6["vdsat"], corner) + CASCODE_HEADROOM + HEADROOM
                for corner in (FAST, SLOW)
            )
            if fits:
                return gm_id_s, gm_id3, base
    raise HandError("no gm/ID of the sinks leaves M12 and M6 saturated at ff_hot and ss_cold")


def shunt(designer, currents, sinks):
    """The shunt device M3: gm/ID from M6's headroom over M4, L from its intrinsic gain."""
    out = designer.params["vin_mid"]
    length3 = designer.intrinsic_length("M3", sinks.gm_id3, out, 0.0)
    m3 = designer.size("M3", currents.i3, sinks.gm_id3, length3, out, 0.0)
    designer.note(f"shunt: gm/ID = {sinks.gm_id3:g} /V, the highest with VGS3 - VGS4 over VDSsat6 + "
                  f"{1000 * (CASCODE_HEADROOM + HEADROOM):.0f} mV at ff_hot and ss_cold; L3 = {m3.length:g} um for gm/gds >= "
                  f"{INTRINSIC_GAIN:g}")


def pull_up(designer, currents, sinks):
    """M10 at one finger per I10 and M9 whole copies of it, saturated at ff_hot, with M11 saturated at ss_cold."""
    pull = designer.table("M9")
    vsd9 = designer.vdd - designer.params["vin_mid"]
    low9, high9 = gm_id_range(pull, 1.0, vsd9, 0.0)
    pull_gm_id = None
    for gm_id9 in [round(value, 1) for value in np.arange(CASCODE_SHARE * high9, max(low9, 3.0), -0.5)]:
        length9 = designer.shortest_length("M10", lambda length: per_finger(pull, gm_id9, length, vsd9, 0.0)["id"] <= currents.i10)
        values9 = per_finger(pull, gm_id9, length9, vsd9, 0.0)
        vsg10_slow = designer.vgs_at("M10", values9["vgs"], SLOW)
        eleven = per_finger(designer.table("M12"), sinks.sink_gm_id, sinks.m5.length, designer.vdd - vsg10_slow, 0.0)
        if (values9["gm"] / values9["gds"] >= INTRINSIC_GAIN
                and designer.vdsat_at("M9", values9["vdsat"], FAST) + 4 * HEADROOM <= vsd9
                and designer.vdsat_at("M11", eleven["vdsat"], SLOW) + HEADROOM <= designer.vdd - vsg10_slow):
            pull_gm_id = gm_id9
            break
    if pull_gm_id is None:
        raise HandError("no gm/ID of the pull-up keeps M9 saturated at ff_hot and M11 at ss_cold")
    m10 = designer.place("M10", currents.i10, length9, designer.least_fingers("M10"), values9["vgs"], 0.0)
    designer.place("M9", currents.i9, m10.length, m10.fingers * currents.ratio9, vsd9, 0.0)
    designer.note(f"pull-up: one finger of M10 per I10 at gm/ID = {pull_gm_id:g} /V, the highest with gm/gds >= "
                  f"{INTRINSIC_GAIN:g}, M9 saturated by 100 mV at ff_hot and M11 at ss_cold; M9 is {currents.ratio9} "
                  f"fingers of M10 at L = {m10.length:g} um")
    m5 = designer.devices["M5"]
    designer.place("M11", currents.i10, m5.length, m5.fingers, designer.vdd - m10.values["vgs"], 0.0)


def bias(designer, currents, sinks):
    """The replica's sink cascode M5C and the vbn diode M14 with M13 feeding it."""
    i13 = currents.i13
    vds5 = sinks.n5
    length5c = designer.intrinsic_length("M5C", sinks.gm_id5c, 0.4, -vds5)
    m5c = designer.size("M5C", currents.i5, sinks.gm_id5c, length5c, sinks.vcp - vds5, -vds5)
    vbn = vds5 + m5c.values["vgs"]
    vbn_stack(designer, i13, vbn, [f"1 um wide in the hand-sized table, {lut.FINGER_WIDTH:g} um here, the least the spec allows"],
              [f"2.5 um wide in the hand-sized table, {lut.FINGER_WIDTH:g} um here, the least the spec allows"])
    designer.note(f"replica sink cascode: gm/ID = {sinks.gm_id5c:g} /V, so vbn = VDS5 + VGS5C = {vbn:.3f} V with VDS5 = "
                  f"{vds5:.3f} V, at most VDS12 and with M5C saturated at ss_cold; M14 and M13 take {i13 * 1e6:.2f} uA at one "
                  "finger, so their lengths set it")


def vbn_stack(designer, i13, vbn, notes14=(), notes13=()):
    """The diode M14 at vbn and M13, a copy of M10's gate, feeding it I13; at one finger each, their lengths set it."""
    vsg10 = designer.devices["M10"].values["vgs"]
    fourteen = designer.table("M14")

    def diode_current(length, vgs):
        taken = min(length, longest(fourteen))
        return abs(fourteen.at("id", taken, 0.0, vgs, vgs)) * taken / length

    m14_length = designer.shortest_length("M14", lambda length: diode_current(length, vbn) <= i13)
    designer.place("M14", i13, m14_length, designer.least_fingers("M14"), vbn, 0.0, notes14)
    thirteen = designer.table("M13")

    def copy_current(length):
        taken = min(length, 2.0, longest(thirteen))
        return abs(thirteen.at("id", taken, 0.0, vsg10, designer.vdd - vbn)) * taken / length

    m13_length = designer.shortest_length("M13", lambda length: copy_current(length) <= i13)
    designer.place("M13", i13, m13_length, designer.least_fingers("M13"), designer.vdd - vbn, 0.0, notes13)


def set_values(designer, pair, compensated, transistors=TRANSISTORS):
    for device in transistors:
        designer.set_transistor(device)
    spec, kit = designer.spec, designer.kit
    rd_length = kit.length_of("RD", pair.rd)
    designer.values["rd.length"] = round(min(max(rd_length, spec.group("RD").length[0]), spec.group("RD").length[1]), 1)
    designer.values["rz.length"] = compensated.rz_length
    designer.values["cz.fingers"] = compensated.cz_fingers
    designer.values["cz.length"] = compensated.cz_length
    designer.values["c1.side"] = compensated.side
    mr = spec.group("MR")
    designer.values["mr.fingers"] = mr.fingers[0]
    designer.values["mr.length"] = mr.length[1]
    designer.note("MR at its longest length, for the most resistance on its one finger")


def predictions(designer, currents, pair, sinks, compensated, common, rise):
    """The hand figures of the rows at the design corner, each with its working."""
    gmb1, m1, m5c = pair.m1.gmb, pair.m1, designer.devices["M5C"]
    gm3 = designer.devices["M3"].gm
    rout, zx = common
    model, crossover = compensated.loop, compensated.crossover
    ibias, i10, i13, i9 = designer.params["ibias"], currents.i10, currents.i13, currents.i9
    gds12 = designer.devices["M12"].gds + designer.devices["M16"].gds
    g5 = designer.devices["M5"].gds * m5c.gds / (m5c.gm + m5c.gmb + m5c.gds + designer.devices["M5"].gds)
    gain = gmb1 / (gmb1 + gds12 + g5)
    fall = model.step_rate(compensated.rz, compensated.cz, compensated.bandwidth, designer.params["vstep"])
    sigma_pair = math.sqrt(2) * pair.a_pair * pair.gm_gmb / math.sqrt(m1.fingers * lut.FINGER_WIDTH * m1.length)
    sigma_sinks = math.sqrt(sum(
        (sinks.a_sink * designer.devices[device].gm / gmb1) ** 2
        / (designer.devices[device].fingers * lut.FINGER_WIDTH * designer.devices[device].length)
        for device in ("M4", "M5", "M12")))
    sigma = math.hypot(sigma_pair, sigma_sinks)
    return [
        Prediction("gain", gain, "V/V", f"gmb1 / (gmb1 + gds12 + G5) = {gmb1 * 1e6:.2f} / ({gmb1 * 1e6:.2f} + "
                                        f"{gds12 * 1e6:.3f} + {g5 * 1e9:.2f}n) uS"),
        Prediction("rout", rout, "ohm", f"1 / (gmb1 gm3 |Zx|), gm3 = {gm3 * 1e6:.0f} uS, |Zx| = {zx / 1e3:.0f} kohm"),
        Prediction("bw", compensated.bandwidth / 1e6, "MHz",
                   f"closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = {crossover / 1e6:.1f} MHz, poles "
                   f"{compensated.pole / 1e6:.1f} MHz at x and {model.source_pole / 1e6:.1f} MHz at M1C's source"),
        Prediction("peaking", compensated.peaking, "dB",
                   f"the same closed loop's largest rise, at {model.peak_at / 1e6:.2f} MHz; damping "
                   f"{compensated.damping:.2f} from the x pole alone",
                   f"the hand loop's largest rise sits at {model.peak_at / 1e6:.1f} MHz, between the zero of RZ and CZ "
                   f"({crossover / ZERO_SPACING / 1e6:.1f} MHz) and the crossover, so it comes from that pole-zero pair, "
                   "which no AC run of Zx has checked; the cause of the difference is not found"),
        Prediction("sr_rise", rise["rise"] / 1e6, "V/us",
                   f"class-AB peak (I9,peak - I1 - I2 - I15) / CL, I9,peak = {rise['peak'] * 1e6:.1f} uA at VSG9 + "
                   f"{1e3 * rise['kick']:.0f} mV; class-A floor {rise['floor'] / 1e6:.2f} V/us"),
        Prediction("sr_fall", fall / 1e6, "V/us",
                   "class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response",
                   "the falling edge is large-signal: x rises until M3 sinks the load's current, past the linear loop's "
                   "drive, and the hand bandwidth under which the step response is taken runs low"),
        Prediction("iq", currents.iq * 1e6, "uA",
                   f"ibias + I10 + I13 + I9 = {ibias * 1e6:.1f} + {i10 * 1e6:.1f} + {i13 * 1e6:.2f} + {i9 * 1e6:.1f}"),
        Prediction("offset", sigma * 1e3, "mV", f"mismatch sigma: pair {sigma_pair * 1e3:.2f} mV, sinks "
                                                f"{sigma_sinks * 1e3:.2f} mV, against {OFFSET_SIGMA * 1e3:.1f} mV total",
                   "the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they are "
                   "not compared; the mismatch estimate of lofvf.checks.mismatch, not this figure, is set against the kit's "
                   "samples"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.sizing.hand")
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
        loaded = sizing_spec.load(args.spec, args.kit, configuration=args.configuration)
        configuration = config.load(args.configuration)
        values, hand = start(loaded, tables(loaded), configuration, folder=Path(args.folder) / "probe", netlist=netlist)
        computed = time.perf_counter() - started
        print(hand.table())
        parameters = refine.parameters(loaded.sizes(values))
        with evaluator.Evaluator(short, configuration, netlist, Path(args.folder) / "evaluator", args.jobs) as runner:
            corners = list(runner.corners)
            result = runner.evaluate(parameters)
        simulated = time.perf_counter() - started - computed
        path = refine.substituted(runner.netlist, {**runner.defaults, **parameters}, Path(args.folder) / "fvf_follower.spice")
        roles = saturation.read_roles(f"design/{short}/roles.toml")
        options = config.spice_options(configuration)
        checked = [
            (corner.name, saturation.measure(short, corner, path, roles, Path(args.folder) / "saturation" / corner.name, options))
            for corner in config.corners(configuration)
        ]
    except (kits.KitError, sizing_spec.SpecError, HandError, config.ConfigError, evaluator.EvaluatorError,
            saturation.SaturationError, ngspice.NgspiceError, refine.SizingError, OSError) as error:
        print(f"hand: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    total = time.perf_counter() - started

    table = record.comparison(hand.predicted, result.figures, corners)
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
        command = "python -m lofvf.sizing.hand " + " ".join(argv if argv is not None else sys.argv[1:])
        topology(loaded).record(args.record, command, loaded, values, hand, table, checked, result,
                                (computed, simulated, total), DESIGN)
    return 1 if result.failed else 0


if __name__ == "__main__":
    sys.exit(main())
