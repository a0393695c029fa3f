# ============================================================================
# test_bad_input.py    bad sizes, templates and build folders
# ============================================================================

import json
import os
import shutil

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow, netlist

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
STEP_FILES = ("cdl", "place", "route", "gds", "check", "lef", "steps")


@pytest.fixture
def cells(tmp_path, monkeypatch):
    """A private copy of cells/ that the generator reads instead of the project's."""
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    monkeypatch.setattr(flow, "CELLS", folder)
    monkeypatch.setattr(flow, "SIZES", folder / "sizes.toml")
    return folder


def outputs(build, name="ted_dly_2"):
    return sorted(str(path.relative_to(build)) for path in build.rglob(f"{name}*")
                  if path.is_file()) if build.exists() else []


def failed_once(capsys, *texts, cell="ted_dly_2"):
    """The build failed with one line on stderr naming each text."""
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    assert error.startswith(f"ibslicegen: {cell}, ")
    for text in texts:
        assert str(text) in error, error
    return error


def build(folder, *extra):
    return cli.main(["build", "ted_dly_2", "--build", str(folder), *extra])


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_size_off_grid_fails_and_writes_nothing(cells, tmp_path, capsys):
    shutil.copy(CASES / "sizes_off_grid.toml", cells / "sizes.toml")
    assert build(tmp_path / "build") == 1
    failed_once(capsys, cells / "sizes.toml", "wn_in", "grid")
    assert outputs(tmp_path / "build") == []


@pytest.mark.parametrize("value, fits", [(0.301, False), (0.305, True), (0.3, True),
                                         (0.2995, False)])
def test_size_grid_limit(tmp_path, value, fits):
    table = tmp_path / "sizes.toml"
    table.write_text(f"[ted_dly_2.1]\nwn_in = {value}\n")
    if fits:
        assert netlist.load_sizes(table, "ted_dly_2", 1, 0.005) == {"wn_in": value}
    else:
        with pytest.raises(netlist.NetlistError, match="off the 0.005 um manufacturing grid"):
            netlist.load_sizes(table, "ted_dly_2", 1, 0.005)


@pytest.mark.parametrize("value", ["0", "-0.3", '"0.3"', "true"])
def test_size_not_a_positive_number(tmp_path, value):
    table = tmp_path / "sizes.toml"
    table.write_text(f"[ted_dly_2.1]\nwn_in = {value}\n")
    with pytest.raises(netlist.NetlistError, match="not a positive number"):
        netlist.load_sizes(table, "ted_dly_2", 1, 0.005)


def test_long_channel_fails_at_the_schematic(cells, tmp_path, capsys):
    shutil.copy(CASES / "sizes_long_slow.toml", cells / "sizes.toml")
    assert build(tmp_path / "build") == 1
    failed_once(capsys, cells / "sizes.toml", "MN1 has L 1 um")
    assert outputs(tmp_path / "build") == []


@pytest.mark.parametrize("length, fits", [(0.36, True), (0.365, False), (0.13, True),
                                          (0.125, False)])
def test_channel_length_limits(length, fits):
    device = netlist.Transistor("MN0", "n", "X", "A", "VSS", "VSS", 0.3, length)
    cell = netlist.Subcircuit("probe", ["A", "X"], {}, [device])
    if fits:
        netlist.check_lengths(cell, 0.13, 0.36, "probe")
    else:
        with pytest.raises(netlist.NetlistError, match="MN0 has L"):
            netlist.check_lengths(cell, 0.13, 0.36, "probe")


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("ted_dly_2_gate_alone.cdl.tmpl", "net undefined_net of ted_dly_2 has a single terminal"),
    ("ted_dly_2_drain_alone.cdl.tmpl", "net undefined_net of ted_dly_2 has a single terminal"),
    ("ted_dly_2_gate_undriven.cdl.tmpl", "gate net floating_input of MN1"),
    ("ted_dly_2_lone_brace.cdl.tmpl", "Single '}'"),
    ("ted_dly_2_empty_field.cdl.tmpl", "empty placeholder"),
])
def test_bad_template_fails_and_writes_nothing(cells, tmp_path, capsys, case, message):
    shutil.copy(CASES / case, cells / "ted_dly_2.cdl.tmpl")
    assert build(tmp_path / "build") == 1
    failed_once(capsys, cells / "ted_dly_2.cdl.tmpl", message)
    assert outputs(tmp_path / "build") == []


@pytest.mark.parametrize("case, message", [
    ("ted_errlat_1_port_twice.cdl.tmpl", "port Q is named twice on .SUBCKT ted_errlat_1"),
    ("ted_errlat_1_device_twice.cdl.tmpl", "device name MN1 is used twice in ted_errlat_1"),
    ("ted_errlat_1_renamed.cdl.tmpl", ".SUBCKT ted_errlat_2 is not the template's cell "
                                      "ted_errlat_1"),
])
def test_template_names_twice_or_renamed_fail(cells, tmp_path, capsys, case, message):
    template = cells / "ted_errlat_1.cdl.tmpl"
    shutil.copy(CASES / case, template)
    folder = tmp_path / "build"
    assert cli.main(["build", "ted_errlat_1", "--build", str(folder)]) == 1
    failed_once(capsys, f"{template}: {message}", cell="ted_errlat_1")
    assert outputs(folder, "ted_errlat_1") == []


