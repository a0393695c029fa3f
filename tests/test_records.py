# ============================================================================
# test_records.py    stale step inputs and builds side by side
# ============================================================================

import json
import os
import shutil
import stat
import subprocess
import sys

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow

from conftest import ROOT
from test_bad_input import cells, failed_once  # noqa: F401

TRIALS = 4


@pytest.fixture
def folder(built, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(built, copy)
    return copy


def build(folder, steps, name="ted_dly_2"):
    return cli.main(["build", name, "--build", str(folder), "--steps", steps])


# ----------------------------------------------------------------------------
# Stale inputs
# ----------------------------------------------------------------------------

def test_every_step_leaves_a_record(folder):
    for step in flow.STEPS:
        record = json.loads(flow.record_path(folder, "ted_dly_2", step).read_text())
        assert record["output"] == flow.file_digest(flow.paths(folder, "ted_dly_2")[step])
        assert sorted(record["inputs"]) == sorted(flow.READS[step] + (
            ("template", "sizes", "rules") if step == "schematic" else ("rules",)))


def test_layout_replaced_after_check_gets_no_lef(folder, capsys):
    files = flow.paths(folder, "ted_dly_2")
    shutil.copy(flow.paths(folder, "ted_or4err")["draw"], files["draw"])
    files["lef"].unlink()
    assert build(folder, "lef") == 1
    failed_once(capsys, files["draw"], "differs from what the draw step wrote")
    assert not files["lef"].exists()


def test_sizes_edited_before_schematic_and_lef(cells, folder, capsys):  # noqa: F811
    sizes = cells / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("wp_out  = 1.00", "wp_out  = 0.90"))
    files = flow.paths(folder, "ted_dly_2")
    assert build(folder, "schematic,lef") == 1
    failed_once(capsys, "lef step", "was made from another", files["schematic"])
    assert not files["lef"].exists()
    assert not files["schematic"].exists()


def test_sizes_edited_before_place(cells, folder, capsys):  # noqa: F811
    sizes = cells / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("wp_out  = 1.00", "wp_out  = 0.90"))
    assert build(folder, "place") == 1
    failed_once(capsys, "place step", "was made from another sizes of ted_dly_2")


def test_sizes_of_another_cell_do_not_matter(cells, folder):  # noqa: F811
    sizes = cells / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("wp_nor  = 1.00", "wp_nor  = 0.90"))
    assert build(folder, "place") == 0


def test_other_rule_table_is_refused(folder, tmp_path, capsys):
    table = tmp_path / "rules.toml"
    table.write_text(flow.rules.DEFAULT_TABLE.read_text() + "\n# a copy\n")
    assert cli.main(["build", "ted_dly_2", "--build", str(folder), "--steps", "lef",
                     "--rules", str(table)]) == 1
    failed_once(capsys, "lef step", f"rule table {table}")


@pytest.mark.parametrize("text", ["", "{", '{"output": "sha256:0"}', "[]"])
def test_garbled_record_is_refused(folder, capsys, text):
    flow.record_path(folder, "ted_dly_2", "route").write_text(text)
    assert build(folder, "draw") == 1
    failed_once(capsys, "draw step", flow.paths(folder, "ted_dly_2")["route"])


def test_missing_record_is_refused(folder, capsys):
    flow.record_path(folder, "ted_dly_2", "check").unlink()
    assert build(folder, "lef") == 1
    failed_once(capsys, "has no readable record", "run the check step again")


def test_fresh_inputs_pass(folder):
    assert build(folder, "lef") == 0
    assert build(folder, "schematic,place,route,draw,check,lef") == 0


# ----------------------------------------------------------------------------
# Two builds into one folder
# ----------------------------------------------------------------------------

def test_scratch_names_differ(tmp_path):
    target = tmp_path / "cell.txt"
    first, second = flow.scratch_for(target), flow.scratch_for(target)
    assert first != second
    assert first.parent == second.parent == tmp_path


def test_two_builds_at_once_equal_one(built, tmp_path):
    # the cells routed on the Metal1 rows; the flop's route step alone takes minutes
    cells = ["ted_dly_2", "ted_errlat_1", "ted_or4err"]
    command = [sys.executable, "-m", "ibslicegen", "build", *cells, "--build"]

    # the build stage's folder is the build of one process
    alone = sorted([*(path.relative_to(built) for name in cells
                      for path in flow.paths(built, name).values()),
                    *(flow.record_path(built, name, step).relative_to(built)
                      for name in cells for step in flow.STEPS)])
    for trial in range(TRIALS):
        shared = tmp_path / f"shared_{trial}"
        runs = [subprocess.Popen(command + [str(shared)], cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True) for _ in range(2)]
        for run in runs:
            _, error = run.communicate()
            assert run.returncode == 0, error
        made = sorted(path.relative_to(shared) for path in shared.rglob("*") if path.is_file())
        assert made == alone
        for path in made:
            assert (shared / path).read_bytes() == (built / path).read_bytes(), path


# ----------------------------------------------------------------------------
# File modes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640)])
def test_written_files_take_the_mode_of_the_umask(tmp_path, mask, mode):
    previous = os.umask(mask)
    try:
        flow.write_atomic(tmp_path / "one.txt", "text")
        flow.build_cell("ted_dly_2", tmp_path / "build")
    finally:
        os.umask(previous)
    written = [tmp_path / "one.txt", *(tmp_path / "build").rglob("*.*")]
    assert {path.name: stat.S_IMODE(path.stat().st_mode) for path in written} == \
        {path.name: mode for path in written}
