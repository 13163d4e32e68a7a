import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofvf.kit import models, ngspice
from lofvf.sizing import hand, record
from lofvf.sizing.designer import (CASCODE_SHARE, DESIGN, FAST, INTRINSIC_GAIN, SLOW, HandError, Prediction,
                                   at_vgs, gm_id_at_density, gm_id_range, grid, longest, per_finger)
from lofvf.sizing.hand import CASCODE_HEADROOM, HEADROOM, OFFSET_SIGMA, Currents, Sinks
from lofvf.sizing.loop import CORNER_ROOM, compensation, rising_edge
from lofvf.spec import margins
from lofvf.tables import lut

# the hot corner where the replica's sink binds; the configuration has no fs_hot
HOT = "ss_hot"

# the first start of runs/hand_start_sg13g2.md drew 82.03 uA at ff_cold (1.2 V, -40 C) against its worked 67.82 uA,
# the most of its corners, so the pull-up's budget keeps that room under the iq row
CORNER_IQ_ROOM = 1.21

# vcp = out - VSD2 - VSG2C, so the pair's VDSsat comes off the room of the replica's sink at 1.08 V and the pair
# starts in weak inversion; at sky130's 12 /V the start's replica working falls 30 mV further short
PAIR_GM_ID = 24.0

TRANSISTORS = ("M1", "M2", "M1C", "M2C", "M3", "M5", "M5C", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14",
               "M15", "M16", "M17", "M17C")
DEVICES = frozenset(TRANSISTORS) | {"MR", "CZ", "RD", "RZ", "R4", "R8", "C1"}


# corners whose replica and main stack the start is held to
REPLICA_CORNERS = (FAST, SLOW, HOT)
STACK_CORNERS = (SLOW, HOT)


@dataclass
class Replica:
    """The replica at one corner with the sinks at their drain voltage n5; on a sweep of n5 the figures are arrays."""
    n5: object
    share: object
    i2: object
    i15: object
    vcp: object
    vsd2: object
    margin5: object
    margin5c: object
    margin2: object
    margin2c: object


@dataclass
class Curves:
    """The replica's pair, cascode and level-shift source by VSG on one axis, at the start's sizes."""
    vgs: np.ndarray
    pair: np.ndarray
    cascode: np.ndarray
    shift: np.ndarray
    vdsat2: np.ndarray
    vdsat2c: np.ndarray


@dataclass(frozen=True)
class Sink:
    """A candidate of the sinks: M5's fingers and length, M7's gate and gm/ID, and M16's fingers at their length."""
    table: object
    length: float
    fingers: int
    vgs7: float
    gm_id: float
    fingers16: int


@dataclass
class Stack:
    sinks: Sinks
    length5c: float
    sink: Sink
    corners: dict
    rd_length: float


@dataclass
class Shunt:
    r4_length: float
    gm_id6: float
    vds6: float
    vbs6: float


def design(designer, pelgrom):
    currents = branch_currents(designer)
    budget = gain_budget(designer)
    pair = hand.pair_and_level_shift(designer, currents, budget, pelgrom, ("M17", 0.5), PAIR_GM_ID, replica_cascode)
    designer.copy("M17", "M2", currents.i17, pair.vsd1, 0.0)
    cascodes(designer, currents, pair)
    stack = replica_stack(designer, currents, pair, budget)
    hand.pull_up_current(designer, currents, CORNER_IQ_ROOM)
    hand.pull_up(designer, currents, stack.sinks)
    pull_up_drains(designer, currents, stack)
    shunt = shunt_and_window(designer, currents, pair, stack)
    compensated = compensation(designer, currents, lambda designer, currents: resistor_sink(designer, currents, shunt))
    a_common = pelgrom[designer.model("M6")]
    common = common_gate(designer, currents, compensated, shunt, pair, a_common)
    bias(designer, currents, stack)
    hand.set_values(designer, pair, compensated, TRANSISTORS)
    designer.values["rd.length"] = stack.rd_length
    designer.values["r4.length"] = shunt.r4_length
    designer.values["r8.length"] = 2 * shunt.r4_length
    degeneration = lambda corner: currents.i1 * designer.kit.ohms("R4", shunt.r4_length, corner)
    m3 = designer.devices["M3"]
    # M3 runs under its threshold, where VGS3 - VT3 gives no fall; its current falls by e for each ID / gm that x
    # falls, and the edge is taken at one such step
    rise = rising_edge(designer, currents, compensated, ("I1 R4", degeneration), ("ID3 / gm3", m3.id / m3.gm))
    predicted = predictions(designer, currents, pair, compensated, common, rise, shunt, a_common)
    return hand.finished(designer, currents, pair, rise, predicted)


def branch_currents(designer):
    """The sinks' unit from ibias; M17 copies I2 at half and M6 over R4 doubles M8 over R8, so I1 = I2."""
    ibias = designer.params["ibias"]
    ratio7 = designer.spec.group("M5").ratio.get("M7", 1)
    unit = ibias / ratio7
    i5 = i12 = unit
    i2 = i5 + i12
    i1, i17 = i2, i2 / 2
    i10 = unit
    basis = (f"I5 = I12 = ibias / {ratio7} = {unit * 1e6:.1f} uA and I2 = I5 + I12 = {i2 * 1e6:.1f} uA; M17, half of "
             f"M2's fingers, gives I17 = I8 = I2/2 = {i17 * 1e6:.1f} uA, and M6, twice M8's fingers over R4 = R8/2, "
             f"gives I1 = I2 = {i1 * 1e6:.1f} uA")
    return Currents(unit, i1, i2, i5, i12, i10, i10 / 2, designer.target("sr_rise", "min") * 1e6,
                    float(designer.rows["sr_rise"]["min"]) * 1e6, designer.target("iq", "max") * 1e-6, i17=i17,
                    basis=basis)


def gain_budget(designer):
    gain_least = designer.target("gain", "min")
    budget = 1 / gain_least - 1
    designer.note(f"gain budget: 1/{gain_least:.3f} - 1 = {budget:.4f} of gmb1, half to gds1 and half to the cascoded "
                  "sinks at vcp")
    return budget


