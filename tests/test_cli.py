# ============================================================================
# test_cli.py    command line failures write nothing
# ============================================================================

import argparse
import shutil
import subprocess
import sys

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow, rules, tracks

from conftest import ROOT


def files_under(path):
    return sorted(p for p in path.rglob("*") if p.is_file()) if path.exists() else []


def test_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["build", "--kit", "nokit", "--build", str(build)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert files_under(build) == []


def test_garbled_rule_table_fails_and_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    garbled = ROOT / "tests" / "cases" / "garbled_rules.toml"
    assert cli.main(["build", "--rules", str(garbled), "--build", str(build)]) == 1
    assert "garbled_rules.toml" in capsys.readouterr().err
    assert files_under(build) == []


def test_missing_kit_fails_and_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    empty = tmp_path / "empty_pdk"
    empty.mkdir()
    assert cli.main(["build", "--pdk-root", str(empty), "--build", str(build)]) == 1
    assert str(empty) in capsys.readouterr().err
    assert files_under(build) == []


@pytest.mark.parametrize("command", ["build", "bench"])
def test_unknown_cell_fails(tmp_path, capsys, command):
    assert cli.main([command, "ted_nothing", "--build", str(tmp_path)]) == 1
    assert "ted_nothing" in capsys.readouterr().err
    assert files_under(tmp_path) == []


def test_failed_step_leaves_no_outputs(tmp_path, monkeypatch, capsys):
    def refuse(*args, **kwargs):
        raise tracks.TrackError("refused for the test")

    monkeypatch.setattr(flow.tracks, "route", refuse)
    build = tmp_path / "build"
    assert cli.main(["build", "ted_dly_2", "--build", str(build)]) == 1
    assert "refused for the test" in capsys.readouterr().err
    assert files_under(build) == []


def test_single_step_reruns_from_earlier_outputs(tmp_path):
    build = tmp_path / "build"
    assert cli.main(["build", "ted_dly_2", "--build", str(build)]) == 0
    gds = flow.paths(build, "ted_dly_2")["draw"]
    first = gds.read_bytes()
    gds.unlink()
    assert cli.main(["build", "ted_dly_2", "--build", str(build), "--steps", "draw"]) == 0
    assert gds.read_bytes() == first


def test_step_without_its_input_fails(tmp_path, capsys):
    assert cli.main(["build", "ted_dly_2", "--build", str(tmp_path), "--steps", "route"]) == 1
    assert "run the schematic step first" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kit files against the rule table
# ----------------------------------------------------------------------------

def kit_copy(tmp_path):
    """The four kit files that the rule table records, copied under a new PDK root."""
    kit = rules.KITS[rules.DEFAULT_KIT]
    source = rules.kit_root()
    pdk = tmp_path / "pdk"
    for key in rules.SOURCES:
        target = pdk / rules.DEFAULT_KIT / kit[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / kit[key], target)
    return pdk


def test_empty_kit_folder_fails_and_writes_nothing(tmp_path, capsys):
    pdk = tmp_path / "pdk"
    (pdk / rules.DEFAULT_KIT).mkdir(parents=True)
    build = tmp_path / "build"
    assert cli.main(["build", "--pdk-root", str(pdk), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert "cannot read kit file" in error and str(pdk / rules.DEFAULT_KIT) in error
    assert files_under(build) == []


def test_kit_copy_passes_the_digest_check(tmp_path):
    pdk = kit_copy(tmp_path)
    rules.check_sources(rules.load(), pdk / rules.DEFAULT_KIT)


@pytest.mark.parametrize("key", rules.SOURCES)
def test_changed_kit_file_fails_and_writes_nothing(tmp_path, capsys, key):
    pdk = kit_copy(tmp_path)
    changed = pdk / rules.DEFAULT_KIT / rules.KITS[rules.DEFAULT_KIT][key]
    changed.write_bytes(changed.read_bytes() + b"\n")
    build = tmp_path / "build"
    assert cli.main(["build", "--pdk-root", str(pdk), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert f"kit file {changed} differs" in error
    assert files_under(build) == []


@pytest.mark.parametrize("value", ['"sha256:12"', '"md5:' + "0" * 64 + '"', "3"])
def test_garbled_source_digest_fails(tmp_path, value):
    text = rules.DEFAULT_TABLE.read_text()
    lines = [line for line in text.splitlines() if line.startswith("tech_lef ")]
    assert len(lines) == 1
    table = tmp_path / "rules.toml"
    table.write_text(text.replace(lines[0], f"tech_lef    = {value}"))
    with pytest.raises(rules.RuleError, match="source.tech_lef must be a sha256 digest"):
        rules.load(table)


# ----------------------------------------------------------------------------
# Bad options and help texts
# ----------------------------------------------------------------------------

def bad_commands():
    rows = []
    for line in (ROOT / "tests" / "cases" / "bad_commands.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            command, message = line.split("|", 1)
            rows.append((command.split(), message.strip()))
    return rows


@pytest.mark.parametrize("words, message", bad_commands(),
                         ids=[" ".join(words) for words, _ in bad_commands()])
def test_bad_command_stops_with_one_line(tmp_path, words, message):
    # a scratch build folder keeps a command that should have stopped away from build/
    if "--build" not in words:
        words = [*words, "--build", str(tmp_path / "build")]
    result = subprocess.run([sys.executable, "-m", "ibslicegen", *words], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("ibslicegen: ")
    assert message in result.stderr


def test_every_option_has_a_help_text():
    parser = cli.parser_of()
    commands = next(action for action in parser._actions
                    if isinstance(action, argparse._SubParsersAction)).choices
    for name, command in commands.items():
        for action in command._actions:
            if action.dest != "help":
                assert action.help, f"{name} {action.dest} has no help text"
