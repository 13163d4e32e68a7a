import os
from pathlib import Path

import command
import pytest
from test_evaluator import SIM_LINE, disagreements, evaluation_of

from lofvf.kit import ngspice
from lofvf.simulate import libngspice
from lofvf.simulate.evaluator import Evaluator

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "tests" / "cases" / "topology_sg13g2.toml"
NETLIST = ROOT / "runs" / "topology_sg13g2.spice"
SCHEMATIC = 'schematic = "runs/topology_sg13g2.spice"'
BENCHES = ["dc", "ac", "slew", "startup"]
CORNERS = ["tt_low", "ss_hot"]
# a narrower pair and a longer M6 than the study's, and the same sizes written into its cards for signoff sim
CANDIDATE = {"w_m1": 52.0, "w_m2": 52.0, "l_m6": 1.2}
CANDIDATE_CARDS = [
    ("XM1 m1d g out in sg13_lv_pmos w=60u", "XM1 m1d g out in sg13_lv_pmos w=52u"),
    ("XM2 m2d g out out sg13_lv_pmos w=60u", "XM2 m2d g out out sg13_lv_pmos w=52u"),
    ("XM6 x vcg n4 vss sg13_lv_nmos w=10u l=1u", "XM6 x vcg n4 vss sg13_lv_nmos w=10u l=1.2u"),
]


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    folder = tmp_path_factory.mktemp("evaluator_sg13g2")
    with Evaluator("sg13g2", CONFIGURATION, NETLIST, folder, jobs=2, root=ROOT) as instance:
        yield instance


def expected(name, bench, replace=()):
    """The figures that signoff sim prints for one bench at both corners, by corner."""
    out = ROOT / "build" / "tests" / name / "out"
    printed = command.signoff_sim(CONFIGURATION, bench, name, "--schematic", "--corner", ",".join(CORNERS),
                                  "--out", str(out), replace=replace)
    found = {}
    for line in printed.splitlines():
        match = SIM_LINE.match(line)
        if match and match[1] == bench:
            found[match[2]] = {key: float(value) for key, value in (pair.split("=") for pair in match[3].split(", "))}
    return found


@pytest.fixture(scope="module")
def candidate_netlist():
    text = NETLIST.read_text()
    for old, new in CANDIDATE_CARDS:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    # one copy per test worker, so that no worker reads a copy that another is writing
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    path = ROOT / "build" / "tests" / f"evaluator_sg13g2_candidate_{worker}" / "fvf_follower.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def figures_of(result, bench):
    assert not result.failed, result.failures
    return evaluation_of({corner: result.figures[corner][bench] for corner in CORNERS})


@pytest.mark.parametrize("bench", BENCHES)
def test_agreement_with_signoff_sim(follower, bench):
    sim = expected(f"evaluator_sg13g2_{bench}", bench)
    result = follower.evaluate({}, CORNERS, [bench])
    assert disagreements(sim, figures_of(result, bench), CORNERS) == []


@pytest.mark.parametrize("bench", BENCHES)
def test_candidate_agrees_with_signoff_sim_on_its_own_netlist(follower, candidate_netlist, bench):
    named = f'schematic = "{candidate_netlist.relative_to(ROOT)}"'
    sim = expected(f"evaluator_sg13g2_candidate_{bench}", bench, replace=[(SCHEMATIC, named)])
    result = follower.evaluate(CANDIDATE, CORNERS, [bench])
    assert disagreements(sim, figures_of(result, bench), CORNERS) == []
    own = follower.evaluate({}, CORNERS, [bench])
    assert figures_of(own, bench).figures != figures_of(result, bench).figures


def test_simulators_run_as_the_signoff_decks_do(follower):
    follower.evaluate({}, ["tt_low"], ["dc"])
    folder = follower.folder / "tt_low" / "dc"
    assert (folder / ".spiceinit").read_text() == ngspice.spiceinit("sg13g2")
    assert libngspice.NO_COMPATIBILITY in (folder / "load.log").read_text()
    deck = (folder / "circuit.sp").read_text().splitlines()
    assert ".option seed=1" in deck and deck.index(".option seed=1") < deck.index(f".include {follower.netlist}")
    assert any(line.endswith("cornerMOSlv.lib mos_tt") for line in deck)


def test_loaded_sizes_are_read_from_the_psp_devices(follower):
    result = follower.evaluate(CANDIDATE, ["tt_low"], ["dc"])
    assert not result.failed, result.failures
    log = (follower.folder / "tt_low" / "dc" / "last.log").read_text()
    assert "@n.x1.xm1.nsg13_lv_pmos[w] = 5.2000000000e-05" in log
    assert "@n.x1.xm1.nsg13_lv_pmos[nf] = 1.2000000000e+01" in log
    assert "@n.x1.xm6.nsg13_lv_nmos[l] = 1.2000000000e-06" in log


def test_candidate_with_a_singular_first_iteration_agrees_with_signoff_sim(follower):
    path = ROOT / "build" / "tests" / "evaluator_sg13g2_m1_only" / "fvf_follower.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(NETLIST.read_text().replace(*CANDIDATE_CARDS[0]))
    named = f'schematic = "{path.relative_to(ROOT)}"'
    sim = expected("evaluator_sg13g2_m1_only", "dc", replace=[(SCHEMATIC, named)])
    assert "tt_low" in sim
    result = follower.evaluate({"w_m1": 52.0}, CORNERS, ["dc"])
    assert disagreements(sim, figures_of(result, "dc"), CORNERS) == []


def test_whole_fingers_only(follower):
    result = follower.evaluate({"nf_m1": 11.5}, ["tt_low"], ["dc"])
    assert "whole number of fingers" in result.failures["tt_low"]["dc"]
