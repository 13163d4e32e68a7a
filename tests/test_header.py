import os
from pathlib import Path

import command
import pytest

from lofvf.kit import config, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "header"
CONFIGURATION = ROOT / "tests" / "cases" / "topology_sg13g2.toml"
LOADED = config.load(CONFIGURATION, root=ROOT)
CORNERS = [corner.name for corner in config.corners(LOADED)]
SKY130 = ROOT / "signoff" / "fvf_sky130.toml"
SKY130_NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
# the sign-off's own search path for the project's files, which no deck of lofvf sources from
SOURCEPATH = "setcs sourcepath"


def signoff_decks(configuration, bench, name, *args):
    """Text of every run.sp that signoff sim wrote for one bench, by run folder, and its .spiceinit; each test
    worker runs it in a folder of its own, since the tests that share a run can land on several workers."""
    name = f"{name}_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    out = ROOT / "build" / "tests" / name / "out"
    command.signoff_sim(configuration, bench, name, "--schematic", "--out", str(out), *args)
    decks = {path.parent.name: path.read_text() for path in (out / "spec" / bench).glob("*/run.sp")}
    if not decks or not all(".include cells.spice" in deck.splitlines() for deck in decks.values()):
        raise AssertionError(f"signoff sim wrote no deck with its netlist under {out}")
    return decks, (out / "spice" / ".spiceinit").read_text()


def model_lines(text):
    """Lines ahead of a deck's netlist, or of a header, without comments and without the .option line that each
    deck adds itself."""
    lines = []
    for line in text.splitlines():
        if line.strip() == ".include cells.spice":
            break
        if line.strip() and not line.startswith("*") and not line.startswith(".option"):
            lines.append(line)
    return lines


@pytest.fixture(scope="module")
def nominal():
    return signoff_decks(CONFIGURATION, "dc", "header_sg13g2_dc")


@pytest.fixture(scope="module")
def mismatch():
    return signoff_decks(CONFIGURATION, "mc", "header_sg13g2_mc", "--corner", "tt_low,ff_hot", "--samples", "2")


# ihp-sg13g2 against the sign-off's decks

@pytest.mark.parametrize("name", CORNERS)
def test_header_matches_the_signoff_deck(nominal, name):
    decks, _ = nominal
    assert name in decks, f"signoff sim wrote no dc deck at {name}"
    header = ngspice.corner_header("sg13g2", config.corner(LOADED, name))
    assert model_lines(header) == model_lines(decks[name])


@pytest.mark.parametrize("name", ["tt_low", "ff_hot"])
def test_mismatch_header_matches_the_signoff_samples(mismatch, name):
    decks, _ = mismatch
    samples = [deck for folder, deck in decks.items() if folder.startswith(f"{name}_sample_")]
    assert len(samples) == 2
    header = ngspice.corner_header("sg13g2", config.corner(LOADED, name), mismatch=True)
    assert "_mismatch" in header
    for deck in samples:
        assert model_lines(header) == model_lines(deck)


def test_spiceinit_matches_the_signoff(nominal):
    _, spiceinit = nominal
    expected = [line for line in spiceinit.splitlines() if not line.startswith(SOURCEPATH)]
    assert ngspice.spiceinit("sg13g2").splitlines() == expected
    assert any(line.startswith("osdi ") for line in expected)


def test_bipolar_corner_matches_the_signoff_deck():
    decks, _ = signoff_decks(CASES / "hbt_wcs.toml", "dc", "header_sg13g2_hbt", "--corner", "tt_hbt_wcs")
    corner = config.corner(config.load(CASES / "hbt_wcs.toml", root=ROOT), "tt_hbt_wcs")
    assert model_lines(ngspice.corner_header("sg13g2", corner)) == model_lines(decks["tt_hbt_wcs"])


# sky130 against the sign-off's decks

def test_sky130_header_and_spiceinit_match_the_signoff():
    if not SKY130_NETLIST.is_file():
        raise AssertionError(f"{SKY130_NETLIST} is not there; run make netlist KIT=sky130")
    decks, spiceinit = signoff_decks(SKY130, "dc", "header_sky130_dc", "--corner", "tt_low,ss_hot")
    loaded = config.load(SKY130, root=ROOT)
    for name in ("tt_low", "ss_hot"):
        assert model_lines(ngspice.corner_header("sky130", config.corner(loaded, name))) == model_lines(decks[name])
    expected = [line for line in spiceinit.splitlines() if not line.startswith(SOURCEPATH)]
    assert ngspice.spiceinit("sky130").splitlines() == expected


# inputs that give no header

def corner(**changes):
    values = dict(name="odd", process="tt", vdd=1.2, temp=27)
    return config.Corner(**{**values, **changes})


@pytest.mark.parametrize("changes, says", [
    pytest.param({"res": "nokit"}, "res = 'nokit'", id="res"),
    pytest.param({"cap": "nokit"}, "cap = 'nokit'", id="cap"),
    pytest.param({"res": "high"}, "res = 'high'", id="sky130_res"),
    pytest.param({"process": "nokit"}, "process 'nokit'", id="process"),
])
def test_sg13g2_header_refuses_an_unknown_corner(changes, says):
    with pytest.raises(ngspice.NgspiceError, match=says):
        ngspice.corner_header("sg13g2", corner(**changes))


def test_sg13g2_header_refuses_a_kit_folder_without_its_libraries(tmp_path, monkeypatch):
    folder = tmp_path / ngspice.SG13G2_MODELS
    folder.mkdir(parents=True)
    (folder / "cornerMOSlv.lib").write_text(".lib mos_ss\n.endl\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="section mos_tt"):
        ngspice.corner_header("sg13g2", corner())
    (folder / "cornerMOSlv.lib").write_text(".lib mos_tt\n.endl\n")
    with pytest.raises(ngspice.NgspiceError, match="cornerMOShv.lib, which is not there"):
        ngspice.corner_header("sg13g2", corner())


def test_header_refuses_nokit():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        ngspice.corner_header("nokit", corner())
