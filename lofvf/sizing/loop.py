import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from lofvf.sizing.designer import DESIGN, HandError, at_vgs, grid
from lofvf.tables import equations, lut

# C1 against the gate of M9, so that x reaches that gate through a 3:4 divider
COUPLING = 3.0
# lead-lag zero under the crossover by this factor
ZERO_SPACING = 4.0
# bandwidth and rout are designed with this room for the corners
CORNER_ROOM = 1.5
# MIM capacitance per um2, the side it adds and the capacitance per um of edge at the nominal corner: sky130's
# sw_cap_mim_ca and sw_cap_mim_dw, ihp-sg13g2's cap_carea and the CJSW of cmim_core
MIM = {"sky130": (2e-15, 0.15, 0.0), "sg13g2": (1.5e-15, 0.0, 40e-18)}


def mim(kit, side):
    density, growth, edge = MIM[kit]
    return density * (side + growth) ** 2 + 4 * edge * side


def mim_side(kit, capacitance):
    density, growth, edge = MIM[kit]
    if not edge:
        return math.sqrt(capacitance / density) - growth
    return (math.sqrt((2 * edge) ** 2 + density * capacitance) - 2 * edge) / density - growth


class Loop:
    """The loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) Zout with the pole at M1C's source, closed with unity feedback."""

    frequencies = np.logspace(4, 9.5, 800)

    def __init__(self, gmb1, push_pull, cload, cx, rx, gds3, gds9, source_pole):
        self.gmb1 = gmb1
        self.push_pull = push_pull
        self.cload = cload
        self.cx = cx
        self.rx = rx
        self.gds3 = gds3
        self.gds9 = gds9
        self.source_pole = source_pole
        self.peak_at = None

    def closed(self, rz):
        """Crossover, x pole, damping, bandwidth and peaking with RZ, and CZ from the crossover."""
        crossover = self.push_pull * self.gmb1 * rz / (2 * math.pi * self.cload)
        pole = 1 / (2 * math.pi * rz * self.cx)
        damping = 0.5 * math.sqrt(pole / crossover)
        cz = ZERO_SPACING / (2 * math.pi * rz * crossover)
        omega = 2j * math.pi * self.frequencies
        zx = 1 / (1 / self.rx + omega * self.cx + 1 / (rz + 1 / (omega * cz)))
        gain = (self.gmb1 * zx * self.push_pull / (omega * self.cload + self.gds3 + self.gds9)
                / (1 + omega / (2 * math.pi * self.source_pole)))
        closed = np.abs(gain / (1 + gain))
        closed = closed / closed[0]
        below = np.nonzero(closed < 1 / math.sqrt(2))[0]
        bandwidth = float(self.frequencies[below[0]]) if below.size else float(self.frequencies[-1])
        peaking = max(0.0, 20 * math.log10(float(closed.max())))
        self.peak_at = float(self.frequencies[int(np.argmax(closed))])
        return crossover, pole, damping, bandwidth, peaking

    def step_rate(self, rz, cz, bandwidth, vstep):
        """0.6 vstep over the 20 to 80 % time of the closed loop's step response, in s scaled by 2 pi 10 MHz."""
        scale = 2 * math.pi * 1e7
        poly = np.polynomial.Polynomial
        zero = poly([1.0, rz * cz * scale])
        zx_den = poly([1 / self.rx, self.cx * scale]) * zero + poly([0.0, cz * scale])
        out_den = poly([self.gds3 + self.gds9, self.cload * scale]) * poly([1.0, scale / (2 * math.pi * self.source_pole)])
        forward = self.gmb1 * self.push_pull * zero
        denominator = zx_den * out_den + forward
        system = signal.lti(forward.coef[::-1], denominator.coef[::-1])
        times = np.linspace(0.0, 40 * 2 * math.pi * 1e7 / (2 * math.pi * bandwidth), 20001)
        times, response = signal.step(system, T=times)
        response = response / response[-1]
        t20 = float(np.interp(0.2, np.maximum.accumulate(response), times))
        t80 = float(np.interp(0.8, np.maximum.accumulate(response), times))
        return 0.6 * vstep * scale / (t80 - t20)


