import math

import pytest

from lofvf.sizing import refine as sizing
from lofvf.spec import margins
from lofvf.timing import bench_size
from lofvf.timing.bench_size import BenchError


def outcome(margin):
    worst = None if margin is None else margins.Margin("gain", "tt", 0.9, margin)
    return sizing.Outcome({}, worst, 60.0, 0.5)


def test_reached_counts_the_first_outcome_as_one():
    state, _ = bench_size.reached(0.0, outcome(0.01))
    assert state["count"] == 1 and state["best"] == 0.01


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_reached_keeps_the_first_count_and_the_best_margin(order):
    state, report = bench_size.reached(0.0, outcome(-0.3))
    margins_seen = [-0.2, 0.001, -0.001, 0.05] if order == "rising" else [0.05, -0.001, 0.001, -0.2]
    for count, margin in enumerate(margins_seen, 2):
        report(count, 10, outcome(margin))
    assert state["best"] == 0.05
    assert state["count"] == (3 if order == "rising" else 2)


def test_a_margin_just_short_of_the_target_is_not_reached():
    state, report = bench_size.reached(0.0, outcome(None))
    report(2, 10, outcome(-0.0001))
    assert state["count"] is None and state["best"] == -0.0001


class Evaluation:
    def __init__(self, seconds):
        self.seconds = seconds


def test_solve_seconds_sums_and_a_missing_time_fails():
    evaluation = Evaluation({"tt": {"dc": {"run": 1.5}, "ac": {"run": 0.25}}, "ss": {"dc": {"run": 2.0}}})
    assert bench_size.solve_seconds(evaluation) == pytest.approx(3.75)
    with pytest.raises(BenchError):
        bench_size.solve_seconds(Evaluation({"tt": {"dc": {"reset": 0.1}}}))
    with pytest.raises(BenchError):
        bench_size.solve_seconds(Evaluation({"tt": {"dc": {"run": math.nan}}}))


def test_failed_fresh_run_fails(tmp_path):
    with pytest.raises(BenchError, match="a fresh run failed"):
        bench_size.run_fresh([(tmp_path / "bad", "* hand-written deck that ngspice cannot run\nr1 a\n.end\n")],
                             "sky130", 1)


def test_record_gives_the_ratios(tmp_path):
    result = {"corners": ["tt", "ss"], "jobs": 2, "load": 1.0, "load end": 2.0, "first load": 20.0, "loaded": 10.0,
              "benches loaded": 6.0, "constraints loaded": 4.0, "benches fresh": 18.0, "solve": 8.0, "mismatch loaded": 2.0, "mismatch fresh": 5.0,
              "by corners": [(1, 3.5), (2, 6.0)], "by jobs": [(1, 11.0), (2, 6.0)],
              "scipy": (54, 80, 0.038), "optuna": (None, 100, -0.2), "scipy seconds": 800.0, "optuna seconds": 1000.0}
    path = tmp_path / "bench.md"
    bench_size.record(path, "python -m lofvf.timing.bench_size case", result, 80, 100, 0.0)
    text = path.read_text()
    # 18 s fresh over 6 s loaded, 5 s over 2 s on the mismatch bench, and 6 s loaded over 8 s of solves on 2 at once
    assert ("costs 3.00 times the loaded evaluator on the benches and 2.50 times it on the mismatch bench; "
            "the loaded benches cost 1.50 times the floor") in text
    assert "| SciPy Nelder-Mead | 54 | 80 | +0.038 | 800 |" in text
    assert "| Optuna TPE | not within 100 | 100 | -0.200 | 1000 |" in text
