import re
from pathlib import Path

import pytest

from lofvf.checks import held
from lofvf.checks.held import Held, HeldError, Limit
from lofvf.kit import config, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "held"
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
ROLES = ROOT / "design" / "sky130" / "roles.toml"
CONFIGURATION = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
OPTIONS = config.spice_options(CONFIGURATION)
LIMITS = [Limit("CZ", "inversion", 0.1), Limit("MR", "window", 5e5, 2e7)]
DEVICES = [(LIMITS[0], "sky130_fd_pr__pfet_01v8_lvt"), (LIMITS[1], "sky130_fd_pr__pfet_01v8_lvt")]


def netlist():
    if not NETLIST.is_file():
        raise AssertionError(f"{NETLIST} is not there; run make netlist KIT=sky130")
    return NETLIST


# margin arithmetic, a case just inside and just past each limit

@pytest.mark.parametrize(
    "kind, value, low, high, kept",
    [
        pytest.param("inversion", 0.101, 0.1, float("inf"), True, id="overdrive_1mv_inside"),
        pytest.param("inversion", 0.099, 0.1, float("inf"), False, id="overdrive_1mv_past"),
        pytest.param("window", 5.01e5, 5e5, 2e7, True, id="resistance_just_above_least"),
        pytest.param("window", 4.99e5, 5e5, 2e7, False, id="resistance_just_under_least"),
        pytest.param("window", 1.99e7, 5e5, 2e7, True, id="resistance_just_under_most"),
        pytest.param("window", 2.01e7, 5e5, 2e7, False, id="resistance_just_above_most"),
    ],
)
def test_margin_sign(kind, value, low, high, kept):
    assert (Held("X", kind, value, low, high).margin >= 0) == kept


def test_window_margin_takes_the_nearer_edge():
    # 1 Mohm in a window of 0.5 to 20 Mohm: (1 - 0.5) / 0.5 = 1 from below, (20 - 1) / 20 = 0.95 from above
    assert Held("MR", "window", 1e6, 5e5, 2e7).margin == pytest.approx(0.95)
    assert Held("MR", "window", 6e5, 5e5, 2e7).margin == pytest.approx(0.2)


# the roles file

def test_limits_of_the_roles_file():
    assert held.read_limits(ROLES) == LIMITS


@pytest.mark.parametrize(
    "case", ["zero_overdrive.toml", "downward_window.toml", "both_tables.toml", "one_number.toml", "garbled.toml",
             "not_there.toml"]
)
def test_bad_roles_file_fails(case):
    with pytest.raises(HeldError):
        held.read_limits(CASES / case)


def test_limit_on_a_device_the_netlist_lacks_fails():
    with pytest.raises(HeldError, match="CZ9"):
        held.chosen(netlist(), held.read_limits(CASES / "absent_device.toml"))


# parsing the operating point

def test_parse_turns_the_printed_values_into_overdrive_and_resistance():
    found = held.parse((CASES / "two_devices.txt").read_text(), DEVICES)
    assert [item.device for item in found] == ["CZ", "MR"]
    assert found[0].value == pytest.approx(0.910 - 0.443)
    assert found[1].value == pytest.approx(1 / 5.5e-7)


@pytest.mark.parametrize(
    "case, said",
    [
        ("garbled.txt", "unreadable"),
        ("missing_device.txt", "nothing for MR"),
        ("repeated_device.txt", "twice"),
        ("no_conductance.txt", "no resistance"),
        ("not_a_number.txt", "unreadable"),
    ],
)
def test_bad_output_fails(case, said):
    with pytest.raises(HeldError, match=said):
        held.parse((CASES / case).read_text(), DEVICES)


def test_empty_output_fails():
    with pytest.raises(HeldError):
        held.parse("", DEVICES)


# on the follower's schematic

def test_follower_holds_both_at_tt_low(tmp_path):
    corner = config.corner(CONFIGURATION, "tt_low")
    found = held.measure("sky130", corner, netlist(), LIMITS, tmp_path / "run", OPTIONS)
    assert {item.device: item.kind for item in found} == {"CZ": "inversion", "MR": "window"}
    assert all(item.margin > 0 for item in found)


def test_resistance_agrees_with_a_second_simulation(tmp_path):
    """1/gds of MR at the operating point against the current through MR alone, biased at that point, when its
    drain moves 1 mV either way."""
    corner = config.corner(CONFIGURATION, "tt_low")
    devices = held.chosen(netlist(), [LIMITS[1]])
    text = held.deck("sky130", corner, netlist(), devices, OPTIONS).replace(
        ".endc", "let vp = v(x1.vp)\nlet vpa = v(x1.vpa)\necho nodes $&vp $&vpa\n.endc")
    folder = ngspice.prepare(tmp_path / "op", "sky130")
    (folder / "op.sp").write_text(text)
    ngspice.run(folder, "op.sp", "sky130")
    log = (folder / "ngspice.log").read_text()
    resistance = held.parse(log, devices)[0].value
    vp, vpa = (float(value) for value in re.search(r"^nodes (\S+) (\S+)$", log, re.MULTILINE).groups())

    card = next(line for line in netlist().read_text().splitlines() if line.startswith("XMR "))
    device = card.split(None, 5)[5]
    currents = []
    for shift in (-0.001, 0.001):
        lines = [
            "* MR alone at the follower's operating point",
            ngspice.corner_header("sky130", corner).rstrip("\n"),
            OPTIONS,
            f"xmr d 0 s s {device}",
            f"vs s 0 {vp!r}",
            f"vd d 0 {vpa + shift!r}",
            ".control",
            "op",
            "let current = i(vd)",
            "echo current $&current",
            ".endc",
            ".end",
        ]
        folder = ngspice.prepare(tmp_path / f"alone{shift:+}", "sky130")
        (folder / "alone.sp").write_text("\n".join(lines) + "\n")
        ngspice.run(folder, "alone.sp", "sky130")
        currents.append(float(re.search(r"^current (\S+)$", (folder / "ngspice.log").read_text(), re.MULTILINE)[1]))
    second = 0.002 / abs(currents[1] - currents[0])
    assert resistance == pytest.approx(second, rel=0.05)


def test_command_prints_both_devices_at_every_corner(tmp_path, capsys):
    status = held.main([str(ROOT / "signoff" / "fvf_sky130.toml"), "--kit", "sky130", "--netlist", str(netlist()),
                        "--roles", str(ROLES), "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0
    for corner in config.corners(CONFIGURATION):
        assert re.search(rf"^{corner.name}\s+CZ\s+inversion", out, re.MULTILINE)
        assert re.search(rf"^{corner.name}\s+MR\s+window", out, re.MULTILINE)


def test_command_refuses_nokit(capsys):
    assert held.main([str(ROOT / "signoff" / "fvf_sky130.toml"), "--kit", "nokit"]) == 2
    assert capsys.readouterr().err.startswith("held: ")


def test_command_takes_the_named_corners_and_refuses_an_unknown_one(tmp_path, capsys):
    arguments = [str(ROOT / "signoff" / "fvf_sky130.toml"), "--kit", "sky130", "--netlist", str(netlist()),
                 "--roles", str(ROLES), "--folder", str(tmp_path)]
    assert held.main(arguments + ["--corner", "ff_hot"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^ff_hot\s+MR\s+window", out, re.MULTILINE) and not re.search(r"^tt\s", out, re.MULTILINE)
    assert held.main(arguments + ["--corner", "nocorner"]) == 2
    assert "unknown corner" in capsys.readouterr().err
