import re
from pathlib import Path

import pytest

from lofvf.spec import sizes
from lofvf.spec.sizes import SizesError

CASES = Path(__file__).parent / "cases" / "sizes"
KINDS = {"M1": "transistor", "RD": "resistor", "C1": "capacitor"}
SIZES = {"M1": {"W": 80, "L": 2, "nf": 16}, "RD": {"L": 33}, "C1": {"W": 15, "L": 15}}


def written(tmp_path, values=SIZES, run="size_sky130 seed 7"):
    return sizes.write(tmp_path / "sizes.toml", values, KINDS, run)


def edited(tmp_path, pattern, replacement):
    path = written(tmp_path)
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    return path


def test_round_trip(tmp_path):
    path = written(tmp_path)
    text = path.read_text()
    assert text.startswith("# written by lofvf size")
    assert 'written_by = "lofvf size"' in text and 'run = "size_sky130 seed 7"' in text
    run, read = sizes.read(path, KINDS)
    assert run == "size_sky130 seed 7"
    assert read == {"M1": {"W": 80.0, "L": 2.0, "nf": 16}, "RD": {"L": 33.0}, "C1": {"W": 15.0, "L": 15.0}}
    assert isinstance(read["M1"]["nf"], int)


def test_small_and_odd_values_survive(tmp_path):
    values = {"M1": {"W": 41.6, "L": 0.15, "nf": 3}, "RD": {"L": 1e-3}, "C1": {"W": 2.345, "L": 29.999}}
    _, read = sizes.read(written(tmp_path, values, 'run with "quotes"'), KINDS)
    assert read["M1"]["W"] == 41.6 and read["RD"]["L"] == 1e-3 and read["C1"]["L"] == 29.999


@pytest.mark.parametrize("case, match", [
    ("garbled", "cannot be read"),
    ("typed_in", "does not say that lofvf size wrote it"),
    ("no_run", "names no run"),
    ("absent", "is not there"),
])
def test_case_file_refused(case, match):
    with pytest.raises(SizesError, match=match):
        sizes.read(CASES / f"{case}.toml", {"M1": "transistor"})


@pytest.mark.parametrize("pattern, replacement, match", [
    (r"^\[RD\]\nL = 33.0\n", "", "has no sizes for RD"),
    (r"^L = 33.0$", "", "RD has no L"),
    (r"^nf = 16$", "nf = 16.0", "nf = 16.0, not a whole number"),
    (r"^nf = 16$", "nf = 0", "nf = 0, not a whole number from 1"),
    (r"^W = 80.0$", "W = 0.0", "W = 0.0, not a size above zero"),
    (r"^W = 80.0$", "W = -80.0", "not a size above zero"),
    (r"^W = 80.0$", 'W = "80"', "not a size above zero"),
    (r"^W = 80.0$", "W = nan", "not a size above zero"),
    (r"^L = 33.0$", "L = 33.0\nW = 0.35", "RD has W, which a resistor does not take"),
    (r"^run = .*$", 'run = ""', "names no run"),
    (r"^written_by = .*$", 'written_by = "someone else"', "does not say that lofvf size wrote it"),
    (r"\Z", "\n[M99]\nW = 1.0\nL = 1.0\nnf = 1\n", "sizes M99, which the schematic does not hold"),
])
def test_edited_file_refused(tmp_path, pattern, replacement, match):
    with pytest.raises(SizesError, match=match) as caught:
        sizes.read(edited(tmp_path, pattern, replacement), KINDS)
    assert "\n" not in str(caught.value)


def test_incomplete_sizes_are_not_written(tmp_path):
    with pytest.raises(SizesError, match="no sizes for C1"):
        written(tmp_path, {"M1": SIZES["M1"], "RD": SIZES["RD"]})
    with pytest.raises(SizesError, match="on one line"):
        written(tmp_path, run="")
    assert not list(tmp_path.iterdir())
