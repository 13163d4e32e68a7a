import re
from pathlib import Path

import pytest

from lofvf.kit import ngspice
from lofvf.simulate import evaluator
from lofvf.simulate.evaluator import EvaluatorError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
STUDY = ROOT / "runs" / "topology_sg13g2.spice"
# the pattern that knew sky130 alone, which the sky130 netlists must still meet line for line
SKY130_DEVICE = re.compile(r"^x(\S+)\s.*?\b(sky130_fd_pr__\w+)\b", re.IGNORECASE)


def sky130_netlists():
    found = sorted((ROOT / "tests" / "cases").rglob("*.spice"))
    found += sorted((ROOT / "build" / "netlist" / "sky130").glob("*.spice"))
    return [path for path in found if "sky130_fd_pr__" in path.read_text()]


def test_sky130_lines_are_read_as_before():
    netlists = sky130_netlists()
    assert len(netlists) > 5
    for path in netlists:
        for line in path.read_text().splitlines():
            new, old = ngspice.DEVICE.match(line), SKY130_DEVICE.match(line)
            assert (new and new.groups()) == (old and old.groups()), f"{path.name}: {line}"


@pytest.mark.parametrize("model, kind, keys", [
    ("sky130_fd_pr__pfet_01v8_lvt", "fet", ("W", "L", "nf")),
    ("sky130_fd_pr__res_high_po_0p35", "res", ("L",)),
    ("sky130_fd_pr__cap_mim_m3_1", "cap", ("W", "L")),
    ("sky130_fd_pr__diode_pw2nd_05v5", None, None),
    ("sg13_lv_pmos", "fet", ("w", "l", "ng")),
    ("sg13_lv_nmos", "fet", ("w", "l", "ng")),
    ("rppd", "res", ("w", "l")),
    ("rhigh", "res", ("w", "l")),
    ("cap_cmim", "cap", ("w", "l")),
    ("cap_cmimx", None, None),
])
def test_kinds_of_each_kit(model, kind, keys):
    assert ngspice.device_kind(model) == (kind, keys)


def test_every_instance_of_the_study_netlist_is_a_kit_device():
    lines = [line for line in ngspice.cell_lines(STUDY, "fvf_follower") if line.startswith("X")]
    assert len(lines) == 27
    models = {}
    for line in lines:
        match = ngspice.DEVICE.match(line)
        assert match, line
        models[match[1]] = match[2]
    assert models["M1"] == "sg13_lv_pmos" and models["M3"] == "sg13_lv_nmos"
    assert (models["RD"], models["RZ"], models["C1"]) == ("rppd", "rhigh", "cap_cmim")


def test_parameter_paths_of_each_kit():
    assert ngspice.device_path("x1", "M1", "sky130_fd_pr__pfet_01v8_lvt") == "@m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt"
    assert ngspice.device_path("x1", "M1C", "sg13_lv_pmos") == "@n.x1.xm1c.nsg13_lv_pmos"


def test_study_netlist_sizes_in_um():
    text, sizes = evaluator.parametrise(STUDY)
    found = {size.name: (size.key, size.default) for size in sizes}
    assert found["w_m1"] == ("w", 60.0) and found["l_m1"] == ("l", 1.0) and found["nf_m1"] == ("nf", 12)
    assert found["w_rd"] == ("w", 0.5) and found["l_rd"] == ("l", 140.0)
    assert found["w_c1"] == ("w", 16.0) and found["l_c1"] == ("l", 16.0)
    assert found["l_m3"] == ("l", 0.13)
    assert len({size.device for size in sizes}) == 27
    assert "XM1 m1d g out in sg13_lv_pmos w={w_m1*1e-6} l={l_m1*1e-6} ng={nf_m1} m=1" in text.splitlines()
    assert "XRD g vcp vss rppd w={w_rd*1e-6} l={l_rd*1e-6} m=1 b=0" in text.splitlines()
    assert ".param nf_m1=12" in text.splitlines()


def test_either_spelling_gives_the_same_sizes():
    _, sizes = evaluator.parametrise(CASES / "spellings_sg13g2.spice")
    assert [(size.name, size.default) for size in sizes] == [
        ("w_m1", 60.0), ("l_m1", 1.0), ("nf_m1", 12.0), ("w_m3", 8.0), ("l_m3", 0.13), ("nf_m3", 2.0),
        ("w_rd", 0.5), ("l_rd", 140.0), ("w_rz", 0.5), ("l_rz", 13.4), ("w_c1", 16.0), ("l_c1", 16.0),
    ]


def test_device_without_length_is_refused():
    with pytest.raises(EvaluatorError, match="XM1 gives no l"):
        evaluator.parametrise(CASES / "no_length_sg13g2.spice")


def test_size_that_is_no_number_is_refused():
    with pytest.raises(EvaluatorError, match="XRD has w=wide, not a number"):
        evaluator.parametrise(CASES / "garbled_size_sg13g2.spice")


# a singular matrix that gmin stepping gets past is no failure, any other trouble is

@pytest.mark.parametrize("line, failed", [
    ("Warning: singular matrix:  check node n.x1.xrz.nr1#i2", False),
    ("Error: singular matrix:  check node n.x1.xrz.nr1#i2", True),
    ("singular matrix", True),
    ("doAnalyses: iteration limit reached", True),
    ("Warning: vsup: no DC value, transient time 0 value used", False),
])
def test_recovered_singular_matrix(line, failed):
    assert ngspice.troubled(line) is failed
