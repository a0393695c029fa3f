# ============================================================================
# test_cli.py    command line failures write nothing
# ============================================================================

import argparse
import contextlib
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import types

import pytest
import z3
from ortools.sat.python import cp_model

from ibslicegen import __main__ as cli
from ibslicegen import flow, interrupt, netlist, placement, rules, tracks

from conftest import ROOT, change_one_byte, kit_copy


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
# Signals during a build
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("number, step, after", [
    (signal.SIGINT, "place", "schematic"),
    (signal.SIGTERM, "route", "place"),
])
def test_a_signal_stops_a_build_and_leaves_no_output(tmp_path, number, step, after):
    build = tmp_path / "build"
    command = [sys.executable, "-m", "ibslicegen", "build", "ted_dfrbp_1", "--build", str(build)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        # the record of the step before is the last file written ahead of the signal,
        # polled a bounded number of times
        for _ in range(1200):
            if flow.record_path(build, "ted_dfrbp_1", after).exists():
                break
            time.sleep(0.05)
        os.killpg(process.pid, number)
        sent = time.monotonic()
        _, error = process.communicate(timeout=60)
        stopped = time.monotonic() - sent
    finally:
        process.kill()
        process.wait()
    assert process.returncode == 128 + number
    assert error.splitlines() == [f"ibslicegen: ted_dfrbp_1, {step} step: stopped by "
                                  f"{signal.Signals(number).name}; the outputs of its steps "
                                  f"are removed"]
    assert stopped < 5
    assert files_under(build) == []


@contextlib.contextmanager
def late_signal(number):
    """A signal to this process once the solver of the block has run for a while."""
    sender = threading.Timer(0.5, os.kill, (os.getpid(), number))
    with interrupt.watched():
        sender.start()
        try:
            yield
        finally:
            sender.cancel()


def test_a_signal_ends_a_z3_run():
    # n + 1 pigeons in n holes, which z3 takes minutes to refute
    context = z3.Context()
    solver = z3.Optimize(ctx=context)
    solver.set("ctrl_c", False)
    holes = 14
    at = [[z3.Bool(f"at_{i}_{j}", context) for j in range(holes)] for i in range(holes + 1)]
    for i in range(holes + 1):
        solver.add(z3.Or(at[i]))
    for j in range(holes):
        for i in range(holes + 1):
            for k in range(i + 1, holes + 1):
                solver.add(z3.Not(z3.And(at[i][j], at[k][j])))
    model = types.SimpleNamespace(solver=solver, context=context, least_wiring=False,
                                  rlimit=10**12, description="pigeon holes")
    zero = z3.IntVal(0, context)
    start = time.monotonic()
    with pytest.raises(interrupt.Interrupted, match="stopped by SIGINT"):
        with late_signal(signal.SIGINT):
            tracks.solve(model, zero, zero)
    assert time.monotonic() - start < 3


def test_a_signal_ends_a_cp_sat_run():
    # most satisfied clauses of a random 3-SAT, which CP-SAT takes seconds to prove
    generator = random.Random(1)
    model = cp_model.CpModel()
    values = [model.NewBoolVar(f"value_{i}") for i in range(60)]
    satisfied = []
    for k in range(400):
        chosen = generator.sample(values, 3)
        literals = [v if generator.random() < 0.5 else v.Not() for v in chosen]
        clause = model.NewBoolVar(f"clause_{k}")
        model.AddBoolOr(literals).OnlyEnforceIf(clause)
        satisfied.append(clause)
    model.Maximize(sum(satisfied))
    start = time.monotonic()
    with pytest.raises(interrupt.Interrupted, match="stopped by SIGTERM"):
        with late_signal(signal.SIGTERM):
            placement.solve(model, 100.0, 1, "of random clauses")
    assert time.monotonic() - start < 3


def test_a_signal_at_the_end_is_reported(tmp_path, capsys):
    def build_then_signal(*args):
        flow.build_cell("ted_dly_2", tmp_path, ("schematic",))
        os.kill(os.getpid(), signal.SIGTERM)

    before = [signal.getsignal(number) for number in interrupt.SIGNALS]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cli, "command_build", build_then_signal)
        assert cli.main(["build", "ted_dly_2", "--build", str(tmp_path)]) == 128 + signal.SIGTERM
    assert capsys.readouterr().err == "ibslicegen: stopped by SIGTERM\n"

    # handlers as they were, and no signal left over for the next solver run
    assert [signal.getsignal(number) for number in interrupt.SIGNALS] == before
    assert signal.set_wakeup_fd(-1) == -1
    interrupt.check()


