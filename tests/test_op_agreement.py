import math
import re
from dataclasses import dataclass

import numpy as np
import pytest

from lofvf.kit import ngspice
from lofvf.tables import equations, lut


@dataclass(frozen=True)
class Device:
    kit: str
    short: str
    dev: str
    length: float


# the follower's input PMOS, at the length of its input pair on sky130
DEVICES = {
    "sky130": Device("sky130", "sky130", "pfet_01v8_lvt", 2.22),
    "ihp-sg13g2": Device("ihp-sg13g2", "sg13g2", "sg13_lv_pmos", 0.5),
}

# the square law gives gm/ID = 2 / (VGS - VT), so 8 /V at VBS = 0 is an overdrive near 0.25 V
GM_ID = 8.0
VDS = 0.5
POINTS = (-0.3, 0.3)
BOUND = 0.15
QUANTITIES = ("gm", "gmb", "vdsat")
UNITS = {"gm": ("uS", 1e6), "gmb": ("uS", 1e6), "vdsat": ("mV", 1e3)}

OP = {
    "sky130": {"id": "id", "gm": "gm", "gmb": "gmbs", "vdsat": "vdsat"},
    "sg13g2": {"id": "ids", "gm": "gm", "gmb": "gmb", "vdsat": "vdss"},
}

ECHO = re.compile(r"^point (\S+) (\S+) (\S+)$")

_results = {}


def table_for(device, folder):
    path = lut.build(device.kit, device.dev, [device.length], (-0.4, 0.4), 0.05, 2, folder)
    return lut.Table(path)


def vgs_at(table, device, current, vbs):
    vgs = table.axes["vgs"]
    drain = table.at("id", device.length, vbs, vgs, VDS)
    above = np.flatnonzero(drain >= current)
    if above.size == 0 or above[0] == 0:
        raise AssertionError(f"{device.dev} does not reach {current:.3g} A inside the VGS axis at VBS = {vbs:g} V")

    # log-linear between the two grid points around the current
    upper = int(above[0])
    low, high = math.log(drain[upper - 1]), math.log(drain[upper])
    return float(vgs[upper - 1] + (math.log(current) - low) / (high - low) * (vgs[upper] - vgs[upper - 1]))


def fit(table, device):
    vbs_axis = table.axes["vbs"]
    current = table.at_gm_id("id", GM_ID, device.length, VDS, 0.0)

    # gate voltage that carries the target current, at every VBS but the test points, as gmb/gm
    # is minus its slope and the model's vth moves further than it does
    gate = np.array([vgs_at(table, device, current, vbs) for vbs in vbs_axis])
    kept = np.all(np.abs(vbs_axis[:, None] - np.array(POINTS)[None, :]) > 1e-6, axis=1)
    vgs0, gamma, phi2 = equations.fit_body(vbs_axis[kept], gate[kept])

    # beta from the strong-inversion current at VBS = 0 on the grid within 50 mV of the target
    zero = int(np.argmin(np.abs(vbs_axis)))
    vgs_zero = gate[zero]
    vt0 = table.at("vt", device.length, vbs_axis[zero], vgs_zero, VDS)
    vgs_grid = table.axes["vgs"]
    near = np.abs(vgs_grid - vgs_zero) <= 0.05 + 1e-9
    drain = table.at("id", device.length, vbs_axis[zero], vgs_grid[near], VDS)
    beta = equations.fit_beta(drain, vgs_grid[near], vt0)
    return {"current": current, "vgs0": vgs0, "vt0": vt0, "gamma": gamma, "phi2": phi2, "beta": beta}


