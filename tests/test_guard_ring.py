import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from lofvf.layout import build

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
CHECK = os.path.join(ROOT, "rules", "guard_ring.py")
MAKE_CASES = os.path.join(HERE, "cases", "guard_ring", "make_cases.py")
NETLIST = os.path.join(ROOT, "build", "netlist", "sky130", "fvf_follower.spice")

LINE = re.compile(r"^nwell at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um, (\d+\.\d{3}) x (\d+\.\d{3}) um, net (\S+): (PASS|FAIL), (.+)$")

TAP = (65, 44)
PSDM = (94, 20)

# well net, verdict and reason for each line, in the check's order
JUDGED = {
    "closed_ring": (0, [("in", "PASS", "inside the closed P+ tap ring on vss")]),
    "two_wells_ab": (0, [("in", "PASS", "inside the closed P+ tap ring on vss"),
                         ("out", "PASS", "inside the closed P+ tap ring on vss")]),
    "two_wells_ba": (0, [("in", "PASS", "inside the closed P+ tap ring on vss"),
                         ("out", "PASS", "inside the closed P+ tap ring on vss")]),
    "cascode_outside": (0, [("in", "PASS", "inside the closed P+ tap ring on vss")]),
    "ring_gap": (1, [("in", "FAIL", "the P+ tap ring around it has a gap in its right side at y 2.500 to 2.501 um")]),
    "one_of_two": (1, [("in", "PASS", "inside the closed P+ tap ring on vss"),
                       ("out", "FAIL", "no closed P+ tap ring around it")]),
    "ring_off_ground": (1, [("in", "FAIL", "the P+ tap ring around it is on no labelled net, not vss")]),
    "well_touches_ring": (1, [("in", "FAIL", "touches the P+ tap")]),
}

REFUSED = {
    "empty": "lacks nwell 64/20, tap 65/44, psdm 94/20",
    "no_ground_label": "has no vss label",
    "no_bulk_well": "has no N-well on in",
}


def run(path):
    result = subprocess.run([sys.executable, CHECK, str(path)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines(), result.stderr


def parsed(lines):
    wells = []
    for line in lines:
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        wells.append(match.groups())
    return wells


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    subprocess.run([sys.executable, MAKE_CASES, str(folder)], check=True, timeout=300)
    return folder


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing, run make netlist first"
    folder = tmp_path_factory.mktemp("guard_ring_layout")
    return build("sky130", NETLIST, str(folder / "fvf_follower.gds"))


@pytest.mark.parametrize("name", sorted(JUDGED))
def test_case_judged(cases, name):
    code, lines, errors = run(cases / f"{name}.gds")
    status, expected = JUDGED[name]
    assert code == status, errors
    assert [(well[4], well[5], well[6]) for well in parsed(lines)] == expected


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_case_refused(cases, name):
    code, lines, errors = run(cases / f"{name}.gds")
    assert code == 1, errors
    assert len(lines) == 1
    assert lines[0].startswith("guard ring: FAIL, ")
    assert REFUSED[name] in lines[0]


def test_drawing_order(cases):
    first = run(cases / "two_wells_ab.gds")
    second = run(cases / "two_wells_ba.gds")
    assert first[0] == second[0] == 0
    assert first[1] == second[1]


def test_missing_file(tmp_path):
    code, lines, _ = run(tmp_path / "absent.gds")
    assert code == 1
    assert lines == [f"guard ring: FAIL, no GDS at {tmp_path / 'absent.gds'}"]


def test_unreadable_file(tmp_path):
    path = tmp_path / "blank.gds"
    path.write_bytes(b"")
    code, lines, _ = run(path)
    assert code == 1
    assert "does not read as a layout" in lines[0]


def test_follower_layout(follower):
    code, lines, errors = run(follower)
    assert code == 0, errors
    wells = parsed(lines)

    # two units each of M1 and M2, M15 at the centre and a dummy at each end, all in one row
    assert len(wells) == 7
    assert all(well[5] == "PASS" for well in wells)
    assert sorted(well[4] for well in wells) == ["in", "in", "out", "out", "out", "out", "out"]
    assert len({well[1] for well in wells}) == 1
    assert [well[4] for well in sorted(wells, key=lambda well: float(well[0]))] == [
        "out", "in", "out", "out", "out", "in", "out"]


def test_follower_ring_slit(follower, tmp_path):
    layout = db.Layout()
    layout.read(follower)
    top = layout.top_cell()
    top.flatten(True)
    tap = layout.layer(*TAP)
    taps = db.Region(top.shapes(tap)).merged()
    rings = (taps & db.Region(top.shapes(layout.layer(*PSDM)))).merged()
    ring = max((polygon for polygon in rings.each() if polygon.holes()), key=lambda polygon: polygon.bbox().area())

    # one database step cut through the middle of the ring's top side
    frame = ring.bbox()
    middle = (frame.left + frame.right) // 2
    top.shapes(tap).clear()
    top.shapes(tap).insert(taps - db.Region(db.Box(middle, frame.top - 2000, middle + 1, frame.top)))
    path = tmp_path / "fvf_follower.gds"
    layout.write(str(path))

    code, lines, errors = run(path)
    assert code == 1, errors
    wells = parsed(lines)
    assert len(wells) == 7
    assert all(well[5] == "FAIL" and well[6].startswith("the P+ tap ring around it has a gap in its top side") for well in wells)
