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


def rows(log):
    return [line.split("\t") for line in log.read_text().splitlines()]


def test_stage_logs_wall_core_and_exit(tmp_path):
    log = tmp_path / "stages.tsv"
    busy = "s = 0\nfor i in range(3_000_000): s += i"
    assert run(STAGE, log, "work", "--", sys.executable, "-c", busy).returncode == 0
    assert run(STAGE, log, "broken", "--", sys.executable, "-c", "raise SystemExit(3)").returncode == 3
    logged = rows(log)
    assert [row[0] for row in logged] == ["work", "broken"]
    assert float(logged[0][2]) > 0.05
    assert logged[1][3] == "3"
    assert logged[0][4] == "-"


def test_stage_reads_its_probe_count(tmp_path):
    log, count = tmp_path / "stages.tsv", tmp_path / "probes.txt"
    write = f"open({str(count)!r}, 'w').write('526\\n')"
    assert run(STAGE, log, "characterise", "--probes", count, "--",
               sys.executable, "-c", write).returncode == 0
    assert rows(log)[0][4] == "526"


@pytest.mark.parametrize("content", [None, "", "many\n", "-3\n"])
def test_missing_or_garbled_probe_count_fails_the_stage(tmp_path, content):
    log, count = tmp_path / "stages.tsv", tmp_path / "probes.txt"
    if content is not None:
        count.write_text(content)
    result = run(STAGE, log, "characterise", "--probes", count, "--", sys.executable, "-c", "")
    assert result.returncode == 1
    assert rows(log)[0][3] == "1"


def test_estimate_is_serial_wall_plus_half_parallel_core(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("build\t60.0\t58.0\t0\t-\ncharacterise\t20.0\t80.0\t0\t526\n"
                   "signoff\t30.0\t120.0\t0\t-\nverilog\t40.0\t39.0\t0\t-\n"
                   "pytest\t50.0\t300.0\t0\t-\n")
    text = run(TABLE, log).stdout
    # 60 + 40 serial seconds and (80 + 120 + 300) / 2 core seconds make 350 s
    assert "100.0 s serial + 250.0 s half core" in text
    assert "5.8 min" in text
    assert "526" in text


def share_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("share "))
    return {line[:18].strip(): line[18:].split() for line in lines[start + 1:] if line.strip()}


@pytest.mark.parametrize("core, past", [(360.0, False), (360.2, True)])
def test_a_share_is_past_just_over_its_minutes(tmp_path, core, past):
    log = tmp_path / "stages.tsv"
    log.write_text(f"pytest\t50.0\t{core}\t0\t-\n")
    shares = share_lines(run(TABLE, log).stdout)
    assert shares["pytest"][:2] == [f"{core / 2:.1f}", "180"]
    assert ("past" in shares["pytest"]) == past


def test_a_share_adds_its_stages_and_keeps_others_apart(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("characterise\t20.0\t100.0\t0\t5\nverilog\t7.0\t6.0\t0\t-\n"
                   "build\t60.0\t58.0\t0\t-\nextract\t190.0\t9.0\t0\t-\n")
    shares = share_lines(run(TABLE, log).stdout)
    assert shares["characterisation"] == ["57.0", "840"]
    assert shares["build and extract"] == ["250.0", "180", "past", "its", "share"]
    assert shares["pytest"] == ["0.0", "180"]


def test_a_mixed_stage_counts_its_wall_and_half_its_core(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("build\t60.0\t58.0\t0\t-\nblock\t180.0\t900.0\t0\t-\n")
    text = run(TABLE, log).stdout
    # 60 + 180 serial seconds and 900 / 2 core seconds make 690 s
    assert "240.0 s serial + 450.0 s half core" in text
    assert "11.5 min" in text
    assert "mixed" in text


@pytest.mark.parametrize("content", ["", "build\t60.0\n", "build\tsixty\t1\t0\t-\n",
                                     "build\t60.0\t58.0\t0\n", "build\t60.0\t58.0\t0\tmany\n"])
def test_missing_or_garbled_log_fails(tmp_path, content):
    log = tmp_path / "stages.tsv"
    log.write_text(content)
    assert run(TABLE, log).returncode != 0


@pytest.mark.parametrize("args", [["log"], ["log", "name", "--probes"],
                                  ["log", "name", "--probes", "file", "echo"]])
def test_stage_usage_error(args):
    assert run(STAGE, *args).returncode == 2
