import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lofvf import schematic
from lofvf.spec import sizes
from lofvf.spec.sizing_spec import load as load_spec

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


def netlisted(schematic, out, design=DESIGN):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
         "--tcl", "set undo_type memory", "-o", str(out),
         "-N", "fvf_follower.spice", str(schematic)],
        cwd=design, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    path = out / "fvf_follower.spice"
    assert path.is_file(), result.stdout + result.stderr
    return path.read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted("fvf_follower.sch", tmp_path_factory.mktemp("netlist"))


def test_ports(netlist):
    name, ports, _ = parse_subckt(netlist)
    assert name == "fvf_follower"
    assert ports == PORT_ORDER
    assert [net for net, _ in schematic.PORTS] == PORT_ORDER


def test_no_model_lines(netlist):
    for card in netlist_cards(netlist):
        assert not card.lower().startswith((".lib", ".include", ".inc", ".param", ".model")), card


def committed_sizes():
    return sizes.read(DESIGN / "sizes.toml", make_schematic.kinds())[1]


def without_source(text):
    """A view without its line that names where its sizes came from."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("T {Typed out by make_schematic.py"))


def test_devices(netlist):
    _, _, devices = parse_subckt(netlist)
    # the committed view takes its nets and models from the device table and its sizes from sizes.toml
    expected = {"X" + row[0]: row for row in make_schematic.sized(DESIGN / "sizes.toml")}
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


# the level shift moves the drains of M2C and M5C from g to vcp and adds M15 and M16
LEVEL_SHIFT = {"XM2C": ("vcp", "vcp", "m2d", "out"), "XM5C": ("vcp", "vbn", "n5", "vss")}
LEVEL_SHIFT_DEVICES = {"XM15", "XM16"}


def test_first_cut_table(tmp_path):
    # the device table without sizes.toml types out the hand-sized first cut with the level shift added
    target = tmp_path / "first_cut.sch"
    subprocess.run([sys.executable, str(SCRIPT), str(target)], check=True, timeout=60)
    _, ports, devices = parse_subckt(netlisted(target, tmp_path))
    _, first_ports, first_devices = parse_subckt(FIRST_CUT.read_text())
    assert ports == first_ports
    assert sorted(devices) == sorted(set(first_devices) | LEVEL_SHIFT_DEVICES)
    for card_name in LEVEL_SHIFT_DEVICES:
        assert devices[card_name][0][2] in ("out", "vss"), card_name
    for card_name, (nets, model, params) in first_devices.items():
        nets = list(LEVEL_SHIFT.get(card_name, nets))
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
    subprocess.run([sys.executable, str(SCRIPT), "--sizes", "design/sky130/sizes.toml", str(target)], check=True,
                   timeout=60, cwd=ROOT)
    assert target.read_text() == (DESIGN / "fvf_follower.sch").read_text()


# sizes written by lofvf size

def table_sizes():
    return make_schematic.KIT.table_sizes()


def typed_out(tmp_path, values):
    path = sizes.write(tmp_path / "sizes.toml", values, make_schematic.kinds(), "test of make_schematic.py")
    target = tmp_path / "fvf_follower.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--sizes", str(path), str(target)], check=True, timeout=60)
    return target


def test_table_sizes_give_the_first_cut_view(tmp_path):
    target = typed_out(tmp_path, table_sizes())
    first_cut = tmp_path / "first_cut.sch"
    subprocess.run([sys.executable, str(SCRIPT), str(first_cut)], check=True, timeout=60)
    assert without_source(target.read_text()) == without_source(first_cut.read_text())


def test_committed_sizes_give_the_committed_view(tmp_path):
    target = typed_out(tmp_path, committed_sizes())
    assert without_source(target.read_text()) == without_source((DESIGN / "fvf_follower.sch").read_text())


@pytest.mark.parametrize("device, size, card", [
    ("M5", {"W": 30.0, "L": 3.0, "nf": 6}, "XM5 n5 n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=30 nf=6 m=1"),
    ("RZ", {"L": 40.5}, "XRZ x xz vss sky130_fd_pr__res_high_po_0p35 L=40.5 mult=1 m=1"),
    ("C1", {"W": 12.0, "L": 12.0}, "XC1 vpa x sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1"),
])
def test_changed_size_moves_only_its_card(tmp_path, netlist, device, size, card):
    values = committed_sizes()
    values[device] = size
    changed = netlisted(typed_out(tmp_path, values), tmp_path)
    before = netlist_cards(netlist)
    after = netlist_cards(changed)
    assert len(before) == len(after)
    moved = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(moved) == 1
    assert moved[0][0].startswith(f"X{device} ")
    assert moved[0][1] == card


def test_garbled_sizes_write_no_view(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('written_by = "lofvf size"\n[M1\n')
    target = tmp_path / "fvf_follower.sch"
    result = subprocess.run([sys.executable, str(SCRIPT), "--sizes", str(path), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "cannot be read" in result.stderr
    assert not target.exists()


def test_spec_sizes_the_devices_of_the_table():
    loaded = load_spec("specs/fvf_follower.toml", "sky130", ROOT)
    assert loaded.kinds() == make_schematic.kinds()
