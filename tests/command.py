import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def lofvf(*args, cwd=ROOT, path=None, timeout=None, module="lofvf.cli"):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        part for part in (str(ROOT), environment.get("PYTHONPATH")) if part
    )
    if path is not None:
        environment["PATH"] = os.pathsep.join((str(path), environment["PATH"]))
    return subprocess.run(
        [sys.executable, "-m", module, *args],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=timeout,
    )


def signoff_sim(configuration, bench, name, *args, replace=()):
    """signoff sim of one bench on a copy of a configuration named for the calling test, so that tests running at
    once write to folders of their own (build/signoff/NAME.sim.BENCH); a row that the figures miss gives status 1
    with every figure printed, which serves a comparison as well."""
    text = Path(configuration).read_text()
    for old, new in replace:
        if old not in text:
            raise AssertionError(f"{configuration} holds no {old}")
        text = text.replace(old, new)
    folder = ROOT / "build" / "tests" / name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{name}.toml"
    copy.write_text(text)
    result = subprocess.run(["signoff", "sim", str(copy.relative_to(ROOT)), bench, *args], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode in (0, 1) and "Not a sign-off." in result.stdout, result.stdout + result.stderr
    return result.stdout