def replica_cascode(designer, currents, m1, length1, vsd1, vsd2c):
    """The cascode of least VSG2C that holds M2C, a diode on vcp, with its margin at ff_hot, with RD and M15 for M2 at
    ff_hot and the hot corner as on sky130; vcp = out - VSD2 - VSG2C, so VSG2C comes off the replica sink's room."""
    table = designer.table("M2C")
    pair = designer.table("M1")
    vsg2 = m1.values["vgs"]
    per = designer.multiple("M1C")
    low, high = designer.spec.group("M1C").fingers
    lengths = sorted({*grid(*designer.length_bounds("M1C"), 0.05), designer.length_bounds("M1C")[1]})
    best = None
    for fingers in range(low * per, high * per + 1, per):
        for length in lengths:
            gm_id_c, vsg2c = gm_id_at_density(table, currents.i2 / fingers, length, vsd2c, -vsd1)
            cascode = at_vgs(table, vsg2c, length, vsd2c, -vsd1)
            held = (designer.vgs_at("M2C", vsg2c, FAST, gm_id_c)
                    - designer.vdsat_at("M2C", cascode["vdsat"], FAST, gm_id_c) - CASCODE_HEADROOM - HEADROOM)
            if held >= 0 and (best is None or vsg2c < best[0] - 1e-9):
                best = (vsg2c, round(gm_id_c, 1), length, cascode)
    if best is None:
        raise HandError("no cascode holds M2C with its margin at ff_hot")
    _, gm_id_c, length_c, cascode = best
    cascode = designer.size("M1C", currents.i1, gm_id_c, length_c, vsd2c, -vsd1).values
    rd_least, rd_most = (designer.kit.ohms("RD", length) for length in designer.spec.group("RD").length)
    needed = max(designer.vgs_at("M2C", cascode["vgs"], corner, gm_id_c)
                 + designer.vdsat_at("M2", m1.values["vdsat"], corner, m1.gm_id) + HEADROOM
                 - designer.vgs_at("M2", vsg2, corner, m1.gm_id) for corner in (FAST, designer.hot))
    for count in range(designer.least_fingers("M15"), designer.most_fingers("M15") + 1):
        i15 = count * hand.shift_current(pair, currents.i2, m1.fingers, vsg2, length1, vsd1)
        rd = min(max(needed / i15, rd_least), rd_most)
        if needed <= rd * i15 + 1e-9:
            break
    short_c = min(designer.vgs_at("M2C", cascode["vgs"], corner, gm_id_c)
                  - designer.vdsat_at("M2C", cascode["vdsat"], corner, gm_id_c) - CASCODE_HEADROOM - HEADROOM
                  for corner in (FAST, designer.hot))
    return min(short_c, rd * i15 - needed), gm_id_c, length_c, rd, cascode, i15, count, needed


def pull_up_drains(designer, currents, stack):
    """M11 on the sinks' gate at the finger count and length within the tables that come nearest I10 at its drain
    voltage, and I9 as M9 carries it at VSD9 = vdd - out.

    Short NMOS copies gain current at a high VDS, as the sinks lose it at a low one, and past the tables' longest
    length the threshold that sets a copy's current in weak inversion is not known, so M11 stays within them.
    """
    sink_table, pull_table = designer.table("M11"), designer.table("M9")
    m9, m10 = designer.devices["M9"], designer.devices["M10"]
    vds11 = designer.vdd - m10.values["vgs"]
    low, high = designer.length_bounds("M11")
    lengths = grid(low, min(high, longest(sink_table)), 0.01)
    counts = range(designer.least_fingers("M11"), designer.most_fingers("M11") + 1)
    found = min(((abs(count * float(drain_current(sink_table, stack.sink.vgs7, length, vds11)) - currents.i10), count, length)
                 for count in counts for length in lengths))
    _, count11, length11 = found
    i10 = count11 * float(drain_current(sink_table, stack.sink.vgs7, length11, vds11))
    nominal10, nominal9 = currents.i10, currents.i9
    designer.place("M11", i10, length11, count11, vds11, 0.0)
    m10 = designer.place("M10", i10, m10.length, m10.fingers, m10.vds, 0.0)
    vsd9 = designer.vdd - designer.params["vin_mid"]
    i9 = float(m9.fingers * drain_current(pull_table, m10.values["vgs"], m9.length, vsd9))
    currents.i10 = i10
    currents.i9 = i9
    currents.i3 = i9 - sum(value for _, value, _ in currents.fed())
    currents.iq = designer.params["ibias"] + currents.i10 + currents.i13 + i9
    designer.place("M9", i9, m9.length, m9.fingers, vsd9, 0.0)
    designer.note(f"pull-up drains: M11 on the sinks' gate at {count11} finger(s) and L = {length11:g} um carries "
                  f"{i10 * 1e6:.2f} uA at VDS = {vds11:.3f} V, the nearest to I10 = {nominal10 * 1e6:.1f} uA; M9 at VSD9 = "
                  f"{vsd9:.3f} V, under M10's {m10.values['vgs']:.3f} V, carries {i9 * 1e6:.1f} uA where its copies of "
                  f"I10 make {nominal9 * 1e6:.1f} uA, so I3 = {currents.i3 * 1e6:.1f} uA")


