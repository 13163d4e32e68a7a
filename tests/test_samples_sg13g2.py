import statistics
from pathlib import Path

import command
import pytest

from lofvf.checks import confirm
from lofvf.checks import samples as mc_samples
from lofvf.checks.confirm import ConfirmError
from lofvf.kit import config, models, ngspice
from lofvf.kit.models import MismatchError

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "runs" / "topology_sg13g2.toml"
LOADED = config.load(CONFIGURATION, root=ROOT)
STUDY = ROOT / "runs" / "topology_sg13g2.spice"
MODELS = ngspice.pdk_root() / ngspice.SG13G2_MODELS
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"


# sign-off decks with the kit's mismatch on

def signoff_run(folder, header):
    for seed in (1, 2):
        sample = folder / "spec" / "mc" / f"ff_hot_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* run at ff\n{header}.option seed={seed} \n.temp 125\n")
        (sample / "run.log").write_text(f"gain = 0.987\nrout_ohm = 300\noffset_mv = {seed}.5\npass = 1\n")
    return folder


MISMATCH = (f".lib {MODELS}/cornerMOSlv.lib mos_ff_mismatch\n.lib {MODELS}/cornerRES.lib res_bcs_mismatch\n"
            f".lib {MODELS}/cornerCAP.lib cap_bcs_mismatch\n")


def test_sg13g2_signoff_decks_with_mismatch_are_read(tmp_path):
    samples = mc_samples.signoff_samples(signoff_run(tmp_path, MISMATCH), "ff_hot")
    assert sorted(samples) == [1, 2] and samples[2]["offset_mv"] == 2.5


@pytest.mark.parametrize(
    "header",
    [
        pytest.param(MISMATCH.replace("mos_ff_mismatch", "mos_ff"), id="transistors_nominal"),
        pytest.param(MISMATCH.replace("res_bcs_mismatch", "res_bcs"), id="resistors_nominal"),
        pytest.param("", id="no_library"),
    ],
)
def test_sg13g2_signoff_decks_without_mismatch_are_refused(tmp_path, header):
    with pytest.raises(MismatchError, match="mismatch on"):
        mc_samples.signoff_samples(signoff_run(tmp_path, header), "ff_hot")


def test_sg13g2_recorded_run_without_its_corner_is_refused(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("# netlist sha256 00\nsamples = 40\noffset_sigma_mv = 5.7\n")
    with pytest.raises(MismatchError, match="names no corner"):
        mc_samples.sampled_corner(record)


# a lone device through the kit's own statistical models

@pytest.fixture(scope="module")
def kit():
    return models.read_kit("sg13g2", [PMOS, NMOS], [])


@pytest.mark.parametrize(
    "model, width, length, fingers, current, unexplained",
    [
        pytest.param(NMOS, 5.25, 1.0, 1, 3.6e-6, 0.01, id="mirror_nmos"),
        pytest.param(PMOS, 30.0, 1.0, 6, 3.6e-6, 0.01, id="copy_pmos"),
        # at the shortest length VGS curves with the 1.5 % spread of L, which a linear fit leaves over
        pytest.param(NMOS, 8.0, 0.13, 2, 15e-6, 0.02, id="output_nmos"),
    ],
)
def test_sg13g2_lone_device_spreads_as_read(kit, tmp_path, model, width, length, fingers, current, unexplained):
    corner = config.corner(LOADED, "tt_low")
    elements = tuple(term.element for term in kit[model])
    sampled = mc_samples.sampled_threshold("sg13g2", corner, config.spice_options(LOADED), model, width, length,
                                            fingers, current, 200, tmp_path, elements)
    sizes = {"w": width, "l": length}
    # 200 samples give each sigma to about 5 %
    assert sampled.threshold == pytest.approx(kit[model][0].sigma(sizes), rel=0.15)
    assert [element for element, _ in sampled.spreads] == ["factuo", "w", "l"]
    for term, (_, spread) in zip(kit[model][1:], sampled.spreads):
        assert spread == pytest.approx(term.sigma(sizes), rel=0.15), term.element
    # the four drawn parameters explain VGS, but for what a linear fit leaves
    assert sampled.residual < unexplained * sampled.gate


def test_sg13g2_lone_device_not_led_by_its_threshold_is_refused(tmp_path):
    corner = config.corner(LOADED, "tt_low")
    with pytest.raises(MismatchError, match="do not lead with delvto"):
        mc_samples.sampled_threshold("sg13g2", corner, "", NMOS, 5.0, 1.0, 1, 5e-6, 3, tmp_path, ("factuo", "delvto"))


def test_sg13g2_lone_device_in_another_mode_is_refused(monkeypatch, tmp_path):
    spiceinit = mc_samples.ngspice.spiceinit
    monkeypatch.setattr(mc_samples.ngspice, "spiceinit", lambda short: spiceinit(short) + "set ngbehavior=hsa\n")
    corner = config.corner(LOADED, "tt_low")
    with pytest.raises(MismatchError, match="No compatibility mode"):
        mc_samples.sampled_threshold("sg13g2", corner, "", NMOS, 5.0, 1.0, 1, 5e-6, 3, tmp_path)


# a mismatch run on ihp-sg13g2 varies the devices

def nominal(deck):
    return deck.replace("_mismatch\n", "\n")


def offsets(tmp_path, seeds, change=lambda deck: deck):
    corner = config.corner(LOADED, "ff_hot")
    found = []
    for seed in seeds:
        options = config.spice_options(LOADED)
        deck = confirm.sample_deck("sg13g2", corner, options, STUDY, ROOT / "benches" / "mc.sp", seed)
        found.append(confirm.run_sample("sg13g2", change(deck), tmp_path / f"sample_{seed}")["offset_mv"])
    return found


def test_sg13g2_seeds_give_different_offsets(tmp_path):
    first, second = offsets(tmp_path, [1, 2])
    assert first != second


def test_sg13g2_offsets_spread(tmp_path):
    found = offsets(tmp_path, [1, 2, 3, 4, 5])
    assert len(set(found)) == 5
    # the estimate puts the offset sigma near 5 mV at ff_hot, and five samples give it to within a factor of three
    assert 1.5 < statistics.stdev(found) < 15


def test_sg13g2_deck_without_mismatch_gives_one_offset(tmp_path):
    found = offsets(tmp_path, [1, 2, 3], nominal)
    assert len(set(found)) == 1
    assert statistics.stdev(found) == 0


def test_sg13g2_signoff_samples_spread():
    name = "samples_spread_sg13g2"
    folder = ROOT / "build" / "tests" / name / "sim"
    command.signoff_sim(CONFIGURATION, "mc", name, "--corner", "ff_hot", "--samples", "5", "--schematic",
                        "--out", str(folder))
    found = [sample["offset_mv"] for sample in mc_samples.signoff_samples(folder, "ff_hot").values()]
    assert len(set(found)) == 5 and statistics.stdev(found) > 1.5


def test_sg13g2_sample_that_does_not_run_fails(tmp_path):
    with pytest.raises(ConfirmError):
        offsets(tmp_path, [1], lambda deck: deck.replace("ibias fvf_follower", "ibias fvf_nowhere"))
