import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(tmp_path, target, python=None):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHON", "MAKEFLAGS", "MAKELEVEL")}
    if python:
        environment["PYTHON"] = python
    result = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True, env=environment,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", ["size", "netlist", "layout", "check", "test", "bench"])
def test_flow_target_sets_up_a_fresh_clone(tmp_path, target):
    lines = dry_run(tmp_path, target).splitlines()
    setup = [i for i, line in enumerate(lines) if "-m venv" in line]
    assert setup, lines
    assert setup[0] < max(i for i, line in enumerate(lines) if ".venv/bin/python -m" in line)


def test_flow_target_keeps_an_interpreter_from_the_caller(tmp_path):
    text = dry_run(tmp_path, "layout", python="/usr/bin/python3")
    assert "-m venv" not in text
    assert "/usr/bin/python3 -m clindb layout" in text


def test_existing_venv_is_not_rebuilt_when_the_makefile_is_newer(tmp_path):
    ready = tmp_path / ".venv" / ".ready"
    ready.parent.mkdir()
    ready.write_text("")
    os.utime(ready, (0, 0))
    assert "-m venv" not in dry_run(tmp_path, "layout")