@pytest.mark.parametrize("subckt, devices, message", [
    (".SUBCKT probe A X x VDD VSS", ("MN0", "MN1"), "port x is named twice"),
    (".SUBCKT probe A X VDD VSS", ("MN0", "mn0"), "device name mn0 is used twice"),
    (".SUBCKT probe A X VDD VSS", ("MN0", "MN1"), None),
])
def test_names_that_differ_only_in_case_are_one_name(subckt, devices, message):
    lines = [subckt, "*.PININFO A:I X:O VDD:B VSS:B",
             f"{devices[0]} X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
             f"{devices[1]} X A VDD VDD sg13_lv_pmos w=0.3u l=0.13u", ".ENDS"]
    if message is None:
        assert [device.name for device in netlist.parse_cdl("\n".join(lines))["probe"]
                .transistors] == list(devices)
    else:
        with pytest.raises(netlist.NetlistError, match=f"^probe.cdl: {message}"):
            netlist.parse_cdl("\n".join(lines), "probe.cdl")


def test_subcircuit_defined_twice_fails():
    cell = ".SUBCKT probe A X VDD VSS\n.ENDS\n"
    with pytest.raises(netlist.NetlistError, match="subcircuit PROBE is defined twice"):
        netlist.parse_cdl(cell + cell.replace("probe", "PROBE"), "probe.cdl")


def test_costing_template_of_another_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "SIZES", tmp_path / "sizes.toml")
    flow.SIZES.write_text("[costing_other.1]\n")
    text = (CASES / "costing_garbled.cdl.tmpl").read_text()
    (tmp_path / "costing_other.cdl.tmpl").write_text(text.replace("MN0 Y VSS", "MN0 Y A VSS"))
    with pytest.raises(netlist.NetlistError, match="costing_garbled is not the template's cell "
                                                   "costing_other"):
        flow.cost("costing_other", folder=tmp_path)


def test_output_that_only_feeds_a_gate_fails():
    device = netlist.Transistor("MN0", "n", "VSS", "A", "VSS", "VSS", 0.3, 0.13)
    cell = netlist.Subcircuit("probe", ["A", "X", "VDD", "VSS"],
                              {"A": "I", "X": "O", "VDD": "B", "VSS": "B"}, [device])
    with pytest.raises(netlist.NetlistError, match="port X of probe connects to nothing"):
        netlist.check_cell(cell, "probe")
    gated = netlist.Transistor("MN1", "n", "VSS", "X", "VSS", "VSS", 0.3, 0.13)
    cell.transistors.append(gated)
    with pytest.raises(netlist.NetlistError, match="gate net X of MN1 in probe is driven by nothing"):
        netlist.check_cell(cell, "probe")


def test_unequal_lengths_on_one_gate_fail_at_draw(cells, tmp_path, capsys):
    shutil.copy(CASES / "ted_dly_2_unequal_length.cdl.tmpl", cells / "ted_dly_2.cdl.tmpl")
    assert build(tmp_path / "build") == 1
    failed_once(capsys, "draw step", tmp_path / "build" / "route" / "ted_dly_2.json",
                "mixes channel lengths")
    assert outputs(tmp_path / "build") == []


# ----------------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------------

def test_layout_folder_taken_by_a_file(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "gds").write_text("a file where the layout folder goes\n")
    assert build(folder) == 1
    failed_once(capsys, "draw step", folder / "gds")
    assert outputs(folder) == []


def test_layout_not_writable(tmp_path, capsys, monkeypatch):
    # Root may write into a read-only folder, so the refusal is raised here instead.
    replace = os.replace

    def refuse(source, target):
        if "/gds/" in str(target):
            raise PermissionError(13, "Permission denied", str(target))
        replace(source, target)

    monkeypatch.setattr(flow.os, "replace", refuse)
    folder = tmp_path / "build"
    assert build(folder) == 1
    failed_once(capsys, "draw step", folder / "gds" / "ted_dly_2.gds", "Permission denied")
    assert outputs(folder) == []
    assert [path.name for path in (folder / "gds").iterdir()] == []


@pytest.mark.parametrize("text", ['{"columns": [{"kind": "gate", "n"', '{"columns": 3}',
                                  '[1, 2]', ""])
def test_garbled_placement_before_route(built, tmp_path, capsys, text):
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    placed = flow.paths(folder, "ted_dly_2")["place"]
    placed.write_text(text)
    assert build(folder, "--steps", "route") == 1
    failed_once(capsys, "route step", placed)
    assert not flow.paths(folder, "ted_dly_2")["route"].exists()
    with pytest.raises(flow.FlowError, match=str(placed)):
        flow.read_placement(placed)


def test_garbled_routing_is_refused(built, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    files = flow.paths(folder, "ted_dly_2")
    columns = flow.read_placement(files["place"])
    data = json.loads(files["route"].read_text())
    del data["vias"]
    files["route"].write_text(json.dumps(data))
    with pytest.raises(flow.FlowError, match="holds no valid routing"):
        flow.read_routing(files["route"], columns)


# ----------------------------------------------------------------------------
# Every error of a step
# ----------------------------------------------------------------------------

RAISED = [(step, error) for step in flow.STEPS for error in flow.STEP_ERRORS + (OSError,)]


@pytest.mark.parametrize("step, error", RAISED,
                         ids=[f"{step}-{error.__name__}" for step, error in RAISED])
def test_any_step_error_is_one_line_and_leaves_nothing(tmp_path, capsys, monkeypatch, step,
                                                        error):
    def refuse(*args, **kwargs):
        raise error("refused for the test")

    monkeypatch.setitem(flow.RUNNERS, step, refuse)
    folder = tmp_path / "build"
    assert build(folder) == 1
    failed_once(capsys, f"{step} step", "refused for the test")
    assert outputs(folder) == []
