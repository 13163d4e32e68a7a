import subprocess
import sys
from pathlib import Path

import pytest

from command import lofvf as run_lofvf

ROOT = Path(__file__).resolve().parents[1]


def lofvf(*args, path=None, module="lofvf.cli"):
    return run_lofvf(*args, path=path, timeout=60, module=module)


@pytest.fixture
def stub(tmp_path):
    record = tmp_path / "argv"

    def make(code):
        script = tmp_path / "signoff"
        script.write_text(
            "#!/bin/sh\n"
            f'printf "%s\\n" "$@" > "{record}"\n'
            'echo "stub stdout line"\n'
            'echo "SIGNOFF STUB"\n'
            f"exit {code}\n"
        )
        script.chmod(0o755)
        return tmp_path, record

    return make


@pytest.mark.parametrize("module", ["lofvf.cli", "lofvf"])
def test_help(module):
    result = lofvf("--help", module=module)
    assert result.returncode == 0
    for command in ("layout", "signoff", "lut", "size", "bench", "views"):
        assert command in result.stdout


def test_module_passes_status_through(stub):
    path, record = stub(3)
    result = lofvf("signoff", "--kit", "sky130", path=path, module="lofvf")
    assert result.returncode == 3
    assert record.read_text().splitlines() == ["run", "signoff/fvf_sky130.toml"]


def test_module_refuses_unknown_kit():
    result = lofvf("layout", "--kit", "nokit", module="lofvf")
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_unknown_kit_is_one_line(command, stub):
    path, record = stub(0)
    result = lofvf(command, "--kit", "nokit", path=path)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "sky130" in lines[0] and "ihp-sg13g2" in lines[0]
    assert not record.exists()


@pytest.mark.parametrize("kit, config", [
    ("ihp-sg13g2", "signoff/fvf_sg13g2.toml"),
    ("sky130", "signoff/fvf_sky130.toml"),
])
@pytest.mark.parametrize("code", [0, 3])
def test_signoff_passes_through(kit, config, code, stub):
    path, record = stub(code)
    result = lofvf("signoff", "--kit", kit, path=path)
    assert result.returncode == code
    assert result.stdout == "stub stdout line\nSIGNOFF STUB\n"
    assert record.read_text().splitlines() == ["run", config]


def test_signoff_default_kit_and_extra_arguments(stub):
    path, record = stub(0)
    result = lofvf("signoff", "--", "--only", "drc", path=path)
    assert result.returncode == 0
    assert record.read_text().splitlines() == ["run", "signoff/fvf_sky130.toml", "--only", "drc"]


def test_signoff_missing_command_fails(tmp_path):
    environment_path = tmp_path / "empty"
    environment_path.mkdir()
    result = subprocess.run(
        [sys.executable, "-m", "lofvf.cli", "signoff"],
        cwd=ROOT,
        env={"PATH": str(environment_path), "PYTHONPATH": str(ROOT)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0


@pytest.mark.parametrize("command", ["bench", "views"])
def test_placeholders_fail(command):
    result = lofvf(command)
    assert result.returncode != 0
    assert result.stderr.strip() == f"lofvf {command}: not built yet"
