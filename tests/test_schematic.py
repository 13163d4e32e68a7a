import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
SCRIPT = DESIGN / "make_schematic.py"
FIRST_CUT = ROOT / "tests" / "cases" / "fvf_follower_sky130_first_cut.spice"

spec = importlib.util.spec_from_file_location("make_schematic", SCRIPT)
make_schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_schematic)

PORT_ORDER = ["vdd", "vss", "in", "out", "ibias"]


def netlist_cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"continuation without a card: {raw}"
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckt(text):
    cards = netlist_cards(text)
    starts = [i for i, card in enumerate(cards) if card.lower().startswith(".subckt")]
    assert len(starts) == 1, "expected one .subckt"
    first = starts[0]
    assert cards[:first] == [], f"cards before .subckt: {cards[:first]}"
    ends = [i for i, card in enumerate(cards) if card.lower() == ".ends"]
    assert ends and ends[0] > first, "no .ends after .subckt"
    last = ends[0]
    trailing = [card for card in cards[last + 1:] if card.lower() != ".end"]
    assert trailing == [], f"cards after .ends: {trailing}"

    header = cards[first].split()
    devices = {}
    for card in cards[first + 1:last]:
        assert card[0] in "Xx", f"unexpected card: {card}"
        words = card.split()
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        assert len(params) == len(words) - 1 - len(nets), f"unparsed card: {card}"
        devices[words[0]] = (nets[:-1], nets[-1], params)
    return header[1], header[2:], devices


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    out = tmp_path_factory.mktemp("netlist")
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
         "--tcl", "set undo_type memory", "-o", str(out),
         "-N", "fvf_follower.spice", "fvf_follower.sch"],
        cwd=DESIGN, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    path = out / "fvf_follower.spice"
    assert path.is_file(), result.stdout + result.stderr
    return path.read_text()


def test_ports(netlist):
    name, ports, _ = parse_subckt(netlist)
    assert name == "fvf_follower"
    assert ports == PORT_ORDER
    assert [net for net, _ in make_schematic.PORTS] == PORT_ORDER


def test_no_model_lines(netlist):
    for card in netlist_cards(netlist):
        assert not card.lower().startswith((".lib", ".include", ".inc", ".param", ".model")), card


def test_devices(netlist):
    _, _, devices = parse_subckt(netlist)
    expected = {"X" + row[0]: row for row in make_schematic.DEVICES}
    assert sorted(devices) == sorted(expected)

    for card_name, (name, symbol, nets, width, length, count) in expected.items():
        found_nets, model, params = devices[card_name]
        assert found_nets == list(nets), card_name
        assert model == "sky130_fd_pr__" + symbol, card_name
        if symbol.startswith("cap"):
            assert set(params) == {"W", "L", "m"}, card_name
            assert float(params["m"]) == count, card_name
        elif symbol.startswith("res"):
            assert width is None, card_name
            assert set(params) == {"L", "mult", "m"}, card_name
            assert float(params["mult"]) == count, card_name
            assert float(params["m"]) == count, card_name
        else:
            assert set(params) == {"W", "L", "nf", "m"}, card_name
            assert int(params["nf"]) == count, card_name
            assert float(params["m"]) == 1, card_name
        if width is not None:
            assert float(params["W"]) == pytest.approx(width), card_name
        assert float(params["L"]) == pytest.approx(length), card_name


def test_first_cut_table(netlist):
    _, ports, devices = parse_subckt(netlist)
    _, first_ports, first_devices = parse_subckt(FIRST_CUT.read_text())
    assert ports == first_ports
    assert sorted(devices) == sorted(first_devices)
    for card_name, (nets, model, params) in first_devices.items():
        found_nets, found_model, found_params = devices[card_name]
        assert found_nets == nets, card_name
        assert found_model == model, card_name
        assert set(found_params) == set(params), card_name
        for key, value in params.items():
            assert float(found_params[key]) == pytest.approx(float(value)), (card_name, key)


def test_nets(netlist):
    _, ports, devices = parse_subckt(netlist)
    found = set(ports)
    for nets, _, _ in devices.values():
        found.update(nets)
    expected = {net for row in make_schematic.DEVICES for net in row[2]}
    assert found == expected


def test_committed_view_is_generated(tmp_path):
    target = tmp_path / "fvf_follower.sch"
    subprocess.run([sys.executable, str(SCRIPT), str(target)], check=True, timeout=60)
    assert target.read_text() == (DESIGN / "fvf_follower.sch").read_text()
