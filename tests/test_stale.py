# ============================================================================
# test_stale.py    records, Liberty and netlists that no longer match
# ============================================================================

import json
import re
import shutil

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import characterise, liberty, spice

from conftest import ROOT
from test_bad_input import cells  # noqa: F401
from test_characterise import copy_inputs

BUILD = ROOT / "build"
CELLS = ["ted_dly_2", "ted_or4err"]
TYPICAL = spice.load_corners(characterise.CORNERS)["tt"]


def one_line(capsys, *texts):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ibslicegen: "), error
    for text in texts:
        assert str(text) in error, error
    return error


@pytest.fixture
def typical(tmp_path):
    """Both cells with their typical records, the typical Liberty, its record and the models."""
    build = copy_inputs(tmp_path / "build", CELLS, records=["tt"])
    for source in (liberty.library_path(BUILD, TYPICAL), liberty.record_path(BUILD, TYPICAL),
                   *(BUILD / "verilog" / f"{name}.v" for name in CELLS)):
        assert source.is_file(), f"run make first: {source} is missing"
        target = build / source.relative_to(BUILD)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return build


def scaled_table(text, kind, factor):
    """text with the first kind table of ted_or4err multiplied by factor."""
    start = text.index(f"{kind} (", text.index("cell (ted_or4err)"))
    stop = text.index("}", start)

    def scale(match):
        return f"{float(match.group()) * factor:.6g}"

    values = text.index("values", start)
    return text[:values] + re.sub(r"\d+\.\d+(e-?\d+)?", scale, text[values:stop]) + text[stop:]


# ----------------------------------------------------------------------------
# Records of cells
# ----------------------------------------------------------------------------

def test_edited_record_of_a_kept_cell_stops(typical, capsys):
    path = characterise.record_path(typical, TYPICAL, "ted_or4err")
    record = json.loads(path.read_text())
    for arc in record["arcs"]:
        for key, table in arc.items():
            if isinstance(table, list):
                arc[key] = [[value * 3 for value in row] for row in table]
    path.write_text(json.dumps(record, indent=1))
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build",
                     str(typical), "--jobs", "2"]) == 1
    one_line(capsys, path, "differs from what characterise wrote",
             "characterise ted_or4err --corners tt")
    assert not liberty.library_path(typical, TYPICAL).exists()
    assert not (typical / "char" / "tt" / "ted_dly_2").exists()


def test_sealed_record_reads_back(typical):
    record = characterise.read_record(typical, TYPICAL, "ted_or4err")
    assert record["digest"] == characterise.content_digest(record)
    assert characterise.seal(record) == record


@pytest.mark.parametrize("key", ["digest", "leakage"])
def test_record_without_a_field_stops(typical, key):
    path = characterise.record_path(typical, TYPICAL, "ted_or4err")
    record = json.loads(path.read_text())
    del record[key]
    path.write_text(json.dumps(record))
    with pytest.raises(characterise.CharacteriseError, match="differs from what characterise"):
        characterise.read_record(typical, TYPICAL, "ted_or4err")


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["compare", "verilog"])
def test_edited_liberty_stops(typical, capsys, command):
    path = liberty.library_path(typical, TYPICAL)
    text = path.read_text()
    edited = scaled_table(text, "cell_rise", 5)
    assert edited != text
    path.write_text(edited)
    assert cli.main([command, "--build", str(typical)]) == 1
    one_line(capsys, path, "differs from what characterise wrote",
             "characterise --corners tt")


@pytest.mark.parametrize("command", ["compare", "verilog"])
def test_liberty_without_its_record_stops(typical, capsys, command):
    liberty.record_path(typical, TYPICAL).unlink()
    assert cli.main([command, "--build", str(typical)]) == 1
    one_line(capsys, liberty.library_path(typical, TYPICAL), "has no readable record")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"output": "sha256:0"}',
                                  '{"output": "x", "corner": {}, "cells": []}'])
