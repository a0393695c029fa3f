# ============================================================================
# test_mutants.py    runs of the layout mutation script
# ============================================================================

import os
import re
import shutil
import signal
import subprocess
import sys
import time

import pytest

from conftest import ROOT

SCRIPT = ROOT / "tools" / "mutants.py"


def command(build, out, seed, count, cell="ted_or4err"):
    return [sys.executable, str(SCRIPT), "--seed", str(seed), "--count", str(count),
            "--cell", cell, "--build", str(build), "--out", str(out)]


def mutants(build, out, seed=1, count=2, cell="ted_or4err"):
    return subprocess.run(command(build, out, seed, count, cell),
                          capture_output=True, text=True, timeout=120)


def one_line_error(result):
    lines = result.stderr.splitlines()
    return result.returncode == 1 and len(lines) == 1 and lines[0].startswith("mutants: ")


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


def test_tie_moved_past_the_cell_edge_is_caught(built, tmp_path):
    # mutant 11 of seed 5077 moves the VSS tie Activ right by 60 nm
    result = mutants(built, tmp_path, seed=5077, count=12)
    assert result.returncode == 0, result.stderr
    line = result.stdout.splitlines()[11]
    assert re.match(r" *11 +Activ +0 +move +right +60 nm +caught +pSD\.c1$", line), line


@pytest.mark.parametrize("where", ["file", "below-file"])
def test_out_on_a_file_fails_in_one_line(built, tmp_path, where):
    readme = tmp_path / "README.md"
    readme.write_text("not a folder\n")
    out = readme if where == "file" else readme / "mutants"
    result = mutants(built, out)
    assert one_line_error(result), result.stderr
    assert str(out) in result.stderr
    assert readme.read_text() == "not a folder\n"


def test_cell_folder_on_a_file_fails_in_one_line(built, tmp_path):
    (tmp_path / "ted_or4err").write_text("")
    result = mutants(built, tmp_path)
    assert one_line_error(result), result.stderr
    assert not (tmp_path / "survivors.txt").exists()


@pytest.mark.parametrize("cell, count", [("../ted_or4err", 2), ("ted_or4err", 0)],
                         ids=["cell-path", "count-zero"])
def test_bad_option_fails_in_one_line(built, tmp_path, cell, count):
    result = mutants(built, tmp_path / "out", count=count, cell=cell)
    assert one_line_error(result), result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_signal_stops_the_run_and_keeps_no_mutants(built, tmp_path, number):
    out = tmp_path / "new" / "mutants"
    run = subprocess.Popen(command(built, out, 7, 1000), stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        assert run.stdout.readline(), "no mutant was checked"
        time.sleep(1)
        os.kill(run.pid, number)
        sent = time.monotonic()
        _, stderr = run.communicate(timeout=10)
        waited = time.monotonic() - sent
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
            run.wait()
    assert run.returncode == 128 + number
    assert waited < 2
    assert stderr == f"mutants: stopped by {signal.Signals(number).name}; no mutants kept\n"
    assert not (tmp_path / "new").exists()


def test_signal_keeps_the_last_results(built, tmp_path):
    assert mutants(built, tmp_path, seed=5077, count=3).returncode == 0
    before = {path.name: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    run = subprocess.Popen(command(built, tmp_path, 7, 1000), stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        assert run.stdout.readline(), "no mutant was checked"
        os.kill(run.pid, signal.SIGINT)
        run.communicate(timeout=10)
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
            run.wait()
    assert run.returncode == 130
    after = {path.name: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    assert after == before