@dataclass
class Compensation:
    loop: Loop
    cgg9: float
    c1: float
    side: float
    rz: float
    rz_length: float
    cz: float
    cz_fingers: int
    cz_length: float
    crossover: float
    pole: float
    damping: float
    bandwidth: float
    peaking: float


def compensation(designer, currents, sink):
    """C1 against M9's gate, Cx with the sized cascodes, then RZ and CZ from the loop's crossover; sink gives the
    common gate M6 at its shortest length and the Rx that it makes."""
    kit = designer.kit
    m1, m1c, m3, m9 = (designer.devices[device] for device in ("M1", "M1C", "M3", "M9"))
    cgg9 = kit.cgg[designer.model("M9")] * m9.fingers * lut.FINGER_WIDTH * m9.length
    c1 = COUPLING * cgg9
    side = mim_side(designer.spec.kit, c1)
    c1_low, c1_high = designer.spec.group("C1").side
    side = round(min(max(side, c1_low), c1_high), 1)
    c1 = mim(designer.spec.kit, side)
    cgg3 = kit.cgg[designer.model("M3")] * m3.fingers * lut.FINGER_WIDTH * m3.length

    # RZ then Rx; M6's width comes before its length, so Cx uses the width at the shortest L
    m6_trial, rx_guess = sink(designer, currents)
    drains = lut.FINGER_WIDTH * (kit.drain[designer.model("M1C")] * m1c.fingers + kit.drain[designer.model("M6")] * m6_trial.fingers)
    cx = cgg3 + c1 * cgg9 / (c1 + cgg9) + drains
    # above MR's corner vpa follows x through C1, so M9 pushes against M3 at small signal too: the loop's output
    # transconductance is gm3 + gm9 C1 / (C1 + cgg9) at the crossover (at the rout row's 100 kHz M3's alone)
    push_pull = m3.gm + m9.gm * c1 / (c1 + cgg9)
    c_source = (kit.cgg[designer.model("M1C")] * m1c.fingers * lut.FINGER_WIDTH * m1c.length
                + kit.drain[designer.model("M1")] * m1.fingers * lut.FINGER_WIDTH)
    source_pole = (m1c.gm + m1c.gmb + m1c.gds) / (2 * math.pi * c_source)
    model = Loop(m1.gmb, push_pull, designer.params["cload"], cx, rx_guess, m3.gds, m9.gds, source_pole)

    rz_length, rz_note = zero_resistor(designer, model)
    rz = kit.ohms("RZ", rz_length)
    crossover, pole, damping, bandwidth, peaking = model.closed(rz)
    cz_fingers, cz_length = mos_capacitor(designer, ZERO_SPACING / (2 * math.pi * rz * crossover))
    cz = kit.cgg_inversion * cz_fingers * designer.spec.group("CZ").finger_width * cz_length
    designer.note(
        f"{rz_note}: RZ = {rz / 1e3:.1f} kohm with Cx = {cx * 1e15:.0f} fF (cgg3 {cgg3 * 1e15:.0f} fF, C1 in series with "
        f"cgg9 {cgg9 * 1e15:.0f} fF, drains of M1C and M6 {drains * 1e15:.0f} fF from the probe's junction and overlap per um); "
        f"crossover gm3 gmb1 RZ / (2 pi CL) = {crossover / 1e6:.1f} MHz, pole 1/(2 pi RZ Cx) = {pole / 1e6:.1f} MHz, damping "
        f"{damping:.2f}; CZ = {ZERO_SPACING:g} / (2 pi RZ fc) = {cz * 1e12:.2f} pF at {kit.cgg_inversion * 1e15:.2f} fF/um2")
    return Compensation(model, cgg9, c1, side, rz, rz_length, cz, cz_fingers, cz_length, crossover, pole, damping,
                        bandwidth, peaking)


