import math
import multiprocessing
import os
import signal
import sqlite3
import time
from pathlib import Path

import pytest

from lofvf.sizing import refine as sizing
from lofvf.sizing import study
from lofvf.sizing.study import StudyError
from lofvf.spec import margins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"


class Variable:
    def __init__(self, name, low, high, step):
        self.name, self.low, self.high, self.step = name, low, high, step


SPACE = sizing.Space([Variable("pair.fingers", 2, 16, 1), Variable("pair.length", 0.5, 2.0, 0.01)])
CAP = 8


def slow_problem(values):
    """A cheap candidate that takes a moment, so a worker can be stopped while it runs; its gain rises with the
    fingers and its current with fingers over length."""
    time.sleep(0.3)
    gain = 1 - 0.6 / values["pair.fingers"]
    current = 20 + 4 * values["pair.fingers"] / values["pair.length"]
    judged = [margins.Margin("gain", "tt", gain, (gain - 0.918) / 0.9)]
    worst = margins.worst(judged)
    return sizing.Outcome(dict(values), worst, current, sizing.cost(worst.margin, current, 80.0), judged)


def worker(path, workers, index, cap=CAP):
    study.work(slow_problem, SPACE, path, workers, index, "sky130", "spec.toml", 7, cap)


def running_of(path, workers, pid, polls=400):
    """Poll the storage until a trial of this process is simulating; a count of polls bounds the wait."""
    optuna = study.optuna()
    for _ in range(polls):
        try:
            loaded = optuna.load_study(study_name=study.STUDY, storage=study.storage(path, workers))
        except KeyError:
            time.sleep(0.05)
            continue
        # a trial with every size chosen is in its simulation
        if any(trial.user_attrs.get("pid") == pid and len(trial.params) == len(SPACE.variables)
               for trial in study.counted(loaded)[1]):
            return True
        time.sleep(0.05)
    return False


def states(path, workers):
    finished, found, _ = study.summary(path, workers, "sky130", "spec.toml", 7, CAP, SPACE)
    return finished, found


def trials(path, workers):
    optuna = study.optuna()
    return optuna.load_study(study_name=study.STUDY, storage=study.storage(path, workers)).get_trials()


def start(path, workers, index):
    process = multiprocessing.get_context("spawn").Process(target=worker, args=(path, workers, index))
    process.start()
    return process


def test_two_workers_one_killed_mid_trial_then_resumed(tmp_path):
    path = tmp_path / "study.journal"
    first, second = start(path, 2, 0), start(path, 2, 1)
    # both have started and recovered before one dies, so only a later start can recover its trial
    assert running_of(path, 2, second.pid), "worker 1 never ran a trial"
    assert running_of(path, 2, first.pid), "worker 0 never ran a trial"
    os.kill(first.pid, signal.SIGKILL)
    first.join()
    second.join(120)
    assert second.exitcode == 0

    # the dead worker's trial stays RUNNING until a worker starts again
    finished, found = states(path, 2)
    assert found.get("RUNNING") == 1 and finished == CAP - 1

    resumed = start(path, 2, 0)
    resumed.join(120)
    assert resumed.exitcode == 0
    finished, found = states(path, 2)
    assert finished == CAP and "RUNNING" not in found and found.get("FAIL") == 1

    done = trials(path, 2)
    failed = next(trial for trial in done if trial.state.name == "FAIL")
    again = [trial for trial in done if trial.user_attrs.get("again_of") == failed.number]
    assert len(again) == 1 and again[0].params == failed.params and again[0].state.name == "COMPLETE"

    # the two workers' first trials differ
    firsts = {}
    for trial in sorted(done, key=lambda trial: trial.number):
        firsts.setdefault(trial.user_attrs.get("worker"), trial.params)
    assert firsts[0] != firsts[1]


def test_one_worker_killed_mid_trial_resumes_to_the_cap(tmp_path):
    path = tmp_path / "study.db"
    first = start(path, 1, 0)
    assert running_of(path, 1, first.pid), "the worker never ran a trial"
    os.kill(first.pid, signal.SIGKILL)
    first.join()
    resumed = start(path, 1, 0)
    resumed.join(120)
    assert resumed.exitcode == 0
    finished, found = states(path, 1)
    assert finished == CAP and "RUNNING" not in found


def test_worker_record_round_trips_and_a_bad_one_fails(tmp_path):
    path = tmp_path / "study.db"
    record = study.work(slow_problem, SPACE, path, 1, 0, "sky130", "spec.toml", 7, 2)
    assert record["finished"] == 0 and len(record["trials"]) == 2 and record["recovered"] == []
    study.write_record(tmp_path / "worker.json", record)
    assert study.read_record(tmp_path / "worker.json") == record
    (tmp_path / "bad.json").write_text('{"index": 0}')
    with pytest.raises(StudyError, match="lacks"):
        study.read_record(tmp_path / "bad.json")
    (tmp_path / "garbled.json").write_text('{"index": ')
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_record(tmp_path / "garbled.json")
    with pytest.raises(StudyError, match="no record"):
        study.read_record(tmp_path / "absent.json")


