import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from lofvf.kit.bins import spice_number
from lofvf.spec import sizes
from lofvf.spec.sizing_spec import load as load_spec
from test_schematic import PORT_ORDER, netlist_cards, netlisted, parse_subckt, without_source

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sg13g2"
SCRIPT = DESIGN / "make_schematic.py"
STUDY = ROOT / "runs" / "topology_sg13g2.spice"

spec = importlib.util.spec_from_file_location("make_schematic_sg13g2", SCRIPT)
make_schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_schematic)


def parsed(text):
    """Ports and devices of a netlist, with every size as a number."""
    _, ports, devices = parse_subckt(text)
    found = {}
    for name, (nets, model, params) in devices.items():
        values = {key: spice_number(value) for key, value in params.items()}
        assert None not in values.values(), (name, params)
        found[name] = (nets, model, values)
    return ports, found


def same_device(found, expected):
    nets, model, values = found
    expected_nets, expected_model, expected_values = expected
    return (nets == expected_nets and model == expected_model and set(values) == set(expected_values)
            and all(values[key] == pytest.approx(expected_values[key], rel=1e-9) for key in values))


@pytest.fixture(scope="module")
def netlist_path(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    netlisted("fvf_follower.sch", out, DESIGN)
    return out / "fvf_follower.spice"


@pytest.fixture(scope="module")
def netlist(netlist_path):
    return netlist_path.read_text()


def test_ports(netlist):
    name, ports, _ = parse_subckt(netlist)
    assert name == "fvf_follower"
    assert ports == PORT_ORDER


def test_no_model_lines(netlist):
    for card in netlist_cards(netlist):
        assert not card.lower().startswith((".lib", ".include", ".inc", ".param", ".model")), card


def test_devices_of_the_study(netlist):
    ports, devices = parsed(netlist)
    study_ports, study = parsed(STUDY.read_text())
    assert ports == study_ports
    assert sorted(devices) == sorted(study)
    for name, expected in study.items():
        assert same_device(devices[name], expected), (name, devices[name], expected)


def test_nets_of_the_study(netlist):
    def nets(text):
        ports, devices = parsed(text)
        return set(ports).union(*(device_nets for device_nets, _, _ in devices.values()))

    assert nets(netlist) == nets(STUDY.read_text())
    assert nets(netlist) == {net for row in make_schematic.DEVICES for net in row[2]}


def test_every_multiplier_is_one(netlist):
    _, devices = parsed(netlist)
    for name, (_, _, values) in devices.items():
        assert values["m"] == 1, name


def test_committed_view_is_generated(tmp_path):
    target = tmp_path / "fvf_follower.sch"
    subprocess.run([sys.executable, str(SCRIPT), str(target)], check=True, timeout=60)
    assert target.read_text() == (DESIGN / "fvf_follower.sch").read_text()


def test_spec_sizes_the_devices_of_the_table(netlist_path):
    loaded = load_spec("specs/fvf_follower.toml", "ihp-sg13g2", ROOT, netlist=netlist_path)
    assert loaded.kinds() == make_schematic.kinds()


# sizes written by lofvf size

def table_sizes():
    return make_schematic.KIT.table_sizes()


def type_out(sizes_path, target):
    return subprocess.run([sys.executable, str(SCRIPT), "--sizes", str(sizes_path), str(target)],
                          capture_output=True, text=True, timeout=60)


def typed_out(tmp_path, values):
    path = sizes.write(tmp_path / "sizes.toml", values, make_schematic.kinds(), "test of make_schematic.py")
    target = tmp_path / "fvf_follower.sch"
    result = type_out(path, target)
    assert result.returncode == 0, result.stderr
    return target


def test_table_sizes_give_the_table_view(tmp_path):
    target = typed_out(tmp_path, table_sizes())
    table = tmp_path / "table.sch"
    subprocess.run([sys.executable, str(SCRIPT), str(table)], check=True, timeout=60)
    assert without_source(target.read_text()) == without_source(table.read_text())


@pytest.mark.parametrize("device, size, card", [
    ("M5", {"W": 11.0, "L": 0.5, "nf": 2}, "XM5 n5 ibias vss vss sg13_lv_nmos w=11u l=0.5u ng=2 m=1"),
    ("R8", {"L": 40.5}, "XR8 n8 vss vss rppd w=1e-6 l=40.5e-6 m=1 b=0"),
    ("RZ", {"L": 12.0}, "XRZ x xz vss rhigh w=0.5e-6 l=12e-6 m=1 b=0"),
    ("C1", {"W": 12.0, "L": 14.0}, "XC1 vpa x cap_cmim w=12e-6 l=14e-6 m=1"),
])
def test_changed_size_moves_only_its_device(tmp_path, device, size, card):
    values = table_sizes()
    values[device] = size
    _, devices = parsed(netlisted(typed_out(tmp_path, values), tmp_path, DESIGN))
    _, study = parsed(STUDY.read_text())
    moved = sorted(name for name in study if not same_device(devices[name], study[name]))
    assert moved == [f"X{device}"]
    _, expected = parsed(f".subckt fvf_follower {' '.join(PORT_ORDER)}\n{card}\n.ends\n")
    assert same_device(devices[f"X{device}"], expected[f"X{device}"])


def hand_written(path, values):
    """A sizes file in the form that lofvf size writes, without its checks."""
    lines = ['written_by = "lofvf size"', 'run = "test of make_schematic.py"']
    for name, size in values.items():
        lines += ["", f"[{name}]"] + [f"{key} = {value!r}" for key, value in size.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def without(name):
    values = table_sizes()
    del values[name]
    return values


def changed(name, **size):
    values = table_sizes()
    values[name] = {**values[name], **size}
    return values


@pytest.mark.parametrize("values, message", [
    (without("M17"), "has no sizes for M17"),
    (without("R4"), "has no sizes for R4"),
    (changed("M3", nf=2.5), "not a whole number"),
    (changed("M8", nf=0), "not a whole number"),
    (changed("RD", L=-140.0), "not a size above zero"),
    (changed("C1", W="16"), "not a size above zero"),
    (changed("R8", W=1.0), "which a resistor does not take"),
    (changed("M6", ng=2), "which a transistor does not take"),
], ids=["missing_transistor", "missing_resistor", "fractional_nf", "zero_nf", "negative_length", "text_width",
        "resistor_width", "kit_finger_key"])
def test_refused_sizes_write_no_view(tmp_path, values, message):
    target = tmp_path / "fvf_follower.sch"
    result = type_out(hand_written(tmp_path / "sizes.toml", values), target)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr, result.stderr
    assert not target.exists()


def test_garbled_sizes_write_no_view(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('written_by = "lofvf size"\n[M1\n')
    target = tmp_path / "fvf_follower.sch"
    result = type_out(path, target)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "cannot be read" in result.stderr
    assert not target.exists()
