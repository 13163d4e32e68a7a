import os
import shutil
import subprocess
from pathlib import Path

import pytest

from command import lofvf
from lofvf.checks import held, mismatch
from lofvf.checks.confirm import Confirmed
from lofvf.kit import config
from lofvf.simulate.evaluator import Evaluator
from lofvf.sizing import record as run_record
from lofvf.sizing import refine as sizing
from lofvf.sizing import run as size
from lofvf.spec import margins

ROOT = Path(__file__).resolve().parents[1]
# the committed sizes with M9 at two fingers, which no short run brings back to every row
STARVED = ROOT / "tests" / "cases" / "sizes" / "starved_pull_up.toml"


def test_short_sizing_records_its_run_and_writes_nothing_back(tmp_path):
    # two evaluations from a start with M9 starved cannot reach every row, so the run must end without write-back
    sizes = tmp_path / "sizes.toml"
    record = tmp_path / "size.md"
    design = sorted(path.name for path in (ROOT / "design" / "sky130").iterdir())
    result = lofvf(
        "size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
        "--evaluations", "2", "--seed", "7", "--jobs", "2", "--start", str(STARVED),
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


# review finding S3: a copy whose start-up goes wrong ends without write-back

def test_copy_with_mr_off_is_not_written_back(tmp_path):
    """tests/faults/mr_off.patch turns MR off: 30 us after a supply ramp the supply current stood well away from
    the operating point's, while the output still followed the input, so the startup row does not see it; the
    startup_iq row and MR's resistance window do, and write-back is refused."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "design" / "sky130", copy / "design" / "sky130")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / "mr_off.patch")],
                   check=True, capture_output=True)
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
                    "-o", str(tmp_path), "-N", "fvf_follower.spice", "fvf_follower.sch"],
                   cwd=copy / "design" / "sky130", check=True, capture_output=True,
                   env={**os.environ, "HOME": str(tmp_path / "home")})
    netlist = tmp_path / "fvf_follower.spice"
    assert "XMR vpa vp vp vp " in netlist.read_text()

    configuration = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
    corner = config.corner(configuration, "tt_low")
    limits = held.read_limits(ROOT / "design" / "sky130" / "roles.toml")
    found = held.measure("sky130", corner, netlist, limits, tmp_path / "held", config.spice_options(configuration))
    window = next(item for item in found if item.device == "MR")
    assert window.value > window.high and window.margin < 0

    with Evaluator("sky130", configuration, netlist, tmp_path / "evaluator") as evaluator:
        evaluation = evaluator.evaluate({}, corners=["ff_hot"], benches=["startup"])
    assert not evaluation.failed
    rows = {row.name: row for row in margins.rows(configuration)}
    ramp = margins.judge([rows["startup"], rows["startup_iq"]], evaluation.figures, corners=["ff_hot"])
    assert [item.margin > 0 for item in ramp] == [True, False]

    judged = [margins.Margin("gain", "tt_low", 0.96, 0.05),
              margins.Margin("window MR", "tt_low", window.value, window.margin)]
    best = sizing.Outcome({}, margins.worst(judged), 60.0, 2.5, judged)
    rows = {"tt_low": (mismatch.Row("yield", 0.9, 40),)}
    run = size.Run(size.Settings(7, 10, 1, tmp_path, "case"), {}, {}, best, [], best, 10, rows,
                   confirmed={"tt_low": Confirmed("tt_low", [{"pass": 1}] * 40)})
    assert best.worst.row == "window MR" and not run.met
    target = tmp_path / "sizes.toml"
    with pytest.raises(size.StageError, match="nothing is written back"):
        size.write_back(run, None, target)
    assert not target.exists()


# the Optuna option

@pytest.mark.parametrize("case, workers", [("text.db", "1"), ("garbled.journal", "2"), ("foreign.journal", "2")])
def test_bad_study_storage_is_refused_in_one_line(tmp_path, case, workers):
    design = {path.name: path.read_bytes() for path in (ROOT / "design" / "sky130").iterdir() if path.is_file()}
    storage = tmp_path / case
    shutil.copy(ROOT / "tests" / "cases" / "study" / case, storage)
    result = lofvf(
        "size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
        "--optimizer", "optuna", "--workers", workers, "--storage", str(storage), "--evaluations", "2",
        "--folder", str(tmp_path / "run"), "--record", str(tmp_path / "size.md"), "--sizes", str(tmp_path / "sizes.toml"),
        timeout=600,
    )
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("lofvf size: ")
    assert {path.name: path.read_bytes() for path in (ROOT / "design" / "sky130").iterdir() if path.is_file()} == design
    assert not (tmp_path / "size.md").exists()


def test_workers_and_storage_belong_to_optuna(tmp_path):
    result = lofvf("size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
                   "--workers", "2", "--folder", str(tmp_path / "run"), timeout=600)
    assert result.returncode == 2 and "belong to --optimizer optuna" in result.stderr


@pytest.mark.parametrize("weight", ["printed", ""])
def test_unknown_stretch_weight_is_refused(tmp_path, weight):
    result = lofvf("size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
                   "--stretch", weight, "--folder", str(tmp_path / "run"), timeout=600)
    assert result.returncode == 2 and "--stretch" in result.stderr
    assert not (tmp_path / "run").exists()


def test_unknown_stretch_weight_in_the_spec_is_refused(tmp_path):
    from lofvf.spec import sizing_spec as spec_module

    loaded = spec_module.load("specs/fvf_follower.toml", "sky130", ROOT)
    loaded.stretch = "nokind"
    settings = size.Settings(7, 2, 1, tmp_path / "run", "case")
    with pytest.raises(size.StageError, match="stretch items' weight nokind"):
        size.size(loaded, config.load("signoff/fvf_sky130.toml", ROOT), "unused.spice", settings, None, ROOT)


@pytest.mark.parametrize("case", ["no_writer", "missing_device"])
def test_bad_start_is_refused_in_one_line(tmp_path, case):
    text = (ROOT / "runs" / "start_levelshift_sky130.toml").read_text()
    if case == "no_writer":
        text = text.replace('written_by = "typed out from run size_sky130_seed7_200 and runs/levelshift_sky130.spice"', "")
    else:
        text = text[:text.index("[M16]")]
    start = tmp_path / "start.toml"
    start.write_text(text)
    result = lofvf("size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
                   "--start", str(start), "--folder", str(tmp_path / "run"), "--record", str(tmp_path / "size.md"),
                   timeout=600)
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("lofvf size: ")
    assert ("what wrote it" if case == "no_writer" else "no sizes for M16") in result.stderr
    assert not (tmp_path / "size.md").exists() and not (tmp_path / "run").exists()


def test_short_study_of_two_workers_records_both(tmp_path):
    # three finished trials from a start with M9 starved cannot reach every row, so the run ends without write-back
    sizes = tmp_path / "sizes.toml"
    record = tmp_path / "size.md"
    result = lofvf(
        "size", "specs/fvf_follower.toml", "--kit", "sky130", "--vdd", "1.8", "--vdd-low", "1.6",
        "--optimizer", "optuna", "--workers", "2", "--evaluations", "3", "--seed", "7", "--jobs", "2",
        "--start", str(STARVED), "--folder", str(tmp_path / "run"), "--record", str(record), "--sizes", str(sizes),
        timeout=1800,
    )
    assert result.returncode == 1, result.stdout + result.stderr
    assert not sizes.exists()
    assert (tmp_path / "run" / "study.journal").is_file()
    text = record.read_text()
    assert "## Study" in text and "The Optuna study used seed 7 and 3 of its 3 evaluations" in text
    rows = [line for line in text.splitlines() if line.startswith("| 0 |") or line.startswith("| 1 |")]
    assert len(rows) == 2
    assert "lofvf size: study worker 0" in result.stderr and "lofvf size: study worker 1" in result.stderr


# the objectives

def test_area_objective_is_the_summed_device_area():
    parameters = {"w_m1": 40.0, "l_m1": 2.0, "nf_m1": 8, "w_c1": 10.0, "l_c1": 10.0, "l_rd": 10.7}
    # 40 x 2 of M1 and 10 x 10 of C1; the resistor's length has no width beside it
    assert size.area({}, parameters) == pytest.approx(180.0)
    assert size.OBJECTIVES["area"][0] is size.area and size.OBJECTIVES["iq"][0] is size.iq


@pytest.mark.parametrize("order", ["smaller_first", "smaller_last"])
def test_input_range_line_names_the_least_corner(order):
    pairs = [("fs", 25.6), ("tt", 37.7)]
    figures = {corner: {"dc": {"input_range_pct": value}} for corner, value in (pairs if order == "smaller_first" else pairs[::-1])}
    best = sizing.Outcome({}, None, 60.0, 0.5, figures=figures)
    run = size.Run(size.Settings(7, 1, 1, Path("run"), "case"), {}, {}, best, [], best, 1, {})
    assert run_record.input_range_line(run) == ("The input range of the finalist, a stretch row that the sizing does not "
                                          "judge, is 25.6 % of the supply at its least (fs) and 37.7 % at its most.")


def test_input_range_line_says_when_it_was_not_kept():
    best = sizing.Outcome({}, None, 60.0, 0.5)
    run = size.Run(size.Settings(7, 1, 1, Path("run"), "case"), {}, {}, best, [], best, 1, {})
    assert "was not kept" in run_record.input_range_line(run)


# the record's hand figures against the simulated ones at the design corner

@pytest.mark.parametrize("hand, simulated, says", [
    (10.0, 8.0, "+25%, within 25%"),
    (10.0, 7.99, "+25%, outside 25%: the edge is large-signal"),
    (6.0, 8.0, "-25%, within 25%"),
    (5.99, 8.0, "-25%, outside 25%: the edge is large-signal"),
    (5.99, -8.0, "+175%, outside 25%: the edge is large-signal"),
])
def test_hand_figure_is_held_to_a_quarter_of_the_simulated_one(hand, simulated, says):
    from lofvf.sizing.designer import Prediction

    item = Prediction("sr_fall", hand, "V/us", "working", "the edge is large-signal")
    assert run_record.against(item, [simulated]) == says


def test_hand_figure_past_the_bound_without_a_reason_says_so():
    from lofvf.sizing.designer import Prediction

    item = Prediction("gain", 0.5, "V/V", "working")
    assert run_record.against(item, [0.97]).endswith("no reason is given")
    assert run_record.against(item, []) == "not simulated at tt_low"
    assert "the simulated figure is 0" in run_record.against(item, [0.0])
