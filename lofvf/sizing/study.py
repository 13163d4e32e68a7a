"""The Optuna option of lofvf size: a TPE study in place of the SciPy refinement, resumable and parallel.

One worker keeps the study in a SQLite file, several share Optuna's journal file. The journal storage has no
heartbeat, so every trial records its host and process id, and every start marks the RUNNING trials of dead workers
on this host as failed and enqueues their parameters again. The count of finished trials is capped under a lock
beside the storage, never by n_trials, so a resumed or parallel study ends with exactly the cap.
"""

import fcntl
import json
import math
import os
import socket
import sqlite3
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from lofvf.sizing import refine
from lofvf.spec import margins

STUDY = "lofvf_size"
SQLITE_MAGIC = b"SQLite format 3\x00"
OPTUNA_TABLES = {"studies", "trials", "version_info"}
# settings that a study keeps and that a resumed run must repeat
KEPT = ("kit", "spec", "seed", "cap", "variables", "objective")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Worker:
    index: int
    seed: int
    finished: int
    host: str
    pid: int

    @property
    def sampler_seed(self):
        """The sampler's seed from the study's seed, the worker's index and the finished count at its start."""
        return (self.seed * 1_000_003 + self.index * 10_007 + self.finished) % 2 ** 32


def optuna():
    try:
        import optuna as module
    except ImportError:
        raise StudyError("optuna is not installed; run make venv") from None
    module.logging.set_verbosity(module.logging.WARNING)
    return module


