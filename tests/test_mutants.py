# ============================================================================
# test_mutants.py    runs of the layout mutation script
# ============================================================================

import re
import shutil
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "tools" / "mutants.py"


def mutants(build, out, seed=1, count=2):
    return subprocess.run([sys.executable, str(SCRIPT), "--seed", str(seed), "--count", str(count),
                           "--cell", "ted_or4err", "--build", str(build), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_two_mutants_run_and_are_counted(built, tmp_path):
    result = mutants(built, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert all(re.search(r"\b(caught|survived)\b", line) for line in lines[:2])
    assert re.fullmatch(r"caught [0-2] of 2", lines[-1])
    assert (tmp_path / "survivors.txt").read_text().startswith("# ted_or4err seed 1 count 2")


def test_same_seed_draws_same_mutants(built, tmp_path):
    first = mutants(built, tmp_path / "first", seed=7)
    second = mutants(built, tmp_path / "second", seed=7)
    assert first.returncode == 0 and second.returncode == 0
    assert first.stdout == second.stdout


def test_missing_layout_fails(tmp_path):
    result = mutants(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_layout_fails(built, tmp_path):
    for folder, suffix in (("gds", "gds"), ("cdl", "cdl")):
        (tmp_path / folder).mkdir()
        shutil.copy(built / folder / f"ted_or4err.{suffix}", tmp_path / folder)
    (tmp_path / "gds" / "ted_or4err.gds").write_bytes(b"\x00\x06\x00\x02not a stream" * 4)
    result = mutants(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