def cascodes(designer, currents, pair):
    """M1C and M2C as on sky130, and M17C at half of M2C's fingers, so that VSD17 = VSD2."""
    hand.cascodes(designer, currents, pair)
    m2c = designer.devices["M2C"]
    m17c = designer.place("M17C", currents.i17, m2c.length, m2c.fingers // 2, pair.vsd2c, -pair.vsd1)
    designer.note(f"replica cascode: M2C, a diode on vcp, at the least VSG2C ({m2c.values['vgs']:.3f} V) that holds it "
                  f"{1000 * (CASCODE_HEADROOM + HEADROOM):.0f} mV over its VDSsat at {FAST}, {m2c.fingers} fingers at L = "
                  f"{m2c.length:g} um, since vcp = out - VSD2 - VSG2C; M17C is {m17c.fingers} of them")


# the replica stack

def drain_current(table, vgs, length, vds, vbs=0.0):
    """ID of one finger, past the table's longest length as 1/L; vgs and vds may be arrays."""
    taken = min(length, longest(table))
    return np.abs(table.at("id", taken, vbs, vgs, np.maximum(vds, float(table.axes["vds"][1])))) * taken / length


def diode_gate(table, density, length):
    """VGS of a diode-connected finger that carries a current."""
    vgs = 0.4
    for _ in range(4):
        vgs = gm_id_at_density(table, density, length, vgs, 0.0)[1]
    return vgs


def replica_curves(designer, pair):
    m2, m2c, m15 = (designer.devices[name] for name in ("M2", "M2C", "M15"))
    pair_table, cascode_table = designer.table("M2"), designer.table("M2C")
    vgs = pair_table.axes["vgs"][pair_table.axes["vgs"] >= 0.1]
    taken1, taken_c = min(pair.length1, longest(pair_table)), min(m2c.length, longest(cascode_table))
    return Curves(
        vgs,
        m2.fingers * drain_current(pair_table, vgs, pair.length1, pair.vsd1),
        m2c.fingers * drain_current(cascode_table, vgs, m2c.length, vgs, -pair.vsd1),
        m15.fingers * drain_current(pair_table, vgs, pair.length1, vgs),
        pair_table.at("vdsat", taken1, 0.0, vgs, pair.vsd1),
        cascode_table.at("vdsat", taken_c, -pair.vsd1, vgs, vgs),
    )


def replica_currents(designer, currents, curves, corner, sink, n5):
    """The sinks' share of their current, I2, VSG2, VSG2C and I15 at a corner with the sinks at their drain voltage n5,
    VSG2 and VSG2C as the tables give them at tt.

    M7's drain sits at its gate, so a sink at n5 carries less than its share of ibias; the share is read from the
    tt table with M7's drain at its gate voltage for the corner. M5, M12 and M16 take I2 + I15 out of vcp, where
    M15 sets I15 by VSG2.
    """
    share = drain_current(sink.table, sink.vgs7, sink.length, n5) / drain_current(
        sink.table, sink.vgs7, sink.length, designer.vgs_at("M7", sink.vgs7, corner, sink.gm_id))
    total = (currents.i5 + currents.i12 + currents.i5 * sink.fingers16 / sink.fingers) * share
    vsg2 = np.interp(total, curves.pair + curves.shift, curves.vgs)
    i2 = np.interp(vsg2, curves.vgs, curves.pair)
    vsg2c = np.interp(i2, curves.cascode, curves.vgs)
    return share, i2, vsg2, vsg2c, np.interp(vsg2, curves.vgs, curves.shift)


def replica_at(designer, currents, curves, corner, sink, cascode5c, n5, rd_length):
    """The replica at a corner with the sinks at their drain voltage n5 and RD at its length; the margins are over
    VDSsat, and 50 mV more for a cascode."""
    gm_id2, gm_id2c = designer.devices["M2"].gm_id, designer.devices["M2C"].gm_id
    vdsat5c, gm_id5c = cascode5c
    share, i2, vsg2, vsg2c, i15 = replica_currents(designer, currents, curves, corner, sink, n5)
    rd = designer.kit.ohms("RD", rd_length, corner)
    vsg2_corner = designer.vgs_at("M2", vsg2, corner, gm_id2)
    vsg2c_corner = designer.vgs_at("M2C", vsg2c, corner, gm_id2c)
    vcp = designer.params["vin_mid"] - vsg2_corner - i15 * rd
    vsd2 = vsg2_corner + i15 * rd - vsg2c_corner
    vdsat5 = designer.vdsat_at("M5", sink.table.at("vdsat", min(sink.length, longest(sink.table)), 0.0, sink.vgs7, n5),
                               corner, sink.gm_id)
    vdsat2 = designer.vdsat_at("M2", np.interp(vsg2, curves.vgs, curves.vdsat2), corner, gm_id2)
    vdsat2c = designer.vdsat_at("M2C", np.interp(vsg2c, curves.vgs, curves.vdsat2c), corner, gm_id2c)
    return Replica(n5, share, i2, i15, vcp, vsd2, n5 - vdsat5,
                   vcp - n5 - designer.vdsat_at("M5C", vdsat5c, corner, gm_id5c) - CASCODE_HEADROOM,
                   vsd2 - vdsat2, vsg2c_corner - vdsat2c - CASCODE_HEADROOM)


def slack(item, corner):
    """The least margin left over what the start holds each device to: M2 its own, M5 and M5C half of it each."""
    found = [item.margin5 - HEADROOM / 2, item.margin5c - HEADROOM / 2]
    if corner in (FAST, HOT):
        found.append(item.margin2 - HEADROOM)
    return np.min(np.broadcast_arrays(*found), axis=0)


def best_drain(designer, currents, curves, sink, cascode5c):
    """The sinks' drain voltage n5 and RD's length that leave M2, M5 and M5C the most over their margins at ff_hot,
    the slow and the hot corner."""
    drains = np.array(grid(0.05, 0.4, 0.0025))[:, None]
    lengths = np.array(grid(*designer.spec.group("RD").length, 0.5))[None, :]
    least = np.min([slack(replica_at(designer, currents, curves, corner, sink, cascode5c, drains, lengths), corner)
                    for corner in REPLICA_CORNERS], axis=0)
    row, column = np.unravel_index(int(np.argmax(least)), least.shape)
    return float(least[row, column]), float(drains[row, 0]), float(lengths[0, column])


def sink_cascode(designer, current):
    """M5C's gm/ID, the one of least VDSsat from the cascode share up to near the peak that its fingers can carry."""
    table = designer.table("M5C")
    _, high = gm_id_range(table, 1.0, 0.2, -0.15)
    best = None
    for gm_id in [round(value, 1) for value in np.arange(CASCODE_SHARE * high, 0.95 * high, 0.5)]:
        length = designer.intrinsic_length("M5C", gm_id, 0.2, -0.15)
        figures = per_finger(table, gm_id, length, 0.2, -0.15)
        if current / figures["id"] > designer.most_fingers("M5C"):
            break
        if best is None or figures["vdsat"] < best[2]["vdsat"]:
            best = (gm_id, length, figures)
    if best is None:
        raise HandError("M5C cannot carry the replica's current at the cascode share of its peak gm/ID")
    return best


def replica_stack(designer, currents, pair, budget):
    """The sinks' fingers and length, M5C's gm/ID, n5 and RD with the most margin for the cascoded sink at the slow
    and the hot corner, the sinks' currents read at their drain voltage; the start's currents follow them at tt_low."""
    sink_table = designer.table("M5")
    group = designer.spec.group("M5")
    per = designer.multiple("M5")
    gm_id5c, length5c, cascode5c = sink_cascode(designer, currents.i2 + currents.i15)
    curves = replica_curves(designer, pair)
    # M11 mirrors one sink unit at M5's finger count within its own bounds
    most = min(group.fingers[1], designer.most_fingers("M11") // per)
    lengths = sorted({round(value, 2) for value in (*grid(group.length[0], 1.0, 0.1), *grid(1.0, group.length[1], 0.5))})
    best = None
    cascode = (cascode5c["vdsat"], gm_id5c)
    counts16 = range(designer.least_fingers("M16"), designer.most_fingers("M16") + 1)
    for fingers in range(group.fingers[0], most + 1):
        # M16 is fingers of the sinks at their length, as many as come nearest I15
        fingers16 = min(counts16, key=lambda count: abs(count * currents.unit / (fingers * per) - currents.i15))
        for length in lengths:
            vgs7 = diode_gate(sink_table, currents.unit / (fingers * per), length)
            seven = at_vgs(sink_table, vgs7, length, vgs7, 0.0)
            sink = Sink(sink_table, length, fingers * per, vgs7, seven["gm"] / seven["id"], fingers16)
            # M7 is a diode, so at ff_hot its VGS must still clear its VDSsat
            diode = (designer.vgs_at("M7", vgs7, FAST, sink.gm_id)
                     - designer.vdsat_at("M7", seven["vdsat"], FAST, sink.gm_id) - HEADROOM)
            least, n5, rd_length = best_drain(designer, currents, curves, sink, cascode)
            least = min(least, diode)
            if best is None or least > best[0] + 1e-4:
                best = (least, n5, rd_length, fingers, length, sink, diode)
    least, n5, rd_length, fingers, length, sink, diode = best
    vgs7 = sink.vgs7
    rd_length = round(rd_length, 1)
    corners = {corner: replica_at(designer, currents, curves, corner, sink, cascode, n5, rd_length)
               for corner in (DESIGN, *REPLICA_CORNERS)}
    design_point = corners[DESIGN]
    nominal_rd = pair.rd
    pair.rd = designer.kit.ohms("RD", rd_length)

    # the sinks as they run at the design corner
    nominal = currents.i5
    currents.i5, currents.i12 = currents.i5 * design_point.share, currents.i12 * design_point.share
    currents.i2 = currents.i1 = float(design_point.i2)
    currents.i17 = currents.i2 / 2
    currents.i15 = float(design_point.i15)
    currents.basis = (f"I5 = I12 = {design_point.share:.2f} of ibias / {designer.spec.group('M5').ratio.get('M7', 1)} at "
                      f"the sinks' drain voltage, so I1 = I2 = {currents.i2 * 1e6:.2f} uA and I17 = I8 = I2/2 = "
                      f"{currents.i17 * 1e6:.2f} uA (replica stack)")
    for device, current in (("M1", currents.i1), ("M2", currents.i2), ("M17", currents.i17), ("M15", currents.i15),
                            ("M1C", currents.i1), ("M2C", currents.i2), ("M17C", currents.i17)):
        sized = designer.devices[device]
        designer.place(device, current, sized.length, sized.fingers, sized.vds, sized.vbs, sized.notes)
    m5 = designer.place("M5", currents.i5, length, fingers * per, n5, 0.0)
    designer.place("M12", currents.i12, length, fingers * per, n5, 0.0)
    # M7 starts as the sinks' mirror at their length; its own group lets the refinement move it
    ratio7 = designer.spec.group("M5").ratio.get("M7", 1)
    designer.place("M7", designer.params["ibias"], length, fingers * per * ratio7, vgs7, 0.0)
    i16 = float(sink.fingers16 * drain_current(sink_table, vgs7, length, n5))
    designer.place("M16", i16, length, sink.fingers16, n5, 0.0)
    sinks = Sinks(m5, float(design_point.vcp), n5, gm_id5c, None, m5.gm_id, None)

    sinks_g = m5.gds + designer.devices["M12"].gds + designer.devices["M16"].gds
    g_vcp = sinks_g * cascode5c["gds"] / (cascode5c["gm"] + cascode5c["gmb"] + cascode5c["gds"])
    held = (f"which holds every margin with {1000 * least:.0f} mV to spare" if least >= 0
            else f"which leaves the worst {-1000 * least:.0f} mV short of its margin")
    lines = [f"{name} {item.share:.2f} ({item.i2 * 1e6:.2f} uA), vcp {item.vcp:.3f} V, M2 {1000 * item.margin2:+.0f}, "
             f"M2C {1000 * item.margin2c:+.0f}, M5 {1000 * item.margin5:+.0f}, M5C {1000 * item.margin5c:+.0f} mV"
             for name, item in corners.items()]
    designer.note(
        f"replica stack: vcp = out - VSG2 - I15 RD must hold VDSsat5 + VDSsat5C + {1000 * CASCODE_HEADROOM:.0f} mV + "
        f"{1000 * HEADROOM:.0f} mV at {SLOW} and {HOT}, half the margin to each, while VSD2 = VSG2 + I15 RD - VSG2C holds "
        f"M2 with its {1000 * HEADROOM:.0f} mV at {FAST} and {HOT}, and M7 clears its VDSsat by {1000 * HEADROOM:.0f} mV "
        f"at {FAST}; {fingers * per} finger(s) of the sinks at L = "
        f"{length:g} um, M5C at {gm_id5c:g} /V and L = {length5c:g} um (its least VDSsat that its fingers carry), n5 = "
        f"{n5:.4f} V and RD = {pair.rd / 1e3:.1f} kohm ({nominal_rd / 1e3:.1f} kohm for M2 alone at the nominal currents) "
        f"leave the most, {held} (M7 {1000 * (diode + HEADROOM):+.0f} mV at {FAST}). M7's drain sits at its gate, so a "
        f"sink at n5 carries a share of its {nominal * 1e6:.1f} uA that the tables give at M7's drain voltage for the "
        "corner; n5 = vbn - VGS5C is held at "
        "every corner, both being NMOS gate voltages. Share, I2 and margins over VDSsat (and 50 mV for a cascode) by "
        "corner: " + "; ".join(lines)
        + f". I1 follows I2 through M17 and M8, so the start takes I1 = I2 = {currents.i2 * 1e6:.2f} uA and I15 = "
        f"{currents.i15 * 1e6:.2f} uA from here, with the sinks at gm/ID {m5.gm_id:.1f} /V; the cascoded sinks leave "
        f"{g_vcp * 1e9:.2f} nS at vcp, against half the gain budget, {budget / 2 * designer.devices['M1'].gmb * 1e9:.0f} nS")
    designer.note(f"M16: {sink.fingers16} finger(s) of the sinks at their length, the count nearest I15, take "
                  f"{i16 * 1e6:.2f} uA out of n5, and M2 takes the rest of the sinks' current less I15")
    return Stack(sinks, length5c, sink, corners, rd_length)


# the shunt device and the common gate over R4

def resistor_sink(designer, currents, shunt):
    """M6 over R4 at its shortest length, and Rx = ro6 (1 + (gm6 + gmb6) R4) against M1C's output resistance."""
    m6 = designer.size("M6", currents.i1, shunt.gm_id6, designer.length_bounds("M6")[0], shunt.vds6, shunt.vbs6)
    return m6, resistance_at_x(designer, m6, designer.kit.ohms("R4", shunt.r4_length))


def resistance_at_x(designer, m6, r4):
    m1, m1c = designer.devices["M1"], designer.devices["M1C"]
    rx6 = (1 + (m6.gm + m6.gmb) * r4) / m6.gds
    rx1c = (1 + (m1c.gm + m1c.gmb) / m1.gds) / m1c.gds
    return 1 / (1 / rx6 + 1 / rx1c)


def shunt_candidates(designer, currents, stack):
    """M3 at each finger count and length, with its gm/ID, gm/gds and its VGS at the current that the replica leaves
    it at each corner."""
    out = designer.params["vin_mid"]
    table = designer.table("M3")
    # M9 keeps I9 while I1 = I2, I17 = I2/2 and I15 follow the sinks
    shunt_current = {corner: currents.i9 - 2.5 * item.i2 - item.i15 for corner, item in stack.corners.items()}
    low, high = designer.length_bounds("M3")
    found = []
    for fingers in range(designer.least_fingers("M3"), designer.most_fingers("M3") + 1):
        for length in sorted({*grid(low, high, 0.05), high}):
            gm_id, vgs = gm_id_at_density(table, currents.i3 / fingers, length, out, 0.0)
            figures = at_vgs(table, vgs, length, out, 0.0)
            shifted = {corner: designer.vgs_at("M3", gm_id_at_density(table, current / fingers, length, out, 0.0)[1],
                                               corner, gm_id)
                       for corner, current in shunt_current.items()}
            found.append((gm_id, fingers, length, shifted, figures["gm"] / figures["gds"]))
    return found


def shunt_and_window(designer, currents, pair, stack):
    """M3 and R4 together: for each R4, M3 at the highest gm/ID whose x = VGS3 holds M6 saturated over R4 at ff_hot
    and M1C saturated at the slow and the hot corner, M3 as drawn at the current it has there; the R4 with the
    least rout at DC is kept."""
    out = designer.params["vin_mid"]
    m1c = designer.devices["M1C"]
    i1 = currents.i1
    # M1C runs at the replica's VSD1 = VSD2 at each corner
    ceiling = {corner: out - stack.corners[corner].vsd2 - designer.vdsat_at("M1C", m1c.values["vdsat"], corner, m1c.gm_id)
               - CASCODE_HEADROOM - HEADROOM for corner in STACK_CORNERS}
    # an M3 with gm/gds >= 30 first, at its highest gm/ID, then the rest by the most VGS3 at ff_hot
    shunts = sorted((item for item in shunt_candidates(designer, currents, stack)
                     if all(item[3][corner] <= ceiling[corner] for corner in STACK_CORNERS)),
                    key=lambda item: (item[4] < INTRINSIC_GAIN, -item[0] if item[4] >= INTRINSIC_GAIN else -item[3][FAST]))
    low4, high4 = designer.spec.group("R4").length
    best = None
    for r4_length in grid(low4, high4, 0.5):
        r4 = designer.kit.ohms("R4", r4_length)
        vbs6 = -i1 * r4
        gm_id6 = designer.cascode_gm_id("M6", 1.0, 0.2, vbs6)
        vdsat6 = designer.vdsat_at("M6", per_finger(designer.table("M6"), gm_id6, 1.0, 0.2, vbs6)["vdsat"], FAST, gm_id6)
        floor = stack.corners[FAST].i2 * designer.kit.ohms("R4", r4_length, FAST) + vdsat6 + CASCODE_HEADROOM + HEADROOM
        fitting = [item for item in shunts if item[3][FAST] >= floor]
        if not fitting:
            break
        gm_id3, fingers3, length3, vgs3, gain3 = fitting[0]
        vds6 = vgs3[DESIGN] - i1 * r4
        trial = designer.size("M6", i1, gm_id6, designer.length_bounds("M6")[0], vds6, vbs6)
        rout = 1 / (designer.devices["M1"].gmb * gm_id3 * currents.i3 * resistance_at_x(designer, trial, r4))
        if best is None or rout < best[0] - 1e-9:
            window = {"floor": floor, "vgs3_fast": vgs3[FAST],
                      "vgs3_high": max(vgs3[corner] - ceiling[corner] for corner in STACK_CORNERS)}
            best = (rout, r4_length, gm_id3, fingers3, length3, gm_id6, vds6, vbs6, window, gain3)
    if best is None:
        raise HandError("no M3 puts x between M6's floor over R4 at ff_hot and M1C's ceiling at ss_cold and ss_hot, "
                        "even at R4's least length")
    rout, r4_length, gm_id3, fingers3, length3, gm_id6, vds6, vbs6, window, gain3 = best
    m3 = designer.place("M3", currents.i3, length3, fingers3, out, 0.0)
    rule = (f"the shortest with gm/gds >= {INTRINSIC_GAIN:g}" if gain3 >= INTRINSIC_GAIN else
            f"gm/gds = {gain3:.0f}, shorter than gm/gds >= {INTRINSIC_GAIN:g} allows, since no such M3 holds x over M6's floor "
            "and this kit's threshold rises at short lengths")
    designer.note(
        f"shunt: {fingers3} finger(s) at L3 = {length3:g} um ({rule}) and "
        f"gm/ID = {m3.gm_id:.1f} /V, the highest whose VGS3 at {FAST} ({window['vgs3_fast']:.3f} V at the current M3 has "
        f"there) stays above I1 R4 + VDSsat6 + {1000 * (CASCODE_HEADROOM + HEADROOM):.0f} mV = {window['floor']:.3f} V and "
        f"at {SLOW} and {HOT} under out - VSD1 - VDSsat1C - {1000 * (CASCODE_HEADROOM + HEADROOM):.0f} mV (by "
        f"{-1000 * window['vgs3_high']:.0f} mV at the nearer); R4 = {r4_length:g} um, the length of the least rout at DC "
        f"({rout:.0f} ohm with M6 at its shortest) over the lengths that leave M3 a fit")
    return Shunt(r4_length, gm_id6, vds6, vbs6)


def mr_conductance(designer):
    """The pseudo-resistor MR in its linear region: its gate on vss, source and bulk on vp."""
    table = designer.table("MR")
    group = designer.spec.group("MR")
    vp = designer.vdd - designer.devices["M10"].values["vgs"]
    figures = at_vgs(table, vp, group.length[1], float(table.axes["vds"][1]), 0.0)
    return figures["gds"] * group.finger_width / lut.FINGER_WIDTH


def coupling(designer, compensated, omega):
    """The share of x that C1 puts on vpa, where MR holds vpa to vp below its corner."""
    return compensated.c1 / (compensated.c1 + compensated.cgg9 + mr_conductance(designer) / (1j * omega))


def common_gate(designer, currents, compensated, shunt, pair, a_common):
    """M6's length, the shortest with rout under the row at 100 kHz and the offset share of M6 and M8 met; M8 at half
    of M6's fingers and R8 at twice R4's length."""
    rout_most = designer.target("rout", "max")
    omega = 2 * math.pi * designer.params["rout_freq"]
    gmb1, m3, m9 = designer.devices["M1"].gmb, designer.devices["M3"], designer.devices["M9"]
    rz, cz = compensated.rz, compensated.cz
    r4 = designer.kit.ohms("R4", shunt.r4_length)
    share = coupling(designer, compensated, omega)

    def figures(six):
        rx = resistance_at_x(designer, six, r4)
        zx = 1 / (1 / rx + 1 / (rz + 1 / (1j * omega * cz)))
        rout = 1 / abs(gmb1 * zx * (m3.gm + share * m9.gm) + m3.gds + m9.gds)
        return rx, abs(zx), rout

    def area(gm6, gmb6):
        return 3 * (a_common * gm6 / ((1 + (gm6 + gmb6) * r4) * gmb1 * pair.sigma_sinks_most)) ** 2

    low6, high6 = designer.length_bounds("M6")
    m6 = None
    for length in grid(low6, high6, 0.05):
        trial = designer.size("M6", currents.i1, shunt.gm_id6, length, shunt.vds6, shunt.vbs6)
        m6 = designer.size("M6", currents.i1, shunt.gm_id6, length, shunt.vds6, shunt.vbs6, area=area(trial.gm, trial.gmb))
        if figures(m6)[2] <= rout_most / CORNER_ROOM:
            break
    rx, zx, rout = figures(m6)
    i8 = currents.i1 / 2
    r8 = designer.kit.ohms("R8", 2 * shunt.r4_length)
    # M6 sits higher in drain voltage than the diode M8 and gains current there, so M8 takes the length within the
    # tables at which its fingers carry M6's current per finger at the same VGS
    table = designer.table("M8")
    vgs6 = m6.values["vgs"]
    per_finger6 = float(drain_current(table, vgs6, m6.length, shunt.vds6, shunt.vbs6))
    low8, high8 = designer.length_bounds("M8")
    length8 = min(grid(low8, min(high8, longest(table)), 0.01),
                  key=lambda length: abs(float(drain_current(table, vgs6, length, vgs6, -i8 * r8)) - per_finger6))
    designer.place("M8", i8, length8, m6.fingers // 2, vgs6, -i8 * r8)
    designer.note(
        f"common gate: gm/ID = {shunt.gm_id6:g} /V as a cascode; L6 = {m6.length:g} um, the shortest with rout under "
        f"{rout_most / CORNER_ROOM:.0f} ohm and M6 against M8 inside the offset share that sky130 gives its sinks, "
        f"{1e3 * pair.sigma_sinks_most:.2f} mV: Rx = ro6 (1 + (gm6 + gmb6) R4) = "
        f"{rx / 1e3:.0f} kohm with R4 = {r4 / 1e3:.2f} kohm and M1C's output resistance, |Zx| at "
        f"{designer.params['rout_freq'] / 1e3:g} kHz = {zx / 1e3:.0f} kohm; M8 is half of M6's fingers at L = {length8:g} um, "
        f"where they carry M6's current per finger at VDS = VGS against M6's {shunt.vds6:.3f} V, and "
        f"R8 twice R4's length ({r8 / 1e3:.2f} kohm, the ends of R8 counted once), so vcg = VGS8 + I8 R8 puts I1 = 2 I8 "
        "through M6")
    return rout, zx, rx, share


def bias(designer, currents, stack):
    """M5C on the whole replica current, vbn = n5 + VGS5C, and the vbn stack; where M14 at its longest carries more
    than I13 at vbn, I13 rises to that current."""
    sinks = stack.sinks
    current = currents.i2 + currents.i15
    m5c = designer.size("M5C", current, sinks.gm_id5c, stack.length5c, sinks.vcp - sinks.n5, -sinks.n5)
    vbn = sinks.n5 + m5c.values["vgs"]
    carried = float(designer.least_fingers("M14") * drain_current(designer.table("M14"), vbn,
                                                                   designer.length_bounds("M14")[1], vbn))
    nominal = currents.i13
    currents.i13 = max(nominal, carried)
    currents.iq = designer.params["ibias"] + currents.i10 + currents.i13 + currents.i9
    hand.vbn_stack(designer, currents.i13, vbn)
    raised = (f", raised from I10/2 = {nominal * 1e6:.2f} uA since M14 at its longest carries that much at vbn"
              if currents.i13 > nominal else "")
    designer.note(f"replica sink cascode: M5C carries I2 + I15 = {current * 1e6:.2f} uA at gm/ID {m5c.gm_id:.1f} /V, so "
                  f"vbn = n5 + VGS5C = {vbn:.3f} V; M14 and M13 take I13 = {currents.i13 * 1e6:.2f} uA at one finger"
                  f"{raised}, so their lengths set it")


def predictions(designer, currents, pair, compensated, common, rise, shunt, a_common):
    """The hand figures of the rows at the design corner, each with its working."""
    devices = designer.devices
    m1, m3, m5c, m6, m8, m9, m17 = (devices[name] for name in ("M1", "M3", "M5C", "M6", "M8", "M9", "M17"))
    gmb1 = m1.gmb
    rout, zx, rx, share = common
    model, crossover = compensated.loop, compensated.crossover
    ibias, i10, i13, i9 = designer.params["ibias"], currents.i10, currents.i13, currents.i9
    sinks_g = devices["M5"].gds + devices["M12"].gds + devices["M16"].gds
    g_vcp = sinks_g * m5c.gds / (m5c.gm + m5c.gmb + m5c.gds + sinks_g)
    g_loop = (m3.gds + m9.gds) / (m3.gm * rx)
    gain = gmb1 / (gmb1 + g_vcp + g_loop)
    fall = model.step_rate(compensated.rz, compensated.cz, compensated.bandwidth, designer.params["vstep"])
    r4 = designer.kit.ohms("R4", shunt.r4_length)
    area = lambda item: item.fingers * lut.FINGER_WIDTH * item.length
    sigma_pair = pair.a_pair * m1.gm / gmb1 * math.sqrt(1 / area(m1) + 1 / area(m17))
    sigma_common = (a_common * math.sqrt(1 / area(m6) + 1 / area(m8)) * m6.gm
                    / ((1 + (m6.gm + m6.gmb) * r4) * gmb1))
    sigma = math.hypot(sigma_pair, sigma_common)
    drawn = " - ".join(name for name, _, _ in currents.fed())
    # the replica holds g to out only through its own loop, so M1's gate drive gm1 (out - g) joins its bulk drive
    loop_caveat = ("the hand loop takes M1's bulk drive gmb1 (in - out) alone, while the replica holds g to out only "
                   "through its own loop of M2, M2C, RD and M15 against the gates of M1, M2, M15 and M17; M1's gate drive "
                   "gm1 (out - g), with gm1 five times gmb1, joins it and no hand figure takes it in")
    return [
        Prediction("gain", gain, "V/V",
                   f"gmb1 / (gmb1 + G5 + (gds3 + gds9) / (gm3 Rx)) = {gmb1 * 1e6:.2f} / ({gmb1 * 1e6:.2f} + "
                   f"{g_vcp * 1e9:.3f}n + {g_loop * 1e6:.3f}) uS, the cascoded sinks at vcp and x moving to keep M3 "
                   "on the output's current"),
        Prediction("rout", rout, "ohm",
                   f"1 / |gmb1 Zx (gm3 + k gm9) + gds3 + gds9|, gm3 = {m3.gm * 1e6:.0f} uS, gm9 = {m9.gm * 1e6:.0f} uS, "
                   f"|k| = {abs(share):.2f} of x on vpa through C1 against MR at "
                   f"{designer.params['rout_freq'] / 1e3:g} kHz, |Zx| = {zx / 1e3:.0f} kohm",
                   "k rests on MR's conductance, read from the 5.5 um table for a 0.15 um finger, and puts vpa's corner "
                   "near the rout row's frequency"),
        Prediction("bw", compensated.bandwidth / 1e6, "MHz",
                   f"closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = {crossover / 1e6:.1f} MHz, poles "
                   f"{compensated.pole / 1e6:.1f} MHz at x and {model.source_pole / 1e6:.1f} MHz at M1C's source",
                   loop_caveat),
        Prediction("peaking", compensated.peaking, "dB",
                   f"the same closed loop's largest rise, at {model.peak_at / 1e6:.2f} MHz; damping "
                   f"{compensated.damping:.2f} from the x pole alone", loop_caveat),
        Prediction("sr_rise", rise["rise"] / 1e6, "V/us",
                   f"class-AB peak (I9,peak - {drawn}) / CL, I9,peak = {rise['peak'] * 1e6:.1f} uA at VSG9 + "
                   f"{1e3 * rise['kick']:.0f} mV; class-A floor {rise['floor'] / 1e6:.2f} V/us",
                   "x is taken to fall by ID3 / gm3, where M3 keeps a third of its current, while the transient's fall "
                   "is set by how fast the loop drives x"),
        Prediction("sr_fall", fall / 1e6, "V/us",
                   "class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response",
                   "the falling edge is large-signal: x rises until M3 sinks the load's current, past the linear loop's "
                   "drive, and the step response is taken on the hand loop"),
        Prediction("iq", currents.iq * 1e6, "uA",
                   f"ibias + I10 + I13 + I9 = {ibias * 1e6:.1f} + {i10 * 1e6:.2f} + {i13 * 1e6:.2f} + {i9 * 1e6:.1f}",
                   "M11, M13 and M9 copy their references at other drain voltages, and their currents rest on the tables' "
                   "VDS dependence at short lengths"),
        Prediction("offset", sigma * 1e3, "mV",
                   f"mismatch sigma: M1 against M17 {sigma_pair * 1e3:.2f} mV, M6 against M8 over R4 "
                   f"{sigma_common * 1e3:.2f} mV, against {OFFSET_SIGMA * 1e3:.1f} mV total; M2 and the sinks drop out, "
                   "since I1 follows I2 through M17",
                   "the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they are "
                   "not compared"),
    ]


# the record of the hand start

RULES = [
    "Lengths past a table's longest (1 um on this kit) keep that table's gm/ID, VGS and VDSsat, with ID and the "
    "conductances per finger scaled as the longest length over L. Past that length the threshold that sets a current "
    "in weak inversion is not known, so the copies that must carry a set current (M8, M11, M16) stay within the "
    "tables; M5C, M14 and the pair's length may pass them.",
    "The VGS shift and VDSsat ratio of each model at ff_hot, ss_cold and ss_hot come from ngspice operating points of "
    "one diode per model, corner and density (gm/ID = 12, 20 and 26 /V, L = 1 um, VDS = 0.6 V) against its table, and "
    "each device of the replica, the shunt and the common gate takes them at its own gm/ID; the shared sky130 steps "
    "(pull-up, rising edge) take those at 12 /V. The junction and overlap capacitance per um and cgg per um2 come from "
    "the same probe at tt_low, and the resistance of rppd at 0.5 and 1 um width and of rhigh at 0.5 um at every worked "
    "corner.",
    "Pelgrom coefficients are the sigmas of the kit's delvto draws times sqrt(W L), read by lofvf.kit.models.",
    "The sinks, M11 and M9 carry the currents that the tables give at their drain voltages, and the start's figures at "
    "tt_low are taken at those currents.",
    "The start holds each device 25 mV over its VDSsat (and 50 mV more for a cascode), and M5 and M5C to half of that "
    "each, where the saturation check holds them to none.",
    "The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, so the two "
    "are not compared as a ratio.",
]


def met(spec, figures, corners):
    """Each row with the corners that meet its limit, and those that meet it with the spec's design margin."""
    table = margins.rows({"spec": list(spec.rows.values())})
    plain = margins.judge(table, figures, corners=corners)
    kept = margins.judge(table, figures, {row.name: spec.margins[row.name] for row in table if row.name in spec.margins},
                         corners)
    lines = ["| row | limit | meets the limit | misses the limit | meets it with the design margin |",
             "|---|---|---|---|---|"]
    for row in table:
        limit = " to ".join(f"{value:g}" for value in (row.low, row.high) if math.isfinite(value))
        limit = (f"at least {row.low:g}" if not math.isfinite(row.high) else
                 f"at most {row.high:g}" if not math.isfinite(row.low) else limit)
        meeting = [item.corner for item in plain if item.row == row.name and item.margin >= 0]
        missing = [item.corner for item in plain if item.row == row.name and item.margin < 0]
        margined = [item.corner for item in kept if item.row == row.name and item.margin >= 0]
        lines.append(f"| {row.name} | {limit} | {', '.join(meeting) or 'none'} | {', '.join(missing) or 'none'} | "
                     f"{'every corner' if len(margined) == len(corners) else ', '.join(margined) or 'none'} |")
    return lines


def hand_record(path, command, spec, values, hand, table, checked, result, seconds, design):
    corners = [corner for corner, _ in checked]
    lines = record.hand_head(command, spec, values, seconds, design)
    lines += ["", "## Rules", ""] + [f"- {rule}" for rule in RULES]
    lines += ["", "## Predicted and simulated", "", table, ""]
    if result.failures:
        lines += ["Failed benches:", ""]
        lines += [f"- {corner} {bench}: {message}" for corner, benches in result.failures.items()
                  for bench, message in benches.items()]
        lines.append("")
    lines += ["The hand figure against the simulated one at tt_low, with the reason where they stand more than "
              f"{record.HAND_BOUND:.0%} apart:", "", "| row | hand | simulated at tt_low | hand against it |", "|---|---|---|---|"]
    for item in hand.predicted:
        bench, name = record.FIGURES[item.row]
        value = result.figures.get(design, {}).get(bench, {}).get(name)
        design_figures = [value] if value is not None else []
        against = (f"sigma against systematic: {item.caveat}" if item.row == "offset"
                   else record.against(item, design_figures))
        lines.append(f"| {item.row} ({item.unit}) | {item.value:.4g} | "
                     f"{'failed' if value is None else f'{value:.4g}'} | {against} |")
    lines += ["", "## Rows", "",
              "The binding rows of the configuration on nominal devices, each against its limit and against the limit "
              "less the spec's design margin; the yield rows need the kit's mismatch samples and are not run here.", ""]
    lines += met(spec, result.figures, corners)
    lines += ["", "## Saturation", "", "| corner | least margin (mV) | device | devices short |", "|---|---|---|---|"]
    for corner, found in checked:
        least = min(found, key=lambda item: item.margin)
        short = [f"{item.device} ({1000 * item.margin:+.1f})" for item in found if item.margin < 0]
        lines.append(f"| {corner} | {1000 * least.margin:+.1f} | {least.device} | {', '.join(short) or 'none'} |")
    held = [corner for corner, found in checked if all(item.margin >= 0 for item in found)]
    short = [f"{item.device} at {corner}" for corner, found in checked for item in found if item.margin < 0]
    lines += ["", "The margin is VDS less VDSsat, and for a cascode less another 50 mV, from the saturation check at "
              f"mid-input. Every device holds at {', '.join(held) or 'no corner'}"
              + (f"; {', '.join(short)} fall short." if short else "."), "", "## Working", "", "```", hand.table(),
              "```", ""]
    Path(path).write_text("\n".join(lines))
