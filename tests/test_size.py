from pathlib import Path

from command import lofvf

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
