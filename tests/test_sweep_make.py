"""The Makefile's sweep targets hand their whole dim list to egrv sweep."""

import shutil
import subprocess
from pathlib import Path

import pytest

from egrv.sweep import c2

ROOT = Path(__file__).resolve().parents[1]


def dims_of(target):
    """The --dim argument of the egrv sweep command that `make -n TARGET` would run."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    completed = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    found = [line.split("--dim", 1)[1].split(";")[0].split("&&")[0].split() for line in completed.stdout.splitlines()
             if "egrv sweep c2 --dim" in line]
    assert len(found) == 1, completed.stdout
    return found[0]


def test_ci_sweep_runs_two_dims():
    words = dims_of("sweep-ci")
    assert len(words) == 1, words
    assert c2.parse_dims(words[0]) == [1.0, 1.73]


def test_full_sweep_runs_the_grid():
    words = dims_of("sweep")
    assert len(words) == 1, words
    assert c2.parse_dims(words[0]) == list(c2.GRID)