# ----------------------------------------------------------------------------
# Kit files against the rule table
# ----------------------------------------------------------------------------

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
    rules.check_models(rules.load(), pdk / rules.DEFAULT_KIT)


@pytest.mark.parametrize("key", rules.SOURCES)
def test_changed_kit_file_fails_and_writes_nothing(tmp_path, capsys, key):
    pdk = kit_copy(tmp_path)
    changed = pdk / rules.DEFAULT_KIT / rules.KITS[rules.DEFAULT_KIT][key]
    change_one_byte(changed)
    build = tmp_path / "build"
    assert cli.main(["build", "--pdk-root", str(pdk), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert f"kit file {changed} differs" in error
    assert files_under(build) == []


@pytest.mark.parametrize("command, name", [
    ("build", rules.KITS[rules.DEFAULT_KIT]["cell_lef"]),
    ("characterise", "libs.tech/ngspice/models/cornerMOSlv.lib"),
])
def test_changed_kit_file_is_reported_without_advice_to_record_it(tmp_path, capsys, command,
                                                                   name):
    pdk = kit_copy(tmp_path)
    changed = pdk / rules.DEFAULT_KIT / name
    change_one_byte(changed)
    build = tmp_path / "build"
    assert cli.main([command, "--pdk-root", str(pdk), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.splitlines() == [
        f"ibslicegen: kit file {changed} differs from the one recorded in the rule table "
        f"{rules.DEFAULT_TABLE}, so this kit is not the one the table was made from; "
        f"make rules would record the changed file as good"]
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


# ----------------------------------------------------------------------------
# Model and OSDI files against the rule table
# ----------------------------------------------------------------------------

MODELS = "libs.tech/ngspice/models"
CHANGED = (f"{MODELS}/cornerMOSlv.lib", f"{MODELS}/sg13g2_moslv_mod.lib",
           "libs.tech/ngspice/osdi/psp103.osdi")


@pytest.fixture
def characterise_run(tmp_path, built, monkeypatch):
    """A build folder with the cells' LEF, and a characteriser that only counts its calls."""
    build = tmp_path / "build"
    shutil.copytree(built / "lef", build / "lef")
    calls = []

    def count(*args, **kwargs):
        calls.append(args)
        return []

    monkeypatch.setattr(cli.characterise, "characterise", count)
    return build, calls


@pytest.mark.parametrize("name", CHANGED)
def test_changed_model_file_stops_characterise(tmp_path, capsys, characterise_run, name):
    build, calls = characterise_run
    pdk = kit_copy(tmp_path)
    changed = pdk / rules.DEFAULT_KIT / name
    change_one_byte(changed)
    assert cli.main(["characterise", "--pdk-root", str(pdk), "--build", str(build)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and f"kit file {changed} differs" in error
    assert calls == []
    assert files_under(build / "lib") == []


def test_missing_model_file_stops_characterise(tmp_path, capsys, characterise_run):
    build, calls = characterise_run
    pdk = kit_copy(tmp_path)
    missing = pdk / rules.DEFAULT_KIT / MODELS / "sg13g2_moslv_parm.lib"
    missing.unlink()
    assert cli.main(["characterise", "--pdk-root", str(pdk), "--build", str(build)]) == 1
    assert f"cannot read kit file {missing}" in capsys.readouterr().err
    assert calls == []
    assert files_under(build / "lib") == []


def test_kit_copy_characterises_with_the_digests_in_each_header(tmp_path, characterise_run):
    build, calls = characterise_run
    pdk = kit_copy(tmp_path)
    assert cli.main(["characterise", "--pdk-root", str(pdk), "--build", str(build)]) == 0
    assert len(calls) == 1
    libraries = files_under(build / "lib")
    assert [path.name for path in libraries] == ["ted_ss_1p08V_125C.lib", "ted_tt_1p20V_25C.lib"]
    for path in libraries:
        header = path.read_text().split("*/")[0]
        for name, digest in rules.load().models.items():
            assert re.search(rf"^ \*\s+{re.escape(name)}\s+{digest}$", header, re.M)


def test_build_does_not_check_model_files(tmp_path):
    pdk = kit_copy(tmp_path)
    change_one_byte(pdk / rules.DEFAULT_KIT / CHANGED[0])
    build = tmp_path / "build"
    assert cli.main(["build", "ted_dly_2", "--steps", "schematic", "--pdk-root", str(pdk),
                     "--build", str(build)]) == 0


def model_line(name):
    text = rules.DEFAULT_TABLE.read_text()
    lines = [line for line in text.splitlines() if line.startswith(f'"{name}" ')]
    assert len(lines) == 1
    return text, lines[0]


@pytest.mark.parametrize("value", ['"sha256:12"', '"md5:' + "0" * 64 + '"', "3"])
def test_garbled_model_digest_fails(tmp_path, capsys, value, characterise_run):
    build, calls = characterise_run
    text, line = model_line(CHANGED[0])
    table = tmp_path / "rules.toml"
    table.write_text(text.replace(line, f'"{CHANGED[0]}" = {value}'))
    with pytest.raises(rules.RuleError, match=f'source "{CHANGED[0]}" must be a sha256 digest'):
        rules.load(table)
    assert cli.main(["characterise", "--rules", str(table), "--build", str(build)]) == 1
    assert "must be a sha256 digest" in capsys.readouterr().err
    assert calls == []


def test_table_without_a_model_digest_fails(tmp_path):
    text, line = model_line("libs.tech/ngspice/osdi/r3_cmc.osdi")
    table = tmp_path / "rules.toml"
    table.write_text(text.replace(line + "\n", ""))
    with pytest.raises(rules.RuleError, match="lacks the digest of libs.tech/ngspice/osdi/r3_cmc"):
        rules.load(table)


@pytest.mark.parametrize("key", ['"../models/cornerMOSlv.lib"', '"libs.tech/./osdi.osdi"',
                                 "models", '"/opt/models.lib"'])
def test_source_key_that_is_no_kit_path_fails(tmp_path, key):
    text, line = model_line(CHANGED[0])
    table = tmp_path / "rules.toml"
    table.write_text(text.replace(line, line + f'\n{key} = "sha256:{"0" * 64}"'))
    with pytest.raises(rules.RuleError, match="neither a kit file of the table nor a path"):
        rules.load(table)


# ----------------------------------------------------------------------------
# Costing runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["cost", "nosuch"], "no costing template"),
    (["cost", "nosuch", "nosuch"], "template nosuch given more than once"),
    (["cost", "ted_dfrbp_1_draft", "--route", "0"], "--route 0: give a resource limit of at least 1"),
])
def test_bad_cost_command_stops_with_one_line(words, message):
    result = subprocess.run([sys.executable, "-m", "ibslicegen", *words], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert message in result.stderr


def test_garbled_costing_template_fails():
    with pytest.raises(netlist.NetlistError):
        flow.cost("costing_garbled", folder=ROOT / "tests" / "cases")


def test_costing_run_reports_the_sites_of_its_placement():
    figures = flow.cost("ted_errlat_1", folder=flow.CELLS)
    assert figures["transistors"] == 14 and figures["split"] >= 1
    assert figures["sites"] * 480 / 1000 == pytest.approx(figures["width_um"])
    assert all(leaf["status"] == "OPTIMAL" for leaf in figures["leaves"])
    assert "route" not in figures

    # routed, the latch comes out as wide as its built layout
    routed = flow.cost("ted_errlat_1", folder=flow.CELLS, route=tracks.RLIMIT)
    assert routed["route"].startswith("routed in 12 sites")
    failed = flow.cost("ted_errlat_1", folder=flow.CELLS, route=2000)
    assert "z3 gave unknown" in failed["route"]
