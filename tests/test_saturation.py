import re
from pathlib import Path

import pytest

from lofvf.checks import saturation
from lofvf.checks.saturation import Margin, SaturationError
from lofvf.kit import config, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "saturation"
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
ROLES = ROOT / "design" / "sky130" / "roles.toml"
FIRST_CUT_ROLES = ROOT / "tests" / "cases" / "saturation" / "roles_first_cut.toml"
CONFIGURATION = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
CORNERS = config.corners(CONFIGURATION)
OPTIONS = config.spice_options(CONFIGURATION)

_measured = {}


def margins_at(corner, factory):
    if corner.name not in _measured:
        if not NETLIST.is_file():
            raise AssertionError(f"{NETLIST} is not there; run make netlist KIT=sky130")
        roles = saturation.read_roles(ROLES)
        folder = factory.mktemp(f"saturation_{corner.name}")
        _measured[corner.name] = saturation.measure("sky130", corner, NETLIST, roles, folder, OPTIONS)
    return _measured[corner.name]


@pytest.fixture(scope="module")
def factory(tmp_path_factory):
    return tmp_path_factory


# margin arithmetic

@pytest.mark.parametrize(
    "role, vds, vdsat, saturated",
    [
        pytest.param("saturated", 0.151, 0.150, True, id="nmos_1mv_inside"),
        pytest.param("saturated", 0.149, 0.150, False, id="nmos_1mv_past"),
        pytest.param("saturated", -0.151, -0.150, True, id="pmos_1mv_inside"),
        pytest.param("saturated", -0.149, -0.150, False, id="pmos_1mv_past"),
        pytest.param("cascode", 0.201, 0.150, True, id="cascode_1mv_inside"),
        pytest.param("cascode", 0.199, 0.150, False, id="cascode_1mv_past"),
        pytest.param("cascode", 0.160, 0.150, False, id="cascode_saturated_without_headroom"),
    ],
)
def test_margin_sign(role, vds, vdsat, saturated):
    item = Margin("M1", role, vds, vdsat, 1e-5)
    assert (item.margin >= 0) == saturated
    assert item.margin == pytest.approx(abs(vds) - abs(vdsat) - (0.05 if role == "cascode" else 0), abs=1e-12)


@pytest.mark.parametrize("order", ["tighter_first", "tighter_last"])
def test_worst_picks_least_margin(order):
    loose = Margin("M4", "saturated", 0.40, 0.10, 1e-5)
    tight = Margin("M2C", "cascode", 0.20, 0.12, 1e-5)
    items = [tight, loose] if order == "tighter_first" else [loose, tight]
    assert saturation.worst(items) is tight


def test_worst_of_nothing_fails():
    with pytest.raises(SaturationError):
        saturation.worst([])


# operating-point records

DEVICES = [("M1", "sky130_fd_pr__pfet_01v8_lvt"), ("M3", "sky130_fd_pr__nfet_01v8")]
CASE_ROLES = {"M1": "saturated", "M3": "saturated"}


def test_records_are_read():
    margins = saturation.parse((CASES / "two_devices.txt").read_text(), DEVICES, CASE_ROLES)
    assert [item.device for item in margins] == ["M1", "M3"]
    assert margins[0].vds == pytest.approx(-0.153)
    assert margins[1].margin == pytest.approx(1.112 - 0.122)


@pytest.mark.parametrize("case", ["garbled.txt", "missing_device.txt", "repeated_device.txt", "empty.txt"])
def test_broken_records_fail(case):
    with pytest.raises(SaturationError):
        saturation.parse((CASES / case).read_text(), DEVICES, CASE_ROLES)


# netlists and roles

def test_roles_cover_the_follower():
    devices = saturation.transistors(NETLIST)
    held = saturation.checked(devices, saturation.read_roles(ROLES))
    assert {"M1", "M2", "M1C", "M2C", "M5C", "M6"} <= {name for name, _ in held}
    assert not {"CZ", "MR"} & {name for name, _ in held}


@pytest.mark.parametrize("case", ["double_role.toml", "unexplained_exclusion.toml", "nothing_held.toml", "absent.toml"])
def test_bad_roles_fail(case):
    with pytest.raises(SaturationError):
        saturation.read_roles(CASES / case)


def test_transistor_without_role_fails():
    devices = saturation.transistors(CASES / "extra_device.spice")
    with pytest.raises(SaturationError, match="M99"):
        saturation.checked(devices, saturation.read_roles(ROLES))


