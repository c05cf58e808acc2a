# ----------------------------------------------------------------------------
# test_make.py: every README command works as the first one on a fresh clone
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV_STEP = "python3 -m venv .venv"

# README commands that run no Python: they copy files
NO_PYTHON = {"lock"}


def readme_targets() -> list[str]:
    """The make targets of the README's command table ("" for plain `make`)."""
    found = re.findall(r"^\| `make( [a-z]+)?` \|", (ROOT / "README.md").read_text(), re.M)
    return [target.strip() for target in found]


def fresh_copy(tmp_path: Path, installed: bool = False) -> Path:
    """The Makefile, the pinned packages and .ci in a folder without .venv."""
    copy = tmp_path / "clone"
    copy.mkdir()
    for name in ("Makefile", "requirements.lock"):
        shutil.copy(ROOT / name, copy / name)
    shutil.copytree(ROOT / ".ci", copy / ".ci")
    if installed:
        (copy / ".venv").mkdir()
        (copy / ".venv" / ".installed").touch()
    return copy


def dry_run(copy: Path, target: str) -> list[str]:
    """`make -n TARGET` with no GIMCAP_PYTHON from outside; its lines."""
    env = {k: v for k, v in os.environ.items() if k not in ("GIMCAP_PYTHON", "MAKEFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n"] + ([target] if target else []), cwd=copy, capture_output=True,
                          text=True, env=env, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_readme_lists_the_commands():
    targets = readme_targets()
    assert {"", "test", "layout", "rules", "weights", "overstress", "wiring", "views"} <= set(targets)
    assert NO_PYTHON <= set(targets)


@pytest.mark.parametrize("target", [t for t in readme_targets() if t not in NO_PYTHON])
def test_command_installs_before_any_python(tmp_path, target):
    lines = dry_run(fresh_copy(tmp_path), target)
    python = [k for k, line in enumerate(lines) if "/.venv/bin/python" in line and "pip install" not in line]
    assert VENV_STEP in lines
    assert python, lines
    assert lines.index(VENV_STEP) < python[0]


@pytest.mark.parametrize("target", ["layout", "rules"])
def test_installed_copy_does_not_install_again(tmp_path, target):
    lines = dry_run(fresh_copy(tmp_path, installed=True), target)
    assert VENV_STEP not in lines
    assert any("-m gimcap." in line for line in lines)


@pytest.mark.parametrize("target", sorted(NO_PYTHON))
def test_copying_commands_run_no_python(tmp_path, target):
    lines = dry_run(fresh_copy(tmp_path), target)
    assert lines and not any("python" in line for line in lines)


def test_make_test_clears_the_stage_times_first(tmp_path):
    # a hand-run `make test` starts build/ci-times.txt afresh, as .ci/run does
    lines = dry_run(fresh_copy(tmp_path), "test")
    assert lines[0] == "rm -f build/ci-times.txt"
