# ============================================================================
# test_faults.py    planted drawing bugs stop the build
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"

CASES = [
    ("short_contact_enclosure.patch", "FAIL Cnt.c"),
    ("swapped_pin_labels.patch", "FAIL netlist"),
]


def copy_project(target):
    for folder in ("ibslicegen", "cells"):
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))


def build(copy, *cells):
    return subprocess.run([sys.executable, "-m", "ibslicegen", "build", *cells,
                           "--build", str(copy / "build")],
                          cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))


@pytest.mark.parametrize("patch, message", CASES, ids=[name for name, _ in CASES])
def test_planted_bug_stops_the_build(tmp_path, patch, message):
    text = (FAULTS / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr + applied.stdout

    result = build(tmp_path, "ted_dly_2")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "build" / "gds" / "ted_dly_2.gds").exists()


def test_unpatched_copy_builds(tmp_path):
    copy_project(tmp_path)
    assert build(tmp_path, "ted_dly_2").returncode == 0