def test_netlist_without_the_cell_fails():
    with pytest.raises(SaturationError):
        saturation.transistors(CASES / "other_cell.spice")


@pytest.mark.parametrize("case", ["conflicting_sources.spice", "garbled_card.spice"])
def test_failed_operating_point_fails(tmp_path, case):
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    roles = {"M3": "saturated"}
    with pytest.raises(SaturationError):
        saturation.measure("sky130", corner, CASES / case, roles, tmp_path / "run", OPTIONS)


def m14_at_tt(tmp_path):
    """M14's margin item and, read straight from the same operating point, its drain node, VGS, VT and VDSsat."""
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    devices = saturation.checked(saturation.transistors(NETLIST), saturation.read_roles(ROLES))
    text = saturation.deck("sky130", corner, NETLIST, devices, OPTIONS)
    probe = "@m.x1.xm14.msky130_fd_pr__nfet_01v8_lvt"
    extra = [
        "let node = v(x1.vbn)",
        f"let gate = {probe}[vgs]",
        f"let threshold = {probe}[vth]",
        f"let saturation = {probe}[vdsat]",
        "echo probe $&node $&gate $&threshold $&saturation",
    ]
    text = text.replace(".endc", "\n".join(extra) + "\n.endc")
    folder = ngspice.prepare(tmp_path / "probe", "sky130")
    (folder / "probe.sp").write_text(text)
    ngspice.run(folder, "probe.sp", "sky130")
    log = (folder / "ngspice.log").read_text()
    found = re.search(r"^probe (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    margins = saturation.parse(log, devices, saturation.read_roles(ROLES))
    return next(item for item in margins if item.device == "M14"), *(float(value) for value in found.groups())


def test_figures_against_the_operating_point(tmp_path):
    # a second reading of one diode at tt: VDS is its drain node less the model's series resistance drop (under a
    # millivolt here), VDSsat is the model's own, and it lies above half the overdrive VGS - VT
    m14, node, gate, threshold, vdsat = m14_at_tt(tmp_path)
    assert m14.vds == pytest.approx(node, abs=1e-3)
    assert m14.vds == pytest.approx(gate, abs=1e-3)
    assert abs(m14.vdsat) == pytest.approx(abs(vdsat), rel=1e-3)
    assert 0.5 * (gate - threshold) < abs(m14.vdsat)


@pytest.mark.xfail(strict=True, reason="listed miss: the bound VDSsat <= VGS - VT holds in strong inversion only; M14 "
                   "of the sizing from the hand start (5.5/5.53 um) runs at 102.7 mV of overdrive at tt, where the "
                   "model's VDSsat is 114.5 mV")
def test_vdsat_stays_under_the_overdrive(tmp_path):
    m14, _, gate, threshold, _ = m14_at_tt(tmp_path)
    assert abs(m14.vdsat) <= gate - threshold


# the follower at every corner

def held_devices():
    if not NETLIST.is_file():
        return ["netlist-missing"]
    return [name for name, _ in saturation.checked(saturation.transistors(NETLIST), saturation.read_roles(ROLES))]


# the replica closes on vcp a level shift below g, which holds M2 and M2C saturated at fs_hot as well
@pytest.mark.parametrize(
    "corner, device",
    [pytest.param(corner, device, id=f"{corner.name}-{device}") for corner in CORNERS for device in held_devices()]
)
def test_saturated_at_mid_input(corner, device, factory):
    margins = margins_at(corner, factory)
    item = next((item for item in margins if item.device == device), None)
    assert item is not None, f"{device} has no operating point at {corner.name}"
    assert item.margin >= 0, (
        f"{device} at {corner.name}: VDS {abs(item.vds):.3f} V against {item.required:.3f} V "
        f"({item.role}), {1000 * item.margin:+.1f} mV\n" + saturation.table([(corner.name, margins)])
    )


def test_first_cut_falls_short_only_at_ff_hot(tmp_path):
    # S1 of the sizing review expected M2C alone; M2 is 7 mV short there as well
    roles = saturation.read_roles(FIRST_CUT_ROLES)
    first_cut = ROOT / "tests" / "cases" / "fvf_follower_sky130_first_cut.spice"
    locked = config.corners(config.load(ROOT / "signoff" / "fvf_sky130.limits.toml", root=ROOT))
    short = set()
    for corner in locked:
        margins = saturation.measure("sky130", corner, first_cut, roles, tmp_path / corner.name, OPTIONS)
        short |= {(corner.name, item.device) for item in margins if item.margin < 0}
    assert short == {("ff_hot", "M2"), ("ff_hot", "M2C")}
