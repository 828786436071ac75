import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
WHICH = shutil.which("which")


@pytest.fixture(autouse=True)
def tools():
    if MAKE is None or WHICH is None:
        pytest.fail("make and which must be on PATH")


def fake_bin(folder, passing, failing=()):
    """A PATH of stand-in pythons: each of `passing` answers the Makefile's probe yes, each of `failing` no."""
    folder.mkdir()
    (folder / "which").symlink_to(WHICH)
    for name, status in [(name, 0) for name in passing] + [(name, 1) for name in failing]:
        script = folder / name
        script.write_text(f"#!/bin/sh\nexit {status}\n")
        script.chmod(0o755)
    return folder


def make(path, *args):
    environment = {key: value for key, value in os.environ.items() if key not in ("BASE_PYTHON", "MAKEFLAGS")}
    environment["PATH"] = str(path)
    return subprocess.run([MAKE, "-C", str(ROOT), *args], env=environment, capture_output=True, text=True,
                          timeout=60)


def chosen(result):
    line = next(line for line in result.stdout.splitlines() if line.endswith(" -m venv env_here"))
    return Path(line.split()[0]).name


# CHOICE of the base Python, dry runs

@pytest.mark.parametrize("passing, failing, expected", [
    (["python3.11", "python3"], [], "python3.11"),
    (["python3"], ["python3.11"], "python3"),
    (["python3.11"], ["python3"], "python3.11"),
    (["python3.12"], ["python3.11", "python3"], "python3.12"),
])
def test_first_python_with_tkinter_is_chosen(tmp_path, passing, failing, expected):
    path = fake_bin(tmp_path / "bin", passing, failing)
    result = make(path, "-n", "env", "VENV=env_here")
    assert result.returncode == 0, result.stderr
    assert chosen(result) == expected


# REFUSALS, before anything is made

def test_no_python_with_tkinter_stops_with_a_message(tmp_path):
    path = fake_bin(tmp_path / "bin", [], ["python3.11", "python3"])
    venv = tmp_path / "venv"
    result = make(path, "env", f"VENV={venv}")
    assert result.returncode != 0
    assert "no python3.11, python3.12 or python3 on PATH is Python 3.11 or newer with tkinter" in result.stderr
    assert "BASE_PYTHON=PATH" in result.stderr
    assert "Traceback" not in result.stderr
    assert not venv.exists()


def test_named_python_without_tkinter_stops_with_a_message(tmp_path):
    path = fake_bin(tmp_path / "bin", ["python3.11"], ["python3"])
    venv = tmp_path / "venv"
    result = make(path, "env", f"VENV={venv}", f"BASE_PYTHON={path / 'python3'}")
    assert result.returncode != 0
    assert f"BASE_PYTHON={path / 'python3'} is not Python 3.11 or newer with tkinter" in result.stderr
    assert not venv.exists()


def test_named_python_that_is_missing_stops_with_a_message(tmp_path):
    path = fake_bin(tmp_path / "bin", ["python3.11"])
    venv = tmp_path / "venv"
    result = make(path, "env", f"VENV={venv}", f"BASE_PYTHON={tmp_path / 'nokit' / 'python3'}")
    assert result.returncode != 0
    assert "is not Python 3.11 or newer with tkinter" in result.stderr
    assert not venv.exists()
