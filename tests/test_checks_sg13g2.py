import math
import os
import re
from pathlib import Path

import command
import pytest

from lofvf.checks import held, saturation
from lofvf.checks.saturation import SaturationError
from lofvf.kit import config, ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "tests" / "cases" / "topology_sg13g2.toml"
LOADED = config.load(CONFIGURATION, root=ROOT)
OPTIONS = config.spice_options(LOADED)
NETLIST = ROOT / "runs" / "topology_sg13g2.spice"
ROLES = ROOT / "tests" / "cases" / "saturation" / "roles_topology_sg13g2.toml"
LIMITS = ROOT / "tests" / "cases" / "held" / "limits_topology_sg13g2.toml"
CORNER = "ff_hot"
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
# four digits: the check reads six from ngspice's echo, and the op bench prints eleven
DIGITS = 1e-4


@pytest.fixture(scope="module")
def op_bench():
    """Every figure that the study's op bench printed at ff_hot under signoff sim, in a folder of each test
    worker's own."""
    name = f"checks_sg13g2_op_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    out = ROOT / "build" / "tests" / name / "out"
    command.signoff_sim(CONFIGURATION, "op", name, "--schematic", "--corner", CORNER, "--out", str(out))
    log = (out / "spec" / "op" / CORNER / "run.log").read_text()
    found = {name: float(value) for name, value in PRINTED.findall(log)}
    assert "m1_vds" in found and "mr_gds_us" in found
    return found


def table_rows(out):
    return {match[0]: (float(match[1]), float(match[2])) for match in
            re.findall(rf"^{CORNER}\s+(\w+)\s+\w+\s+(\S+)\s+(\S+)\s", out, re.MULTILINE)}


# saturation

def test_roles_cover_the_study_netlist():
    held_devices = saturation.checked(saturation.transistors(NETLIST), saturation.read_roles(ROLES))
    assert len(held_devices) == 20
    assert {"M1C", "M2C", "M17C", "M5C", "M6"} <= {name for name, _ in held_devices}
    assert all(model in ("sg13_lv_pmos", "sg13_lv_nmos") for _, model in held_devices)


def test_command_agrees_with_the_op_bench(op_bench, tmp_path, capsys):
    status = saturation.main([str(CONFIGURATION), "--kit", "ihp-sg13g2", "--netlist", str(NETLIST),
                              "--roles", str(ROLES), "--corner", CORNER, "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    rows = table_rows(out)
    assert len(rows) == 20
    for device, (vds, vdsat) in rows.items():
        # the table gives four decimals, so it lies within one unit of the fourth from the bench
        assert vds == pytest.approx(op_bench[f"{device.lower()}_vds"], abs=1e-4), device
        assert vdsat == pytest.approx(op_bench[f"{device.lower()}_vdsat"], abs=1e-4), device


def test_margins_agree_with_the_op_bench_to_four_digits(op_bench, tmp_path):
    roles = saturation.read_roles(ROLES)
    margins = saturation.measure("sg13g2", config.corner(LOADED, CORNER), NETLIST, roles, tmp_path, OPTIONS)
    assert len(margins) == 20
    for item in margins:
        name = item.device.lower()
        assert math.isclose(abs(item.vds), op_bench[f"{name}_vds"], rel_tol=DIGITS), item
        assert math.isclose(abs(item.vdsat), op_bench[f"{name}_vdsat"], rel_tol=DIGITS), item
        assert math.isclose(abs(item.drain_current) * 1e6, op_bench[f"{name}_id_ua"], rel_tol=DIGITS), item


def test_failed_operating_point_fails(tmp_path):
    case = ROOT / "tests" / "cases" / "saturation" / "conflicting_sources_sg13g2.spice"
    with pytest.raises(SaturationError, match="operating point at tt failed"):
        saturation.measure("sg13g2", config.corner(LOADED, "tt"), case, {"M3": "saturated"}, tmp_path, OPTIONS)


# inversion and resistance windows

def held_log(tmp_path, extra=()):
    limits = held.read_limits(LIMITS)
    devices = held.chosen(NETLIST, limits)
    text = held.deck("sg13g2", config.corner(LOADED, CORNER), NETLIST, devices, OPTIONS)
    text = text.replace(".endc", "\n".join([*extra, ".endc"]))
    folder = ngspice.prepare(tmp_path / "held", "sg13g2")
    (folder / "held.sp").write_text(text)
    ngspice.run(folder, "held.sp", "sg13g2")
    log = (folder / "ngspice.log").read_text()
    return {item.device: item for item in held.parse(log, devices)}, log


def test_resistance_agrees_with_the_op_bench(op_bench, tmp_path):
    found, _ = held_log(tmp_path)
    assert math.isclose(found["MR"].value, 1e6 / op_bench["mr_gds_us"], rel_tol=DIGITS)


def test_overdrive_follows_the_nodes(tmp_path):
    # PSP gives a p-channel device's VGS and VT with the signs of an n-channel one, so CZ's VGS is vdd - v(xz)
    found, log = held_log(tmp_path, ["let gate = v(vdd) - v(x1.xz)", "let threshold = @n.x1.xcz.nsg13_lv_pmos[vth]",
                                     "echo nodes $&gate $&threshold"])
    gate, threshold = (float(value) for value in re.search(r"^nodes (\S+) (\S+)$", log, re.MULTILINE).groups())
    assert found["CZ"].value == pytest.approx(gate - threshold, abs=1e-5)
    assert found["CZ"].value > 0.1


def test_command_prints_both_devices(tmp_path, capsys):
    status = held.main([str(CONFIGURATION), "--kit", "ihp-sg13g2", "--netlist", str(NETLIST), "--roles", str(LIMITS),
                        "--corner", CORNER, "--corner", "ss_cold", "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    for name in (CORNER, "ss_cold"):
        assert re.search(rf"^{name}\s+CZ\s+inversion", out, re.MULTILINE)
        assert re.search(rf"^{name}\s+MR\s+window", out, re.MULTILINE)
