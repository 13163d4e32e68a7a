from pathlib import Path

import pytest

from command import lofvf
from lofvf import margins, mismatch, size, sizing
from lofvf.confirm import Confirmed

ROOT = Path(__file__).resolve().parents[1]


def test_short_sizing_records_its_run_and_writes_nothing_back(tmp_path):
    # two evaluations cannot reach every row, so the run must end without write-back
    sizes = tmp_path / "sizes.toml"
    record = tmp_path / "size.md"
    design = sorted(path.name for path in (ROOT / "design" / "sky130").iterdir())
    result = lofvf(
        "size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
        "--evaluations", "2", "--seed", "7", "--jobs", "2",
        "--folder", str(tmp_path / "run"), "--record", str(record), "--sizes", str(sizes),
        timeout=1200,
    )
    assert result.returncode == 1, result.stdout + result.stderr
    assert "nothing is written back" in result.stderr.splitlines()[-1]
    assert "lofvf size: refinement 2 of 2" in result.stderr
    assert not sizes.exists()
    assert sorted(path.name for path in (ROOT / "design" / "sky130").iterdir()) == design
    text = record.read_text()
    for heading in ("## Rows at their worst corner", "## Quiescent current and area", "## Yield: estimate and confirmation"):
        assert heading in text
    assert "| fs_hot |" in text and "| tt_low |" in text


# which items decide write-back


def run_of(binding, stretch, passes):
    """A run whose finalist has these least binding and stretch margins, and these passes of 40 per corner."""
    judged = [margins.Margin("gain", "tt", 0.95, binding)]
    if stretch is not None:
        judged.append(margins.Margin("saturation M2C", "fs_hot", 0.1, stretch, stretch=True))
    best = sizing.Outcome({}, margins.worst(judged), 60.0, 0.7, judged, stretch=margins.worst_stretch(judged))
    rows = {"tt_low": (mismatch.Row("yield", 0.9, 40),), "fs_hot": (mismatch.Row("yield_fs_hot", 0.9, 40, True),)}
    confirmed = {name: Confirmed(name, [{"pass": 1}] * count + [{"pass": 0}] * (40 - count))
                 for name, count in passes.items()}
    settings = size.Settings(7, 10, 1, Path("run"), "case")
    return size.Run(settings, {}, {}, best, [], best, 10, rows, confirmed=confirmed)


def test_a_short_stretch_item_leaves_write_back_in_place():
    run = run_of(0.05, -0.3, {"tt_low": 40, "fs_hot": 30})
    assert run.met and not run.stretch_met


def test_every_item_met_meets_the_stretch_too():
    assert run_of(0.05, 0.01, {"tt_low": 36, "fs_hot": 36}).stretch_met


@pytest.mark.parametrize("binding, passes", [(-0.001, 40), (0.05, 35)])
def test_a_binding_item_just_short_blocks_write_back(binding, passes):
    run = run_of(binding, 0.5, {"tt_low": passes, "fs_hot": 40})
    assert not run.met and not run.stretch_met


def test_an_unconfirmed_binding_corner_blocks_write_back():
    assert not run_of(0.05, 0.5, {"fs_hot": 40}).met