def check_file(path, workers):
    """A storage file that is there must be the kind that the worker count needs, and Optuna's own."""
    path = Path(path)
    if not path.exists():
        return
    if not path.is_file():
        raise StudyError(f"{path} is not a file")
    head = path.read_bytes()[:len(SQLITE_MAGIC)]
    if workers == 1:
        if head != SQLITE_MAGIC:
            raise StudyError(f"{path} is not a SQLite file, so it holds no study of one worker")
        try:
            with sqlite3.connect(f"file:{path}?mode=ro", uri=True) as connection:
                tables = {row[0] for row in connection.execute("select name from sqlite_master where type = 'table'")}
        except sqlite3.DatabaseError as error:
            raise StudyError(f"{path} cannot be read as SQLite: {error}") from None
        if not OPTUNA_TABLES <= tables:
            raise StudyError(f"{path} is a SQLite file without Optuna's tables, so it is foreign")
        return
    if head == SQLITE_MAGIC:
        raise StudyError(f"{path} is a SQLite file, and several workers need Optuna's journal file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise StudyError(f"{path} line {number} is not a journal entry") from None
        if not isinstance(entry, dict) or "op_code" not in entry:
            raise StudyError(f"{path} line {number} is not an Optuna journal entry")


def storage(path, workers):
    module = optuna()
    path = Path(path).resolve()
    check_file(path, workers)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        if workers == 1:
            return module.storages.RDBStorage(f"sqlite:///{path}")
        journal = module.storages.journal
        return journal.JournalStorage(journal.JournalFileBackend(str(path), journal.JournalFileOpenLock(str(path))))
    except Exception as error:  # Optuna raises its own and SQLAlchemy's errors on a damaged file
        raise StudyError(f"{path} cannot be opened as a study: {' '.join(str(error).split())}") from None


@contextmanager
def locked(path):
    """An exclusive lock on a file beside the storage, which the system drops when its holder dies."""
    lock = Path(f"{Path(path).resolve()}.count-lock")
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def alive(pid):
    try:
        os.kill(int(pid), 0)
    except (ProcessLookupError, ValueError, TypeError):
        return False
    except PermissionError:
        return True
    return True


def settings_of(kit, spec, seed, cap, space, objective):
    return {"kit": kit, "spec": str(spec), "seed": seed, "cap": cap,
            "variables": [[variable.name, variable.low, variable.high, variable.step] for variable in space.variables],
            "objective": objective}


def opened(path, workers, kit, spec, seed, cap, space, objective="iq"):
    """The study in its storage, created with its settings or checked against them."""
    module = optuna()
    kept = settings_of(kit, spec, seed, cap, space, objective)
    store = storage(path, workers)
    names = [summary.study_name for summary in module.get_all_study_summaries(store)]
    if names and names != [STUDY]:
        raise StudyError(f"{path} holds the studies {', '.join(names)}, not {STUDY}, so it is foreign")
    study = module.create_study(study_name=STUDY, storage=store, direction="minimize", load_if_exists=True)
    study.lofvf_storage = store
    if not names:
        for key, value in kept.items():
            study.set_user_attr(key, value)
    else:
        found = {key: study.user_attrs.get(key) for key in KEPT}
        differing = [key for key in KEPT if json.dumps(found[key]) != json.dumps(kept[key])]
        if differing:
            raise StudyError(f"{path} holds a study with another {', '.join(differing)}, so it cannot be resumed here")
    return study


def distribution(module, variable):
    if variable.step == 1:
        return module.distributions.IntDistribution(int(variable.low), int(variable.high))
    return module.distributions.FloatDistribution(variable.low, variable.high, step=variable.step)


def suggest(trial, variable):
    if variable.step == 1:
        return trial.suggest_int(variable.name, int(variable.low), int(variable.high))
    return round(trial.suggest_float(variable.name, variable.low, variable.high, step=variable.step), 6)


def counted(study):
    module = optuna()
    states = module.trial.TrialState
    trials = study.get_trials(deepcopy=False)
    return (sum(1 for trial in trials if trial.state == states.COMPLETE),
            [trial for trial in trials if trial.state == states.RUNNING])


def recover(study):
    """Mark the RUNNING trials of dead workers on this host failed and enqueue their parameters again."""
    module = optuna()
    host = socket.gethostname()
    recovered = []
    for trial in counted(study)[1]:
        if trial.user_attrs.get("host") != host:
            continue
        if alive(trial.user_attrs.get("pid")):
            continue
        study.lofvf_storage.set_trial_state_values(trial._trial_id, module.trial.TrialState.FAIL)
        study.enqueue_trial(dict(trial.params), user_attrs={"again_of": trial.number})
        recovered.append(trial.number)
    return recovered


def stored(outcome):
    """What a trial keeps of its outcome, so that the best one can be rebuilt from the storage."""
    return [[item.row, item.corner, item.value, item.margin, item.stretch] for item in outcome.judged]


def rebuilt(trial):
    """The outcome of a finished trial from its storage."""
    items = [margins.Margin(row, corner, value, margin, stretch)
             for row, corner, value, margin, stretch in trial.user_attrs.get("judged", [])]
    failures = trial.user_attrs.get("failures", {})
    worst = margins.worst(items) if any(not item.stretch for item in items) else None
    objective = trial.user_attrs.get("objective", math.inf)
    return refine.Outcome(dict(trial.params), worst, objective, trial.value, items, failures,
                          margins.worst_stretch(items))


def add_known(study, space, outcome):
    module = optuna()
    distributions = {variable.name: distribution(module, variable) for variable in space.variables}
    trial = module.trial.create_trial(params=dict(outcome.values), distributions=distributions, value=outcome.cost,
                                      user_attrs={"judged": stored(outcome), "objective": finite(outcome.objective),
                                                  "failures": outcome.failures, "worker": -1})
    study.add_trial(trial)


def finite(value):
    return value if math.isfinite(value) else 1e300


def prepare(path, workers, kit, spec, seed, cap, space, known=(), objective="iq"):
    """Open or create the study and add the known outcomes to a new one; returns the study."""
    study = opened(path, workers, kit, spec, seed, cap, space, objective)
    with locked(path):
        if not study.get_trials(deepcopy=False):
            for outcome in known:
                add_known(study, space, outcome)
    return study


def work(problem, space, path, workers, index, kit, spec, seed, cap, known=(), report=None, objective="iq"):
    """One worker: recover dead workers' trials, then ask, simulate and tell until the study has cap finished
    trials. Returns the worker's record."""
    module = optuna()
    study = prepare(path, workers, kit, spec, seed, cap, space, known, objective)
    with locked(path):
        again = recover(study)
        finished, _ = counted(study)
    worker = Worker(index, seed, finished, socket.gethostname(), os.getpid())
    study.sampler = module.samplers.TPESampler(seed=worker.sampler_seed)
    own = []
    while True:
        with locked(path):
            finished, running = counted(study)
            if finished + len(running) >= cap:
                break
            trial = study.ask()
            trial.set_user_attr("host", worker.host)
            trial.set_user_attr("pid", worker.pid)
            trial.set_user_attr("worker", index)
            values = {variable.name: suggest(trial, variable) for variable in space.variables}
        outcome = problem(values)
        trial.set_user_attr("judged", stored(outcome))
        trial.set_user_attr("objective", finite(outcome.objective))
        trial.set_user_attr("failures", outcome.failures)
        study.tell(trial, outcome.cost)
        own.append(trial.number)
        if report is not None:
            report(counted(study)[0], cap, best(study))
    return {"index": index, "seed": seed, "finished": worker.finished, "sampler_seed": worker.sampler_seed,
            "host": worker.host, "pid": worker.pid, "trials": own, "recovered": again}


RECORD_KEYS = ("index", "seed", "finished", "sampler_seed", "host", "pid", "trials", "recovered")


def write_record(path, record):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"the worker left no record at {path}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"the worker's record {path} cannot be read: {error}") from None
    if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS):
        raise StudyError(f"the worker's record {path} lacks some of {', '.join(RECORD_KEYS)}")
    return record


def best(study):
    module = optuna()
    complete = [trial for trial in study.get_trials(deepcopy=False) if trial.state == module.trial.TrialState.COMPLETE]
    if not complete:
        return None
    return rebuilt(min(complete, key=lambda trial: (trial.value, trial.number)))


def summary(path, workers, kit, spec, seed, cap, space, objective="iq"):
    """The study's finished count, its states, and its best outcome."""
    module = optuna()
    study = opened(path, workers, kit, spec, seed, cap, space, objective)
    states = {}
    for trial in study.get_trials(deepcopy=False):
        states[trial.state.name] = states.get(trial.state.name, 0) + 1
    return counted(study)[0], states, best(study)


def progress(index):
    def report(count, total, outcome):
        if outcome is None or outcome.worst is None:
            margin = "failed"
        else:
            margin = f"{outcome.worst.margin:+.3f} ({outcome.worst.row} at {outcome.worst.corner})"
        print(f"lofvf size: study worker {index}, {count} of {total} finished, best worst margin {margin}",
              file=sys.stderr)
    return report