def test_worker_seeds_differ_by_index_and_finished_count():
    seeds = {study.Worker(index, 7, finished, "host", 1).sampler_seed for index in (0, 1) for finished in (0, 3)}
    assert len(seeds) == 4


def test_best_outcome_is_rebuilt_from_the_storage(tmp_path):
    path = tmp_path / "study.db"
    worker(path, 1, 0, cap=4)
    finished, _, outcome = study.summary(path, 1, "sky130", "spec.toml", 7, 4, SPACE)
    assert finished == 4
    again = slow_problem(outcome.values)
    assert outcome.cost == pytest.approx(again.cost) and outcome.worst == again.worst


def test_known_outcomes_count_towards_the_cap(tmp_path):
    path = tmp_path / "study.db"
    known = slow_problem({"pair.fingers": 8, "pair.length": 1.0})
    study.work(slow_problem, SPACE, path, 1, 0, "sky130", "spec.toml", 7, 3, known=[known])
    done = trials(path, 1)
    assert len(done) == 3 and done[0].params == known.values and done[0].user_attrs["worker"] == -1


# storage files that are refused

def test_garbled_sqlite_file_is_refused(tmp_path):
    path = tmp_path / "study.db"
    path.write_bytes(b"SQLite format 3\x00" + b"\x07" * 200)
    with pytest.raises(StudyError):
        study.opened(path, 1, "sky130", "spec.toml", 7, CAP, SPACE)


def test_foreign_sqlite_file_is_refused(tmp_path):
    path = tmp_path / "study.db"
    with sqlite3.connect(path) as connection:
        connection.execute("create table samples (name text)")
    with pytest.raises(StudyError, match="without Optuna's tables"):
        study.opened(path, 1, "sky130", "spec.toml", 7, CAP, SPACE)


@pytest.mark.parametrize("case, workers, said", [
    ("garbled.journal", 2, "line 2 is not a journal entry"),
    ("foreign.journal", 2, "not an Optuna journal entry"),
    ("text.db", 1, "not a SQLite file"),
])
def test_bad_storage_case_is_refused(case, workers, said):
    with pytest.raises(StudyError, match=said):
        study.check_file(CASES / case, workers)


def test_sqlite_file_for_several_workers_is_refused(tmp_path):
    path = tmp_path / "study.db"
    worker(path, 1, 0, cap=1)
    with pytest.raises(StudyError, match="several workers need Optuna's journal file"):
        study.opened(path, 2, "sky130", "spec.toml", 7, CAP, SPACE)


@pytest.mark.parametrize("change", ["seed", "cap", "kit", "objective"])
def test_study_with_other_settings_is_not_resumed(tmp_path, change):
    path = tmp_path / "study.db"
    worker(path, 1, 0, cap=1)
    changes = {"seed": {"seed": 8}, "cap": {"cap": 2}, "kit": {"kit": "nokit"}, "objective": {"objective": "area"}}
    settings = {"kit": "sky130", "seed": 7, "cap": 1, "objective": "iq", **changes[change]}
    with pytest.raises(StudyError, match=f"another {change}"):
        study.opened(path, 1, settings["kit"], "spec.toml", settings["seed"], settings["cap"], SPACE,
                     settings["objective"])


def test_study_with_printed_stretch_items_is_not_resumed_with_ranked_ones(tmp_path):
    from lofvf.spec.sizing_spec import Spec

    ranked = Spec("spec.toml", "sky130", "iq", {}, [], {}, [])
    printed = Spec("spec.toml", "sky130", "iq", {}, [], {}, [], stretch="print")
    assert ranked.objective_key == "iq" and printed.objective_key != ranked.objective_key
    path = tmp_path / "study.db"
    worker(path, 1, 0, cap=1)
    with pytest.raises(StudyError, match="another objective"):
        study.opened(path, 1, "sky130", "spec.toml", 7, 1, SPACE, printed.objective_key)


def test_study_of_another_name_is_foreign(tmp_path):
    path = tmp_path / "study.db"
    optuna = study.optuna()
    optuna.create_study(study_name="somebody_else", storage=study.storage(path, 1))
    with pytest.raises(StudyError, match="foreign"):
        study.opened(path, 1, "sky130", "spec.toml", 7, CAP, SPACE)


def test_failed_candidate_is_stored_with_the_worst_cost(tmp_path):
    path = tmp_path / "study.db"

    def broken(values):
        return sizing.Outcome(dict(values), None, math.inf, sizing.cost(None, math.inf, 80.0),
                              failures={"tt": {"ac": "did not converge"}})

    study.work(broken, SPACE, path, 1, 0, "sky130", "spec.toml", 7, 2)
    _, _, outcome = study.summary(path, 1, "sky130", "spec.toml", 7, 2, SPACE)
    assert outcome.failed and outcome.worst is None and outcome.cost == sizing.cost(None, math.inf, 80.0)