def test_garbled_liberty_record_stops(typical, capsys, text):
    liberty.record_path(typical, TYPICAL).write_text(text)
    assert cli.main(["verilog", "--build", str(typical)]) == 1
    one_line(capsys, "has no readable record", liberty.record_path(typical, TYPICAL))


@pytest.mark.parametrize("folder, name", [("char/tt", "ted_or4err.json"),
                                          ("extracted", "ted_dly_2.spice"),
                                          ("lef", "ted_or4err.lef")])
def test_liberty_of_an_input_changed_since_stops(typical, capsys, folder, name):
    changed = typical / folder / name
    changed.write_text(changed.read_text() + "\n")
    assert cli.main(["compare", "--build", str(typical)]) == 1
    one_line(capsys, f"was made from another {changed}", "characterise --corners tt")


def test_liberty_record_of_other_inputs_stops(typical, capsys):
    path = liberty.record_path(typical, TYPICAL)
    record = json.loads(path.read_text())
    del record["cells"]["ted_or4err"]["lef"]
    path.write_text(json.dumps(record))
    assert cli.main(["verilog", "--build", str(typical)]) == 1
    one_line(capsys, f"{path} records other inputs of ted_or4err")


def test_liberty_of_a_removed_input_stops(typical, capsys):
    netlist = typical / "extracted" / "ted_or4err.spice"
    netlist.unlink()
    assert cli.main(["verilog", "--build", str(typical)]) == 1
    one_line(capsys, f"was made from {netlist}, which cannot be read now")


def test_liberty_of_another_corner_stops(typical, tmp_path, capsys):
    table = tmp_path / "corners.toml"
    table.write_text(characterise.CORNERS.read_text().replace('process = "tt"',
                                                              'process = "ff"', 1))
    assert spice.load_corners(table)["tt"].process == "ff"
    assert cli.main(["verilog", "--build", str(typical), "--corner-table", str(table)]) == 1
    one_line(capsys, "was made at another tt corner")


def test_fresh_liberty_passes(typical, capsys):
    assert cli.main(["compare", "--build", str(typical)]) == 0
    assert cli.main(["verilog", "--build", str(typical)]) == 0
    for name in CELLS:
        text = (typical / "verilog" / f"{name}.v").read_text()
        assert text.replace(str(typical), "build") == (BUILD / "verilog" / f"{name}.v").read_text()


# ----------------------------------------------------------------------------
# A failed verilog run writes nothing
# ----------------------------------------------------------------------------

def test_failed_verilog_removes_the_earlier_models(typical, capsys):
    path = liberty.library_path(typical, TYPICAL)
    path.write_text(scaled_table(path.read_text(), "cell_fall", 2))
    assert cli.main(["verilog", "--build", str(typical)]) == 1
    assert sorted((typical / "verilog").iterdir()) == []


def test_verilog_without_a_liberty_removes_the_earlier_model(typical, capsys):
    liberty.library_path(typical, TYPICAL).unlink()
    assert cli.main(["verilog", "ted_or4err", "--build", str(typical)]) == 1
    assert sorted(path.name for path in (typical / "verilog").iterdir()) == ["ted_dly_2.v"]
    one_line(capsys, "is missing", "characterise --corners tt")


# ----------------------------------------------------------------------------
# Extracted netlists against the schematic
# ----------------------------------------------------------------------------