def op_deck(device, width, current):
    model, section = ngspice.library(device.short)
    name = lut.model_name(device.short, device.dev)
    prefix = lut.instance(device.short, device.dev)
    names = OP[device.short]
    if device.short == "sky130":
        dut = f"xdut d g 0 b {name} w={width:g} l={device.length:g} nf=1"
    else:
        dut = f"xdut d g 0 b {name} w={width:g}u l={device.length:g}u ng=1"

    # PMOS terminals sit below the grounded source, so every source value is a magnitude
    lines = [
        f"* {name} at the agreement points",
        f'.lib "{model}" {section}',
        "vgs 0 g dc 0",
        f"vds 0 d dc {VDS!r}",
        "vbs 0 b dc 0",
        dut,
        ".control",
        f"save {prefix}[{names['id']}]",
    ]
    for index, vbs in enumerate(POINTS):
        lines += [
            f"alter vbs dc = {vbs!r}",
            f"dc vgs 0 {lut.SUPPLY[device.short]!r} 0.001",
            f"let drain = abs({prefix}[{names['id']}])",
            f"meas dc hit when drain={current!r}",
            "set vgs_hit = $&hit",
            "alter vgs dc = $vgs_hit",
            "op",
            f"echo point {index} vgs $vgs_hit",
        ]
        for quantity in ("id", *QUANTITIES):
            lines += [f"let value = {prefix}[{names[quantity]}]", f"echo point {index} {quantity} $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, width, current, folder):
    ngspice.prepare(folder, device.short)
    (folder / "op.sp").write_text(op_deck(device, width, current))
    ngspice.run(folder, "op.sp", device.short)
    log = (folder / "ngspice.log").read_text()
    if "failed" in log:
        raise AssertionError(f"a measurement in the .op deck failed, see {folder / 'ngspice.log'}")
    values = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            values[(POINTS[int(match[1])], match[2])] = abs(float(match[3]))
    wanted = [(vbs, quantity) for vbs in POINTS for quantity in ("vgs", "id", *QUANTITIES)]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise AssertionError(f"the .op deck printed no {missing}, see {folder / 'ngspice.log'}")
    return values


def error(predicted, simulated):
    return predicted / simulated - 1


def report(device, fitted, rows):
    lines = [
        f"{device.kit} {device.dev} L = {device.length:g} um, VDS = {VDS:g} V, "
        f"ID = {fitted['current'] * 1e6:.3f} uA (gm/ID = {GM_ID:g} /V at VBS = 0)",
        f"fit: VGS0 = {fitted['vgs0']:.4f} V, gamma = {fitted['gamma']:.4f} V^0.5, "
        f"2phiF = {fitted['phi2']:.4f} V, VT0 = {fitted['vt0']:.4f} V, beta = {fitted['beta'] * 1e6:.2f} uA/V2",
        f"{'quantity':<8} {'VBS':>6} {'predicted':>12} {'simulated':>12} {'error':>8} {'swapped':>8}",
    ]
    for row in rows:
        unit, scale = UNITS[row["quantity"]]
        swapped = "" if row["swapped"] is None else f"{100 * row['swapped']:+7.1f}%"
        lines.append(
            f"{row['quantity']:<8} {row['vbs']:+6.1f} {row['predicted'] * scale:9.3f} {unit:<2} "
            f"{row['simulated'] * scale:9.3f} {unit:<2} {100 * row['error']:+7.1f}% {swapped:>8}"
        )
    return "\n".join(lines)


def results(kit, factory):
    if kit not in _results:
        device = DEVICES[kit]
        folder = factory.mktemp(f"op_{device.short}")
        table = table_for(device, folder / "lut")
        fitted = fit(table, device)
        simulated = simulate(device, table.meta["finger_width_um"], fitted["current"], folder / "op")

        rows = []
        for vbs in POINTS:
            drain = simulated[(vbs, "id")]
            predicted = equations.operating_point(fitted["beta"], fitted["gamma"], fitted["phi2"], drain, vbs)
            for quantity in QUANTITIES:
                partner = {"gm": "gmb", "gmb": "gm"}.get(quantity)
                rows.append(
                    {
                        "quantity": quantity,
                        "vbs": vbs,
                        "predicted": predicted[quantity],
                        "simulated": simulated[(vbs, quantity)],
                        "error": error(predicted[quantity], simulated[(vbs, quantity)]),
                        "swapped": None if partner is None else error(predicted[partner], simulated[(vbs, quantity)]),
                    }
                )
        text = report(device, fitted, rows)
        print("\n" + text)
        _results[kit] = (rows, text)
    return _results[kit]


@pytest.fixture(scope="module")
def factory(tmp_path_factory):
    return tmp_path_factory


# PSP's vdss is near the inversion charge over its body factor plus a thermal voltage, which the
# textbook VDSsat lacks, so ihp-sg13g2 sits about 14 % under at both points
CASES = [(kit, quantity, vbs) for kit in DEVICES for quantity in QUANTITIES for vbs in POINTS]
NAMES = [f"{kit}-{quantity}-{vbs:+.1f}" for kit, quantity, vbs in CASES]


@pytest.mark.parametrize("kit, quantity, vbs", CASES, ids=NAMES)
def test_agreement(kit, quantity, vbs, factory):
    rows, text = results(kit, factory)
    row = next(row for row in rows if row["quantity"] == quantity and row["vbs"] == vbs)
    assert abs(row["error"]) <= BOUND, (
        f"{quantity} at VBS = {vbs:+.1f} V on {kit}: predicted {row['predicted']:.4g}, "
        f"simulated {row['simulated']:.4g}, error {100 * row['error']:+.1f}% against {100 * BOUND:.0f}%\n{text}"
    )


# the swapped errors are printed past the capture, so a passing run still shows them
@pytest.mark.parametrize("kit", list(DEVICES))
def test_swap_is_caught(kit, factory, capsys):
    rows, text = results(kit, factory)
    swapped = [row for row in rows if row["swapped"] is not None]
    points = "; ".join(
        ", ".join(f"{row['quantity']} {100 * row['swapped']:+.1f} %" for row in swapped if row["vbs"] == vbs)
        + f" at VBS = {vbs:+.1f} V"
        for vbs in POINTS
    )
    with capsys.disabled():
        print(f"\n{kit} with the module's gm and gmb exchanged errs by {points}")

    missed = [row for row in swapped if abs(row["swapped"]) <= BOUND]
    assert not missed, (
        f"gm and gmb exchanged would pass at "
        + ", ".join(f"{row['quantity']} VBS = {row['vbs']:+.1f} V" for row in missed)
        + f"\n{text}"
    )
