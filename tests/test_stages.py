# ============================================================================
# test_stages.py    CI stage logging and the two-core estimate
# ============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT

STAGE = ROOT / "tools" / "stage.py"
TABLE = ROOT / "tools" / "stages.py"


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)


def test_stage_logs_wall_core_and_exit(tmp_path):
    log = tmp_path / "stages.tsv"
    busy = "s = 0\nfor i in range(3_000_000): s += i"
    assert run(STAGE, log, "work", "--", sys.executable, "-c", busy).returncode == 0
    assert run(STAGE, log, "broken", "--", sys.executable, "-c", "raise SystemExit(3)").returncode == 3
    rows = [line.split("\t") for line in log.read_text().splitlines()]
    assert [row[0] for row in rows] == ["work", "broken"]
    assert float(rows[0][2]) > 0.05
    assert rows[1][3] == "3"


def test_estimate_is_serial_wall_plus_half_parallel_core(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("build\t60.0\t58.0\t0\nsignoff\t30.0\t120.0\t0\npytest\t40.0\t39.0\t0\n")
    text = run(TABLE, log).stdout
    # 60 + 40 serial seconds and 120 / 2 core seconds make 160 s
    assert "100.0 s serial + 60.0 s half core" in text
    assert "2.7 min" in text


@pytest.mark.parametrize("content", ["", "build\t60.0\n", "build\tsixty\t1\t0\n"])
def test_missing_or_garbled_log_fails(tmp_path, content):
    log = tmp_path / "stages.tsv"
    log.write_text(content)
    assert run(TABLE, log).returncode != 0


def test_stage_usage_error():
    assert run(STAGE, "log").returncode == 2
