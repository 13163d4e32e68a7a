import hashlib
import re
from pathlib import Path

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
