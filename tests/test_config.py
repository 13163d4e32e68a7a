from pathlib import Path

import pytest

from lofvf.kit import config, ngspice
from lofvf.kit.config import ConfigError

CASES = Path(__file__).parent / "cases" / "config"


def test_included_corners_come_first():
    loaded = config.load(CASES / "top.toml", root=CASES)
    corners = config.corners(loaded)
    assert [corner.name for corner in corners] == ["tt", "hot"]
    assert corners[0].res == "typical" and corners[1].res == "low"
    assert corners[1].params == {"vin_mid": 1.12}
    assert config.corner(loaded, "hot").temp == 125
    assert config.spice_options(loaded) == ".option klu"


def test_project_configuration_holds_the_locked_corners():
    root = Path(__file__).resolve().parents[1]
    loaded = config.load(root / "signoff" / "fvf_sky130.toml", root=root)
    names = [corner.name for corner in config.corners(loaded)]
    assert names[:8] == ["tt", "tt_low", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]


@pytest.mark.parametrize(
    "case",
    ["twice.toml", "garbled.toml", "no_process.toml", "same_name.toml", "missing_include.toml", "absent.toml"],
)
def test_broken_configuration_fails(case):
    with pytest.raises(ConfigError):
        config.corners(config.load(CASES / case, root=CASES))


def test_unknown_corner_fails():
    with pytest.raises(ConfigError):
        config.corner(config.load(CASES / "top.toml", root=CASES), "nocorner")


def test_options_must_be_text():
    with pytest.raises(ConfigError):
        config.spice_options({"spice": {"options": 1}})
    assert config.spice_options({}) == ""


def test_header_follows_the_corner():
    hot = config.corner(config.load(CASES / "top.toml", root=CASES), "hot")
    header = ngspice.corner_header("sky130", hot)
    assert "parameters_fet_ff.spice" in header
    assert "parameters_res_low.spice" in header and "res_low__cap_low.spice" in header
    assert ".temp 125" in header and ".param vin_mid=1.12" in header
    assert ".param MC_MM_SWITCH=0" in header


@pytest.mark.parametrize("res", ["nominal", ""])
def test_header_refuses_unknown_parasitic_corner(res):
    corner = config.Corner(name="odd", process="tt", vdd=1.8, temp=27, res=res)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.corner_header("sky130", corner)


def test_header_refuses_a_kit_without_one():
    corner = config.Corner(name="tt", process="tt", vdd=1.2, temp=27)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.corner_header("nokit", corner)