def test_netlist_extracted_before_the_schematic_changed_stops(cells, typical,  # noqa: F811
                                                              capsys):
    sizes = cells / "sizes.toml"
    text = sizes.read_text()
    start = text.index("[ted_dly_2.1]")
    sizes.write_text(text[:start] + text[start:].replace("l_min   = 0.13", "l_min   = 0.15", 1))
    assert cli.main(["build", "ted_dly_2", "--build", str(typical)]) == 0
    assert "l=0.15u" in (typical / "cdl" / "ted_dly_2.cdl").read_text()
    capsys.readouterr()
    netlist = typical / "extracted" / "ted_dly_2.spice"
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build",
                     str(typical), "--jobs", "2"]) == 1
    one_line(capsys, f"{netlist} was not extracted from the layout of {typical}/cdl/ted_dly_2.cdl",
             "L 0.13 um are 0 um wide in the schematic and 0.3 um in the netlist",
             "signoff extract signoff/ted.toml ted_dly_2")
    assert not liberty.library_path(typical, TYPICAL).exists()

    # the Liberty made from the old netlist is refused as well
    assert cli.main(["compare", "--build", str(typical)]) == 1
    one_line(capsys, "characterise --corners tt")


def test_kept_cell_with_a_stale_netlist_stops(typical, capsys):
    schematic = typical / "cdl" / "ted_or4err.cdl"
    schematic.write_text(schematic.read_text().replace("w=0.3u", "w=0.32u", 1))
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build",
                     str(typical)]) == 1
    one_line(capsys, f"{typical}/extracted/ted_or4err.spice was not extracted",
             "signoff extract signoff/ted.toml ted_or4err")


def test_every_built_netlist_matches_its_schematic():
    for name in cli.library_cells():
        assert characterise.check_extracted(BUILD, name) == \
            BUILD / "extracted" / f"{name}.spice"


def device_line(netlist, number):
    return next(line for line in netlist.read_text().splitlines()
                if line.startswith(f"X{number} "))


def edited(build, old, new):
    netlist = build / "extracted" / "ted_dly_2.spice"
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))


def test_fingers_add_up_to_their_device(typical):
    netlist = typical / "extracted" / "ted_dly_2.spice"
    line = device_line(netlist, 4)
    assert " w=1u " in line
    halves = [line.replace(" w=1u ", " w=0.5u "), line.replace("X4 ", "X40 ", 1)
              .replace(" w=1u ", " w=0.5u ")]
    edited(typical, line, "\n".join(halves))
    characterise.check_extracted(typical, "ted_dly_2")


@pytest.mark.parametrize("width", ["0.9999u", "1.0001u"])
def test_width_just_off_the_schematic_stops(typical, width):
    netlist = typical / "extracted" / "ted_dly_2.spice"
    line = device_line(netlist, 4)
    edited(typical, line, line.replace(" w=1u ", f" w={width} "))
    with pytest.raises(characterise.CharacteriseError, match=r"are 1 um wide in the schematic "
                                                             rf"and {width[:-1]} um"):
        characterise.check_extracted(typical, "ted_dly_2")


@pytest.mark.parametrize("line, message", [
    ("X9 X A VDD VDD sg13_lv_pmos w=0.1u l=0.13u", "are 0 um wide in the schematic"),
    ("X9 X A VDD VDD sg13_lv_pmos w=0.1u l=0.13u m=0", "cannot read the size of X9"),
    ("D9 X VSS dantenna", "cannot read line"),
    ("X9 X A VDD VDD sg13_lv_pmos w=0.1u", "cannot read the size of X9"),
    ("X9 X A VDD VDD sg13_lv_pmos w=wide l=0.13u", "cannot read the size of X9"),
    ("X9 X A VDD rppd w=0.1u l=0.13u", "none of the MOS devices"),
    ("X9 X A", "none of the MOS devices"),
])
def test_extra_or_unreadable_device_stops(typical, line, message):
    edited(typical, ".ends ted_dly_2", f"{line}\n.ends ted_dly_2")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.check_extracted(typical, "ted_dly_2")


def test_missing_device_stops(typical):
    netlist = typical / "extracted" / "ted_dly_2.spice"
    edited(typical, device_line(netlist, 0) + "\n", "")
    with pytest.raises(characterise.CharacteriseError, match="0 um in the netlist"):
        characterise.check_extracted(typical, "ted_dly_2")