def zero_resistor(designer, model):
    """RZ's length between the bandwidth and the peaking rows with their room for the corners."""
    bw_least = designer.target("bw", "min") * 1e6
    peak_most = designer.target("peaking", "max")
    rz_low, rz_high = designer.spec.group("RZ").length
    lengths = grid(rz_low, rz_high, 0.1)
    resistance = lambda length: designer.kit.ohms("RZ", length)
    fast_enough = [length for length in lengths if model.closed(resistance(length))[3] >= CORNER_ROOM * bw_least]
    calm_enough = [length for length in lengths if model.closed(resistance(length))[4] <= peak_most / CORNER_ROOM]
    if fast_enough and calm_enough and fast_enough[0] <= calm_enough[-1]:
        rz_length = round(math.sqrt(fast_enough[0] * calm_enough[-1]), 1)
        return rz_length, (f"RZ: between {fast_enough[0]:g} um (bandwidth {CORNER_ROOM:g} x {bw_least / 1e6:g} MHz) and "
                           f"{calm_enough[-1]:g} um (peaking {peak_most / CORNER_ROOM:.1f} dB), their geometric mean")

    def balance(length):
        _, _, _, bandwidth, peaking = model.closed(resistance(length))
        return min((bandwidth - CORNER_ROOM * bw_least) / bw_least, (peak_most / CORNER_ROOM - peaking) / peak_most)

    return max(lengths, key=balance), ("RZ: no length meets both the bandwidth and the peaking with their room for the "
                                       "corners, so the one with the larger of the two shortfalls least")


def mos_capacitor(designer, cz):
    """CZ's fewest fingers, and its length, that give a capacitance in inversion."""
    cz_area = cz / designer.kit.cgg_inversion
    cz_group = designer.spec.group("CZ")
    for fingers in range(cz_group.fingers[0], cz_group.fingers[1] + 1):
        length = cz_area / (fingers * cz_group.finger_width)
        if length <= cz_group.length[1]:
            return fingers, round(max(length, cz_group.length[0]), 2)
    return cz_group.fingers[1], cz_group.length[1]


def diode_sink(designer, currents):
    """M6 over the diode M4 at its shortest length, and Rx = ro6 + (gm6 + gmb6) ro6 / gm4."""
    vgs4, vds6, gm_id6 = common_gate_bias(designer)
    m6 = designer.size("M6", currents.i1, gm_id6, designer.intrinsic_length("M6", gm_id6, vds6, -vgs4), vds6, -vgs4)
    return m6, 1 / m6.gds + equations.cascode_factor(m6.gm, m6.gmb, 1 / m6.gds) / designer.devices["M4"].gm


def common_gate(designer, currents, compensated):
    """M6's length, the shortest with rout under the row at 100 kHz, and M8 copying M6."""
    rout_most = designer.target("rout", "max")
    omega = 2 * math.pi * designer.params["rout_freq"]
    gm4 = designer.devices["M4"].gm
    gmb1, gm3 = designer.devices["M1"].gmb, designer.devices["M3"].gm
    rz, cz = compensated.rz, compensated.cz
    vgs4, vds6, gm_id6 = common_gate_bias(designer)

    def rout_of(six):
        rx = 1 / six.gds + equations.cascode_factor(six.gm, six.gmb, 1 / six.gds) / gm4 + 1 / gm4
        zx = 1 / (1 / rx + 1 / (rz + 1 / (1j * omega * cz)))
        return rx, abs(zx), 1 / (gmb1 * gm3 * abs(zx))

    least6 = designer.intrinsic_length("M6", gm_id6, vds6, -vgs4)
    length6 = least6
    for length in grid(least6, designer.spec.group("M6").length[1], 0.05):
        trial = designer.size("M6", currents.i1, gm_id6, length, vds6, -vgs4)
        length6 = length
        if rout_of(trial)[2] <= rout_most / CORNER_ROOM:
            break
    m6 = designer.size("M6", currents.i1, gm_id6, length6, vds6, -vgs4)
    rx, zx, rout = rout_of(m6)
    designer.copy("M8", "M6", designer.params["ibias"], m6.values["vgs"], -vgs4)
    designer.note(f"common gate: gm/ID = {gm_id6:g} /V; L6 = {m6.length:g} um, the shortest with rout under "
                  f"{rout_most / CORNER_ROOM:.0f} ohm: Rx = ro6 + (gm6 + gmb6) ro6 / gm4 + 1/gm4 = {rx / 1e3:.0f} kohm, "
                  f"|Zx| at {designer.params['rout_freq'] / 1e3:g} kHz = {zx / 1e3:.0f} kohm; M8 copies M6, so VDS4 = VGS7")
    return rout, zx


