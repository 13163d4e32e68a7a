import hashlib
import re
from pathlib import Path

import command
import pytest

from lofvf.checks import confirm
from lofvf.checks.confirm import ConfirmError
from lofvf.kit import config

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "confirm"
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
CONFIGURATION = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)


def netlist_hash(path):
    lines = [line for line in Path(path).read_text().splitlines(keepends=True) if not line.startswith("** sch_path:")]
    return hashlib.sha256("".join(lines).encode()).hexdigest()


def recorded(path):
    text = path.read_text()
    digest = re.search(r"^# netlist sha256 (\w+)$", text, re.M)[1]
    samples = {int(seed): (float(offset), float(passed)) for seed, offset, passed in re.findall(r"^(\d+) (\S+) (\S+)$", text, re.M)}
    return digest, samples


def test_samples_equal_the_signoff_samples(tmp_path):
    digest, samples = recorded(CASES / "signoff_mc_fs_hot.txt")
    if not NETLIST.is_file():
        raise AssertionError(f"{NETLIST} is not there; run make netlist KIT=sky130")
    assert netlist_hash(NETLIST) == digest, "the schematic has changed since the samples were recorded"
    found = confirm.confirm("sky130", CONFIGURATION, NETLIST, tmp_path, root=ROOT, jobs=2, corners=["fs_hot"])["fs_hot"]
    assert len(found.samples) == len(samples) == 40
    for sample in found.samples:
        offset, passed = samples[sample["seed"]]
        assert sample["offset_mv"] == pytest.approx(offset, abs=1e-3), f"sample {sample['seed']}"
        assert sample["pass"] == passed
    assert found.passes == sum(passed for _, passed in samples.values()) == 40
    assert found.fraction == pytest.approx(1.0)


def test_yield_corners_follow_the_rows():
    assert confirm.yield_corners(CONFIGURATION) == {
        "tt_low": 40, "ss_hot": 40, "ff_hot": 40, "sf": 40, "fs": 40, "fs_hot": 40
    }


@pytest.mark.parametrize("configuration", [{"spec": []}, {"spec": [{"name": "gain", "figure": "ac.gain", "min": 0.9}]}])
def test_no_yield_row_fails(configuration):
    with pytest.raises(ConfirmError):
        confirm.yield_corners(configuration)


def test_unknown_corner_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ConfirmError):
        confirm.confirm("sky130", CONFIGURATION, NETLIST, tmp_path, root=ROOT, corners=["tt"])
    with pytest.raises(ConfirmError):
        confirm.confirm("sky130", CONFIGURATION, tmp_path / "absent.spice", tmp_path, root=ROOT)


@pytest.mark.parametrize("case", ["no_pass.spice", "garbled.spice"])
def test_broken_sample_fails(tmp_path, case):
    corner = config.corner(CONFIGURATION, "tt_low")
    deck = confirm.sample_deck("sky130", corner, "", CASES / case, ROOT / "benches" / "mc.sp", 1)
    with pytest.raises(ConfirmError):
        confirm.run_sample("sky130", deck, tmp_path / "run")


def test_no_samples_has_no_yield():
    with pytest.raises(ConfirmError):
        confirm.Confirmed("tt_low").fraction


# ihp-sg13g2: the same seeds give the sign-off's samples

SG13G2_NETLIST = ROOT / "build" / "netlist" / "sg13g2" / "fvf_follower.spice"
SG13G2_CONFIGURATION = ROOT / "signoff" / "fvf_sg13g2.toml"
FIGURES = ("gain", "rout_ohm", "offset_mv", "pass")


def signoff_figures(name, corner, samples, *args):
    """Figures of each sample of a signoff sim mc run, by seed, read from its logs under build/tests/NAME."""
    folder = ROOT / "build" / "tests" / name / "sim"
    command.signoff_sim(SG13G2_CONFIGURATION, "mc", name, "--corner", corner, "--samples", str(samples), "--schematic",
                        "--out", str(folder), *args)
    found = {}
    for log in (folder / "spec" / "mc").glob(f"{corner}_sample_*/run.log"):
        seed = int(re.search(r"^\.option seed=(\d+)", (log.parent / "run.sp").read_text(), re.M)[1])
        printed = re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)
        found[seed] = {figure: float(value) for figure, value in printed}
    assert len(found) == samples
    return found


def test_sg13g2_samples_equal_the_signoff_samples(tmp_path):
    if not SG13G2_NETLIST.is_file():
        raise AssertionError(f"{SG13G2_NETLIST} is not there; run make netlist KIT=ihp-sg13g2")
    expected = signoff_figures("confirm_sg13g2", "tt_low", 2)
    found = confirm.confirm("sg13g2", SG13G2_CONFIGURATION, SG13G2_NETLIST, tmp_path, root=ROOT, jobs=2,
                            corners=["tt_low"], samples=2)["tt_low"]
    assert [sample["seed"] for sample in found.samples] == sorted(expected) == [1, 2]
    for sample in found.samples:
        assert {name: sample[name] for name in FIGURES} == {name: expected[sample["seed"]][name] for name in FIGURES}
    assert found.samples[0]["offset_mv"] != found.samples[1]["offset_mv"]


def test_sg13g2_sample_after_a_singular_matrix_warning(tmp_path):
    # seed 260002 of signoff sim --seed 26 passes through a singular matrix at tt_low
    expected = signoff_figures("confirm_sg13g2_singular", "tt_low", 2, "--seed", "26")
    log = ROOT / "build" / "tests" / "confirm_sg13g2_singular" / "sim" / "spec" / "mc" / "tt_low_sample_260002" / "run.log"
    assert "Warning: singular matrix" in log.read_text()
    corner = config.corner(config.load(SG13G2_CONFIGURATION, root=ROOT), "tt_low")
    options = config.spice_options(config.load(SG13G2_CONFIGURATION, root=ROOT))
    deck = confirm.sample_deck("sg13g2", corner, options, SG13G2_NETLIST, ROOT / "benches" / "mc.sp", 260002)
    found = confirm.run_sample("sg13g2", deck, tmp_path / "run")
    assert {name: found[name] for name in FIGURES} == {name: expected[260002][name] for name in FIGURES}


@pytest.mark.parametrize("samples", [0, -1])
def test_no_samples_asked_fails(tmp_path, samples):
    with pytest.raises(ConfirmError, match="no yield"):
        confirm.confirm("sky130", CONFIGURATION, NETLIST, tmp_path, root=ROOT, corners=["tt_low"], samples=samples)


def test_samples_asked_cap_the_rows(tmp_path):
    found = confirm.confirm("sky130", CONFIGURATION, NETLIST, tmp_path, root=ROOT, jobs=2, corners=["fs_hot"],
                            samples=1)["fs_hot"]
    _, recorded_samples = recorded(CASES / "signoff_mc_fs_hot.txt")
    assert [sample["seed"] for sample in found.samples] == [1]
    assert found.samples[0]["offset_mv"] == pytest.approx(recorded_samples[1][0], abs=1e-3)