def common_gate_bias(designer):
    """VGS4, and the common gate M6 between x and M4's diode with its gm/ID as a cascode; M8, the reference diode,
    copies M6 so that VDS4 = VGS7."""
    vgs4 = designer.devices["M4"].values["vgs"]
    vds6 = designer.devices["M3"].values["vgs"] - vgs4
    return vgs4, vds6, designer.cascode_gm_id("M6", 2.0, vds6, -vgs4)


def rising_edge(designer, currents, compensated, source, overdrive=None):
    """The class-AB rising edge: x falls as far as M3 needs to turn off (its overdrive), or to M6's headroom where that
    is less, C1 pushes that fall onto vpa against M9's gate, and M9's current peaks at the raised VSG9.

    source names the voltage under M6 and gives it at a corner, and overdrive names and gives the fall that turns M3
    off, VGS3 - VT3 unless given. The peak only bounds the edge (review finding T3), so it refuses a load and predicts
    the row, while the sizes come from the class-A floor.
    """
    m3, m6, m9, m10 = (designer.devices[device] for device in ("M3", "M6", "M9", "M10"))
    pull = designer.table("M9")
    vx, vsg10 = m3.values["vgs"], m10.values["vgs"]
    vsd9 = designer.vdd - designer.params["vin_mid"]
    cload = designer.params["cload"]
    i1, i2, i15, i17, i9 = currents.i1, currents.i2, currents.i15, currents.i17, currents.i9
    label, below = source
    named, turn_off = overdrive or ("VGS3 - VT3", vx - m3.values["vt"])
    drawn = " - ".join(name for name, _, _ in currents.fed())

    def rising(corner, coupling, whole=False):
        headroom = max(0.0, designer.vgs_at("M3", vx, corner) - below(corner)
                       - designer.vdsat_at("M6", m6.values["vdsat"], corner))
        fall = headroom if whole else min(headroom, max(0.0, turn_off))
        kick = fall * coupling
        peak = m9.fingers * at_vgs(pull, vsg10 + kick, m10.length, vsd9, 0.0)["id"]
        return fall, kick, peak, (peak - i1 - i2 - i15 - i17) / cload

    share = compensated.c1 / (compensated.c1 + compensated.cgg9)
    fall, kick, peak9, rise = rising(DESIGN, share)
    _, _, peak_hot, rise_hot = rising(designer.hot, share)
    headroom, _, bound9, rise_most = rising(DESIGN, 1.0, whole=True)
    floor_rise = currents.i3 / cload
    designer.note(f"rising edge: x falls by M3's overdrive {named} = {1e3 * fall:.0f} mV, within M6's headroom VGS3 - "
                  f"{label} - VDSsat6 = {1e3 * headroom:.0f} mV; C1 / (C1 + cgg9) = {share:.2f} of it raises VSG9 by "
                  f"{1e3 * kick:.0f} mV, so M9 peaks at {peak9 * 1e6:.1f} uA and (I9,peak - {drawn}) / CL = "
                  f"{rise / 1e6:.2f} V/us at {DESIGN} ({rise_hot / 1e6:.2f} V/us at {designer.hot}, {peak_hot * 1e6:.1f} uA); "
                  f"the class-A floor (I9 - {drawn}) / CL is {floor_rise / 1e6:.2f} V/us")
    if rise_most < currents.slew:
        raise HandError(f"the slew row asks for {currents.slew / 1e6:.2f} V/us, but I9 = {i9 * 1e6:.1f} uA within the iq "
                        f"row's {currents.iq_most * 1e6:.1f} uA peaks at {bound9 * 1e6:.1f} uA even with all of M6's "
                        f"{1e3 * headroom:.0f} mV of headroom on M9's gate, so (I9,peak - {drawn}) / CL = "
                        f"{rise_most / 1e6:.2f} V/us with CL = {cload * 1e12:g} pF")
    return {"rise": rise, "hot": rise_hot, "peak": peak9, "kick": kick, "floor": floor_rise}
